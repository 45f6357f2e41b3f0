// Oscillator frequency counter

module frequency_counter (
  input  logic        refclk,
  input  logic        reset_n,
  input  logic        fdiv,
  input  logic        fdiv_reset_n,
  input  logic        code_changed,
  input  logic        request,
  input  logic        long_window,
  output logic        ready,
  output logic        done,
  output logic [15:0] count,
  output logic        timed_out,
  output logic        long_result
);

  localparam logic [6:0]  SETTLE_CYCLES = 7'd64;
  localparam logic [2:0]  DONE_LIMIT = 3'd7;
  localparam logic [11:0] SHORT_WINDOW = 12'd1023;
  localparam logic [11:0] LONG_WINDOW = 12'd4095;

  typedef enum logic [1:0] {WAITING, SETTLING, COUNTING, CLOSING} state_t;

  state_t      state;
  logic [6:0]  quiet;
  logic [11:0] window_left;
  logic        long_held;
  logic        discard;
  logic        gate;
  logic [2:0]  close_cycles;
  logic [1:0]  done_sync;
  logic        done_seen;

  logic [1:0]  gate_sync;
  logic [15:0] fdiv_count;
  logic        done_toggle;

  wire done_returned = done_sync[1] != done_seen;

  assign ready = state == WAITING;
  assign long_result = long_held;

  // reference side: settle, gate the window, wait for done
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      state <= WAITING;
      quiet <= 7'd0;
      window_left <= 12'd0;
      long_held <= 1'b0;
      discard <= 1'b0;
      gate <= 1'b0;
      close_cycles <= 3'd0;
      done_sync <= 2'b00;
      done_seen <= 1'b0;
      done <= 1'b0;
      count <= 16'd0;
      timed_out <= 1'b0;
    end else begin
      done <= 1'b0;
      done_sync <= {done_sync[0], done_toggle};

      // count quiet cycles since the last code change
      if (code_changed)
        quiet <= 7'd0;
      else if (quiet != SETTLE_CYCLES)
        quiet <= quiet + 7'd1;

      // follow done outside the close, so a late toggle is absorbed
      if (state != CLOSING)
        done_seen <= done_sync[1];

      case (state)
        WAITING: begin
          if (request) begin
            long_held <= long_window;
            state <= SETTLING;
          end
        end

        SETTLING: begin
          if (quiet == SETTLE_CYCLES && !code_changed) begin
            gate <= 1'b1;
            window_left <= long_held ? LONG_WINDOW : SHORT_WINDOW;
            discard <= 1'b0;
            state <= COUNTING;
          end
        end

        COUNTING: begin
          if (code_changed)
            discard <= 1'b1;
          if (code_changed || window_left == 12'd0) begin
            gate <= 1'b0;
            close_cycles <= 3'd0;
            state <= CLOSING;
          end else begin
            window_left <= window_left - 12'd1;
          end
        end

        CLOSING: begin
          if (code_changed)
            discard <= 1'b1;

          // A count whose done has not come back within 8 cycles reads as zero.
          if (done_returned || close_cycles == DONE_LIMIT) begin
            done_seen <= done_sync[1];
            if (discard || code_changed) begin
              state <= SETTLING;
            end else begin
              count <= done_returned ? fdiv_count : 16'd0;
              timed_out <= !done_returned;
              done <= 1'b1;
              state <= WAITING;
            end
          end else begin
            close_cycles <= close_cycles + 3'd1;
          end
        end

        default: state <= WAITING;
      endcase
    end
  end

  // fdiv side: clear on the gate's rise, count while it is high, toggle done on its fall
  always_ff @(posedge fdiv or negedge fdiv_reset_n) begin
    if (!fdiv_reset_n) begin
      gate_sync <= 2'b00;
      fdiv_count <= 16'd0;
      done_toggle <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      if (gate_sync[0] && !gate_sync[1])
        fdiv_count <= 16'd0;
      else if (gate_sync[1] && fdiv_count != 16'hffff)
        fdiv_count <= fdiv_count + 16'd1;
      if (gate_sync[1] && !gate_sync[0])
        done_toggle <= ~done_toggle;
    end
  end

endmodule
