// Oscillator and count divider model

`timescale 1ns/1fs

module oscillator_model (
  input  logic [1:0] sel,
  input  logic       hold_a,
  input  logic       hold_b,
  input  logic [6:0] coarse,
  input  logic [6:0] trim_r,
  input  logic [6:0] trim_a,
  input  logic [6:0] trim_b,
  output logic       fdiv
);

  localparam int REPLICA = 0;
  localparam int OSC_A = 1;
  localparam int OSC_B = 2;

  // trim code of the coarse search, against which the trim share is taken
  localparam real REFERENCE_TRIM = 42.0;

  string prefix [3] = '{"rep", "a", "b"};

  real t0_ns [3];
  real k_ns [3];
  real beta [3];
  real m [3];
  real t0_end_ns [3];
  real k_end_ns [3];
  real beta_end [3];
  real m_end [3];
  real drift_pct [3];
  int  stuck [3];
  real drift_start_us;
  real drift_stop_us;
  real back_start_us;
  real back_stop_us;
  real drift_origin_ns;
  int  missing;
  string missing_names;

  // read one parameter, counting those that are missing
  function automatic real required(string name);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    missing = missing + 1;
    missing_names = {missing_names, " +", name};
    return 0.0;
  endfunction

  function automatic real optional(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  // bias of one oscillator relative to code 64 and the reference trim
  function automatic real bias(int index, int code, int trim, bit end_set);
    real mx;
    mx = end_set ? m_end[index] : m[index];
    return (64.0 + code) / 128.0 * (mx + trim) / (mx + REFERENCE_TRIM);
  endfunction

  function automatic real period_set_ns(int index, int code, int trim, bit end_set);
    if (end_set)
      return t0_end_ns[index] + k_end_ns[index] * $pow(bias(index, code, trim, 1'b1), -beta_end[index]);
    return t0_ns[index] + k_ns[index] * $pow(bias(index, code, trim, 1'b0), -beta[index]);
  endfunction

  // time on the drift window's clock, which starts at drift_origin_ns
  function automatic real drift_clock_us();
    return ($realtime - drift_origin_ns) / 1000.0;
  endfunction

  // share of the drift window passed at the present time, returning to 0 over the back window
  function automatic real drift_fraction();
    real now_us;
    now_us = drift_clock_us();
    if (drift_stop_us <= drift_start_us || now_us <= drift_start_us)
      return 0.0;
    if (back_stop_us > back_start_us && now_us >= back_stop_us)
      return 0.0;
    if (back_stop_us > back_start_us && now_us > back_start_us)
      return 1.0 - (now_us - back_start_us) / (back_stop_us - back_start_us);
    if (now_us >= drift_stop_us)
      return 1.0;
    return (now_us - drift_start_us) / (drift_stop_us - drift_start_us);
  endfunction

  function automatic real frequency_mhz(int index, int code, int trim);
    real fraction;
    real period;
    fraction = drift_fraction();
    period = period_set_ns(index, code, trim, 1'b0) * (1.0 - fraction) +
             period_set_ns(index, code, trim, 1'b1) * fraction;
    return 1000.0 / period * (1.0 + drift_pct[index] / 100.0 * fraction);
  endfunction

  function automatic int trim_of(int index);
    if (index == REPLICA)
      return trim_r;
    if (index == OSC_A)
      return trim_a;
    return trim_b;
  endfunction

  function automatic real present_mhz(int index);
    return frequency_mhz(index, coarse, trim_of(index));
  endfunction

  // selected oscillator, or -1 when the divider stands still
  function automatic int selected();
    if (sel == 2'd0 && stuck[REPLICA] == 0)
      return REPLICA;
    if (sel == 2'd1 && hold_a && stuck[OSC_A] == 0)
      return OSC_A;
    if (sel == 2'd2 && hold_b && stuck[OSC_B] == 0)
      return OSC_B;
    return -1;
  endfunction

  initial begin
    missing = 0;
    missing_names = "";
    for (int index = 0; index < 3; index++) begin
      t0_ns[index] = required({prefix[index], "_t0_ns"});
      k_ns[index] = required({prefix[index], "_k_ns"});
      beta[index] = required({prefix[index], "_beta"});
      m[index] = required({prefix[index], "_m"});
      t0_end_ns[index] = optional({prefix[index], "_t0_end_ns"}, t0_ns[index]);
      k_end_ns[index] = optional({prefix[index], "_k_end_ns"}, k_ns[index]);
      beta_end[index] = optional({prefix[index], "_beta_end"}, beta[index]);
      m_end[index] = optional({prefix[index], "_m_end"}, m[index]);
      drift_pct[index] = optional({prefix[index], "_drift_pct"}, 0.0);
      stuck[index] = optional({prefix[index], "_stuck"}, 0.0) != 0.0;
    end
    drift_start_us = optional("drift_start_us", 0.0);
    drift_stop_us = optional("drift_stop_us", 0.0);
    back_start_us = optional("drift_back_start_us", 0.0);
    back_stop_us = optional("drift_back_stop_us", 0.0);
    if (back_stop_us > back_start_us && back_start_us < drift_stop_us)
      $fatal(1, "the drift turns back at %.1f us, before it stops at %.1f us", back_start_us, drift_stop_us);
    drift_origin_ns = 0.0;
  end

  // Move the drift window's time origin, so that its start and stop count from then.
  // An origin far ahead holds the start set.
  task automatic drift_from(input real origin_ns);
    drift_origin_ns = origin_ns;
    if (missing == 0)
      refresh();
    update();
  endtask

  // stop a case that needs the oscillators but lacks their parameters
  task automatic require();
    if (missing != 0)
      $fatal(1, "missing oscillator parameters:%s", missing_names);
  endtask

  // periods at the present codes, kept so that each edge costs no power function
  real period_start_ns [3];
  real period_end_ns [3];

  task automatic refresh();
    for (int index = 0; index < 3; index++) begin
      period_start_ns[index] = period_set_ns(index, coarse, trim_of(index), 1'b0);
      period_end_ns[index] = period_set_ns(index, coarse, trim_of(index), 1'b1);
    end
  endtask

  function automatic real present_period_ns(int index);
    real fraction;
    fraction = drift_fraction();
    return (period_start_ns[index] * (1.0 - fraction) + period_end_ns[index] * fraction) /
           (1.0 + drift_pct[index] / 100.0 * fraction);
  endfunction

  // half period of fdiv, renewed on every control change and every 0.5 us of drift
  real  half_period_ns;
  int   running;
  event wake;

  task automatic update();
    running = missing == 0 ? selected() : -1;
    if (running >= 0) begin
      half_period_ns = 4.0 * present_period_ns(running);
      -> wake;
    end
  endtask

  always @(sel or hold_a or hold_b or coarse or trim_r or trim_a or trim_b) begin
    if (missing == 0)
      refresh();
    update();
  end

  initial begin
    running = -1;
    #0.001;
    if (missing == 0)
      refresh();
    update();
    forever begin
      #500.0;
      if (drift_stop_us > drift_start_us && drift_clock_us() >= drift_start_us &&
          (drift_clock_us() <= drift_stop_us + 1.0 ||
           back_stop_us > back_start_us && drift_clock_us() >= back_start_us && drift_clock_us() <= back_stop_us + 1.0))
        update();
    end
  end

  // divide by 8: half an fdiv period is four oscillator periods
  initial begin
    fdiv = 1'b0;
    forever begin
      if (running >= 0)
        #(half_period_ns) fdiv = ~fdiv;
      else
        @(wake);
    end
  end

endmodule
