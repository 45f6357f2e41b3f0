// Reset test of the lane logic

`timescale 1ns/1fs

module reset_test;

  logic        refclk;
  logic        rst_n;
  logic        fdiv;
  logic        wck;
  logic [7:0]  q;
  logic        idle;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  wire  [15:0] reg_rdata;
  wire         half;
  wire         freeze;
  wire         hold_a;
  wire         hold_b;
  wire  [1:0]  sel;
  wire  [6:0]  code;
  wire  [6:0]  trim_r;
  wire  [6:0]  trim_a;
  wire  [6:0]  trim_b;
  wire  [15:0] word;
  wire         word_valid;
  wire         word_clk;
  wire         cal_done;
  wire         cal_timeout;
  wire         trim_limit;
  wire         track_wait;
  wire         prbs_out;

  rx_logic dut (
    .refclk, .rst_n, .fdiv, .wck, .q, .idle,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .half, .freeze, .hold_a, .hold_b, .sel, .code, .trim_r, .trim_a, .trim_b,
    .word, .word_valid, .word_clk,
    .cal_done, .cal_timeout, .trim_limit, .track_wait, .prbs_out
  );

  // every output of the top, 73 bits
  wire [72:0] outputs = {reg_rdata, half, freeze, hold_a, hold_b, sel, code, trim_r, trim_a, trim_b,
                         word, word_valid, word_clk, cal_done, cal_timeout, trim_limit, track_wait,
                         prbs_out};

  int  unknown_total;
  int  stages;
  int  release_errors;
  bit  clocks_on;

  // count unknown output bits at one point of the test
  task automatic count_unknown(input string stage);
    int unknown;
    unknown = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown = unknown + 1;
    unknown_total = unknown_total + unknown;
    stages = stages + 1;
    $display("reset stage=%s unknown=%0d", stage, unknown);
  endtask

  // reset values that the lane sees at once
  task automatic check_reset_values(input string stage);
    if (code !== 7'd64 || trim_r !== 7'd42 || trim_a !== 7'd42 || trim_b !== 7'd42 || sel !== 2'd3 ||
        hold_a !== 1'b0 || hold_b !== 1'b0 || half !== 1'b1) begin
      release_errors = release_errors + 1;
      $display("reset stage=%s wrong_values=1", stage);
    end
  endtask

  // The clocks stay unknown until reset is asserted, so no edge at time zero can
  // stand in for a missing reset value.
  initial begin
    clocks_on = 1'b0;
    #0.5;
    refclk = 1'b0;
    fdiv = 1'b0;
    wck = 1'b0;
    wait (clocks_on);
    fork
      forever #6.4 refclk = ~refclk;
      forever #6.37 fdiv = ~fdiv;
      forever #3.2 wck = ~wck;
    join
  end

  initial begin
    unknown_total = 0;
    stages = 0;
    release_errors = 0;
    q = 8'h5a;
    idle = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 16'd0;
    reg_write = 1'b0;
    $display("bench reset test");

    // asserted before any clock edge
    rst_n = 1'b0;
    #1;
    count_unknown("asserted_without_clocks");
    check_reset_values("asserted_without_clocks");

    // held with the clocks running
    clocks_on = 1'b1;
    #100;
    count_unknown("held_with_clocks");

    // released between edges, synchronised to the second reference edge
    @(posedge refclk);
    #2.5;
    rst_n = 1'b1;
    @(posedge refclk);
    #0.1;
    if (dut.ref_reset_n !== 1'b0)
      release_errors = release_errors + 1;
    @(posedge refclk);
    #0.1;
    if (dut.ref_reset_n !== 1'b1)
      release_errors = release_errors + 1;
    count_unknown("released");

    // run a calibration start and the word path for a while
    repeat (50) @(posedge refclk);
    count_unknown("running");
    @(negedge refclk);
    reg_addr = 4'h0;
    reg_wdata = 16'h0007;
    reg_write = 1'b1;
    @(negedge refclk);
    reg_write = 1'b0;
    repeat (3000) @(posedge refclk);
    count_unknown("calibrating");
    for (int address = 0; address < 16; address++) begin
      @(negedge refclk);
      reg_addr = address;
      @(posedge refclk);
      #0.1;
      count_unknown($sformatf("register_%0d", address));
    end

    // asserted again between edges, effective before the next edge
    #3.3;
    rst_n = 1'b0;
    #0.5;
    count_unknown("asserted_between_edges");
    check_reset_values("asserted_between_edges");
    repeat (5) @(posedge refclk);
    count_unknown("held_again");

    $display("reset unknown_outputs=%0d stages=%0d release_errors=%0d", unknown_total, stages, release_errors);
    $display("bench end");
    $finish;
  end

endmodule
