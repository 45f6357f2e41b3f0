// Receiver lane logic

module rx_logic (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        fdiv,
  input  logic        wck,
  input  logic [7:0]  q,
  input  logic        idle,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic        half,
  output logic        freeze,
  output logic        hold_a,
  output logic        hold_b,
  output logic [1:0]  sel,
  output logic [6:0]  code,
  output logic [6:0]  trim_r,
  output logic [6:0]  trim_a,
  output logic [6:0]  trim_b,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        word_clk,
  output logic        cal_done,
  output logic        cal_timeout,
  output logic        trim_limit,
  output logic        track_wait,
  output logic        prbs_out
);

  logic        ref_reset_n;
  logic        fdiv_reset_n;
  logic        word_reset_n;

  logic        track_enable;
  logic        start;
  logic        prbs_clear_toggle;
  logic        write_coarse;
  logic        write_trim_r;
  logic        write_trim_a;
  logic        write_trim_b;
  logic        retrim_request;

  logic        measure_ready;
  logic        measure_request;
  logic        measure_long;
  logic        measure_done;
  logic [15:0] measure_count;
  logic        measure_timed_out;
  logic        measure_long_result;

  logic        busy;
  logic        tracking;
  logic        retrim_due;
  logic        retrim_active;
  logic        retrim_timeout;
  logic        settle_hold;
  logic [3:0]  loop_timeout;
  logic        sequence_timeout;
  logic        count_timeout;
  logic [15:0] target;
  logic [7:0]  offset_a;
  logic [7:0]  offset_b;
  logic [6:0]  band_centre;
  logic [3:0]  coarse_equivalent;
  logic [7:0]  step_coarse;
  logic [7:0]  step_trim_r;
  logic [7:0]  step_trim_a;
  logic [7:0]  step_trim_b;

  logic [2:0]  idle_sync;
  logic [31:0] codes_last;
  logic [2:0]  half_sync;
  logic        word_strobe;
  logic [15:0] word_errors;
  logic [15:0] ref_errors;
  logic        prbs_locked;
  logic [1:0]  locked_sync;

  // resets, one for each clock
  reset_sync ref_reset (.clock(refclk), .reset_n(rst_n), .synced_reset_n(ref_reset_n));
  reset_sync fdiv_reset (.clock(fdiv), .reset_n(rst_n), .synced_reset_n(fdiv_reset_n));
  reset_sync #(.FALLING_EDGE(1'b1)) word_reset (.clock(wck), .reset_n(rst_n),
                                                .synced_reset_n(word_reset_n));

  // freeze is idle itself: a synchroniser here would raise it inside the next burst
  assign freeze = idle;

  // idle seen high on two reference samples in a row
  // A coarse step lands on the edge after idle_seen, up to 25.6 ns after idle was last
  // sampled high. A shortest gap never allows one at 1.25 Gb/s, but does at 625 Mb/s,
  // and the step then lands inside the next burst.
  always_ff @(posedge refclk or negedge ref_reset_n) begin
    if (!ref_reset_n)
      idle_sync <= 3'd0;
    else
      idle_sync <= {idle_sync[1:0], idle};
  end

  wire idle_seen = idle_sync[2] && idle_sync[1];

  // any change of the lane controls restarts the settling time
  wire [31:0] codes_now = {sel, hold_a, hold_b, code, trim_r, trim_a, trim_b};
  always_ff @(posedge refclk or negedge ref_reset_n) begin
    if (!ref_reset_n)
      codes_last <= 32'd0;
    else
      codes_last <= codes_now;
  end

  // A retrim's hold follows idle without a register, so it can change between edges.
  // settle_hold keeps the counter from settling until idle is seen again, and so throws
  // away a window that such a change split.
  wire code_changed = codes_now != codes_last || settle_hold;

  registers register_port (
    .refclk, .reset_n(ref_reset_n),
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .half, .track_enable, .start, .prbs_clear_toggle,
    .write_coarse, .write_trim_r, .write_trim_a, .write_trim_b, .retrim_request,
    .busy, .tracking, .cal_done, .cal_timeout, .trim_limit, .track_wait,
    .loop_timeout, .sequence_timeout, .count_timeout, .retrim_due, .retrim_active, .retrim_timeout,
    .coarse(code), .trim_r, .trim_a, .trim_b,
    .measure_done, .measure_long(measure_long_result), .measure_count,
    .target, .offset_a, .offset_b, .band_centre, .coarse_equivalent,
    .step_coarse, .step_trim_r, .step_trim_a, .step_trim_b,
    .prbs_errors(ref_errors), .prbs_locked(locked_sync[1])
  );

  frequency_counter counter (
    .refclk, .reset_n(ref_reset_n), .fdiv, .fdiv_reset_n,
    .code_changed,
    .request(measure_request), .long_window(measure_long),
    .ready(measure_ready), .done(measure_done), .count(measure_count),
    .timed_out(measure_timed_out), .long_result(measure_long_result)
  );

  calibration sequencer (
    .refclk, .reset_n(ref_reset_n),
    .start, .track_enable, .idle_seen, .idle, .idle_sampled(idle_sync[0]), .retrim_request,
    .write_coarse, .write_trim_r, .write_trim_a, .write_trim_b,
    .write_value(reg_wdata[6:0]),
    .measure_ready, .measure_request, .measure_long, .measure_done, .measure_count,
    .measure_timed_out,
    .sel, .hold_a, .hold_b, .coarse(code), .trim_r, .trim_a, .trim_b,
    .busy, .tracking, .cal_done, .cal_timeout, .trim_limit, .track_wait,
    .loop_timeout, .sequence_timeout, .count_timeout,
    .retrim_due, .retrim_active, .retrim_timeout, .settle_hold,
    .target, .offset_a, .offset_b, .band_centre, .coarse_equivalent,
    .step_coarse, .step_trim_r, .step_trim_a, .step_trim_b
  );

  // mode into the word domain
  always_ff @(negedge wck or negedge word_reset_n) begin
    if (!word_reset_n)
      half_sync <= 3'b111;
    else
      half_sync <= {half_sync[1:0], half};
  end

  word_assembler assembler (
    .wck, .reset_n(word_reset_n), .half(half_sync[2]), .q,
    .word, .word_valid, .word_clk, .word_strobe
  );

  prbs7_checker prbs_checker (
    .wck, .reset_n(word_reset_n), .word_strobe, .word,
    .clear_toggle(prbs_clear_toggle), .freeze, .errors(word_errors), .locked(prbs_locked)
  );

  error_snapshot error_crossing (
    .refclk, .ref_reset_n, .wck, .word_reset_n,
    .word_errors, .ref_errors
  );

  // checker lock into the reference domain
  always_ff @(posedge refclk or negedge ref_reset_n) begin
    if (!ref_reset_n)
      locked_sync <= 2'b00;
    else
      locked_sync <= {locked_sync[0], prbs_locked};
  end

  prbs7_generator generator (.refclk, .reset_n(ref_reset_n), .prbs_out);

endmodule
