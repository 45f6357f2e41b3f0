// Calibration sequencer and frequency-locked loop

module calibration (
  input  logic        refclk,
  input  logic        reset_n,

  input  logic        start,
  input  logic        track_enable,
  input  logic        idle_seen,
  input  logic        idle,
  input  logic        idle_sampled,
  input  logic        retrim_request,

  input  logic        write_coarse,
  input  logic        write_trim_r,
  input  logic        write_trim_a,
  input  logic        write_trim_b,
  input  logic [6:0]  write_value,

  input  logic        measure_ready,
  output logic        measure_request,
  output logic        measure_long,
  input  logic        measure_done,
  input  logic [15:0] measure_count,
  input  logic        measure_timed_out,

  output logic [1:0]  sel,
  output logic        hold_a,
  output logic        hold_b,
  output logic [6:0]  coarse,
  output logic [6:0]  trim_r,
  output logic [6:0]  trim_a,
  output logic [6:0]  trim_b,

  output logic        busy,
  output logic        tracking,
  output logic        cal_done,
  output logic        cal_timeout,
  output logic        trim_limit,
  output logic        track_wait,
  output logic [3:0]  loop_timeout,
  output logic        sequence_timeout,
  output logic        count_timeout,
  output logic        retrim_due,
  output logic        retrim_active,
  output logic        retrim_timeout,
  output logic        settle_hold,
  output logic [15:0] target,
  output logic [7:0]  offset_a,
  output logic [7:0]  offset_b,
  output logic [6:0]  band_centre,
  output logic [3:0]  coarse_equivalent,
  output logic [7:0]  step_coarse,
  output logic [7:0]  step_trim_r,
  output logic [7:0]  step_trim_a,
  output logic [7:0]  step_trim_b
);

  localparam logic [15:0] SINGLE_TARGET = 16'd1024;
  localparam logic [15:0] SUM_TARGET = 16'd4096;
  localparam logic [15:0] COARSE_TOLERANCE = 16'd40;
  localparam logic [15:0] TRIM_TOLERANCE = 16'd20;
  localparam logic [4:0]  DECISION_LIMIT = 5'd16;
  localparam logic [6:0]  REPLICA_START = 7'd42;
  localparam logic [6:0]  COARSE_RESET = 7'd64;
  localparam logic [6:0]  BAND = 7'd6;
  localparam logic [6:0]  CODE_TOP = 7'd127;
  localparam logic [3:0]  WAIT_LIMIT = 4'd8;
  localparam logic [3:0]  EQUIVALENT_LIMIT = 4'd15;
  // A move of 3 codes of the replica's position or of trim_r calls for a retrim.
  localparam logic [6:0]  RETRIM_THRESHOLD = 7'd3;
  // The longest legal calibration (four loops of 16 decisions, 28 single windows and
  // 37 sums with their settling) takes about 185,000 reference cycles, and the
  // sequence gives up at 2^18 = 262,144 (3.36 ms).
  localparam int          WATCHDOG_BITS = 18;

  typedef enum logic [1:0] {LOOP_COARSE, LOOP_TRIM_R, LOOP_TRIM_A, LOOP_TRIM_B} loop_t;

  typedef enum logic [4:0] {
    IDLE, SEARCH, SEARCH_REQUEST, SEARCH_WAIT, CHECK_REQUEST, CHECK_WAIT,
    NEIGHBOUR, NEIGHBOUR_REQUEST, NEIGHBOUR_WAIT, LOOP_END,
    FINAL_REQUEST, FINAL_WAIT, DIVIDE, FINISH, TRACK_REQUEST, TRACK_WAIT,
    RETRIM_START, RETRIM_REPLICA_REQUEST, RETRIM_REPLICA_WAIT, JUMP, RETRIM_FINISH
  } state_t;

  state_t      state;
  loop_t       loop;
  logic [3:0][6:0] codes;
  logic [2:0]  bit_index;
  logic [4:0]  decisions;
  logic [6:0]  first_code;
  logic [15:0] first_sum;
  logic        fallback;
  logic [6:0]  best_code;
  logic [WATCHDOG_BITS-1:0] watchdog;
  logic [9:0]  remainder;
  logic        pending;
  logic        pending_up;
  logic [3:0]  waited_sums;
  logic        calibration_hold_a;
  logic        calibration_hold_b;
  logic        retrim;
  logic        retrim_waiting;
  logic        retrim_hold_a;
  logic        retrim_hold_b;
  logic [6:0]  data_code;
  logic [10:0] position_reference;
  logic [6:0]  trim_r_reference;
  logic        retrim_next_b;
  logic [15:0] goal;
  logic        jumped;
  logic        stage_timed_out;
  logic        jump_up;
  logic [17:0] jump_left;
  logic [6:0]  jump;

  // A retrim applies its code under test only while idle is high. The first sample
  // of idle low puts the data code back on the next reference edge, so this path has
  // one synchroniser flop only. The follower is already released by its hold, so a
  // late resolution costs no more than a discarded window.
  wire retrim_apply = idle_seen && idle_sampled;
  assign settle_hold = (retrim_hold_a || retrim_hold_b) && !retrim_apply;

  assign coarse = codes[LOOP_COARSE];
  assign trim_r = codes[LOOP_TRIM_R];
  assign trim_a = retrim_hold_a && !retrim_apply ? data_code : codes[LOOP_TRIM_A];
  assign trim_b = retrim_hold_b && !retrim_apply ? data_code : codes[LOOP_TRIM_B];

  // a retrim's hold follows idle through gates, so a burst releases the follower at once
  assign hold_a = calibration_hold_a || retrim_hold_a && idle;
  assign hold_b = calibration_hold_b || retrim_hold_b && idle;

  wire loop_running = state == TRACK_REQUEST || state == TRACK_WAIT;
  assign busy = state != IDLE && !loop_running && !retrim;
  assign tracking = loop_running || retrim;
  assign retrim_active = retrim || retrim_waiting;
  assign measure_long = state != SEARCH_REQUEST;
  assign measure_request = measure_ready && (state == SEARCH_REQUEST || state == CHECK_REQUEST ||
      state == NEIGHBOUR_REQUEST || state == FINAL_REQUEST || state == TRACK_REQUEST ||
      state == RETRIM_REPLICA_REQUEST);

  // code under calibration
  wire [6:0] active_code = codes[loop];
  wire [6:0] bit_mask = 7'd1 << bit_index;
  wire loop_t next_loop = loop_t'(loop + 2'd1);

  // neighbour towards the goal, or the far side at a range end
  wire first_slow = first_sum < goal;
  logic [6:0] neighbour;
  logic       neighbour_fallback;
  always_comb begin
    neighbour_fallback = 1'b0;
    if (first_slow) begin
      neighbour_fallback = first_code == CODE_TOP;
      neighbour = neighbour_fallback ? first_code - 7'd1 : first_code + 7'd1;
    end else begin
      neighbour_fallback = first_code == 7'd0;
      neighbour = neighbour_fallback ? 7'd1 : first_code - 7'd1;
    end
  end

  // compare the pair of four-window sums
  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    return a > b ? a - b : b - a;
  endfunction

  wire        next_slow = measure_count < goal;
  wire        straddle = first_slow != next_slow;
  wire [15:0] first_error = distance(first_sum, goal);
  wire [15:0] next_error = distance(measure_count, goal);
  wire [15:0] pair_step = distance(first_sum, measure_count);
  wire [7:0]  pair_step_byte = pair_step > 16'd255 ? 8'd255 : pair_step[7:0];
  wire        keep_next = next_error < first_error;
  wire [15:0] kept_error = keep_next ? next_error : first_error;
  wire [15:0] tolerance = loop == LOOP_COARSE ? COARSE_TOLERANCE : TRIM_TOLERANCE;
  wire        keep_moving = !straddle && !fallback && decisions + 5'd1 < DECISION_LIMIT;

  // tracking error against the lock target
  wire signed [16:0] track_error = $signed({1'b0, measure_count}) - $signed({1'b0, target});
  wire        [16:0] track_magnitude = track_error < 0 ? -track_error : track_error;
  wire               track_move = {track_magnitude, 1'b0} > {10'd0, step_trim_r};
  wire               track_up = track_error < 0;
  wire signed [8:0]  band_offset_up = $signed({2'b00, trim_r}) + 9'sd1 - $signed({2'b00, band_centre});
  wire signed [8:0]  band_offset_down = $signed({2'b00, trim_r}) - 9'sd1 - $signed({2'b00, band_centre});
  wire               room_up = trim_r != CODE_TOP && band_offset_up <= $signed({2'b00, BAND});
  wire               room_down = trim_r != 7'd0 && band_offset_down >= -$signed({2'b00, BAND});

  // trim code after a coarse step, moved back by the equivalent and kept in the band
  function automatic logic [6:0] into_band(input logic signed [9:0] value, input logic [6:0] centre);
    logic signed [9:0] low;
    logic signed [9:0] high;
    low = $signed({3'b000, centre}) - $signed({3'b000, BAND});
    high = $signed({3'b000, centre}) + $signed({3'b000, BAND});
    if (low < 0)
      low = 0;
    if (high > $signed({3'b000, CODE_TOP}))
      high = {3'b000, CODE_TOP};
    if (value < low)
      return low[6:0];
    if (value > high)
      return high[6:0];
    return value[6:0];
  endfunction

  wire signed [9:0] stepped_up = $signed({3'b000, trim_r}) + 10'sd1 - $signed({6'b000000, coarse_equivalent});
  wire signed [9:0] stepped_down = $signed({3'b000, trim_r}) - 10'sd1 + $signed({6'b000000, coarse_equivalent});
  wire        [6:0] after_coarse_step = into_band(pending_up ? stepped_up : stepped_down, band_centre);

  // follower trim at its stored offset
  function automatic logic [6:0] follow(input logic [6:0] replica, input logic [7:0] offset);
    logic signed [9:0] value;
    value = $signed({3'b000, replica}) + $signed({{2{offset[7]}}, offset});
    if (value < 0)
      return 7'd0;
    if (value > $signed({3'b000, CODE_TOP}))
      return CODE_TOP;
    return value[6:0];
  endfunction

  // offset of a follower from the replica, 8 bits so that -127 to +127 cannot wrap
  function automatic logic [7:0] offset_of(input logic [6:0] follower, input logic [6:0] replica);
    return {1'b0, follower} - {1'b0, replica};
  endfunction

  // margin of the band and one coarse step from either end
  wire [6:0] limit_margin = BAND + {3'b000, coarse_equivalent};
  function automatic logic near_end(input logic [6:0] value, input logic [6:0] margin);
    return value <= margin || value >= CODE_TOP - margin;
  endfunction

  // A code written through the register port wins over a loop move in the same cycle.
  // Writes are refused during calibration and while a retrim waits or runs.
  wire code_taken = !busy && !retrim_active;
  wire code_written = code_taken && (write_coarse || write_trim_r || write_trim_a || write_trim_b);

  // replica position in trim codes, where a coarse step with its move-back changes nothing
  wire [10:0] position = {4'd0, trim_r} + {7'd0, coarse_equivalent} * {4'd0, coarse};
  wire [10:0] position_moved = position > position_reference ? position - position_reference
                                                             : position_reference - position;
  wire [6:0]  trim_r_moved = trim_r > trim_r_reference ? trim_r - trim_r_reference
                                                       : trim_r_reference - trim_r;

  // A pending coarse step lands in the loop or as a retrim starts, never between the
  // replica's sum of a retrim and the follower stage that uses it.
  wire coarse_step_due = (loop_running || state == RETRIM_START) && pending && idle_seen && !code_written &&
                         !(state == TRACK_WAIT && measure_done);

  // goal of a follower in a retrim: 4096 moved by the replica's error against its lock target
  wire signed [17:0] replica_goal = $signed({2'b00, measure_count}) - $signed({2'b00, target}) +
                                    $signed({2'b00, SUM_TARGET});
  wire        [15:0] goal_limited = replica_goal < 0 ? 16'd0 : replica_goal > 18'sd65535 ? 16'hffff
                                                                                    : replica_goal[15:0];

  // first correction of a retrim stage, the first sum's error in trim steps, rounded
  wire [7:0]  follower_step = loop == LOOP_TRIM_B ? step_trim_b : step_trim_a;
  wire [17:0] jump_start = {1'b0, first_error, 1'b0} + {10'd0, follower_step};
  wire [17:0] jump_stride = {9'd0, follower_step, 1'b0};
  wire signed [8:0] jump_code = jump_up ? $signed({2'b00, first_code}) + $signed({2'b00, jump})
                                        : $signed({2'b00, first_code}) - $signed({2'b00, jump});
  wire        [6:0] jump_target = jump_code < 0 ? 7'd0 : jump_code > $signed({2'b00, CODE_TOP}) ? CODE_TOP
                                                                                          : jump_code[6:0];

  // trim_limit at a retrim: a follower that would pass a code end with trim_r anywhere in
  // its band and one coarse step beyond
  function automatic logic band_clamps(input logic [7:0] offset, input logic [6:0] centre,
                                       input logic [3:0] equivalent);
    logic signed [10:0] low;
    logic signed [10:0] high;
    low = $signed({4'b0000, centre}) - $signed({4'b0000, BAND}) - $signed({7'd0, equivalent}) +
          $signed({{3{offset[7]}}, offset});
    high = $signed({4'b0000, centre}) + $signed({4'b0000, BAND}) + $signed({7'd0, equivalent}) +
           $signed({{3{offset[7]}}, offset});
    return low < 0 || high > $signed({4'b0000, CODE_TOP});
  endfunction

  // A burst cuts a retrim that holds the counter: the window is thrown away and the loop resumes.
  wire retrim_cut = retrim && !retrim_apply && state != LOOP_END && state != RETRIM_FINISH;
  wire coarse_at_end = pending_up ? coarse == 7'd127 : coarse == 7'd0;

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      loop <= LOOP_COARSE;
      codes <= {REPLICA_START, REPLICA_START, REPLICA_START, COARSE_RESET};
      sel <= 2'd3;
      calibration_hold_a <= 1'b0;
      calibration_hold_b <= 1'b0;
      retrim <= 1'b0;
      retrim_waiting <= 1'b0;
      retrim_hold_a <= 1'b0;
      retrim_hold_b <= 1'b0;
      data_code <= 7'd0;
      position_reference <= 11'd0;
      trim_r_reference <= 7'd0;
      retrim_next_b <= 1'b0;
      goal <= SUM_TARGET;
      jumped <= 1'b0;
      stage_timed_out <= 1'b0;
      jump_up <= 1'b0;
      jump_left <= 18'd0;
      jump <= 7'd0;
      retrim_due <= 1'b0;
      retrim_timeout <= 1'b0;
      bit_index <= 3'd0;
      decisions <= 5'd0;
      first_code <= 7'd0;
      first_sum <= 16'd0;
      fallback <= 1'b0;
      best_code <= 7'd0;
      watchdog <= '0;
      remainder <= 10'd0;
      pending <= 1'b0;
      pending_up <= 1'b0;
      waited_sums <= 4'd0;
      cal_done <= 1'b0;
      cal_timeout <= 1'b0;
      trim_limit <= 1'b0;
      track_wait <= 1'b0;
      loop_timeout <= 4'd0;
      sequence_timeout <= 1'b0;
      count_timeout <= 1'b0;
      target <= 16'd0;
      offset_a <= 8'd0;
      offset_b <= 8'd0;
      band_centre <= REPLICA_START;
      coarse_equivalent <= 4'd2;
      step_coarse <= 8'd0;
      step_trim_r <= 8'd0;
      step_trim_a <= 8'd0;
      step_trim_b <= 8'd0;
    end else begin
      if (measure_done && measure_timed_out)
        count_timeout <= 1'b1;

      // sequence time-out, above the longest legal calibration
      if (busy)
        watchdog <= watchdog + 1'b1;
      else
        watchdog <= '0;

      case (state)
        IDLE: begin
          sel <= cal_done && track_enable ? 2'd0 : 2'd3;
          if (cal_done && track_enable)
            state <= TRACK_REQUEST;
        end

        // successive approximation on single windows
        SEARCH: begin
          codes[loop] <= active_code | bit_mask;
          state <= SEARCH_REQUEST;
        end

        SEARCH_REQUEST: begin
          if (measure_ready)
            state <= SEARCH_WAIT;
        end

        SEARCH_WAIT: begin
          if (measure_done) begin
            decisions <= decisions + 5'd1;
            if (measure_count > SINGLE_TARGET)
              codes[loop] <= active_code & ~bit_mask;
            if (bit_index == 3'd0) begin
              state <= CHECK_REQUEST;
            end else begin
              bit_index <= bit_index - 3'd1;
              state <= SEARCH;
            end
          end
        end

        // neighbour check on four-window sums
        CHECK_REQUEST: begin
          first_code <= active_code;
          if (measure_ready)
            state <= CHECK_WAIT;
        end

        CHECK_WAIT: begin
          if (measure_done) begin
            decisions <= decisions + 5'd1;
            first_sum <= measure_count;
            if (retrim && !jumped)
              state <= JUMP;
            else
              state <= NEIGHBOUR;
            jump_left <= 18'd0;
            jump <= 7'd0;
          end
        end

        // correct a retrim's first code by its error in trim steps, by repeated subtraction
        JUMP: begin
          if (!jumped) begin
            jumped <= 1'b1;
            jump_up <= first_slow;
            jump_left <= jump_start;
          end else if (follower_step != 8'd0 && jump_left >= jump_stride && jump != CODE_TOP) begin
            jump_left <= jump_left - jump_stride;
            jump <= jump + 7'd1;
          end else if (jump == 7'd0 || jump_target == first_code) begin
            state <= NEIGHBOUR;
          end else begin
            codes[loop] <= jump_target;
            state <= CHECK_REQUEST;
          end
        end

        NEIGHBOUR: begin
          codes[loop] <= neighbour;
          fallback <= neighbour_fallback;
          state <= NEIGHBOUR_REQUEST;
        end

        NEIGHBOUR_REQUEST: begin
          if (measure_ready)
            state <= NEIGHBOUR_WAIT;
        end

        NEIGHBOUR_WAIT: begin
          if (measure_done) begin
            decisions <= decisions + 5'd1;
            if (keep_moving) begin
              first_code <= active_code;
              first_sum <= measure_count;
              state <= NEIGHBOUR;
            end else begin
              best_code <= keep_next ? active_code : first_code;
              case (loop)
                LOOP_COARSE: step_coarse <= pair_step_byte;
                LOOP_TRIM_R: step_trim_r <= pair_step_byte;
                LOOP_TRIM_A: step_trim_a <= pair_step_byte;
                default:     step_trim_b <= pair_step_byte;
              endcase
              if (kept_error > tolerance || !straddle && !fallback) begin
                if (retrim) begin
                  retrim_timeout <= 1'b1;
                  stage_timed_out <= 1'b1;
                  best_code <= data_code;
                end else begin
                  loop_timeout[loop] <= 1'b1;
                end
              end
              state <= LOOP_END;
            end
          end
        end

        // keep the better code and set up the next loop
        // A retrim stage that timed out keeps the follower's old code and offset.
        LOOP_END: begin
          codes[loop] <= best_code;
          decisions <= 5'd0;
          if (retrim) begin
            sel <= 2'd0;
            retrim_hold_a <= 1'b0;
            retrim_hold_b <= 1'b0;
            if (loop == LOOP_TRIM_A) begin
              if (!stage_timed_out)
                offset_a <= offset_of(best_code, trim_r);
              retrim_next_b <= 1'b1;
              state <= RETRIM_START;
            end else begin
              if (!stage_timed_out)
                offset_b <= offset_of(best_code, trim_r);
              state <= RETRIM_FINISH;
            end
          end else if (loop == LOOP_TRIM_B) begin
            sel <= 2'd0;
            calibration_hold_b <= 1'b0;
            state <= FINAL_REQUEST;
          end else begin
            loop <= next_loop;
            codes[next_loop] <= 7'd0;
            bit_index <= 3'd6;
            sel <= loop == LOOP_TRIM_R ? 2'd1 : loop == LOOP_TRIM_A ? 2'd2 : 2'd0;
            calibration_hold_a <= loop == LOOP_TRIM_R;
            calibration_hold_b <= loop == LOOP_TRIM_A;
            state <= SEARCH;
          end
        end

        // lock target from the replica at its final codes
        FINAL_REQUEST: begin
          if (measure_ready)
            state <= FINAL_WAIT;
        end

        FINAL_WAIT: begin
          if (measure_done) begin
            target <= measure_count;
            remainder <= {1'b0, step_coarse, 1'b0} + {2'b00, step_trim_r};
            coarse_equivalent <= 4'd0;
            state <= DIVIDE;
          end
        end

        // coarse step in trim steps, rounded, by repeated subtraction
        DIVIDE: begin
          if (step_trim_r != 8'd0 && remainder >= {1'b0, step_trim_r, 1'b0} &&
              coarse_equivalent != EQUIVALENT_LIMIT) begin
            remainder <= remainder - {1'b0, step_trim_r, 1'b0};
            coarse_equivalent <= coarse_equivalent + 4'd1;
          end else begin
            if (step_trim_r == 8'd0)
              coarse_equivalent <= EQUIVALENT_LIMIT;
            else if (coarse_equivalent == 4'd0)
              coarse_equivalent <= 4'd1;
            state <= FINISH;
          end
        end

        FINISH: begin
          offset_a <= offset_of(trim_a, trim_r);
          offset_b <= offset_of(trim_b, trim_r);
          band_centre <= trim_r;
          trim_limit <= near_end(trim_a, limit_margin) || near_end(trim_b, limit_margin);
          position_reference <= position;
          trim_r_reference <= trim_r;
          cal_done <= loop_timeout == 4'd0;
          cal_timeout <= loop_timeout != 4'd0;
          state <= IDLE;
        end

        // frequency-locked loop on the replica
        TRACK_REQUEST: begin
          if (!track_enable) begin
            pending <= 1'b0;
            state <= IDLE;
          end else if (measure_ready) begin
            state <= TRACK_WAIT;
          end
        end

        TRACK_WAIT: begin
          if (!track_enable) begin
            pending <= 1'b0;
            state <= IDLE;
          end else if (measure_done) begin
            state <= TRACK_REQUEST;
            if (!measure_timed_out && !code_written) begin
              if (!track_move) begin
                pending <= 1'b0;
                waited_sums <= 4'd0;
              end else if (track_up ? room_up : room_down) begin
                codes[LOOP_TRIM_R] <= track_up ? trim_r + 7'd1 : trim_r - 7'd1;
                codes[LOOP_TRIM_A] <= follow(track_up ? trim_r + 7'd1 : trim_r - 7'd1, offset_a);
                codes[LOOP_TRIM_B] <= follow(track_up ? trim_r + 7'd1 : trim_r - 7'd1, offset_b);
                pending <= 1'b0;
                waited_sums <= 4'd0;
              end else begin
                // trim_r is at its band edge, so the coarse code must step
                if (pending && pending_up == track_up) begin
                  if (waited_sums != 4'hf)
                    waited_sums <= waited_sums + 4'd1;
                  if (waited_sums >= WAIT_LIMIT)
                    track_wait <= 1'b1;
                end else begin
                  waited_sums <= 4'd0;
                end
                pending <= 1'b1;
                pending_up <= track_up;
              end
            end
          end
        end

        // retrim of A and B: land a pending coarse step, count the replica, then the follower's stage
        RETRIM_START: begin
          state <= RETRIM_REPLICA_REQUEST;
        end

        RETRIM_REPLICA_REQUEST: begin
          if (measure_ready)
            state <= RETRIM_REPLICA_WAIT;
        end

        RETRIM_REPLICA_WAIT: begin
          if (measure_done) begin
            goal <= goal_limited;
            if (retrim_next_b)
              loop <= LOOP_TRIM_B;
            else
              loop <= LOOP_TRIM_A;
            decisions <= 5'd0;
            jumped <= 1'b0;
            stage_timed_out <= 1'b0;
            sel <= retrim_next_b ? 2'd2 : 2'd1;
            retrim_hold_a <= !retrim_next_b;
            retrim_hold_b <= retrim_next_b;
            data_code <= retrim_next_b ? codes[LOOP_TRIM_B] : codes[LOOP_TRIM_A];
            state <= CHECK_REQUEST;
          end
        end

        // A retrim only sets trim_limit, so a flag from a coarse code at its end stays.
        RETRIM_FINISH: begin
          if (band_clamps(offset_a, band_centre, coarse_equivalent) ||
              band_clamps(offset_b, band_centre, coarse_equivalent))
            trim_limit <= 1'b1;
          position_reference <= position;
          trim_r_reference <= trim_r;
          retrim_due <= 1'b0;
          retrim <= 1'b0;
          retrim_next_b <= 1'b0;
          state <= TRACK_REQUEST;
        end

        default: state <= IDLE;
      endcase

      // retrim due once the position or trim_r has moved from the last trim of A and B
      if (cal_done && !retrim && (position_moved >= {4'd0, RETRIM_THRESHOLD} || trim_r_moved >= RETRIM_THRESHOLD))
        retrim_due <= 1'b1;

      // take a retrim request while the loop tracks, and start at the end of a sum with idle seen high
      if (retrim_request && loop_running && track_enable && !retrim_active)
        retrim_waiting <= 1'b1;
      if (retrim_waiting && state == TRACK_WAIT && measure_done && idle_seen) begin
        retrim_waiting <= 1'b0;
        retrim <= 1'b1;
        state <= RETRIM_START;
      end

      // a cut window: put the data code back, resume the loop and keep the request open
      if (retrim_cut) begin
        retrim <= 1'b0;
        retrim_waiting <= 1'b1;
        retrim_hold_a <= 1'b0;
        retrim_hold_b <= 1'b0;
        if (retrim_hold_a)
          codes[LOOP_TRIM_A] <= data_code;
        if (retrim_hold_b)
          codes[LOOP_TRIM_B] <= data_code;
        sel <= 2'd0;
        if (measure_ready || measure_done)
          state <= TRACK_REQUEST;
        else
          state <= TRACK_WAIT;
      end

      // tracking switched off: abandon the retrim and put the data codes back
      if (retrim_active && !track_enable) begin
        retrim <= 1'b0;
        retrim_waiting <= 1'b0;
        retrim_next_b <= 1'b0;
        retrim_hold_a <= 1'b0;
        retrim_hold_b <= 1'b0;
        if (retrim_hold_a)
          codes[LOOP_TRIM_A] <= data_code;
        if (retrim_hold_b)
          codes[LOOP_TRIM_B] <= data_code;
        sel <= 2'd3;
        pending <= 1'b0;
        state <= IDLE;
      end

      // coarse step once idle has been seen
      if (coarse_step_due) begin
        pending <= 1'b0;
        waited_sums <= 4'd0;
        if (coarse_at_end) begin
          trim_limit <= 1'b1;
        end else begin
          codes[LOOP_COARSE] <= pending_up ? coarse + 7'd1 : coarse - 7'd1;
          codes[LOOP_TRIM_R] <= after_coarse_step;
          codes[LOOP_TRIM_A] <= follow(after_coarse_step, offset_a);
          codes[LOOP_TRIM_B] <= follow(after_coarse_step, offset_b);
          if (pending_up ? coarse == 7'd126 : coarse == 7'd1)
            trim_limit <= 1'b1;
        end
      end

      // code overrides from the register port, outside calibration and retrim
      if (code_taken) begin
        if (write_coarse)
          codes[LOOP_COARSE] <= write_value;
        if (write_trim_r) begin
          codes[LOOP_TRIM_R] <= write_value;
          band_centre <= write_value;
          offset_a <= offset_of(trim_a, write_value);
          offset_b <= offset_of(trim_b, write_value);
        end
        if (write_trim_a) begin
          codes[LOOP_TRIM_A] <= write_value;
          offset_a <= offset_of(write_value, trim_r);
        end
        if (write_trim_b) begin
          codes[LOOP_TRIM_B] <= write_value;
          offset_b <= offset_of(write_value, trim_r);
        end
      end

      // start a calibration, or give up when it overruns
      if (start && !busy) begin
        state <= SEARCH;
        loop <= LOOP_COARSE;
        codes <= {REPLICA_START, REPLICA_START, REPLICA_START, 7'd0};
        bit_index <= 3'd6;
        decisions <= 5'd0;
        sel <= 2'd0;
        calibration_hold_a <= 1'b0;
        calibration_hold_b <= 1'b0;
        retrim <= 1'b0;
        retrim_waiting <= 1'b0;
        retrim_next_b <= 1'b0;
        goal <= SUM_TARGET;
        retrim_hold_a <= 1'b0;
        retrim_hold_b <= 1'b0;
        retrim_due <= 1'b0;
        retrim_timeout <= 1'b0;
        pending <= 1'b0;
        waited_sums <= 4'd0;
        cal_done <= 1'b0;
        cal_timeout <= 1'b0;
        trim_limit <= 1'b0;
        track_wait <= 1'b0;
        loop_timeout <= 4'd0;
        sequence_timeout <= 1'b0;
        count_timeout <= 1'b0;
      end else if (busy && &watchdog) begin
        state <= IDLE;
        sel <= 2'd3;
        calibration_hold_a <= 1'b0;
        calibration_hold_b <= 1'b0;
        cal_timeout <= 1'b1;
        sequence_timeout <= 1'b1;
      end
    end
  end

endmodule
