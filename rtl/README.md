# Lane logic

The logic calibrates the replica and the two gated oscillators by counting, holds them on frequency while the lane runs, builds the received 16-bit words and checks PRBS7. It is synthesisable SystemVerilog on three clocks: the 78.125 MHz reference (refclk), the divided oscillator clock from count_divider (fdiv) and the word clock of the odd demultiplexer (wck). rst_n resets every register at once and is released on the second edge of each clock. The top module is `rx_logic`.

## Ports

| Port | Direction | Function |
|---|---|---|
| refclk, rst_n | in | Reference clock and asynchronous reset, low active |
| fdiv | in | Divided oscillator clock, f/8 of the oscillator that sel picks |
| wck, q[7:0] | in | Word clock and demultiplexer bits, q[3:0] even phase and q[7:4] odd phase, q0 and q4 the earliest |
| idle | in | Burst gap from the MAC, asynchronous, high from 28 to 34 bits after a burst's last bit until at least 4 bits before the next burst |
| reg_addr[3:0], reg_wdata[15:0], reg_write | in | Register port on refclk |
| reg_rdata[15:0] | out | Read data, one reference cycle after the address |
| half | out | Mode: 1 for 1.25 Gb/s half rate, 0 for 625 Mb/s full rate |
| freeze | out | idle passed through, with no register in its path. It also sets the PRBS7 checker's gap flag |
| hold_a, hold_b | out | Gate of oscillator A or B held open for its trim |
| sel[1:0] | out | count_divider input: 0 replica, 1 A, 2 B, 3 stopped |
| code[6:0], trim_r[6:0], trim_a[6:0], trim_b[6:0] | out | Coarse code of the bias DAC and the fine trims |
| word[15:0], word_valid, word_clk | out | Received word, word[0] the earliest bit |
| cal_done, cal_timeout, trim_limit, track_wait | out | Status flags, also in the STATUS register |
| prbs_out | out | PRBS7 test pattern, one bit a reference cycle |

## Calibration

Set the mode in CONTROL bit 0 before you start a calibration, and calibrate again after you change it. In half-rate mode a held oscillator drives the other's tracking path as a running one does in a burst, and in full-rate mode nothing tracks, so trims found in one mode are up to 0.7 % off in the other.

Writing 1 to CONTROL bit 1 starts a calibration. The sequencer runs four loops in this order: the coarse code on the replica with trim_r at 42, then trim_r, then trim_a with A held open, then trim_b with B held open. Every code is seven bits wide. Each loop is a successive approximation on single windows of 1024 reference cycles, in which a trial bit is kept while the count is at most 1024. The loop then compares the code it found and its neighbour towards 625 MHz on four-window counts (one 4096-cycle window), steps on while both lie on the same side of 4096, and keeps the code with the smaller error. The difference of the last pair is stored as the counts per step of that loop.

A count of 1024 in 1024 reference cycles is exactly 625 MHz, so one count is 0.098 % in a single window and 0.024 % in four. Every measurement starts 64 reference cycles after the last change of sel, hold_a, hold_b or any code, and a window in which one of them changes is thrown away and measured again. The counter runs on fdiv and is started, cleared and read through a handshake. A count whose done toggle has not come back within 8 reference cycles of the window's end reads as zero and sets the count time-out.

When the four loops are done, the replica is counted once more over 4096 cycles. That count becomes the lock target of the loop below, and the offsets trim_a - trim_r and trim_b - trim_r are stored as 8-bit two's complement. A follower can sit up to 127 codes from trim_r, so seven bits would wrap an offset above +63. The coarse step's equivalent in trim codes is the coarse loop's counts per step over trim_r's, rounded, and at least 1. trim_limit is set when trim_a or trim_b lies within 6 codes plus that equivalent of either end, so at most 8 or at least 119 with the usual equivalent of 2.

An ordinary calibration takes 28 single windows and 9 sums, 64 windows of 1024 cycles with 37 settling waits, and ends 873 us after the start on the logic bench's model. Anything that tracks after calibration must wait for cal_done, never for a fixed time.

Each loop sets its own time-out flag (STATUS bits 6 to 9) when the error it kept exceeds 40 counts of 4096 for the coarse code (1 %) or 20 counts for a trim (0.5 %), or when it has made 16 measurements without bracketing the target. cal_timeout is raised when any loop timed out, and cal_done only when none did. The longest legal sequence, each loop using its 16 decisions (7 single windows and 9 sums) and the final sum, holds 28 single windows and 37 sums, 176 windows of 1024 cycles with 65 settling waits, about 185,000 reference cycles (2.37 ms). With the successive approximation's comparison inverted, as in the logic bench's fault check, every loop spends its 16 decisions and calibration from reset ended in cal_timeout after 2.36 ms. The sequence is abandoned with cal_timeout and the sequence time-out after 2^18 reference cycles (3.36 ms), 1.42 times the longest legal sequence. 2^17 cycles would cut it short.

## Frequency-locked loop

After a successful calibration, while CONTROL bit 2 is set, count_divider stays on the replica and every four-window count is compared with the lock target. When the error exceeds half of trim_r's counts per step, trim_r moves by one code, and trim_a and trim_b follow at their stored offsets, limited to 0 and 127. trim_r stays within 6 codes of its band centre, which is its calibrated value until trim_r is written. When it would leave that band, the coarse code steps by one and trim_r moves back by the equivalent, and the following counts settle it.

Trim steps may land at any time. A coarse step waits until idle has been sampled high on two reference edges in a row, and lands on the next edge, so up to 25.6 ns after idle was last sampled high. At 1.25 Gb/s a shortest gap holds idle high for at most 16 bits (12.8 ns, one reference period) and never allows a step. At 625 Mb/s it holds idle high for at least 25.6 ns and does allow one, which then lands inside the next burst. track_wait is set when a coarse step has waited more than 8 counts, and trim_limit when the coarse code reaches 0 or 127. Both stay set until the next start. Clearing CONTROL bit 2 stops the loop and the count divider (sel 3).

The loop trails a drift. It moves once a sum is off by more than half a step, a sum trails the present by half a sum, and a move takes effect a sum later, so the replica runs up to about 0.12 % plus 1.5 sums of drift off its target. A follower adds the ratio error of the band, which grows with its offset because a trim step is a smaller share of a larger code's current (0.26 % at +70). At 7.6 % of drift in 5 ms, the pace of the drift cases, the two use up the 0.5 % of a follower 70 codes from the replica. On the logic bench's model such a follower reached 0.474 % on the falling ramp and 0.501 % on the rising one at that pace, and 0.576 % at 3 % in 1 ms, against 0.383 % at a quarter of the pace.

Code writes through the register port are taken only while no calibration or retrim runs. While the loop runs, a written trim_r moves the band centre to the written code and keeps trim_a and trim_b where they are, so both offsets change by the difference. A written trim_a or trim_b moves its own stored offset to the written code less trim_r. The loop then pulls the replica back to its lock target, and the followers move with it at their new offsets. A write wins over a loop move or a coarse step in the same cycle, which is dropped, so a stored offset always matches the codes that were written.

## Retrim of A and B

The loop holds only the replica, and A and B follow at the offsets stored when they were last trimmed. On transistors the mismatch of the starving current mirror moves a follower's ratio to the replica by up to about 1.7 % between 1.89 V, -40 C and 1.71 V, 85 C, so A and B must be counted again against the reference from time to time, in quiet windows that the MAC schedules.

The replica's position is trim_r plus the coarse step's equivalent (BAND[3:0]) times the coarse code, so a coarse step with its move-back leaves it unchanged. retrim_due (STATUS bit 13) is set when the position or trim_r itself has moved 3 codes from where A and B were last trimmed, at calibration's end or the last retrim. trim_r can move without the position at a coarse step, so after a reversal of the drift trim_r can stand far from the code at which the followers were trimmed while the position has hardly moved. retrim_due is cleared when a retrim completes and when a calibration starts. At the drift bench's pace (a full supply and temperature swing, about 20 % of frequency, in 20 ms) retrim_due rises about every millisecond. Supply and temperature on a chip move far slower, so retrims are rare in use.

You answer retrim_due by opening a quiet window, idle high with no burst, and writing 1 to CONTROL bit 4 with bit 2 still set. The request is taken only while the loop tracks, and CONTROL bit 4 and STATUS bit 14 then read 1 until the retrim completes. The loop finishes its sum in progress and acts on it. The retrim starts at the end of the first sum that finds idle sampled high on two reference edges in a row. A coarse step that is pending lands then, as the loop would land it, and is never landed between the replica's sum of a retrim and the follower stage that uses it.

For each follower in turn, A then B, the logic counts the replica once over 4096 cycles after the 64-cycle settling, at the present codes, and does not act on that count. The follower's goal is G = 4096 + (replica sum - lock target), so that the follower lands on 625 MHz once the loop brings the replica back to its target. The follower is then held open and counted at the code that its stored offset gives. The error of that sum against G, divided by the counts per step from STEPS_PAIR and rounded, corrects the code, and the four-window stage of its calibration loop runs from the corrected code against G. A stage normally takes two or three sums. The new offset is stored as soon as the follower's stage ends. A stage that spends its 16 decisions or ends more than 20 counts from G sets the retrim time-out (STATUS bit 15), and that follower keeps its old code and offset. When B is done, trim_limit is set if a follower at its stored offset would pass 0 or 127 with trim_r at either edge of its band (band centre plus or minus 6) and one coarse step beyond. A retrim never clears trim_limit, so a flag set by the coarse code at an end stays. The position and trim_r are then taken as the new references, and the loop resumes. The lock target and the band centre stay.

A retrim held the line quiet for 322 to 536 us (logic bench, case retrim_ratio_moves, at commit 2f49bf7, eleven retrims), so the quiet window must last about 550 us, plus up to one sum (54 us) of the loop's sum in progress. The loop does not move during a retrim, so the replica drifts freely for that time. At the drift bench's pace that is about 0.5 % of frequency, which the followers share until the loop catches up (see the misses in the verification table).

A retrim holds a follower open only while idle is high. Its hold is ANDed with idle through gates alone, so a burst releases the follower at once, and the follower's trim returns to its data code on the next reference edge. On the edge after that the retrim gives the counter back: the window is thrown away, and the loop resumes on the replica at once, with trim_r moves and coarse steps as usual. A window cut during the replica's sum of a retrim is handed to the loop as its own sum. The request stays open, STATUS bit 14 stays set, and the retrim starts again with a replica sum for the follower that had not finished once idle is seen high twice at the end of a loop sum. A follower that had finished keeps its new offset. Clearing CONTROL bit 2 abandons a retrim and puts the follower's code back. Code writes through the register port are refused while STATUS bit 14 is set, so the stored offsets always match the codes.

## Word path

The demultiplexers launch q on the rising edge of wck, so the logic takes q on the falling edge. In half-rate mode each capture is a byte, earliest bit first, in the order q0 q4 q1 q5 q2 q6 q3 q7, and two captures make a word that is valid on every cycle of word_clk. In full-rate mode each capture is the nibble q0 to q3, four make a word, and word_valid is set on every other cycle of word_clk. word_clk runs at 78.125 MHz and rises half a wck period after the word changes, so you can sample word and word_valid on its rising edge.

Bursts are at least 48 bits apart. The MAC raises idle between 28 and 34 bits after the end of a burst's last bit and lowers it at least 4 bits before the first bit of the next burst, and freeze follows idle at once. The last bits of a burst leave the word path only with the wck edges that follow them, and the clock stops when freeze rises. On the transistor lane the last ck edge came 0.34 to 1.46 ns after freeze (lane bench, clock_stop_after_freeze_ns), and it can come up to one ck edge earlier at another phase of freeze against the ring, so the bench's lane model takes no ck edge after freeze. On the lane model, the word that holds a burst's last bit leaves word_clk at most 25.1 bits after the end of that bit at 1.25 Gb/s and 20.1 bits after at 625 Mb/s. With idle at the early edge of its window it therefore leaves at least 2.3 ns (1.25 Gb/s) or 12.7 ns (625 Mb/s) before the clock stops, more than the 0.8 ns between ck edges, in every word alignment (logic bench, cases idle_window_28_half and idle_window_28_full).

## PRBS7

The generator runs x^7 + x^6 + 1 from seed 0x7f on refclk and drives prbs_out. The checker runs on the words. It locks on a word that follows the recurrence from the previous word and is not all zeros, then counts each bit that differs from its own sequence, and drops the lock when one word holds 8 or more errors. An inverted PRBS7 does not follow the recurrence, so the checker never locks on it. The count saturates at 65535, is copied into the reference domain through a request and acknowledge handshake, and is cleared by CONTROL bit 3.

At the end of a burst the word path still carries gap zeros to the checker, and wck stops while freeze is high. freeze therefore sets a gap flag in the word domain through an asynchronous set, and the checker acts on a registered copy of it at the next word. It drops its lock, counts nothing for that word, and throws away the counts of the three words before it, which it holds back for this purpose before adding them. The gap and the words around it add no errors, and the checker locks again on the PRBS7 of the next burst. In exchange, errors reach the count three words late, and an error near the end of a burst can go uncounted. With one bit of the second burst flipped (cases prbs_bursts_half and prbs_bursts_full with +flip_from_end_bits), a flip 44 to 80 bits before the burst's end at 1.25 Gb/s, and 40 to 80 bits at 625 Mb/s, was counted once in every run, while flips at 42 and 36 bits were missed in some word alignments. A flip 96 bits before the end, early in the 128 to 143-bit payload, was also missed in some alignments, because the checker needs two whole words of PRBS7 before it locks again.

## Registers

Every register is 16 bits wide. Unlisted bits and addresses read as zero.

| Address | Name | Access | Content | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read, write | bit 0 half, bit 1 start (write 1, reads as busy), bit 2 tracking enable, bit 3 PRBS clear (write 1), bit 4 retrim (write 1 while tracking, reads 1 while the request is open, cut windows included) | 0x0005 |
| 0x1 | STATUS | read | bit 0 cal_done, 1 cal_timeout, 2 trim_limit, 3 track_wait, 4 busy, 5 tracking (also during a retrim), 6 coarse loop time-out, 7 trim_r time-out, 8 trim_a time-out, 9 trim_b time-out, 10 sequence time-out, 11 count time-out, 12 PRBS lock, 13 retrim_due (3 codes of position or trim_r), 14 retrim request open, 15 retrim time-out (the follower kept its old offset) | 0x0000 |
| 0x2 | COARSE | read, write | coarse code [6:0] | 64 |
| 0x3 | TRIM_R | read, write | trim_r [6:0] | 42 |
| 0x4 | TRIM_A | read, write | trim_a [6:0] | 42 |
| 0x5 | TRIM_B | read, write | trim_b [6:0] | 42 |
| 0x6 | COUNT | read | last 1024-cycle count | 0 |
| 0x7 | SUM | read | last 4096-cycle count | 0 |
| 0x8 | TARGET | read | lock target, the replica's 4096-cycle count | 0 |
| 0x9 | OFFSETS | read | [7:0] trim_a - trim_r, [15:8] trim_b - trim_r, two's complement | 0 |
| 0xa | STEPS_REPLICA | read | [7:0] counts per trim_r step, [15:8] counts per coarse step | 0 |
| 0xb | STEPS_PAIR | read | [7:0] counts per trim_a step, [15:8] counts per trim_b step, from the last calibration or retrim | 0 |
| 0xc | BAND | read | [3:0] coarse step in trim codes, [14:8] band centre of trim_r | 0x2a02 |
| 0xd | PRBS_ERRORS | read | PRBS7 error count | 0 |

A frequency offset in % is (COUNT / 1024 - 1) x 100, or (SUM / 4096 - 1) x 100.

## Verification

The logic bench (benches/logic.py, bench logic) synthesises the logic with Yosys, runs every case in tests/cases/logic/ on the Icarus bench tb/logic_bench.sv, and runs the reset test tb/reset_test.sv. The bench closes the loops around tb/oscillator_model.sv, which gives fdiv from the oscillator equation of the model with the parameters of the case file, and feeds the word path from tb/lane_data_model.sv, a model of the samplers, demultiplexers and word divider whose clock stops at the first bit slot after freeze rises (STOP_DELAY_NS, which the lane bench reads and compares with the transistor lane). It writes the calibration trace of the case calibration_from_reset to logic_calibration_trace.csv in the run folder.

The oscillator model is the one in model/oscillator.py: the period is t0 + k s^-beta, with the current share s = (64 + code)/128 x (m + trim)/(m + 42) and the trim's main m in seven-bit codes (210 on the drawn pair). The cases with oscillators are written by tests/cases/logic/derive.py, which holds the rules from which each case's parameters and expected values follow (the code nearest 625 MHz in each loop, each kept code at least 2.5 counts clear of its neighbour where a case checks codes, the trim_limit rule, and a follower budget of the replica's lag plus the band's ratio error) and writes them into each file's comments. Run it again after a change of the rules, and `derive.py --check` compares the committed files. In a track case, drift_start_us, drift_stop_us, track_until_us and the stops count from the rise of cal_done, and the model holds its start set until then. With retrim_delay_us above 0 the bench acts as the MAC: it polls STATUS, waits retrim_delay_us after retrim_due rises (and answers none before retrim_first_us), opens a quiet window between bursts, writes CONTROL bit 4, keeps the line quiet until STATUS bit 14 falls, and prints each retrim's start and end (lines that begin with retrim). With retrim_short_windows above 0, that many windows end after retrim_window_us and are followed by retrim_gap_us of traffic (or of idle low without traffic) before the next window opens. The traffic of the case pauses while a window is open. The defaults give an unlimited window.

| Case | What it checks |
|---|---|
| calibration_from_reset | cal_done, replica within 1 % and A and B within 0.5 % of 625 MHz, no trim_limit, no window counted early or across a change |
| offset_2pct | A clock 2 % fast reads 2 % in COUNT and SUM (offset_reading_pct) |
| beyond_trim_range | A about 17 % slow needs trim code 151, so its loop ends at 127 in cal_timeout (timeout_flagged) with trim_limit set |
| fdiv_stuck | fdiv held still while B is selected ends in cal_timeout and the count time-out |
| residuals_ramp | Replica left 0.045 % slow and A and B 0.045 % fast by calibration, then 0.5 % faster: A and B within 0.5 % at every count, and the loop stops and restarts with its enable |
| drift_down, drift_up | A 60 codes above the replica, about -7.6 % and +7.6 % of frequency over 5 ms: A and B within 0.5 % at every count, the coarse steps the drift needs, coarse steps only while idle is seen high, trim_r in its band |
| follower_offset_70 | A 70 codes above the replica and B 30 below: OFFSETS read +70 and -30, no trim_limit (trim_a 112 against 119), then -7.6 % over 20 ms with A and B within 0.5 % at every count |
| trim_r_override | trim_r written 2 codes up while the loop tracks: the band centre moves to it, trim_a and trim_b stay and OFFSETS fall by 2. trim_a is then written on the edge of a sum that calls for a move: the move waits and offset_a matches the codes. The loop brings trim_r back and A and B stay within 0.5 % at every count |
| min_gap_traffic_half, min_gap_traffic_full | 2001-bit bursts at the 48-bit gap, idle from 28 bits after a burst to 4 bits before the next, so that its phase walks against refclk, during a 3 % drift. At 1.25 Gb/s no coarse step and track_wait set, at 625 Mb/s coarse steps, track_wait clear and A and B within 0.5 % at every count. In both, every coarse step lands within 25.6 ns of idle last sampled high, and the latest landing is printed in bits after the next burst's first bit (latest_step_bits) |
| prbs_snapshot | 40 flipped bits counted exactly, and no read of the count above the errors sent or below the previous read |
| full_rate_words | Words in order at 625 Mb/s, word_valid on every other cycle, no PRBS error |
| idle_window_28_half, idle_window_34_half, idle_window_28_full, idle_window_34_full | idle 28 or 34 bits after a burst and 4 bits before the next at the 48-bit gap, 16 alignments that put the last bit at every position of a word and of a wck cycle: in every alignment the word with the last bit leaves word_clk before the clock stops and the next payload follows in order (worst_word_margin_ns, worst_word_latency_bits), and freeze follows idle at once |
| prbs_bursts_half, prbs_bursts_full | two PRBS7 bursts at the 48-bit gap, idle 28 and 34 bits after each burst and 4 bits before the next, 16 word alignments: PRBS_ERRORS reads 0 after both bursts, and STATUS shows the lock in the first burst, its loss at the end and the lock again in the second |
| registers | Reset values (the retrim bits of STATUS included), a retrim request ignored while the loop does not track, code overrides, offsets of +117, +127 and -127 in OFFSETS, the band centre in BAND, and the mode bit |
| retrim_ratio_moves | drift_down's oscillators at the drift bench's pace (7.6 % in 7.6 ms), with the ratio of A to the replica moving +2.0 % and that of B -2.0 %, and the bench answering each retrim_due after 50 us: A and B within 0.5 % at every count, retrim_due seen, at least the retrims that the position's move calls for, OFFSETS matching the codes at each retrim's start and end, and no retrim time-out. A miss at commit 2f49bf7 (see below) |
| retrim_burst_arrives | A 1.6 us burst a thousand cycles into a window of A at a code other than its data code: hold_a falls with idle before any reference edge, trim_a returns to its data code on the next edge, the loop takes the replica back on the edge after with the request open, and after idle rises the replica is counted again and A is counted from a window opened at least 64 cycles after idle rose. A TRIM_A write during B's stage is refused, and the retrim completes with OFFSETS matching the codes |
| retrim_drift_reversal | Followers at +70 and -18, the position 11 codes up through coarse steps and back at the drift bench's pace: retrim_due rises at least once from trim_r's move alone, A and B within 0.5 % at every count. A miss at commit 2f49bf7 (see below) |
| retrim_pending_step | A coarse step pending through 1.25 Gb/s traffic at the 48-bit gap with track_wait set when the MAC opens a quiet window: the step lands in the window before the retrim's replica sum, and A and B within 0.5 % at every count from the window's opening |
| retrim_window_cut | A 150 us quiet window, then 300 us of 1.25 Gb/s traffic at the 48-bit gap during a drift: the request stays open and the loop acts on a sum between the windows, A and B within 0.5 % at every count, and the retrim completes in the later window |
| retrim_trim_limit | trim_a calibrated at 118, clear of trim_limit, then the drift takes trim_r to the band's bottom with A needing 118 there: trim_limit rises at the end of a retrim and nowhere else, and stays set through later retrims as the drift returns |

Two cases missed at commit 2f49bf7 and stay in as listed misses: tests/cases/logic/listed_misses names them with their reasons, the bench runs them and prints each as a listed miss outside its failure count, and a listed case that passes fails the bench until it leaves the list. Both stand on signoff/pending. In retrim_ratio_moves B reached 0.628 % (A 0.421 %) and the replica 0.659 %. In retrim_drift_reversal B reached 0.542 % (A 0.487 %), and retrim_due rose 7 times from the position and never from trim_r alone. At 1 % of frequency a millisecond the replica drifts about 0.5 % while the loop is paused for a retrim, and A and B share that error until the loop has caught up.

The reset test asserts rst_n before any clock edge and again between edges, releases it between edges, and counts the output bits that are unknown at 23 points (unknown_outputs).

tb/logic.py runs the same bench for the other benches. `calibrate(params, folder)` returns the codes, flags, lock target and trace of a calibration from reset. `track(params, folder, stops_us)` calibrates, waits for cal_done and returns the codes at each stop while the model drifts. Its stops and the drift window in params count from the rise of cal_done, and each stop also gives its time from reset (sim_us). With retrim_delay_us in params, the bench answers retrim_due as above, and each stop also gives the retrims so far (retrims) and how long it waited for a retrim in progress to end (retrim_wait_us, 0 when none), because a stop is never taken inside a retrim. Both raise LogicError when a tool is missing, the run fails or it prints anything unexpected, and track() raises it when cal_done never rises.
