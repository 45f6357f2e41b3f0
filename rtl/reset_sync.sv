// Reset synchroniser

module reset_sync #(
  parameter bit FALLING_EDGE = 1'b0
) (
  input  logic clock,
  input  logic reset_n,
  output logic synced_reset_n
);

  logic stage;

  // assert at once, release on the second edge
  if (FALLING_EDGE) begin : falling
    always_ff @(negedge clock or negedge reset_n) begin
      if (!reset_n) begin
        stage <= 1'b0;
        synced_reset_n <= 1'b0;
      end else begin
        stage <= 1'b1;
        synced_reset_n <= stage;
      end
    end
  end else begin : rising
    always_ff @(posedge clock or negedge reset_n) begin
      if (!reset_n) begin
        stage <= 1'b0;
        synced_reset_n <= 1'b0;
      end else begin
        stage <= 1'b1;
        synced_reset_n <= stage;
      end
    end
  end

endmodule
