// PRBS7 checker

module prbs7_checker (
  input  logic        wck,
  input  logic        reset_n,
  input  logic        word_strobe,
  input  logic [15:0] word,
  input  logic        clear_toggle,
  input  logic        freeze,
  output logic [15:0] errors,
  output logic        locked
);

  localparam logic [4:0] UNLOCK_ERRORS = 5'd8;

  // The word that holds a burst's last bit can reach the checker two words before the
  // checker acts on freeze on the bench's lane model, and three words before when the
  // clock stops a nanosecond later. Each word's count therefore waits three words before
  // it is added, and the end of a burst throws the waiting counts away, so errors in the
  // last three words of a burst are never counted.
  localparam int HELD_WORDS = 3;

  logic [6:0] received_history;
  logic [6:0] expected_history;
  logic [2:0] clear_sync;
  logic       gap_flag;
  logic       gap_seen;
  logic [5 * HELD_WORDS - 1:0] held;

  // bit n is bit n-6 xor bit n-7, history[6] the oldest
  function automatic logic [7:0] follow_received(input logic [6:0] history, input logic [15:0] bits);
    logic consistent;
    consistent = 1'b1;
    for (int i = 0; i < 16; i++) begin
      consistent = consistent && (bits[i] == (history[6] ^ history[5]));
      history = {history[5:0], bits[i]};
    end
    return {consistent, history};
  endfunction

  function automatic logic [22:0] follow_expected(input logic [6:0] history, input logic [15:0] bits);
    logic [15:0] mismatch;
    for (int i = 0; i < 16; i++) begin
      mismatch[i] = bits[i] ^ history[6] ^ history[5];
      history = {history[5:0], history[6] ^ history[5]};
    end
    return {mismatch, history};
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] total;
    total = 5'd0;
    for (int i = 0; i < 16; i++)
      total = total + {4'd0, bits[i]};
    return total;
  endfunction

  wire [7:0]  received_step = follow_received(received_history, word);
  wire [22:0] expected_step = follow_expected(expected_history, word);
  wire        consistent = received_step[7];
  wire [6:0]  self_history = received_step[6:0];
  wire [6:0]  model_history = expected_step[6:0];
  wire [4:0]  mismatch_count = ones(expected_step[22:7]);

  // gap flag, set by freeze or reset, cleared by the word that it drops
  // wck stops while freeze is high, so only an asynchronous set can take freeze in. The
  // checker acts on a registered copy, so that a freeze edge near a wck edge cannot
  // split the count.
  wire gap_set = freeze || !reset_n;
  wire gap_taken = word_strobe && gap_seen;

  always_ff @(negedge wck or posedge gap_set) begin
    if (gap_set)
      gap_flag <= 1'b1;
    else if (gap_taken)
      gap_flag <= 1'b0;
  end

  always_ff @(negedge wck or negedge reset_n) begin
    if (!reset_n)
      gap_seen <= 1'b0;
    else
      gap_seen <= gap_flag && !gap_taken;
  end

  // count of the oldest held word, added with saturation
  wire [4:0]  released = held[5 * HELD_WORDS - 1 -: 5];
  wire [15:0] total = errors + {11'd0, released};

  always_ff @(negedge wck or negedge reset_n) begin
    if (!reset_n) begin
      received_history <= 7'd0;
      expected_history <= 7'd0;
      errors <= 16'd0;
      locked <= 1'b0;
      clear_sync <= 3'd0;
      held <= '0;
    end else begin
      clear_sync <= {clear_sync[1:0], clear_toggle};
      if (clear_sync[2] != clear_sync[1]) begin
        errors <= 16'd0;
        locked <= 1'b0;
        held <= '0;
      end else if (gap_taken) begin
        // end of a burst: drop the lock and the held counts, and count nothing
        received_history <= self_history;
        locked <= 1'b0;
        held <= '0;
      end else if (word_strobe) begin
        received_history <= self_history;

        // lock on a word that follows the sequence, never on all zeros
        if (!locked) begin
          if (consistent && self_history != 7'd0) begin
            locked <= 1'b1;
            expected_history <= self_history;
          end
        end else begin
          expected_history <= model_history;
          if (mismatch_count >= UNLOCK_ERRORS)
            locked <= 1'b0;
        end
        held <= {held[5 * HELD_WORDS - 6:0], locked ? mismatch_count : 5'd0};
        errors <= total < errors ? 16'hffff : total;
      end
    end
  end

endmodule
