// Error count snapshot

module error_snapshot (
  input  logic        refclk,
  input  logic        ref_reset_n,
  input  logic        wck,
  input  logic        word_reset_n,
  input  logic [15:0] word_errors,
  output logic [15:0] ref_errors
);

  logic        request;
  logic [1:0]  acknowledge_sync;
  logic [1:0]  request_sync;
  logic        acknowledge;
  logic [15:0] snapshot;

  // reference side: take the snapshot once acknowledged, then ask again
  always_ff @(posedge refclk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      request <= 1'b0;
      acknowledge_sync <= 2'b00;
      ref_errors <= 16'd0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (acknowledge_sync[1] == request) begin
        ref_errors <= snapshot;
        request <= ~request;
      end
    end
  end

  // word side: copy the count on each new request
  always_ff @(negedge wck or negedge word_reset_n) begin
    if (!word_reset_n) begin
      request_sync <= 2'b00;
      acknowledge <= 1'b0;
      snapshot <= 16'd0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        snapshot <= word_errors;
        acknowledge <= request_sync[1];
      end
    end
  end

endmodule
