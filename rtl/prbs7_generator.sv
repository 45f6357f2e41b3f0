// PRBS7 generator

module prbs7_generator (
  input  logic refclk,
  input  logic reset_n,
  output logic prbs_out
);

  logic [6:0] state;

  // x^7 + x^6 + 1, one bit a reference cycle
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      state <= 7'h7f;
      prbs_out <= 1'b0;
    end else begin
      state <= {state[5:0], state[6] ^ state[5]};
      prbs_out <= state[6] ^ state[5];
    end
  end

endmodule
