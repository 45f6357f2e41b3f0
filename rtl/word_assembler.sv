// Word assembly, one to two

module word_assembler (
  input  logic        wck,
  input  logic        reset_n,
  input  logic        half,
  input  logic [7:0]  q,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        word_clk,
  output logic        word_strobe
);

  logic [1:0]  slot;
  logic [11:0] held;
  logic        word_phase;

  // earliest bit first: even and odd phases interleave in half-rate mode
  wire [7:0] byte_in = {q[7], q[3], q[6], q[2], q[5], q[1], q[4], q[0]};
  wire [3:0] nibble_in = q[3:0];

  // The demultiplexers launch q on the rising edge of wck, so it is taken on the falling edge.
  always_ff @(negedge wck or negedge reset_n) begin
    if (!reset_n) begin
      slot <= 2'd0;
      held <= 12'd0;
      word <= 16'd0;
      word_valid <= 1'b0;
      word_strobe <= 1'b0;
    end else begin
      slot <= slot + 2'd1;
      word_strobe <= 1'b0;
      if (half) begin
        if (!slot[0]) begin
          held[7:0] <= byte_in;
        end else begin
          word <= {byte_in, held[7:0]};
          word_valid <= 1'b1;
          word_strobe <= 1'b1;
        end
      end else begin
        case (slot)
          2'd0: held[3:0] <= nibble_in;
          2'd1: begin
            held[7:4] <= nibble_in;
            word_valid <= 1'b0;
          end
          2'd2: held[11:8] <= nibble_in;
          default: begin
            word <= {nibble_in, held};
            word_valid <= 1'b1;
            word_strobe <= 1'b1;
          end
        endcase
      end
    end
  end

  // word_clk rises half a wck period after each word, in the middle of its hold
  always_ff @(posedge wck or negedge reset_n) begin
    if (!reset_n)
      word_phase <= 1'b0;
    else
      word_phase <= !slot[0];
  end

  assign word_clk = word_phase;

endmodule
