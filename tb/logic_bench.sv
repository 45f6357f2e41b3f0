// Logic bench around the oscillator model

`timescale 1ns/1fs

module logic_bench;

  localparam real REFERENCE_NS = 12.8;
  localparam real NOMINAL_MHZ = 625.0;
  localparam real SLOT_NS = 0.8;

  // Bit boundaries lie 0.2 ns after a reference edge and idle edges 0.4 ns ahead of a
  // bit boundary, so no idle edge meets an edge of refclk, ck, wck or q. A coincidence
  // would be a race in Icarus.
  localparam real BIT_OFFSET_NS = 0.2;
  localparam real IDLE_EARLY_NS = 0.4;
  localparam int  LEAD_IN_BITS = 8;
  localparam int  PREAMBLE_BITS = 16;

  // A coarse step lands on the reference edge after idle_seen, so two reference periods
  // after idle was last sampled high. The tolerance covers rounding only.
  localparam real STEP_TOLERANCE_NS = 0.1;

  // trim_r's band around its centre, in codes
  localparam int BAND_CODES = 6;

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] COARSE = 4'h2;
  localparam logic [3:0] TRIM_R = 4'h3;
  localparam logic [3:0] TRIM_A = 4'h4;
  localparam logic [3:0] TRIM_B = 4'h5;
  localparam logic [3:0] COUNT = 4'h6;
  localparam logic [3:0] SUM = 4'h7;
  localparam logic [3:0] TARGET = 4'h8;
  localparam logic [3:0] OFFSETS = 4'h9;
  localparam logic [3:0] STEPS_REPLICA = 4'ha;
  localparam logic [3:0] BAND = 4'hc;
  localparam logic [3:0] PRBS_ERRORS = 4'hd;

  localparam logic [15:0] HALF = 16'h0001;
  localparam logic [15:0] START = 16'h0002;
  localparam logic [15:0] TRACK = 16'h0004;
  localparam logic [15:0] PRBS_CLEAR = 16'h0008;
  localparam logic [15:0] RETRIM = 16'h0010;

  localparam int RETRIM_DUE_BIT = 13;
  localparam int RETRIM_ACTIVE_BIT = 14;
  localparam int RETRIM_TIMEOUT_BIT = 15;

  logic        refclk;
  logic        rst_n;
  logic        idle;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  logic        fdiv;
  logic        wck;
  logic [7:0]  q;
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

  oscillator_model oscillators (
    .sel, .hold_a, .hold_b, .coarse(code), .trim_r, .trim_a, .trim_b, .fdiv
  );

  lane_data_model lane (.half, .freeze, .q, .wck);

  initial begin
    refclk = 1'b0;
    forever #(REFERENCE_NS / 2.0) refclk = ~refclk;
  end

  // case bookkeeping

  string case_name;
  int    checks;
  int    failed;

  task automatic check(input bit condition, input string description);
    checks = checks + 1;
    if (!condition)
      failed = failed + 1;
    $display("check %s: %s", condition ? "ok" : "FAIL", description);
  endtask

  task automatic finish_case(input string figures);
    $display("case %s %s checks=%0d failed=%0d %s", case_name, failed == 0 ? "PASS" : "FAIL",
             checks, failed, figures);
  endtask

  function automatic real plusarg_real(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  function automatic real now_us();
    return $realtime / 1000.0;
  endfunction

  function automatic real bit_time_ns(input bit half_rate);
    return half_rate ? SLOT_NS : 2.0 * SLOT_NS;
  endfunction

  // register port

  task automatic reg_write_word(input logic [3:0] address, input logic [15:0] data);
    @(negedge refclk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge refclk);
    reg_write = 1'b0;
  endtask

  task automatic reg_read_word(input logic [3:0] address, output logic [15:0] data);
    @(negedge refclk);
    reg_addr = address;
    @(posedge refclk);
    #1;
    data = reg_rdata;
  endtask

  // reset with a release between reference edges
  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (4) @(posedge refclk);
    #3.1;
    rst_n = 1'b1;
    repeat (4) @(posedge refclk);
  endtask

  // frequency error of one oscillator at the present codes, in %
  function automatic real error_pct(int index);
    return (oscillators.present_mhz(index) / NOMINAL_MHZ - 1.0) * 100.0;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // settling and discard monitor

  real last_change_ns;
  real gate_rise_ns;
  int  settle_violations;
  int  discard_violations;
  bit  trace_on;

  initial begin
    last_change_ns = 0.0;
    gate_rise_ns = 0.0;
    settle_violations = 0;
    discard_violations = 0;
    trace_on = 1'b0;
  end

  // a change that is undone in the same time step is no change
  logic [31:0] codes_seen;

  always @(sel or hold_a or hold_b or code or trim_r or trim_a or trim_b) begin
    if ({sel, hold_a, hold_b, code, trim_r, trim_a, trim_b} !== codes_seen)
      last_change_ns = $realtime;
    codes_seen = {sel, hold_a, hold_b, code, trim_r, trim_a, trim_b};
  end

  always @(posedge dut.counter.gate)
    gate_rise_ns = $realtime;

  // every result must come from a window opened 64 cycles after the last change
  always @(posedge refclk) begin
    if (dut.counter.done) begin
      if (last_change_ns >= gate_rise_ns)
        discard_violations = discard_violations + 1;
      else if (gate_rise_ns - last_change_ns < 64.0 * REFERENCE_NS - 0.01)
        settle_violations = settle_violations + 1;
      if (trace_on)
        $display("trace time_us=%.3f coarse=%0d trim_r=%0d trim_a=%0d trim_b=%0d count=%0d windows=%0d sel=%0d",
                 now_us(), code, trim_r, trim_a, trim_b, dut.counter.count,
                 dut.counter.long_held ? 4 : 1, sel);
    end
  end

  // calibration from reset

  // time at which cal_done last rose
  real cal_done_ns;

  initial
    cal_done_ns = -1.0;

  always @(posedge cal_done)
    cal_done_ns = $realtime;

  // OFFSETS as read after the last calibration
  logic [15:0] offsets_read;

  logic [15:0] mode_bit;

  initial
    mode_bit = HALF;

  task automatic calibrate(input bit track_after, input real limit_us);
    logic [15:0] value;
    reset_dut();
    reg_write_word(CONTROL, mode_bit | START | (track_after ? TRACK : 16'd0));
    while (!cal_done && !cal_timeout && now_us() < limit_us)
      @(posedge refclk);
    if (!cal_done && !cal_timeout)
      $display("error: calibration did not finish by %.1f us", limit_us);
    $display("result time_us=%.3f cal_done=%0d cal_timeout=%0d trim_limit=%0d coarse=%0d trim_r=%0d trim_a=%0d trim_b=%0d target_count=%0d",
             now_us(), cal_done, cal_timeout, trim_limit, code, trim_r, trim_a, trim_b,
             dut.sequencer.target);
    reg_read_word(STATUS, value);
    $display("status register=0x%04x loop_timeout=%b sequence_timeout=%0d count_timeout=%0d equivalent=%0d step_coarse=%0d step_trim_r=%0d step_trim_a=%0d step_trim_b=%0d",
             value, dut.sequencer.loop_timeout, dut.sequencer.sequence_timeout, dut.sequencer.count_timeout,
             dut.sequencer.coarse_equivalent, dut.sequencer.step_coarse, dut.sequencer.step_trim_r,
             dut.sequencer.step_trim_a, dut.sequencer.step_trim_b);
    reg_read_word(OFFSETS, value);
    offsets_read = value;
    reg_read_word(BAND, value);
    $display("status offsets=0x%04x offset_a=%0d offset_b=%0d band=0x%04x band_centre=%0d",
             offsets_read, $signed(offsets_read[7:0]), $signed(offsets_read[15:8]), value, value[14:8]);
    $display("frequency rep_mhz=%.4f a_mhz=%.4f b_mhz=%.4f rep_pct=%.4f a_pct=%.4f b_pct=%.4f",
             oscillators.present_mhz(0), oscillators.present_mhz(1), oscillators.present_mhz(2),
             error_pct(0), error_pct(1), error_pct(2));
  endtask

  // check a signed value that the case names, when it names one
  task automatic expect_value(input string name, input int actual);
    int wanted;
    if ($value$plusargs({"expect_", name, "=%d"}, wanted))
      check(actual == wanted, $sformatf("%s is %0d, expected %0d", name, actual, wanted));
  endtask

  task automatic expect_offsets();
    expect_value("offset_a", $signed(offsets_read[7:0]));
    expect_value("offset_b", $signed(offsets_read[15:8]));
  endtask

  task automatic expect_flag(input string name, input int actual);
    real wanted;
    wanted = plusarg_real({"expect_", name}, -1.0);
    if (wanted >= 0.0)
      check(actual == int'(wanted), $sformatf("%s is %0d, expected %0d", name, actual, int'(wanted)));
  endtask

  task automatic check_monitors();
    check(settle_violations == 0,
          $sformatf("%0d windows opened less than 64 reference cycles after a code change", settle_violations));
    check(discard_violations == 0,
          $sformatf("%0d results came from a window in which a code changed", discard_violations));
  endtask

  task automatic run_calibrate();
    real limit;
    trace_on = 1'b1;
    oscillators.require();
    calibrate(1'b0, plusarg_real("limit_us", 4000.0));
    trace_on = 1'b0;
    expect_flag("cal_done", cal_done);
    expect_flag("cal_timeout", cal_timeout);
    expect_flag("count_timeout", dut.sequencer.count_timeout);
    expect_flag("trim_limit", trim_limit);
    expect_offsets();
    limit = plusarg_real("limit_rep_pct", -1.0);
    if (limit >= 0.0)
      check(magnitude(error_pct(0)) <= limit,
            $sformatf("replica %.3f %% within %.2f %%", error_pct(0), limit));
    limit = plusarg_real("limit_ab_pct", -1.0);
    if (limit >= 0.0) begin
      check(magnitude(error_pct(1)) <= limit, $sformatf("A %.3f %% within %.2f %%", error_pct(1), limit));
      check(magnitude(error_pct(2)) <= limit, $sformatf("B %.3f %% within %.2f %%", error_pct(2), limit));
    end
    check_monitors();
    finish_case($sformatf("timeout_flagged=%0d cal_done=%0d rep_pct=%.4f a_pct=%.4f b_pct=%.4f time_us=%.1f",
                          cal_timeout, cal_done, error_pct(0), error_pct(1), error_pct(2), now_us()));
  endtask

  // the count register read as a frequency offset

  task automatic run_offset();
    logic [15:0] count_value;
    logic [15:0] sum_value;
    real count_pct;
    real sum_pct;
    real expected;
    real tolerance;
    oscillators.require();

    // read both count registers once the first four-window sum is in
    reset_dut();
    reg_write_word(CONTROL, HALF | START);
    while (!(dut.counter.done && dut.counter.long_held) && now_us() < 1000.0)
      @(posedge refclk);
    repeat (2) @(posedge refclk);
    reg_read_word(COUNT, count_value);
    reg_read_word(SUM, sum_value);
    count_pct = (count_value / 1024.0 - 1.0) * 100.0;
    sum_pct = (sum_value / 4096.0 - 1.0) * 100.0;
    expected = plusarg_real("offset_pct", 2.0);
    tolerance = plusarg_real("offset_tolerance_pct", 0.15);
    $display("offset count=%0d sum=%0d count_pct=%.4f sum_pct=%.4f model_pct=%.4f",
             count_value, sum_value, count_pct, sum_pct, error_pct(0));
    check(magnitude(count_pct - expected) <= tolerance,
          $sformatf("count register reads %.3f %%, expected %.2f %%", count_pct, expected));
    check(magnitude(sum_pct - expected) <= tolerance,
          $sformatf("sum register reads %.3f %%, expected %.2f %%", sum_pct, expected));
    check_monitors();
    finish_case($sformatf("offset_reading_pct=%.4f offset_sum_pct=%.4f", count_pct, sum_pct));
  endtask

  // frequency-locked loop with drift and traffic

  real stops_us [$];
  real worst_ab_pct;
  real worst_a_pct;
  real worst_b_pct;
  real worst_rep_pct;
  int  sums_checked;
  int  band_violations;
  int  stopped_while_tracking;
  int  coarse_steps;
  int  coarse_steps_idle_low;
  int  coarse_steps_not_allowed;
  real idle_sampled_high_ns;
  real latest_step_bits;
  int  trim_steps;
  bit  watch_loop;

  bit  verbose;

  initial begin
    watch_loop = 1'b0;
    verbose = plusarg_real("verbose", 0.0) != 0.0;
  end

  always @(posedge refclk) begin
    if (watch_loop && dut.sequencer.tracking) begin
      if (sel == 2'd3)
        stopped_while_tracking = stopped_while_tracking + 1;
      if (magnitude($signed({1'b0, trim_r}) - $signed({1'b0, dut.sequencer.band_centre})) > BAND_CODES)
        band_violations = band_violations + 1;
      if (dut.counter.done && dut.counter.long_held) begin
        sums_checked = sums_checked + 1;
        if (verbose)
          $display("sum time_us=%.3f coarse=%0d trim_r=%0d trim_a=%0d trim_b=%0d count=%0d rep_pct=%.4f a_pct=%.4f b_pct=%.4f",
                   now_us(), code, trim_r, trim_a, trim_b, dut.counter.count,
                   error_pct(0), error_pct(1), error_pct(2));
        if (magnitude(error_pct(1)) > worst_a_pct)
          worst_a_pct = magnitude(error_pct(1));
        if (magnitude(error_pct(2)) > worst_b_pct)
          worst_b_pct = magnitude(error_pct(2));
        worst_ab_pct = worst_a_pct > worst_b_pct ? worst_a_pct : worst_b_pct;
        if (magnitude(error_pct(0)) > worst_rep_pct)
          worst_rep_pct = magnitude(error_pct(0));
      end
    end
  end

  // traffic state, set by the traffic task, and the MAC's quiet window
  bit  traffic_on;
  bit  quiet;
  real traffic_bit_ns;
  real next_burst_ns;

  initial begin
    traffic_on = 1'b0;
    quiet = 1'b0;
  end

  // last reference edge that saw idle high, as the logic samples it
  initial
    idle_sampled_high_ns = -1.0e12;

  always @(posedge refclk)
    if (idle === 1'b1)
      idle_sampled_high_ns = $realtime;

  // every coarse step must come within two reference periods of idle seen high
  always @(code) begin
    real after_idle_ns;
    real into_burst_bits;
    if (watch_loop && dut.sequencer.tracking) begin
      coarse_steps = coarse_steps + 1;
      if (!idle)
        coarse_steps_idle_low = coarse_steps_idle_low + 1;
      after_idle_ns = $realtime - idle_sampled_high_ns;
      if (after_idle_ns > 2.0 * REFERENCE_NS + STEP_TOLERANCE_NS)
        coarse_steps_not_allowed = coarse_steps_not_allowed + 1;
      into_burst_bits = traffic_on ? ($realtime - next_burst_ns) / traffic_bit_ns : 0.0;
      if (traffic_on && into_burst_bits > latest_step_bits)
        latest_step_bits = into_burst_bits;
      $display("step time_us=%.4f coarse=%0d idle=%0d after_idle_ns=%.2f into_burst_bits=%.2f",
               now_us(), code, idle, after_idle_ns, into_burst_bits);
    end
  end

  always @(trim_r) begin
    if (watch_loop && dut.sequencer.tracking)
      trim_steps = trim_steps + 1;
  end

  task automatic read_stops();
    string path;
    int    handle;
    real   value;
    stops_us.delete();
    if ($value$plusargs("stops_file=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0)
        $fatal(1, "cannot open stops file %s", path);
      while ($fscanf(handle, "%f", value) == 1)
        stops_us.push_back(value);
      $fclose(handle);
    end
  endtask

  // traffic at the shortest gap, with the timing and mode of the case

  // Idle rises rise bits after the end of a burst's last bit and falls lead bits before
  // the next burst, its edges placed off the clock edges as above. A 2001-bit burst and a
  // 48-bit gap last 128.0625 reference periods at 1.25 Gb/s, so the idle phase walks.
  task automatic traffic(input real until_us, input bit half_rate);
    int  burst_bits;
    int  gap_bits;
    int  rise_bits;
    int  lead_bits;
    real first_ns;
    real start_ns;
    burst_bits = int'(plusarg_real("burst_bits", 2001.0));
    gap_bits = int'(plusarg_real("gap_bits", 48.0));
    rise_bits = int'(plusarg_real("idle_rise_bits", 28.0));
    lead_bits = int'(plusarg_real("idle_lead_bits", 4.0));
    if (burst_bits < 1 || rise_bits < 1 || lead_bits < 1 || rise_bits + lead_bits > gap_bits)
      $fatal(1, "traffic timing out of order: burst %0d, gap %0d, rise %0d, lead %0d",
             burst_bits, gap_bits, rise_bits, lead_bits);
    traffic_bit_ns = bit_time_ns(half_rate);
    @(posedge refclk);
    first_ns = $realtime + BIT_OFFSET_NS + (lead_bits + 1) * traffic_bit_ns;
    next_burst_ns = first_ns;
    traffic_on = 1'b1;
    start_ns = first_ns;
    while (start_ns < until_us * 1000.0) begin
      #(start_ns - lead_bits * traffic_bit_ns - IDLE_EARLY_NS - $realtime);

      // no burst while the MAC holds a quiet window, and the next one after the shortest lead
      if (quiet) begin
        wait (!quiet);
        @(posedge refclk);
        start_ns = $realtime + BIT_OFFSET_NS + (lead_bits + 1) * traffic_bit_ns;
        next_burst_ns = start_ns;
        continue;
      end
      idle = 1'b0;
      #(start_ns + (burst_bits + rise_bits) * traffic_bit_ns - IDLE_EARLY_NS - $realtime);
      idle = 1'b1;
      next_burst_ns = start_ns + (burst_bits + gap_bits) * traffic_bit_ns;
      start_ns = next_burst_ns;
    end
    idle = 1'b1;
  endtask

  // time from the rise of cal_done
  function automatic real since_cal_done_us();
    return ($realtime - cal_done_ns) / 1000.0;
  endfunction

  task automatic wait_after_cal_done(input real delay_us);
    if (cal_done_ns + delay_us * 1000.0 > $realtime)
      #(cal_done_ns + delay_us * 1000.0 - $realtime);
  endtask

  // MAC emulation: each retrim_due is answered with a quiet window and a retrim request

  int  retrims;
  int  retrims_due;
  int  retrim_offset_errors;
  real retrim_longest_us;
  bit  mac_on;

  initial begin
    retrims = 0;
    retrims_due = 0;
    retrim_offset_errors = 0;
    retrim_longest_us = 0.0;
    mac_on = 1'b0;
  end

  int  windows_cut;
  int  limit_rises_at_retrim;
  int  limit_rises_elsewhere;
  int  retrims_after_limit;
  bit  finishing_seen;
  int  cut_errors;
  int  sums_after_cut;
  real window_open_ns;
  real first_window_ns;
  real last_window_us;
  real longest_window_us;

  initial begin
    windows_cut = 0;
    cut_errors = 0;
    sums_after_cut = 0;
    window_open_ns = -1.0;
    first_window_ns = -1.0;
    last_window_us = 0.0;
    longest_window_us = 0.0;
  end

  // A stop that falls inside a retrim is taken when the retrim ends.
  task automatic report_stop();
    real asked_ns;
    int  counted;
    asked_ns = $realtime;
    counted = retrims;
    if (dut.sequencer.retrim_active) begin
      while (dut.sequencer.retrim_active)
        @(posedge refclk);

      // the MAC counts the retrim once it reads STATUS
      while (mac_on && retrims == counted)
        @(posedge refclk);
    end
    $display("stop time_us=%.3f sim_us=%.3f coarse=%0d trim_r=%0d trim_a=%0d trim_b=%0d track_wait=%0d trim_limit=%0d rep_pct=%.4f a_pct=%.4f b_pct=%.4f retrims=%0d retrim_wait_us=%.3f",
             since_cal_done_us(), now_us(), code, trim_r, trim_a, trim_b, track_wait, trim_limit,
             error_pct(0), error_pct(1), error_pct(2), retrims, ($realtime - asked_ns) / 1000.0);
  endtask

  task automatic print_retrim(input string kind, input real duration_us);
    logic [15:0] value;
    reg_read_word(OFFSETS, value);
    $display("retrim event=%s time_us=%.3f duration_us=%.3f window_us=%.3f coarse=%0d trim_r=%0d trim_a=%0d trim_b=%0d offset_a=%0d offset_b=%0d trim_limit=%0d a_pct=%.4f b_pct=%.4f",
             kind, since_cal_done_us(), duration_us, kind == "end" ? last_window_us : 0.0, code, trim_r, trim_a,
             trim_b, $signed(value[7:0]), $signed(value[15:8]), trim_limit, error_pct(1), error_pct(2));
    if ($signed(value[7:0]) != trim_a - trim_r || $signed(value[15:8]) != trim_b - trim_r)
      retrim_offset_errors = retrim_offset_errors + 1;
  endtask

  // The MAC opens a quiet window between bursts. Without traffic it raises idle itself.
  task automatic open_window();
    quiet = 1'b1;
    if (traffic_on) begin
      wait (idle === 1'b1);
    end else begin
      @(posedge refclk);
      #(REFERENCE_NS / 4.0);
      idle = 1'b1;
    end
    window_open_ns = $realtime;
    if (first_window_ns < 0.0)
      first_window_ns = $realtime;
  endtask

  task automatic close_window(input bit cut);
    if (!traffic_on) begin
      @(posedge refclk);
      #(REFERENCE_NS / 4.0);
      idle = cut ? 1'b0 : 1'b1;
    end
    quiet = 1'b0;
  endtask

  // Each retrim_due is answered after the MAC's delay. The first short_windows windows
  // last window_us and are then cut by traffic for gap_us, later ones last until STATUS
  // bit 14 falls.
  task automatic mac_retrims(input real delay_us, input bit burst);
    logic [15:0] value;
    real  started_ns;
    real  first_us;
    real  window_us;
    real  gap_us;
    int   short_windows;
    bit   done;
    bit   limit_before;
    first_us = plusarg_real("retrim_first_us", 0.0);
    window_us = plusarg_real("retrim_window_us", 0.0);
    gap_us = plusarg_real("retrim_gap_us", 200.0);
    short_windows = int'(plusarg_real("retrim_short_windows", 0.0));
    if (short_windows > 0 && window_us <= 0.0)
      $fatal(1, "short quiet windows need retrim_window_us");
    forever begin
      // poll STATUS for retrim_due
      do begin
        #(1000.0);
        reg_read_word(STATUS, value);
      end while (!value[RETRIM_DUE_BIT] || since_cal_done_us() < first_us);
      retrims_due = retrims_due + 1;

      // quiet window after the MAC's delay, then the request
      #(delay_us * 1000.0);
      open_window();
      print_retrim("start", 0.0);
      limit_before = trim_limit && limit_rises_at_retrim > 0;
      reg_write_word(CONTROL, mode_bit | TRACK | RETRIM);
      started_ns = $realtime;
      if (burst && retrims == 0)
        burst_in_retrim();

      done = 1'b0;
      while (!done) begin
        // a window cut short leaves the request open and the loop on the replica
        if (windows_cut < short_windows) begin
          while ($realtime - window_open_ns < window_us * 1000.0 && !done) begin
            #(100.0);
            reg_read_word(STATUS, value);
            done = !value[RETRIM_ACTIVE_BIT];
          end
          if (!done) begin
            close_window(1'b1);
            windows_cut = windows_cut + 1;
            repeat (8) @(posedge refclk);
            reg_read_word(STATUS, value);
            check(value[RETRIM_ACTIVE_BIT] === 1'b1 && !dut.sequencer.retrim && sel == 2'd0 &&
                  !hold_a && !hold_b,
                  $sformatf("cut window %0d at %.1f us: request open (STATUS bit 14 %0d), loop on the replica (sel %0d)",
                            windows_cut, since_cal_done_us(), value[RETRIM_ACTIVE_BIT], sel));
            sums_after_cut = 0;
            #(gap_us * 1000.0);
            check(sums_after_cut > 0,
                  $sformatf("%0d replica sums acted on by the loop between cut window %0d and the next",
                            sums_after_cut, windows_cut));
            open_window();
          end
        end else begin
          do begin
            #(100.0);
            reg_read_word(STATUS, value);
          end while (value[RETRIM_ACTIVE_BIT]);
          done = 1'b1;
        end
      end
      retrims = retrims + 1;
      if (limit_before && trim_limit)
        retrims_after_limit = retrims_after_limit + 1;
      last_window_us = ($realtime - window_open_ns) / 1000.0;
      if (last_window_us > longest_window_us)
        longest_window_us = last_window_us;
      if (($realtime - started_ns) / 1000.0 > retrim_longest_us)
        retrim_longest_us = ($realtime - started_ns) / 1000.0;
      print_retrim("end", ($realtime - started_ns) / 1000.0);
      close_window(1'b0);
    end
  endtask

  // why retrim_due rose, from the moves seen on the edge before
  int  dues_from_position;
  int  dues_from_trim_r;
  int  position_moved_seen;
  int  trim_r_moved_seen;
  real window_step_ns;
  real window_replica_ns;
  real worst_a_after_window_pct;
  real worst_b_after_window_pct;

  initial begin
    dues_from_position = 0;
    dues_from_trim_r = 0;
    limit_rises_at_retrim = 0;
    limit_rises_elsewhere = 0;
    retrims_after_limit = 0;
    window_step_ns = -1.0;
    window_replica_ns = -1.0;
    worst_a_after_window_pct = 0.0;
    worst_b_after_window_pct = 0.0;
  end

  always @(negedge refclk) begin
    position_moved_seen = dut.sequencer.position_moved;
    trim_r_moved_seen = dut.sequencer.trim_r_moved;
    finishing_seen = dut.sequencer.state == dut.sequencer.RETRIM_FINISH;
  end

  always @(posedge dut.sequencer.retrim_due) begin
    if (watch_loop) begin
      if (position_moved_seen >= 3)
        dues_from_position = dues_from_position + 1;
      else if (trim_r_moved_seen >= 3)
        dues_from_trim_r = dues_from_trim_r + 1;
    end
  end

  always @(posedge trim_limit) begin
    if (watch_loop) begin
      if (finishing_seen)
        limit_rises_at_retrim = limit_rises_at_retrim + 1;
      else
        limit_rises_elsewhere = limit_rises_elsewhere + 1;
    end
  end

  // the first coarse step and the first replica sum of a retrim after the first quiet window opened
  always @(code)
    if (watch_loop && first_window_ns >= 0.0 && window_step_ns < 0.0)
      window_step_ns = $realtime;

  always @(posedge refclk) begin
    if (first_window_ns >= 0.0 && window_replica_ns < 0.0 && dut.counter.done &&
        dut.sequencer.state == dut.sequencer.RETRIM_REPLICA_WAIT)
      window_replica_ns = $realtime;
    if (watch_loop && first_window_ns >= 0.0 && dut.counter.done && dut.counter.long_held) begin
      if (magnitude(error_pct(1)) > worst_a_after_window_pct)
        worst_a_after_window_pct = magnitude(error_pct(1));
      if (magnitude(error_pct(2)) > worst_b_after_window_pct)
        worst_b_after_window_pct = magnitude(error_pct(2));
    end
  end

  // replica sums that the loop acts on
  always @(posedge refclk)
    if (dut.sequencer.state == dut.sequencer.TRACK_WAIT && dut.counter.done)
      sums_after_cut = sums_after_cut + 1;

  // a pending coarse step lands in the first quiet window, before the retrim counts the replica
  bit pending_at_window;
  bit track_wait_at_window;

  always @(posedge quiet) begin
    if (first_window_ns < 0.0) begin
      pending_at_window = dut.sequencer.pending;
      track_wait_at_window = track_wait;
    end
  end

  // a burst while A is held open in a retrim

  real hold_a_fall_ns;
  real trim_a_change_ns;

  initial begin
    hold_a_fall_ns = -1.0;
    trim_a_change_ns = -1.0;
  end

  always @(negedge hold_a)
    hold_a_fall_ns = $realtime;

  always @(trim_a)
    trim_a_change_ns = $realtime;

  task automatic burst_in_retrim();
    int   data;
    int   trial;
    int   used;
    int   written;
    int   offset_before;
    real  burst_us;
    real  fall_ns;
    real  edge_ns;
    real  rise_ns;
    real  interrupted_ns;
    logic [15:0] value;
    burst_us = plusarg_real("retrim_burst_us", 1.6);

    // a window of A at a code other than its data code, a thousand cycles in
    while (!(dut.sequencer.retrim_hold_a && trim_a != dut.sequencer.data_code && dut.counter.gate))
      @(posedge refclk);
    repeat (1000) @(posedge refclk);
    data = dut.sequencer.data_code;
    trial = trim_a;
    interrupted_ns = gate_rise_ns;
    check(hold_a === 1'b1 && sel == 2'd1 && trial != data,
          $sformatf("A held open at trial code %0d against data code %0d before the burst", trial, data));

    // idle falls between reference edges
    #(REFERENCE_NS / 4.0);
    idle = 1'b0;
    fall_ns = $realtime;
    #(0.005);
    check(hold_a === 1'b0 && hold_a_fall_ns >= fall_ns && hold_a_fall_ns - fall_ns <= 0.005,
          $sformatf("hold_a falls %.3f ps after idle, before any reference edge", (hold_a_fall_ns - fall_ns) * 1000.0));
    @(posedge refclk);
    edge_ns = $realtime;
    #(1.0);
    check(trim_a == data && trim_a_change_ns >= edge_ns && trim_a_change_ns - edge_ns <= 0.005,
          $sformatf("trim_a back to data code %0d on the next reference edge, %0d at %.3f ns after it",
                    data, trim_a, trim_a_change_ns - edge_ns));

    // the loop takes the counter back on the next edge and the request stays open
    @(posedge refclk);
    #(1.0);
    check(sel == 2'd0 && !dut.sequencer.retrim && dut.sequencer.retrim_waiting &&
          (dut.sequencer.state == dut.sequencer.TRACK_REQUEST || dut.sequencer.state == dut.sequencer.TRACK_WAIT),
          $sformatf("loop resumes on the replica one edge later, sel %0d, request open %0d", sel,
                    dut.sequencer.retrim_waiting));
    reg_read_word(STATUS, value);
    check(value[RETRIM_ACTIVE_BIT] === 1'b1, $sformatf("STATUS bit 14 reads %0d after the cut", value[RETRIM_ACTIVE_BIT]));

    // the burst, then idle high again
    #(burst_us * 1000.0);
    @(posedge refclk);
    #(REFERENCE_NS / 4.0);
    check(trim_a == data && hold_a === 1'b0, $sformatf("A released at data code %0d through the burst", trim_a));
    idle = 1'b1;
    rise_ns = $realtime;

    // the retrim starts again with a replica sum, then A from its data code on a fresh window
    while (!(dut.sequencer.state == dut.sequencer.RETRIM_REPLICA_WAIT && dut.counter.done))
      @(posedge refclk);
    check(sel == 2'd0 && gate_rise_ns - rise_ns >= 64.0 * REFERENCE_NS,
          $sformatf("replica counted again from a window opened %.1f reference cycles after idle rose",
                    (gate_rise_ns - rise_ns) / REFERENCE_NS));
    while (!(dut.counter.done && dut.counter.long_held && sel == 2'd1))
      @(posedge refclk);
    used = gate_rise_ns == interrupted_ns;
    check(used == 0 && gate_rise_ns - rise_ns >= 64.0 * REFERENCE_NS,
          $sformatf("next count of A from a window opened %.1f reference cycles after idle rose, interrupted window %s",
                    (gate_rise_ns - rise_ns) / REFERENCE_NS, used ? "used" : "thrown away"));
    check(dut.sequencer.retrim_hold_a && trim_a == dut.sequencer.data_code,
          $sformatf("A's stage starts again from its data code %0d (trim_a %0d)", dut.sequencer.data_code, trim_a));

    // a code write is refused while the retrim runs
    while (!dut.sequencer.retrim_hold_b)
      @(posedge refclk);
    offset_before = $signed(dut.sequencer.offset_a);
    data = trim_a;
    written = data < 64 ? data + 5 : data - 5;
    reg_write_word(TRIM_A, written);
    repeat (2) @(posedge refclk);
    check(trim_a == data && $signed(dut.sequencer.offset_a) == offset_before,
          $sformatf("TRIM_A write of %0d refused during the retrim, trim_a %0d, offset_a %0d", written, trim_a,
                    $signed(dut.sequencer.offset_a)));
    reg_read_word(CONTROL, value);
    check(value[4] === 1'b1, $sformatf("CONTROL bit 4 reads %0d while the retrim runs", value[4]));
  endtask

  // write one code through the register port and return the codes just before it lands
  task automatic write_code(input logic [3:0] address, input int value, output int replica,
                            output int follower_a, output int follower_b);
    @(negedge refclk);
    replica = trim_r;
    follower_a = trim_a;
    follower_b = trim_b;
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge refclk);
    reg_write = 1'b0;
  endtask

  // trim_r written while the loop tracks, then trim_a put back at its calibrated code
  task automatic override_while_tracking(input real at_us, input int shift, input int calibrated_a);
    logic [15:0] value;
    int replica;
    int follower_a;
    int follower_b;
    int written;
    bit move_due;

    // trim_r: the band centre moves with it, A and B keep their codes
    wait_after_cal_done(at_us);
    @(negedge refclk);
    replica = trim_r;
    follower_a = trim_a;
    follower_b = trim_b;
    written = replica + shift;
    reg_addr = TRIM_R;
    reg_wdata = written;
    reg_write = 1'b1;
    @(negedge refclk);
    reg_write = 1'b0;
    check(trim_r == written && trim_a == follower_a && trim_b == follower_b,
          $sformatf("trim_r written from %0d to %0d at %.1f us, trim_a %0d and trim_b %0d kept (now %0d, %0d)",
                    replica, written, since_cal_done_us(), follower_a, follower_b, trim_a, trim_b));
    reg_read_word(BAND, value);
    check(value[14:8] == written, $sformatf("band centre moves to %0d, reads %0d", written, value[14:8]));
    reg_read_word(OFFSETS, value);
    check($signed(value[7:0]) == follower_a - written && $signed(value[15:8]) == follower_b - written,
          $sformatf("offsets become %0d and %0d, read %0d and %0d", follower_a - written,
                    follower_b - written, $signed(value[7:0]), $signed(value[15:8])));

    // trim_a written on the edge that takes the next sum, which calls for a move of trim_r
    do begin
      @(posedge refclk);
      #1;
    end while (!(dut.counter.done && dut.counter.long_held));
    move_due = dut.sequencer.track_move;
    write_code(TRIM_A, calibrated_a, replica, follower_a, follower_b);
    check(move_due && trim_r == replica && trim_a == calibrated_a,
          $sformatf("trim_a written to %0d on a sum that called for a move, trim_r kept at %0d (now %0d)",
                    calibrated_a, replica, trim_r));
    check($signed(dut.sequencer.offset_a) == trim_a - trim_r && $signed(dut.sequencer.offset_b) == trim_b - trim_r,
          $sformatf("offsets %0d and %0d match trim_a %0d and trim_b %0d against trim_r %0d",
                    $signed(dut.sequencer.offset_a), $signed(dut.sequencer.offset_b), trim_a, trim_b, trim_r));
    reg_read_word(OFFSETS, value);
    check($signed(value[7:0]) == calibrated_a - replica && $signed(value[15:8]) == follower_b - replica,
          $sformatf("OFFSETS read %0d and %0d", $signed(value[7:0]), $signed(value[15:8])));
  endtask

  task automatic run_track();
    int  waited;
    real until_us;
    real limit;
    real calibrated_rep_pct;
    real calibrated_a_pct;
    real minimum;
    int  start_coarse;
    int  calibrated_r;
    int  calibrated_a;
    int  calibrated_b;
    int  shift;
    string traffic_kind;
    string latest;
    oscillators.require();
    read_stops();
    until_us = plusarg_real("track_until_us", stops_us.size() > 0 ? stops_us[stops_us.size() - 1] : 0.0);
    if (!$value$plusargs("traffic=%s", traffic_kind))
      traffic_kind = "none";
    worst_ab_pct = 0.0;
    worst_a_pct = 0.0;
    worst_b_pct = 0.0;
    worst_rep_pct = 0.0;
    sums_checked = 0;
    band_violations = 0;
    stopped_while_tracking = 0;
    coarse_steps = 0;
    coarse_steps_idle_low = 0;
    coarse_steps_not_allowed = 0;
    latest_step_bits = -1.0e9;
    trim_steps = 0;
    idle = 1'b1;
    mode_bit = plusarg_real("half", 1.0) != 0.0 ? HALF : 16'd0;
    trace_on = plusarg_real("trace", 0.0) != 0.0;

    // hold the start set until cal_done, then count every time of the case from its rise
    oscillators.drift_from(1.0e18);
    calibrate(1'b1, plusarg_real("limit_us", 4000.0));
    calibrated_rep_pct = error_pct(0);
    calibrated_a_pct = error_pct(1);
    calibrated_r = trim_r;
    calibrated_a = trim_a;
    calibrated_b = trim_b;
    start_coarse = code;
    expect_flag("cal_done", cal_done);
    expect_flag("trim_limit", trim_limit);
    expect_offsets();
    if (!cal_done) begin
      $display("note cal_done never rose, so nothing was tracked");
      check(1'b0, "cal_done rises before tracking");
      check_monitors();
      finish_case("tracked=0");
      return;
    end
    oscillators.drift_from(cal_done_ns);
    watch_loop = 1'b1;

    shift = int'(plusarg_real("override_trim_r_shift", 0.0));
    mac_on = plusarg_real("retrim_delay_us", 0.0) > 0.0;
    if (mac_on && (shift != 0 || plusarg_real("toggle_tracking", 0.0) != 0.0))
      $fatal(1, "the MAC emulation shares the register port, so it runs without code writes");
    fork
      if (mac_on)
        mac_retrims(plusarg_real("retrim_delay_us", 0.0), plusarg_real("retrim_burst", 0.0) != 0.0);
      if (traffic_kind == "min_gap")
        traffic(cal_done_ns / 1000.0 + until_us, mode_bit == HALF);
      else if (traffic_kind != "none")
        $fatal(1, "unknown traffic %s", traffic_kind);
      if (shift != 0)
        override_while_tracking(plusarg_real("override_at_us", 100.0), shift, calibrated_a);
    join_none

    foreach (stops_us[index]) begin
      wait_after_cal_done(stops_us[index]);
      report_stop();
    end
    wait_after_cal_done(until_us);
    watch_loop = 1'b0;

    // without drift the loop brings trim_r back to its calibrated code, with A and B at their new offsets
    if (shift != 0)
      check(trim_r == calibrated_r && trim_a == calibrated_a - shift && trim_b == calibrated_b - shift,
            $sformatf("after the writes trim_r %0d, trim_a %0d, trim_b %0d, expected %0d, %0d, %0d",
                      trim_r, trim_a, trim_b, calibrated_r, calibrated_a - shift, calibrated_b - shift));

    // tracking off stops the count divider, and back on restarts the loop
    if (plusarg_real("toggle_tracking", 0.0) != 0.0) begin
      reg_write_word(CONTROL, mode_bit);
      repeat (4) @(posedge refclk);
      check(sel == 2'd3 && !dut.sequencer.tracking, $sformatf("tracking off stops the divider, sel %0d", sel));
      reg_write_word(CONTROL, mode_bit | TRACK);
      repeat (4) @(posedge refclk);
      check(sel == 2'd0 && dut.sequencer.tracking, $sformatf("tracking on selects the replica, sel %0d", sel));
      waited = 0;
      do begin
        @(posedge refclk);
        waited = waited + 1;
      end while (!(dut.counter.done && dut.counter.long_held) && waited < 10000);
      check(waited < 10000 && !dut.counter.timed_out, "a sum completes after tracking resumes");
    end

    // checks named by the case
    check(sums_checked >= int'(plusarg_real("min_sums", 1.0)),
          $sformatf("%0d sums compared after calibration", sums_checked));
    check(stopped_while_tracking == 0,
          $sformatf("count divider stopped in %0d cycles of tracking", stopped_while_tracking));
    check(band_violations == 0,
          $sformatf("trim_r left its %0d-code band in %0d cycles", BAND_CODES, band_violations));
    check(coarse_steps_not_allowed == 0,
          $sformatf("%0d of %0d coarse steps landed more than %.1f ns after idle was last sampled high",
                    coarse_steps_not_allowed, coarse_steps, 2.0 * REFERENCE_NS + STEP_TOLERANCE_NS));
    limit = plusarg_real("limit_ab_pct", -1.0);
    if (limit >= 0.0)
      check(worst_ab_pct <= limit, $sformatf("A and B within %.3f %% at every sum, limit %.2f %%", worst_ab_pct, limit));
    limit = plusarg_real("limit_rep_pct", -1.0);
    if (limit >= 0.0)
      check(worst_rep_pct <= limit, $sformatf("replica within %.3f %% at every sum, limit %.2f %%", worst_rep_pct, limit));
    if (plusarg_real("expect_opposite", 0.0) != 0.0)
      check(calibrated_rep_pct * calibrated_a_pct < 0.0,
            $sformatf("calibration residuals opposite: replica %.3f %%, A %.3f %%", calibrated_rep_pct, calibrated_a_pct));
    minimum = plusarg_real("min_coarse_steps", -1.0);
    if (minimum >= 0.0)
      check(coarse_steps >= int'(minimum), $sformatf("%0d coarse steps, at least %0d", coarse_steps, int'(minimum)));
    minimum = plusarg_real("max_coarse_steps", -1.0);
    if (minimum >= 0.0)
      check(coarse_steps <= int'(minimum), $sformatf("%0d coarse steps, at most %0d", coarse_steps, int'(minimum)));
    expect_flag("track_wait", track_wait);
    expect_flag("end_trim_limit", trim_limit);
    expect_flag("retrim_timeout", dut.sequencer.retrim_timeout);
    minimum = plusarg_real("min_retrims", -1.0);
    if (minimum >= 0.0) begin
      check(retrims_due >= 1 && retrims >= int'(minimum),
            $sformatf("retrim_due seen %0d times, %0d retrims, at least %0d", retrims_due, retrims, int'(minimum)));
      check(retrim_offset_errors == 0,
            $sformatf("OFFSETS differ from the codes at %0d retrim starts and ends", retrim_offset_errors));
    end
    if (plusarg_real("expect_pending_at_window", 0.0) != 0.0) begin
      check(pending_at_window && track_wait_at_window,
            $sformatf("coarse step pending (%0d) and track_wait set (%0d) when the first quiet window opens",
                      pending_at_window, track_wait_at_window));
      check(window_step_ns >= first_window_ns && window_replica_ns > window_step_ns && first_window_ns >= 0.0,
            $sformatf("coarse step lands %.3f us after the quiet window opened, %.3f us before the retrim's replica sum",
                      (window_step_ns - first_window_ns) / 1000.0, (window_replica_ns - window_step_ns) / 1000.0));
    end
    limit = plusarg_real("limit_ab_after_window_pct", -1.0);
    if (limit >= 0.0)
      check(first_window_ns >= 0.0 && worst_a_after_window_pct <= limit && worst_b_after_window_pct <= limit,
            $sformatf("A within %.3f %% and B within %.3f %% at every sum after the first quiet window opened, limit %.2f %%",
                      worst_a_after_window_pct, worst_b_after_window_pct, limit));
    minimum = plusarg_real("min_cut_windows", -1.0);
    if (minimum >= 0.0)
      check(windows_cut >= int'(minimum), $sformatf("%0d quiet windows cut short, at least %0d", windows_cut, int'(minimum)));
    minimum = plusarg_real("min_dues_from_trim_r", -1.0);
    if (minimum >= 0.0)
      check(dues_from_trim_r >= int'(minimum),
            $sformatf("retrim_due rose %0d times from trim_r's move alone and %0d from the position, at least %0d from trim_r",
                      dues_from_trim_r, dues_from_position, int'(minimum)));
    if (plusarg_real("expect_limit_at_retrim", 0.0) != 0.0) begin
      check(limit_rises_at_retrim == 1 && limit_rises_elsewhere == 0,
            $sformatf("trim_limit rose %0d times at the end of a retrim and %0d times elsewhere",
                      limit_rises_at_retrim, limit_rises_elsewhere));
      check(retrims_after_limit >= 1 && trim_limit,
            $sformatf("trim_limit still set after %0d later retrims", retrims_after_limit));
    end
    check_monitors();
    latest = "none";
    if (traffic_on && coarse_steps > 0)
      latest = $sformatf("%.1f", latest_step_bits);
    finish_case($sformatf("worst_ab_pct=%.4f worst_a_pct=%.4f worst_b_pct=%.4f worst_rep_pct=%.4f coarse_steps=%0d coarse_steps_idle_low=%0d latest_step_bits=%s trim_steps=%0d sums=%0d track_wait=%0d start_coarse=%0d end_coarse=%0d retrims=%0d retrim_longest_us=%.1f longest_window_us=%.1f windows_cut=%0d dues_from_trim_r=%0d",
                          worst_ab_pct, worst_a_pct, worst_b_pct, worst_rep_pct, coarse_steps, coarse_steps_idle_low,
                          latest, trim_steps, sums_checked, track_wait, start_coarse, code, retrims,
                          retrim_longest_us, longest_window_us, windows_cut, dues_from_trim_r));
  endtask

  // received words, earliest bit first

  logic received [0:65535];
  real  received_ns [0:65535];
  int   received_count;
  int   valid_cycles;
  int   invalid_cycles;
  int   valid_pattern_errors;
  logic last_valid;

  initial begin
    received_count = 0;
    valid_cycles = 0;
    invalid_cycles = 0;
    valid_pattern_errors = 0;
    last_valid = 1'b0;
  end

  always @(posedge word_clk) begin
    if (word_valid) begin
      for (int bit_index = 0; bit_index < 16; bit_index++) begin
        received[received_count] = word[bit_index];
        received_ns[received_count] = $realtime;
        received_count = received_count + 1;
      end
      valid_cycles = valid_cycles + 1;
    end else begin
      invalid_cycles = invalid_cycles + 1;
    end
    if (!half && valid_cycles + invalid_cycles > 8 && word_valid == last_valid)
      valid_pattern_errors = valid_pattern_errors + 1;
    last_valid = word_valid;
  end

  // bits as the 1:2 stage takes them, on the falling edge of wck
  logic captured [0:65535];
  real  captured_ns [0:65535];
  int   captured_count;

  initial
    captured_count = 0;

  always @(negedge wck) begin
    for (int index = 0; index < 4; index++) begin
      if (half) begin
        captured[captured_count] = q[index];
        captured[captured_count + 1] = q[4 + index];
        captured_ns[captured_count] = $realtime;
        captured_ns[captured_count + 1] = $realtime;
        captured_count = captured_count + 2;
      end else begin
        captured[captured_count] = q[index];
        captured_ns[captured_count] = $realtime;
        captured_count = captured_count + 1;
      end
    end
  end

  task automatic clear_received();
    captured_count = 0;
    received_count = 0;
    valid_cycles = 0;
    invalid_cycles = 0;
    valid_pattern_errors = 0;
    last_valid = 1'b0;
  endtask

  // bits sent, and where they turn up among those received

  logic sent [0:16383];
  int   sent_count;

  function automatic int find_sent(int first, int count, int from);
    bit same;
    for (int offset = from; offset + count <= received_count; offset++) begin
      same = 1'b1;
      for (int index = 0; index < count && same; index++)
        same = received[offset + index] === sent[first + index];
      if (same)
        return offset;
    end
    return -1;
  endfunction

  function automatic int find_captured(int first, int count);
    bit same;
    for (int offset = 0; offset + count <= captured_count; offset++) begin
      same = 1'b1;
      for (int index = 0; index < count && same; index++)
        same = captured[offset + index] === sent[first + index];
      if (same)
        return offset;
    end
    return -1;
  endfunction

  // PRBS7 from the generator, checked against its own recurrence
  task automatic collect_prbs(input int count, output int recurrence_errors);
    @(posedge refclk);
    recurrence_errors = 0;
    for (int index = 0; index < count; index++) begin
      @(negedge refclk);
      sent[index] = prbs_out;
      if (index >= 7 && sent[index] !== (sent[index - 6] ^ sent[index - 7]))
        recurrence_errors = recurrence_errors + 1;
    end
    sent_count = count;
  endtask

  // PRBS errors through the snapshot while they are injected

  task automatic run_prbs();
    int ones;
    int base;
    int compared;
    int recurrence_errors;
    int injected;
    int sent_errors;
    int reads;
    int bad_reads;
    int position;
    int found;
    int mismatches;
    int first_error;
    int spacing;
    int error_total;
    logic [15:0] value;
    logic [15:0] previous;
    logic flipped [0:16383];
    real  flipped_ns [0:16383];
    real  start_ns;
    bit   streaming;

    idle = 1'b0;
    reset_dut();
    lane.clear();
    clear_received();
    collect_prbs(6000, recurrence_errors);
    check(recurrence_errors == 0, $sformatf("generator follows x^7 + x^6 + 1, %0d misses", recurrence_errors));
    ones = 0;
    for (int index = 0; index < 127; index++)
      ones = ones + sent[index];
    check(ones == 64, $sformatf("one period of the generator holds %0d ones, 64 expected", ones));

    // flip bits at known places, after the checker has locked
    first_error = int'(plusarg_real("first_error_bit", 600.0));
    spacing = int'(plusarg_real("error_spacing_bits", 61.0));
    error_total = int'(plusarg_real("errors", 40.0));
    for (int index = 0; index < sent_count; index++)
      flipped[index] = 1'b0;
    injected = 0;
    for (int index = 0; index < error_total; index++) begin
      position = first_error + index * spacing;
      flipped[position] = 1'b1;
      injected = injected + 1;
    end

    // idle line, then the stream on one clock
    reg_write_word(CONTROL, HALF | TRACK);
    lane.append(1'b0, 1'b1);
    for (int index = 0; index < sent_count; index++)
      lane.append(sent[index] ^ flipped[index], 1'b1);
    start_ns = $realtime + SLOT_NS;
    for (int index = 0; index < sent_count; index++)
      flipped_ns[index] = start_ns + index * SLOT_NS;

    streaming = 1'b1;
    reads = 0;
    bad_reads = 0;
    previous = 16'd0;
    fork
      begin
        lane.play();
        streaming = 1'b0;
      end
      begin
        while (streaming) begin
          #(100.0);
          reg_read_word(PRBS_ERRORS, value);
          sent_errors = 0;
          for (int index = 0; index < sent_count; index++)
            if (flipped[index] && flipped_ns[index] < $realtime)
              sent_errors = sent_errors + 1;
          reads = reads + 1;
          if (value < previous || value > sent_errors)
            bad_reads = bad_reads + 1;
          previous = value;
        end
      end
    join

    reg_read_word(PRBS_ERRORS, value);
    check(reads >= 20, $sformatf("%0d reads while errors were injected", reads));
    check(bad_reads == 0, $sformatf("%0d reads above the errors sent or below the read before", bad_reads));
    check(value == injected, $sformatf("final count %0d for %0d flipped bits", value, injected));

    // the word path returns the stream in order, placed by its flipped bits
    for (int index = 0; index < sent_count; index++)
      sent[8192 + index] = sent[index] ^ flipped[index];
    found = find_sent(8192 + first_error - 50, 300, 0);
    base = found - (first_error - 50);
    mismatches = 0;
    compared = 0;
    if (found >= 0)
      for (int index = 0; index < sent_count; index++)
        if (base + index >= 0 && base + index < received_count) begin
          compared = compared + 1;
          if (received[base + index] !== sent[8192 + index])
            mismatches = mismatches + 1;
        end
    check(found >= 0 && mismatches == 0,
          $sformatf("word path returns the stream in order: %0d bits compared, %0d mismatches", compared, mismatches));
    check(found >= 0 && base + 100 >= 0 && base + sent_count - 40 <= received_count,
          $sformatf("word path delivered every bit from 100 to %0d bits before the end", 40));
    finish_case($sformatf("prbs_errors_read=%0d prbs_errors_injected=%0d reads=%0d", value, injected, reads));
  endtask

  // full-rate words: valid on every other word clock

  task automatic run_full_rate();
    int recurrence_errors;
    int found;
    int mismatches;
    logic [15:0] value;
    idle = 1'b0;
    reset_dut();
    lane.clear();
    clear_received();
    reg_write_word(CONTROL, TRACK);
    collect_prbs(1500, recurrence_errors);
    lane.append(1'b0, 1'b0);
    for (int index = 0; index < sent_count; index++)
      lane.append(sent[index], 1'b0);
    lane.play();
    found = find_sent(0, 64, 0);
    mismatches = 0;
    if (found >= 0)
      for (int index = 0; index < sent_count && found + index < received_count; index++)
        if (received[found + index] !== sent[index])
          mismatches = mismatches + 1;
    reg_read_word(PRBS_ERRORS, value);
    check(half === 1'b0, "half is low in full-rate mode");
    check(valid_pattern_errors == 0 && valid_cycles > 10 && valid_cycles - invalid_cycles <= 1 && invalid_cycles - valid_cycles <= 1,
          $sformatf("word_valid alternates: %0d valid, %0d empty, %0d breaks", valid_cycles, invalid_cycles, valid_pattern_errors));
    check(found >= 0 && mismatches == 0,
          $sformatf("bits in order: found at %0d, %0d mismatches", found, mismatches));
    check(value == 0, $sformatf("PRBS checker counts %0d errors at 625 Mb/s", value));
    finish_case($sformatf("valid_words=%0d empty_words=%0d", valid_cycles, invalid_cycles));
  endtask

  // bursts at the shortest gap, with idle driven as the MAC would

  int freeze_late;
  real freeze_worst_ns;
  real idle_edge_ns;

  always @(idle) begin
    idle_edge_ns = $realtime;
    fork
      begin
        #1.0;
        if (freeze !== idle)
          freeze_late = freeze_late + 1;
      end
    join_none
  end

  always @(freeze)
    if ($realtime - idle_edge_ns > freeze_worst_ns)
      freeze_worst_ns = $realtime - idle_edge_ns;

  // line of bursts and gaps, positions in bits from the start of the line
  int   line_bits;
  int   burst_starts [$];
  int   burst_ends [$];
  int   idle_bits [$];
  logic idle_levels [$];
  bit   line_half;

  task automatic start_line(input bit half_rate);
    lane.clear();
    clear_received();
    burst_starts.delete();
    burst_ends.delete();
    idle_bits.delete();
    idle_levels.delete();
    line_half = half_rate;
    line_bits = 0;
    add_zeros(LEAD_IN_BITS);
  endtask

  task automatic add_zeros(input int count);
    for (int index = 0; index < count; index++)
      lane.append(1'b0, line_half);
    line_bits = line_bits + count;
  endtask

  // a burst of sent[first] onwards, with idle falling lead bits before its first bit
  task automatic add_burst(input int first, input int count, input int lead_bits);
    idle_bits.push_back(line_bits - lead_bits);
    idle_levels.push_back(1'b0);
    burst_starts.push_back(line_bits);
    for (int index = 0; index < count; index++)
      lane.append(sent[first + index], line_half);
    line_bits = line_bits + count;
    burst_ends.push_back(line_bits);
  endtask

  // a gap with idle rising rise bits after the end of the last bit
  task automatic add_gap(input int count, input int rise_bits);
    idle_bits.push_back(line_bits + rise_bits);
    idle_levels.push_back(1'b1);
    add_zeros(count);
  endtask

  // play the line from 0.2 ns after a reference edge, idle high until its first fall
  task automatic play_line(output real base_ns);
    real bit_ns;
    bit_ns = bit_time_ns(line_half);
    @(posedge refclk);
    #(BIT_OFFSET_NS);
    base_ns = $realtime;
    fork
      begin
        for (int index = 0; index < idle_bits.size(); index++) begin
          #(base_ns + idle_bits[index] * bit_ns - IDLE_EARLY_NS - $realtime);
          idle = idle_levels[index];
        end
      end
    join_none
    lane.play();
  endtask

  // reset with the lane cleared first, so that every run starts from the same word phase
  task automatic reset_for_line(input bit half_rate);
    idle = 1'b1;
    lane.clear();
    reset_dut();
    reg_write_word(CONTROL, (half_rate ? HALF : 16'd0) | TRACK);
  endtask

  // preamble of 1010, then count bits of the generator's stream from phase
  task automatic fill_burst(input int first, input int phase, input int count, input bit inverted);
    for (int index = 0; index < PREAMBLE_BITS; index++)
      sent[first + index] = index % 2 == 0;
    for (int index = 0; index < count; index++)
      sent[first + PREAMBLE_BITS + index] = sent[phase + index] ^ inverted;
  endtask

  // idle at one edge of its window around the shortest gap, for every word alignment

  // The clock starts on the first bit of the first burst in every run, and the payload
  // grows by one bit from one alignment to the next, so 16 alignments put the burst's
  // last bit at each of the 16 positions of a word, and so of a wck cycle (8 bits at
  // 1.25 Gb/s, 4 at 625 Mb/s). The case checks that coverage on the bits received.
  task automatic run_idle_window();
    int   rise_bits;
    int   lead_bits;
    int   gap_bits;
    int   alignments;
    int   payload_bits;
    int   burst_bits;
    int   capture_bits;
    int   recurrence_errors;
    int   found;
    int   found_second;
    int   taken;
    int   taken_in_time;
    int   words_in_time;
    int   word_positions;
    int   capture_positions;
    bit   half_rate;
    bit   stopped;
    bit   word_seen [16];
    bit   capture_seen [8];
    real  bit_ns;
    real  base_ns;
    real  stop_ns;
    real  last_bit_end_ns;
    real  capture_margin_ns;
    real  word_margin_ns;
    real  latency_ns;
    real  worst_capture_ns;
    real  worst_word_ns;
    real  worst_latency_ns;

    rise_bits = int'(plusarg_real("idle_rise_bits", 28.0));
    lead_bits = int'(plusarg_real("idle_lead_bits", 4.0));
    gap_bits = int'(plusarg_real("gap_bits", 48.0));
    alignments = int'(plusarg_real("alignments", 16.0));
    half_rate = plusarg_real("half", 1.0) != 0.0;
    bit_ns = bit_time_ns(half_rate);
    capture_bits = half_rate ? 8 : 4;
    freeze_late = 0;
    freeze_worst_ns = 0.0;
    taken_in_time = 0;
    words_in_time = 0;
    worst_capture_ns = 1.0e9;
    worst_word_ns = 1.0e9;
    worst_latency_ns = 0.0;
    foreach (word_seen[index])
      word_seen[index] = 1'b0;
    foreach (capture_seen[index])
      capture_seen[index] = 1'b0;

    for (int alignment = 0; alignment < alignments; alignment++) begin
      payload_bits = 128 + alignment;
      burst_bits = PREAMBLE_BITS + payload_bits;

      // both bursts: a 1010 preamble and PRBS7, the second payload inverted
      reset_for_line(half_rate);
      if (alignment == 0)
        collect_prbs(1024, recurrence_errors);
      fill_burst(4096, 0, payload_bits, 1'b0);
      fill_burst(8192, 0, payload_bits, 1'b1);

      // line: lead-in, burst, gap, burst, 40 bits with idle low
      start_line(half_rate);
      add_burst(4096, burst_bits, lead_bits);
      add_gap(gap_bits, rise_bits);
      add_burst(8192, burst_bits, lead_bits);
      add_zeros(40);
      play_line(base_ns);
      stopped = lane.stop_ns.size() == 1 && lane.start_ns.size() == 2;
      stop_ns = lane.stop_ns.size() > 0 ? lane.stop_ns[0] : 1.0e12;
      last_bit_end_ns = base_ns + burst_ends[0] * bit_ns;

      // first payload taken in by the 1:2 stage before the clock stopped
      taken = find_captured(4096 + PREAMBLE_BITS, payload_bits);
      capture_margin_ns = taken >= 0 ? stop_ns - captured_ns[taken + payload_bits - 1] : -1.0e9;
      if (capture_margin_ns > 0.0)
        taken_in_time = taken_in_time + 1;
      if (capture_margin_ns < worst_capture_ns)
        worst_capture_ns = capture_margin_ns;
      if (taken >= 0)
        capture_seen[(taken + payload_bits - 1) % capture_bits] = 1'b1;

      // word with the last bit out before the clock stopped, and the next payload after it
      found = find_sent(4096 + PREAMBLE_BITS, payload_bits, 0);
      found_second = found >= 0 ? find_sent(8192 + PREAMBLE_BITS, payload_bits, found + payload_bits) : -1;
      word_margin_ns = found >= 0 ? stop_ns - received_ns[found + payload_bits - 1] : -1.0e9;
      latency_ns = found >= 0 ? received_ns[found + payload_bits - 1] - last_bit_end_ns : 1.0e9;
      if (word_margin_ns > 0.0 && stopped)
        words_in_time = words_in_time + 1;
      if (word_margin_ns < worst_word_ns)
        worst_word_ns = word_margin_ns;
      if (latency_ns > worst_latency_ns)
        worst_latency_ns = latency_ns;
      if (found >= 0)
        word_seen[(found + payload_bits - 1) % 16] = 1'b1;
      $display("alignment %0d: payload %0d bits, last bit taken %.2f ns and clocked out in a word %.2f ns before the clock stopped, %.1f bits after the burst, payloads at word bits %0d and %0d",
               alignment, payload_bits, capture_margin_ns, word_margin_ns, latency_ns / bit_ns,
               found, found_second);
      check(stopped && word_margin_ns > 0.0 && found_second >= 0,
            $sformatf("alignment %0d: last word out %.2f ns before the clock stopped, next payload %s",
                      alignment, word_margin_ns, found_second >= 0 ? "in order" : "missing or out of order"));
    end

    word_positions = 0;
    foreach (word_seen[index])
      word_positions = word_positions + word_seen[index];
    capture_positions = 0;
    for (int index = 0; index < capture_bits; index++)
      capture_positions = capture_positions + capture_seen[index];
    check(word_positions == 16 && capture_positions == capture_bits,
          $sformatf("last bit at %0d of 16 word positions and %0d of %0d wck cycle positions",
                    word_positions, capture_positions, capture_bits));
    check(freeze_late == 0 && freeze_worst_ns <= 1.0,
          $sformatf("freeze follows idle within %.3f ns, %0d late", freeze_worst_ns, freeze_late));
    finish_case($sformatf("alignments=%0d words_before_stop=%0d worst_word_margin_ns=%.2f worst_word_latency_bits=%.1f taken_in_time=%0d worst_take_margin_ns=%.2f word_positions=%0d freeze_ns=%.3f",
                          alignments, words_in_time, worst_word_ns, worst_latency_ns / bit_ns,
                          taken_in_time, worst_capture_ns, word_positions, freeze_worst_ns));
  endtask

  // PRBS7 bursts at the shortest gap, idle at each edge of its window, every word alignment

  // Both bursts carry true PRBS7 from different phases of the generator's stream. A short
  // third burst of preamble restarts the word clock, so the snapshot carries every error
  // counted at the end of the second burst before PRBS_ERRORS is read.
  task automatic run_prbs_bursts();
    int   rise_bits [2];
    int   lead_bits;
    int   gap_bits;
    int   alignments;
    int   payload_bits;
    int   recurrence_errors;
    int   runs;
    int   error_runs;
    int   relock_runs;
    int   worst_errors;
    int   first_lock;
    int   drop;
    int   relock;
    int   flipped;
    bit   half_rate;
    bit   streaming;
    real  bit_ns;
    real  base_ns;
    real  second_ns;
    real  third_ns;
    real  read_ns [$];
    logic read_lock [$];
    logic [15:0] value;

    rise_bits[0] = int'(plusarg_real("idle_rise_bits", 28.0));
    rise_bits[1] = int'(plusarg_real("idle_rise_late_bits", 34.0));
    lead_bits = int'(plusarg_real("idle_lead_bits", 4.0));
    gap_bits = int'(plusarg_real("gap_bits", 48.0));
    alignments = int'(plusarg_real("alignments", 16.0));
    half_rate = plusarg_real("half", 1.0) != 0.0;
    flipped = int'(plusarg_real("flip_from_end_bits", 0.0));
    bit_ns = bit_time_ns(half_rate);
    runs = 0;
    error_runs = 0;
    relock_runs = 0;
    worst_errors = 0;

    for (int alignment = 0; alignment < alignments; alignment++) begin
      foreach (rise_bits[side]) begin
        payload_bits = 128 + alignment;
        reset_for_line(half_rate);
        if (runs == 0)
          collect_prbs(1024, recurrence_errors);
        fill_burst(4096, 0, payload_bits, 1'b0);
        fill_burst(8192, 300, payload_bits, 1'b0);
        fill_burst(12288, 0, 80, 1'b0);

        // one error in the second payload, counted from its last bit, when the case asks
        if (flipped > 0)
          sent[8192 + PREAMBLE_BITS + payload_bits - flipped] = !sent[8192 + PREAMBLE_BITS + payload_bits - flipped];

        // line: lead-in, burst, gap, burst, gap, preamble burst, 64 bits with idle low
        start_line(half_rate);
        add_burst(4096, PREAMBLE_BITS + payload_bits, lead_bits);
        add_gap(gap_bits, rise_bits[side]);
        add_burst(8192, PREAMBLE_BITS + payload_bits, lead_bits);
        add_gap(gap_bits, rise_bits[side]);
        add_burst(12288, 96, lead_bits);
        add_zeros(64);

        // STATUS on every reference cycle while the line plays
        read_ns.delete();
        read_lock.delete();
        streaming = 1'b1;
        fork
          begin
            play_line(base_ns);
            streaming = 1'b0;
          end
          begin
            while (streaming) begin
              reg_read_word(STATUS, value);
              read_ns.push_back($realtime);
              read_lock.push_back(value[12]);
            end
          end
        join
        repeat (4) @(posedge refclk);
        reg_read_word(PRBS_ERRORS, value);

        // lock in the first burst, lost at its end, and regained in the second
        second_ns = base_ns + burst_starts[1] * bit_ns;
        third_ns = base_ns + burst_starts[2] * bit_ns;
        first_lock = -1;
        drop = -1;
        relock = -1;
        foreach (read_lock[index]) begin
          if (first_lock < 0 && read_lock[index] === 1'b1)
            first_lock = index;
          else if (first_lock >= 0 && drop < 0 && read_lock[index] === 1'b0)
            drop = index;
          else if (drop >= 0 && relock < 0 && read_lock[index] === 1'b1)
            relock = index;
        end
        runs = runs + 1;
        if (value != 0)
          error_runs = error_runs + 1;
        if (value > worst_errors)
          worst_errors = value;
        if (first_lock >= 0 && read_ns[first_lock] < second_ns && drop >= 0 && relock >= 0 &&
            read_ns[relock] > second_ns && read_ns[relock] < third_ns)
          relock_runs = relock_runs + 1;
        $display("alignment %0d: idle %0d bits after each burst, PRBS_ERRORS %0d, lock at %.1f ns, lost at %.1f ns, regained at %.1f ns, second burst %.1f to %.1f ns",
                 alignment, rise_bits[side], value,
                 first_lock >= 0 ? read_ns[first_lock] - base_ns : -1.0,
                 drop >= 0 ? read_ns[drop] - base_ns : -1.0,
                 relock >= 0 ? read_ns[relock] - base_ns : -1.0,
                 second_ns - base_ns, third_ns - base_ns);
        check(value == 0, $sformatf("alignment %0d, idle at %0d bits: PRBS_ERRORS reads %0d",
                                    alignment, rise_bits[side], value));
      end
    end

    check(relock_runs == runs,
          $sformatf("checker locked in the first burst, lost the lock at its end and locked again in the second in %0d of %0d runs",
                    relock_runs, runs));
    check(recurrence_errors == 0, $sformatf("generator follows x^7 + x^6 + 1, %0d misses", recurrence_errors));
    finish_case($sformatf("runs=%0d runs_with_errors=%0d worst_prbs_errors=%0d relocked=%0d",
                          runs, error_runs, worst_errors, relock_runs));
  endtask

  // registers: reset values and overrides

  task automatic expect_register(input logic [3:0] address, input logic [15:0] wanted, input string name);
    logic [15:0] value;
    reg_read_word(address, value);
    check(value == wanted, $sformatf("%s reads 0x%04x, expected 0x%04x", name, value, wanted));
  endtask

  task automatic run_registers();
    logic [15:0] value;
    reset_dut();
    expect_register(CONTROL, 16'h0005, "CONTROL after reset");
    expect_register(STATUS, 16'h0000, "STATUS after reset");
    expect_register(COARSE, 16'd64, "COARSE after reset");
    expect_register(TRIM_R, 16'd42, "TRIM_R after reset");
    expect_register(TRIM_A, 16'd42, "TRIM_A after reset");
    expect_register(TRIM_B, 16'd42, "TRIM_B after reset");
    expect_register(OFFSETS, 16'h0000, "OFFSETS after reset");
    expect_register(BAND, 16'h2a02, "BAND after reset");
    check(code == 7'd64 && trim_r == 7'd42 && trim_a == 7'd42 && trim_b == 7'd42,
          $sformatf("codes after reset %0d %0d %0d %0d", code, trim_r, trim_a, trim_b));
    check(sel == 2'd3, $sformatf("count divider stopped after reset, sel %0d", sel));
    reg_read_word(STATUS, value);
    check(value[15:13] == 3'b000, $sformatf("retrim bits of STATUS after reset %b", value[15:13]));

    // a retrim request with no calibration behind it is ignored
    reg_write_word(CONTROL, HALF | TRACK | RETRIM);
    repeat (4) @(posedge refclk);
    expect_register(CONTROL, 16'h0005, "CONTROL after a retrim request while not tracking");
    expect_register(STATUS, 16'h0000, "STATUS after a retrim request while not tracking");
    check(hold_a === 1'b0 && hold_b === 1'b0 && sel == 2'd3,
          $sformatf("no follower held and the divider stopped, sel %0d", sel));

    // trim_r moves the band centre and the offsets, and leaves trim_a and trim_b
    reg_write_word(COARSE, 16'd100);
    reg_write_word(TRIM_R, 16'd10);
    check(code == 7'd100 && trim_r == 7'd10 && trim_a == 7'd42 && trim_b == 7'd42,
          $sformatf("codes after writing COARSE and TRIM_R %0d %0d %0d %0d", code, trim_r, trim_a, trim_b));
    expect_register(COARSE, 16'd100, "COARSE override");
    expect_register(TRIM_R, 16'd10, "TRIM_R override");
    expect_register(OFFSETS, 16'h2020, "OFFSETS after TRIM_R 10");
    expect_register(BAND, 16'h0a02, "BAND after TRIM_R 10");

    // trim_a and trim_b move their own offsets, +117 beyond seven bits
    reg_write_word(TRIM_A, 16'd127);
    reg_write_word(TRIM_B, 16'd0);
    check(trim_a == 7'd127 && trim_b == 7'd0, $sformatf("trim_a %0d and trim_b %0d written", trim_a, trim_b));
    expect_register(TRIM_A, 16'd127, "TRIM_A override");
    expect_register(TRIM_B, 16'd0, "TRIM_B override");
    expect_register(OFFSETS, 16'hf675, "OFFSETS with A +117 and B -10");

    // both ends of the offsets' range
    reg_write_word(TRIM_R, 16'd127);
    expect_register(OFFSETS, 16'h8100, "OFFSETS with trim_r at 127, B -127");
    expect_register(BAND, 16'h7f02, "BAND after TRIM_R 127");
    reg_write_word(TRIM_R, 16'd0);
    expect_register(OFFSETS, 16'h007f, "OFFSETS with trim_r at 0, A +127");
    check(trim_a == 7'd127 && trim_b == 7'd0, $sformatf("trim_a %0d and trim_b %0d kept", trim_a, trim_b));

    reg_write_word(CONTROL, 16'd0);
    check(half === 1'b0, "mode bit drives half low");
    reg_write_word(CONTROL, HALF | TRACK);
    check(half === 1'b1, "mode bit drives half high");
    finish_case("");
  endtask

  // scenario from the case file

  initial begin
    string scenario;
    rst_n = 1'b0;
    idle = 1'b1;
    reg_addr = 4'd0;
    reg_wdata = 16'd0;
    reg_write = 1'b0;
    checks = 0;
    failed = 0;
    if (!$value$plusargs("case=%s", case_name))
      case_name = "unnamed";
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "no +scenario given");
    $display("bench case %s scenario %s", case_name, scenario);
    if (scenario == "calibrate")
      run_calibrate();
    else if (scenario == "offset")
      run_offset();
    else if (scenario == "track")
      run_track();
    else if (scenario == "prbs")
      run_prbs();
    else if (scenario == "full_rate_words")
      run_full_rate();
    else if (scenario == "idle_window")
      run_idle_window();
    else if (scenario == "prbs_bursts")
      run_prbs_bursts();
    else if (scenario == "registers")
      run_registers();
    else
      $fatal(1, "unknown scenario %s", scenario);
    $display("bench end");
    $finish;
  end

endmodule
