Design review
=============

The lane plan was reviewed before design work by readers who had no part in it. Each finding below gives the case that broke the plan, how serious it is, what was changed and which test or run covers it. R1 to R12 come from the first review of the architecture. R13 to R16 come from a second reading of the plan and the specification, in which nothing was simulated. R17 to R26 and R27 to R34 come from later readings of the lane as it was built, R35 to R37 from the first extractions of the drawn pair, R38 to R42 from a reading of the revised layout plan, R43 to R49 from a reading of the seven-bit trim and the drift bench and from runs on a clean clone, R50 to R59 from a reading of the retrim of A and B, and R60 from a transistor run of A and B in a burst. A finding whose covering test still misses its limit is marked so, and its row stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With the replica 0.85 % slow, oscillator A 3 % slow from mismatch and 5 % slow from extraction, A needs +9.45 % of trim, but a symmetric 8 % trim reaches only -1.3 %, so the trim loop times out.
     - Serious
     - The fine trim spans at least 5 % down and 11 % up from the replica's code in steps of at most 0.35 %, and the replica's own trim is tied a third of the way up (code 21).
     - Bench range (rows trim_down, trim_up, trim_step) and bench trim (rows osc_a_trimmed, osc_b_trimmed over five mismatch samples) at every corner. A misses in some samples, because the oscillators' mismatch is larger than the 3 % at 3 sigma assumed here, and stands on signoff/pending. The extracted pair waits for the layout.
   * - R2
     - A one-code move of the coarse DAC during idle tracking moves A and B by about 1.5 %, which undoes their trims and costs 0.04 UI after seven bits.
     - Serious
     - Replaced by the frequency-locked loop of R20 to R22: coarse steps wait for idle or track_wait, and the trims stay within their band.
     - Logic bench cases drift_down, drift_up, min_gap_traffic_half and min_gap_traffic_full, and bench drift.
   * - R3
     - A word clock that changes on one phase's shift edge samples that demultiplexer's output register only a buffer delay after its data changes, so half the nibbles come from the wrong word.
     - Serious
     - word_divider gives each phase its own word clock, launched half a ck period after that phase's shift edge, and the bits are read on the falling edge of wck_odd.
     - Demultiplexer bench (capture margin of both phases at tt, slow and fast) and the lane's PRBS rows.
   * - R4
     - A stopped fdiv leaves the last count in the counter, so a dead oscillator reads 0.2 % slow and calibration ends with cal_done.
     - Serious
     - Start, clear and done handshake between the reference and fdiv domains. A count whose done does not return within 8 reference cycles reads as zero and ends in a time-out.
     - Logic bench cases fdiv_stuck (row timeout_flagged) and offset_2pct (row offset_reading).
   * - R5
     - In full-rate mode with the T/2 tap, the running oscillator has a falling edge at every nominal data edge, so a late edge lets clock_mux pass a runt.
     - Serious
     - Both modes take the T/4 taps, and full-rate mode adds a T/4 delay after clock_mux, a copy of one ring segment, with its bypass copied into data_delay.
     - Bench lane_full (row prbs_full_rate) at every corner.
   * - R6
     - The stopped oscillator copies the last edge T/8 plus three multiplexer delays late, which leaves almost no hand-over window at the slow corner.
     - Serious
     - The whole tracking path, multiplexers included, is T/8 of the same starved stages, and the clock_mux select is delayed to the middle of the window.
     - Smallest hand-over and restart windows printed by the lane bench.
   * - R7
     - After an idle gap the first data edge can open a ring with a tracking edge still inside it, which puts extra edges on ck.
     - Serious
     - freeze holds both restart phases constant through a burst gap, and a latch in gated_osc_pair releases them T/8 after the first data edge.
     - Benches lane and lane_full, whose second burst follows a gap in which the oscillators ran and were frozen (see R18).
   * - R8
     - A static master-slave flip-flop captures early (setup well above hold), so with the clock at the bit centre the setup side keeps only 0.06 UI.
     - Serious
     - A clock-only delay of about half the setup less hold after clock_mux centres the aperture, and setup and hold are budgeted for each data polarity.
     - Sampler bench for each data polarity at tt, slow and fast, and the margin rows.
   * - R9
     - Duty-cycle error moves the data edge as well as the clock edge, and the d to db and ck to ckb skews were not in the budget.
     - Minor
     - 48 ps and 15 ps added to the timing budget.
     - Margin rows of the lane bench.
   * - R10
     - ckb named both oscillator B's output and the buffered complementary clock.
     - Minor
     - Nets renamed to clk_a, clk_b, clk_rep and ck_rec.
     - The lane netlist.
   * - R11
     - count_divider could be stopped (sel = 3) while idle tracking needs the replica's count.
     - Minor
     - sel = 3 only while tracking is off.
     - Logic bench cases drift_down and drift_up, which track with the counter on the replica.
   * - R12
     - The PRBS7 error count crossed from the word clock to the register clock unprotected.
     - Minor
     - Snapshot handshake into the register domain.
     - Logic bench case prbs_snapshot.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R13
     - Calibrated at 1.89 V, the oscillators slow by up to 7.6 % when the supply falls to 1.71 V. With the coarse code frozen and up to 8.85 % of the upward trim already spent, they end 1.6 % to 5.4 % slow, which is 0.10 to 0.35 UI of drift over 6.5 UI. Every bench calibrates and measures at one supply and temperature, so no row shows it.
     - Serious
     - The frequency-locked loop of R20 to R22 tracks the replica after calibration and lets the coarse code carry the drift.
     - Bench drift (rows drift_a and drift_b), which calibrates at one extreme and tracks to the other both ways, and logic bench cases drift_down and drift_up. drift_a misses 0.5 % at slow and fast and stands on signoff/pending.
   * - R14
     - idle is synchronised to refclk, so freeze can rise two or three reference cycles late, inside the next burst after a 32-bit gap. The next edge then restarts at the constant phase, ck gains an edge and the rest of the burst slips one bit.
     - Serious
     - The freeze latch must be set straight from the rising edge of idle, unsynchronised, and cleared only by the first data edge. The minimum gap and idle's timing to the data must be stated and the shortest gap simulated.
     - Logic bench cases idle_window_28_half, idle_window_34_half, idle_window_28_full and idle_window_34_full, and bench lane_full, whose deck raises idle at the late edge of its window (34 bits) before a 48-bit gap.
   * - R15
     - The margin was defined on seven ones alone, where only oscillator A runs, and PRBS7 has no run of seven zeros. A data duty-cycle error of 24 ps reads 0.22 UI after seven ones but 0.16 UI after seven zeros.
     - Serious
     - The lane bench also sends the inverted pattern with a preamble one bit longer, so runs of seven ones and seven zeros are each sampled on both clock edges, and the smallest setup and hold margins are reported.
     - Bench lane: one deck of the pattern and then its inverse, 135 PRBS7 bits each, so runs of seven ones and seven zeros are sampled on both clock edges.
   * - R16
     - Open-loop idle tracking converts the replica's count change into trim steps of an assumed size. Step sizes between 0.25 % and 0.35 % turn a 4 % drift into an error of up to 0.7 %, which the trim rows never see.
     - Serious
     - Replaced by the frequency-locked loop of R20 to R22, which measures the replica's count and steps by four-window sums rather than by an assumed step size.
     - Bench drift (rows drift_a and drift_b) and logic bench case residuals_ramp.

Review of the first lane and of the calibration change
-------------------------------------------------------

R17 to R24 come from a reading of the first transistor lane and of the changed calibration (the replica's own trim, the frequency-locked loop and the burst-gap timing). R25 was found when the logic bench ran the idle window against the 1:2 word stage, and R26 when the CPU time of the whole signoff run was measured against the plan's budget.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R17
     - At slow with 60 to 70 uA, the PMOS bias diode stacked on an NMOS copy of vbn needs more than 1.71 V, so the copy falls into triode, the trim span at slow is -3.7 / +4.2 % and an oscillator 8 % slow from mismatch and extraction stays 4.8 % slow.
     - Serious
     - The PMOS bias has its own low-overdrive mirror, both sides are trimmed, and the headroom at code 127 and trim 63 is checked at slow hot and cold.
     - Bench range at every corner (rows range_low, range_high, trim_down, trim_up, trim_step, bias_headroom) and the trim rows. The largest trim step still misses 0.35 %, listed on signoff/pending.
   * - R18
     - Every lane case started from a DC operating point with freeze high, so the two idle lengths differed only by a time shift, and a burst that follows a running oscillator was never simulated.
     - Serious
     - Each lane deck carries two bursts at the shortest gap with idle driven as the MAC would, and the time-shifted cases are dropped.
     - Benches lane and lane_full, every bit of both bursts compared.
   * - R19
     - The lane ran on codes from an exact noise-free transistor search at 5 ps while the lane itself ran at 10 ps, a point the chip will not be at.
     - Serious
     - The lane runs on the codes that the logic finds on the model fitted at the same corner, and the oscillator runs and the lane use one 10 ps step, checked once against 5 ps.
     - Benches lane and lane_full (codes from benches/model.py), row model_agreement. The 5 ps check is in doc/design_notes.rst.
   * - R20
     - The loop held the replica at 625 MHz rather than where A and B were trimmed, and single windows repeat the same one-count error, so A could sit up to 1.0 % off.
     - Serious
     - The replica is locked to its own four-window count at the end of calibration, the loop steps at half a trim step, and its decisions use four contiguous windows.
     - Logic bench case residuals_ramp, and bench drift.
   * - R21
     - A fixed code offset over many trim codes is not a fixed frequency ratio, so walking trim_r from 21 to 9 leaves A at +0.53 %.
     - Serious
     - trim_r stays within 3 codes of its calibrated value and the coarse code carries the drift.
     - Logic bench cases drift_down and drift_up, and bench drift (rows drift_a and drift_b).
   * - R22
     - The coarse step watched trim_r alone, so with A 8 % slow and the supply falling, trim_a saturated while trim_r never left its band.
     - Serious
     - The 3-code band bounds every trim's excursion, the coarse code takes the rest, and calibration sets trim_limit near either end.
     - Logic bench cases drift_down and drift_up (offset +30, -7.6 % and +7.6 %).
   * - R23
     - With idle allowed to rise 1 bit after the last bit, freeze stopped the clock while the last bits still sat in the demultiplexers.
     - Serious
     - idle rises some bits after the last bit and falls at least 4 bits before the next burst. The window was first 14 to 20 bits in a 32-bit gap, and R25 moved it to 28 to 34 bits in a 48-bit gap.
     - Bench lane, whose deck raises idle at the early edge of its window (28 bits), every bit of both bursts compared, and the logic bench's idle window cases. See R25.
   * - R24
     - Requiring idle for every code step starves the loop, and switched trim branches kick vbn by about 16 mV on a step from 31 to 32, about 0.15 UI over seven bits.
     - Serious
     - Every trim branch is steered to the ring or a dump, trim steps may land anywhere, and only coarse steps wait for idle, with track_wait after 8 sums.
     - Bench trim_step_burst (row trim_step_shift) and logic bench cases min_gap_traffic_half and min_gap_traffic_full.
   * - R25
     - The 1:2 word stage pairs two bytes, so the word holding a burst's last bit leaves word_clk up to 26 bit times after it. With idle raised 14 bits after the burst that word is delivered only after the next burst starts (logic bench: 3 of 16 alignments in time at 14 bits, 10 of 16 at 20 bits).
     - Serious
     - Bursts are at least 48 bits apart, and idle rises between 28 and 34 bits after the end of the last bit and falls at least 4 bits before the next burst. Both the logic bench and the lane decks count the edge from the end of the last bit (R30). The logic bench's lane model takes no ck edge after freeze, because the transistor lane's last ck edge came 0.34 to 1.46 ns after freeze and can come one edge earlier at another phase.
     - Logic bench cases idle_window_28_half, idle_window_34_half, idle_window_28_full and idle_window_34_full, gated on every one of 16 word alignments (worst margin of the last word before the clock stops 2.3 ns at 28 bits and 1.25 Gb/s). Benches lane and lane_full print the transistor clock stop after freeze against the model (rows clock_stop_margin and clock_stop_margin_full).
   * - R26
     - The plan's budget of about one CPU second a bit (about 4 CPU minutes a corner for a lane run, signoff in about 20 minutes on 8 cores) is several times low. At the 10 ps step that R19 requires, a lane deck takes a time point every 10 ps, 80 a bit at half rate and 160 at full rate, at 24 to 27 ms a point, so the half-rate deck costs about 800 CPU s and the full-rate deck about 840 CPU s a corner even with the replica out of the deck. With the model stage in every bench that needs it, five mismatch samples of trim and the faults at every corner, the run needs more CPU than 8 cores give in 30 minutes.
     - Moderate
     - Open. Every repeat inside a bench was cut (one deck a mode, one ngspice process for the range and drift runs, the trim-step bench's long bursts side by side after one stage process, both clock paths in one run, the ripple and lane decks on the measured path, measured run-outs, models read with skywaterpdk), and steps of 15 and 20 ps were tried and rejected (the margins at slow moved by up to 12 ps). What is left is the rows' own coverage.
     - The clean-clone CI run timed at every landing (README). Listed on signoff/pending as ci_time, with attempts under doc/attempts/.

Review of the calibrated lane
-----------------------------

R27 to R34 come from a reading of the calibrated lane (netlists, the lane deck, the pending list and the recorded attempts) and from a second reader's check of the burst-gap change that answers R25. R32 and R33 are open and name the test that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R27
     - gated_osc_pair takes d and db through one inverter each (61 to 74 ps from d at tt, 78 to 92 ps at slow, with its load), which data_delay and the delayed select of clock_mux did not copy, so the hold margin at slow fell from 0.417 to 0.379 UI and the hand-over window before the select from 200 to 138 ps.
     - Moderate
     - A quarter-size copy of the pair's crossed inverters, driving one unit of the gate logic's load, at the inputs of data_delay and of clock_mux's delayed select. The copies track the pair within 3.0, 1.1 and 2.1 ps at tt, slow and fast. data_delay's centring inverter pair, which overshot once the data moved later, became a gate load on the bypass driver copy.
     - Bench input_copy (copy against the pair at each corner) and the lane's margin rows and hand-over window: hold at slow 0.454 UI and the window before the select 218 ps at slow on the 48-bit decks (signoff run in a clean clone at commit 77829a8).
   * - R28
     - idle is sampled on the reference clock, so a coarse step can land 25.6 ns after idle was last seen high, inside the next burst (bits 4 to 12 at 625 Mb/s), while the trim move-back acts at once and the bias DAC's outputs settle over a few hundred nanoseconds.
     - Serious
     - Budgeted at 0.05 UI over a run of seven bits and shown on transistors. No circuit change was needed: the oscillators end about one trim step off once the code step less its 2-code move-back has settled, and ic_a and pref_a settle to 97 % in 200 ns.
     - Bench trim_step_burst, one code up and one code down at bit 12 of a 625 Mb/s burst after a shortest gap, against the same burst without the step (row coarse_step_shift: 0.0240, 0.0171 and 0.0251 UI at tt, slow and fast in the bench's own runs).
   * - R29
     - min_gap_traffic hard-coded idle high for 14 half-rate bits, and its 2000-bit bursts at the new gap repeated every 128 reference periods, so it tested one idle phase and both its checks failed at the new timing.
     - Moderate
     - The case takes its gap, idle edges, mode and burst length from the case file and runs in both modes with 2001-bit bursts, so that the idle phase walks. A coarse step fails only when it lands more than 25.6 ns after idle was last sampled high.
     - Logic bench cases min_gap_traffic_half (no coarse step, track_wait set) and min_gap_traffic_full (6 coarse steps, the latest 9.9 bits into the next burst, track_wait clear, A and B within 0.457 %).
   * - R30
     - The logic bench counted idle's rise from the start of the last bit and the lane decks from its end, one bit apart.
     - Minor
     - Both count from the end of the last bit.
     - The logic bench's idle window cases and the lane decks.
   * - R31
     - The PRBS7 checker stayed locked through the words that hold gap zeros and counted them, 8 to 50 errors in each two-burst alignment.
     - Serious
     - freeze sets a word-domain flag through an asynchronous set, and at the next word the checker drops its lock without counting. That alone still counted up to 44 errors, because the word with the last bit and up to two gap words reach the checker first, so the checker also holds each word's count for three words and discards the held counts at the end of a burst. Errors in the last three words of a burst go uncounted.
     - Logic bench cases prbs_bursts_half and prbs_bursts_full: PRBS_ERRORS reads 0 after two bursts in all 32 runs of each (16 word alignments, idle at 28 and 34 bits), with the lock lost at the burst end and found again in the second burst.
   * - R32
     - The starved-inverter ring moves its period by 1.0 to 1.5 % per 1 % of vdd against the 0.8 % budget, so ripple_shift misses at every corner (0.117 to 0.176 UI in the signoff run at commit 77829a8) after three attempts within the topology.
     - Serious
     - Open. Supply rejection for the three oscillators, for example a regulated local supply or a supply-compensated starving bias, with the range rows kept at slow.
     - Planned: bench ripple at every corner. ripple_shift stands on signoff/pending.
   * - R33
     - The replica stays schematic while A and B are extracted. The calibration absorbs the static difference, but a ring with more fixed wire capacitance moves differently with supply and temperature, which is the mechanism of drift_a (0.68 and 1.17 % at slow and fast with the 5 % allowance load).
     - Serious
     - Done. The lane takes the extraction with the replica generated from it (R36), and the drift bench has dropped its allowance load for a mismatch sample and a residual of 1 % of ring load on either side (R43). The sample's own mismatch moved A and B against the replica by more than the residual did, and A and B are now counted again in quiet windows while the loop tracks (R50). drift_a is 0.159, 0.232 and 0.213 % and drift_b 0.143, 0.220 and 0.226 % at tt, slow and fast (bench drift on the cells of commit 066699b).
     - Bench drift at every corner on the extracted pair.
   * - R34
     - The recovered clock's two phases are unequal at fast: the first bit after a data edge is sampled 486 to 511 ps into the bit on ck but 428 to 470 ps on ckb, and the sampling phase spreads 63, 98 and 126 ps peak to peak over a burst at tt, slow and fast. It is inside the 48 ps duty-cycle budget on each side, so no row misses.
     - Minor
     - Open. Matched rise and fall in the ring's tap and clock_mux, or a duty-cycle correction on ck_rec.
     - Benches lane and lane_full print the spread of the sampling phase on ck and on ckb and the ck to ckb phase error (sampling_phase_spread_ck_ps, sampling_phase_spread_ckb_ps, ck_ckb_phase_error_ps).

Review of the drawn pair
------------------------

R35 to R37 come from the first extractions of the drawn pair, read against the architecture's budget for extraction, against the replica and in the lane's clock path.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R35
     - The drawn pair runs 17.6 to 23.8 % slower than its schematic at trim 21 (at slow and fast), where the fine trim was sized for 5 % of extraction slowing. The ring nodes carry 12 to 26 fF of wiring each, about half of it beside the devices (gate poly against the contact columns of the tall fingers). Paying for it with smaller input diodes ran every mirror at 1.9 times its current density and left -61 mV of headroom, a coarse range of 700 MHz and a span up of 7.1 % at slow. The wiring on the unstarved gate stages also lowers the slope of frequency against current, which cut the span up at slow from 11.4 to 10.0 %.
     - Serious
     - Done, but for trim_step. The layout draws series pairs on one diffusion, shared drains in the starved stages and li-contacted short fingers, and the redrawn pair still runs 21 to 27 % below its schematic at equal current (make pair_shift at 6b5c4a4). The pair and the replica take that in their bias ratio: bias diodes of 18 units and a trim of 10 units a code on a main of 105 codes (commit 3fc4ffb). On the extraction bench range meets range_low, range_high, trim_down, trim_up and bias_headroom at every corner, with trim_up at 11.70 % at slow, and the lowest trim step grew to 0.53 to 0.60 % (bench range at tt, slow and fast on the cells of commit 1ecd6d2, signoff/pending, trim_step).
     - make pair_shift prints the shift at each corner. Bench range on the extracted pair, once the lane takes it (rows range_low, range_high, trim_down, trim_up, bias_headroom).
   * - R36
     - A schematic replica does not follow the drawn pair across corners. With the pair's extracted node loads as capacitors to vss it ran 0.5 % below A at tt and 3.3 % below it at slow, because the kit's models are binned by width (the schematic's four-unit devices run 3.4 % slower at slow than one drawn finger of the same width) and the drawn shared drains and series pairs carry less junction. The drift bench saw A and B 3.6 to 5.9 % above the replica at slow and drift_a at 3.8 %.
     - Serious
     - Done. layout/replica_match.py writes into the replica A's drawn finger widths and counts, A's extracted junctions and A's extracted wiring as the replica's own wire loads, couplings kept, and CI checks the committed replica against the extraction that it has just made. Kit devices in their place moved the replica against A with the capacitor corner or with supply and temperature (design notes). Bench range picks coarse codes 27, 38 and 32 at tt, slow and fast, and drift_b is 0.36, 0.32 and 0.17 % (benches range and drift on the cells of commit 069382e).
     - Benches range (A and B against the replica at the coarse code nearest 625 MHz), trim and drift at every corner on the extracted pair. After any change to the layout or the pair's schematic, layout/replica_match.py must be run again on the new extraction.
   * - R37
     - The drawn pair's restart path is slow at slow. The tracking outputs r_a and r_b carry 50 to 57 fF of wiring against the schematic's 6 fF, 18 fF of it between the two, and the selects, the data inputs and the gate stages 40 to 50 fF each. At slow the clock edge after a data edge comes 280 ps later than on the schematic, the stopped ring restarts out of phase while the preamble toggles every bit, and the clock path stage finds 6 sampling edges in a run of 7. With the capacitance on r_a and r_b cut to an eighth, the same deck restarts on time. With the tracking paths on the axis r_a and r_b fell to 25 fF and the preamble restarted on time, but the clock edge after each later data edge still came 0.27 UI behind the running ring at slow.
     - Serious
     - Done. With the bias ratio of R35, tracking nands sized for the drawn load on r (restart 703, 807 and 664 ps and tracking 183, 235 and 144 ps at tt, slow and fast, make pair_delay at commit 3fc4ffb) and the select copies of R41, the lane runs on the extraction at every corner. Half rate keeps setup and hold margins of 0.426 and 0.415 UI at tt, 0.380 and 0.385 UI at slow and 0.471 and 0.437 UI at fast with no error (bench lane on the cells of commit 146fba2). CI runs signoff/lane.toml on the extraction.
     - Clock path stage of bench model and benches lane and lane_full at every corner on the extracted pair (rows margin_setup, margin_hold, full_rate_margin and the project rows of R38).

Layout plan, R38 to R42
-----------------------

R38 to R42 come from one reader of the specification and the revised layout plan, who had the first extraction's capacitance of each net and worked the cases by hand. The minor points of that reading follow the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R38
     - A wiring budget in femtofarads cannot be met by routing alone. On the first drawn pair the lightest ring nets (s1a 12 fF, s2a 10 fF) carry about 0.3 fF per um of attached device width, most of it gate poly against the contact columns beside the devices, so g1 (76 um attached) cannot fall below about 25 fF and stop (123 um) is at its floor already.
     - Serious
     - Done. Bench pair prints each fast net's capacitance and its share per um of attached width (design notes), and the gates are behavioural, held on the extracted lane by project rows. The clock sits 4.3, -2.1 and 13.5 ps from the centre at tt, slow and fast, and the hand-over windows are at least 187 ps and the restart windows at least 187 ps at half rate (bench lane on the cells of commit 146fba2).
     - Benches lane and lane_full at every corner on the extraction, with project rows clock_centring (within 30 ps), handover_before, handover_after and restart_window in both modes (at least 100 ps).
   * - R39
     - The 11 % span up and the 0.35 % step cannot both hold with six trim bits. On the drawn pair d ln f / d ln I is 0.43 at slow and about 0.6 at fast, so a main that reaches 11 % up at slow gives a lowest step of 0.45 to 0.50 % at fast.
     - Serious
     - Done. A seventh trim bit, a branch of 5 units below the old least significant 10 units on the same main of 1050 units, so trim code t gives 5 (210 + t) units and the reference trim is 42. trim_step is 0.320, 0.316 and 0.341 % at tt, slow and fast, and trim_down and trim_up keep 9.56, 7.75 and 9.69 % and 15.98, 11.82 and 17.28 % (bench range on the cells of commit 4a0855c). A step of every bit first kicked the bias lines through a gap between each branch's two switches, and the switches are now driven by cross-coupled gates (design notes), which put trim_step_shift at 0.0035, 0.0081 and 0.0109 UI.
     - Benches range, trim, drift and trim_step_burst at every corner on the extraction.
   * - R40
     - A coarse code raised for the extraction speeds up clock_mux. bias_dac's four outputs are equal, so a code that restores the drawn ring's 18 to 24 % raises ic_mux alike, the full-rate T/4 delay falls to 304 to 328 ps and the select switches 34 to 84 ps early.
     - Serious
     - Done. The pair and the replica take the slowing in their own bias ratio (bias diodes of 18 units against the input diode's 62), and clock_mux's bias takes the same ratio, so its starved stages keep the ring's current density, while its ring segment copy and its select stages carry the drawn ring's wiring as kit loads. The lane's calibration puts the coarse code at 27, 38 and 31 at tt, slow and fast against the schematic's 31, 39 and 28, and the hand-over and restart windows keep at least 187 ps at half rate (bench lane on the cells of commit 146fba2).
     - The lane's hand-over and restart windows at every corner, held by project rows, and full_rate_margin. Bench range on the extraction at each corner, with the coarse code against the schematic's.
   * - R41
     - Nothing in the data path copies the select gates. The oai21 and aoi21 that drive run and stop carried 39 and 43 fF on the first pair, and about 60 to 100 ps of the 280 ps that wiring added at slow sits on run and stop, against the 30 ps data-to-clock budget.
     - Serious
     - Done. A unit of A's aoi21 and oai21 with a quarter of the extracted wiring on stop and run starts data_delay's path and each of clock_mux's select paths, and data_delay's gate stage copy is switched by them as A's gate stage is (design notes). The centring load of data_delay is gone, and the clock sits within 14 ps of the centre at every corner (bench lane on the cells of commit 146fba2).
     - The lane's clock_centring row and margins at every corner on the extraction. Bench input_copy prints each select copy against the pair's net.
   * - R42
     - Loads that stand for another block's wires would be ideal capacitors the chip never has, and a later layout pass could leave them stale with no row to say so.
     - Serious
     - Done. layout/replica_match.py writes the copies' loads as nfet gate loads from the extraction (design notes on the MIM's capacitor corner). make signoff runs make loads_check first, which extracts the pair again and fails when a committed load differs by more than 1 % or 0.05 fF from what the generator writes, when a device, net or block is missing or extra, or when an ideal capacitor stands in a copy's block (tests/test_replica_match.py).
     - make loads_check in CI, and the clock_centring row.

Minor points of the same reading:

- pair_match holds A and B open together, and rings that share the axis nets can pull towards one frequency. Done: bench pair runs each with the other stopped as well, and pair_match takes the larger difference (tests/test_pair.py). On the first drawn pair the larger was the alone run's at fast (0.038 against 0.032 %), and on the schematic at tt the rings ran 0.12 % apart together and matched alone.
- Gate poly resistance is not in a capacitance-only extraction. A 12 um finger contacted at one end has about 3.8 kohm and 20 fF, about 38 ps to its far end. Done: fast fingers are at most 8.4 um and contacted at both ends above 4.2 um, the layout script prints the worst finger's distributed gate delay and stops above 5 ps, and the redrawn pair's worst is 4.93 ps in gate stage one's ring input (tests/test_layout.py).
- r2 joins g2 at the far end of the folded ring from the tracking output, so it belongs with the nets that the pair bench prints. Done: r2_a and r2_b are in bench pair's capacitance table (19.3 and 19.4 fF on the first drawn pair at tt).

Seven-bit trim and drift bench, R43 to R49
------------------------------------------

R43 to R47 come from one reader of the specification, the revised plan, the bias frame, the calibration logic and its model, who worked the cases by hand. R48 and R49 come from runs on a clean clone of the extracted lane.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R43
     - Without the allowance load the drift bench tests no offset: A and the replica come from one extraction at nominal process, a few codes apart, so drift_a only repeats drift_b, while the trim bench's samples sit 12 to 17 six-bit codes from the replica and the plan budgets up to 1 % between the drawn pair and the replica.
     - Serious
     - Done. The drift bench draws the trim rows' fixed-seed mismatch samples itself, runs on the one with the largest offset of A from the replica, and adds a residual of 1 % of ring load as nfet gate loads once on A and once on the replica. With the loop alone drift_a was 0.375, 0.605 and 0.475 % and drift_b 0.834, 0.821 and 1.829 % at tt, slow and fast (bench drift at commit e1503b2), because the mismatch of the starving mirror moves each oscillator's offset from the replica by up to 2 % at 3 sigma between the extremes, which a stored code offset cannot follow and no sizing of the ring removed (design notes, doc/attempts/drift_b_1.rst to drift_b_3.rst). A and B are now retrimmed in quiet windows while the loop tracks (R50 to R59), and drift_a is 0.159, 0.232 and 0.213 % and drift_b 0.143, 0.220 and 0.226 % on sample 5, the largest offset at every corner (bench drift on the cells of commit 066699b).
     - Bench drift at every corner, both residual cases and both directions.
   * - R44
     - Seven-bit trims overflow seven-bit offsets. An A 9 to 11 % slow at slow calibrates at trim_a 106 to 117, an offset of +64 to +75 that is stored as -64 to -53, so the first loop move clamps trim_a to 0 with no flag.
     - Serious
     - Done. offset_a and offset_b are 8 bits (OFFSETS is then full), the band centre has its own field (BAND bits 14 to 8), and the follow, band and end checks take 127 as their limit. trim_limit is set within 6 codes plus the coarse equivalent of either end. A register write in the same cycle as a loop move now wins, because the move used to store an offset one code off (design notes).
     - Logic bench cases follower_offset_70 (OFFSETS reads +70, A and B within 0.5 % while tracking), trim_r_override and registers (offsets of +117, +127 and -127).
   * - R45
     - The logic bench's oscillator model was in six-bit codes, so the case beyond the trim range would land A at code 122, inside the seven-bit span, and calibrate.
     - Minor
     - Done. One constant for the reference trim (42) in model/oscillator.py and tb/oscillator_model.sv, the main in seven-bit codes (210), and every oscillator case derived again by tests/cases/logic/derive.py. The case beyond the range now needs code 151, ends at 127 and times out.
     - Logic bench (calibration_timeout reads 1), and the test that compares the case files with their generator.
   * - R46
     - The bench's coarse move-back was not the logic's: the bench rounded A's transistor ratio of the two steps, the logic rounds the replica's counts, and they can differ by a code.
     - Minor
     - Done. trim_step_burst fits the oscillators at its corner, calibrates on the logic and applies the equivalent that the logic stores, from the logic's coarse code and trims. At fast the logic stores 3 codes where A's ratio gives 2. coarse_step_shift is 0.0283, 0.0213 and 0.0257 UI at tt, slow and fast (bench trim_step_burst on the cells of commit 4a0855c).
     - Bench trim_step_burst at every corner (coarse_step_shift, with both equivalents printed).
   * - R47
     - trim_step_shift was met on the schematic and missed on the extraction while the run ended SIGNOFF OPEN, and calibration takes 64 windows (0.87 ms) with seven bits, so the drift bench's first stop at a fixed 900 us left less than one sum after it.
     - Minor
     - Done. trim_step_shift is met at every corner (0.0035, 0.0081 and 0.0109 UI at tt, slow and fast on the cells of commit 4a0855c) and has left signoff/pending. The logic bench's tracking counts its stops and the drift window from the rise of cal_done and fails when cal_done never rises, and the drift bench's stops follow from it.
     - Bench trim_step_burst and bench drift at every corner, tests/test_logic.py.
   * - R48
     - On a clean clone `make lane` stopped at once, because nothing drew the layout before the lane configuration simulated the pair's extraction.
     - Serious
     - Done. Every make target that simulates the pair takes the GDS file as a prerequisite, so a fresh clone draws the layout first.
     - tests/test_makefile.py runs make's dry run with every file out of date on each such target, in CI.
   * - R49
     - At slow_cold the clock of the lane bench sat 34.6 ps from the eye's centre against the 30 ps that clock_centring holds at the locked corners, and osc_restart counted a run without its clock edge that the lane deck did not show.
     - Minor
     - Done in part. osc_restart took the stopped ring's tracking copies for clock edges, because at slow_cold a bit's own ck_rec edge comes more than a UI after its data edge. It now counts the edges between the select switches, and finds no bad run at any crossed corner. Its current search measures A alone and fits through points at least a ratio of 1.1 apart. The lane bench joins make crossed at slow_cold, where it is error-free with setup and hold margins of 0.4563 and 0.3775 UI and windows of at least 195.6 ps, but the clock sits 31.5 ps from the eye's centre, 1.5 ps beyond the 30 ps that clock_centring holds at the locked corners (make crossed on the cells of commit 4a0855c). That stays an open finding of the crossed corners.
     - make crossed, recorded in doc/crossed_corners.rst.

Retrim of A and B, R50 to R59
-----------------------------

The drift bench showed that the mismatch of the starving mirror moves A and B against the replica with supply and temperature (R43), so the loop now counts A and B again in quiet windows that the MAC schedules. The change was read by one reviewer who had the specification, the plan and the proposed retrim, and who worked the cases by hand at the drift bench's pace of a full swing in 20 ms. The review found that the retrim as first built could not hold 0.5 % at that pace. The figures below come from the logic bench at commit 2f49bf7 and the drift bench on the cells of commit 066699b.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R50
     - The retrim judged A and B against 4096 while the loop was paused, so the replica's loop error and its drift during the pause were stored in the offsets. At fast, tracking cold to hot at 4 codes a millisecond, B ran 0.55 % fast once the loop had caught up.
     - Serious
     - Done. Before each follower's stage the logic counts the replica once and judges the follower against 4096 plus the replica's error from its lock target. The stage starts at the code that the stored offset gives, corrected by its first sum, so it takes two or three sums.
     - Logic bench cases retrim_ratio_moves, retrim_burst_arrives, retrim_pending_step, retrim_window_cut and retrim_trim_limit. Bench drift at every corner: drift_a 0.159, 0.232 and 0.213 % and drift_b 0.143, 0.220 and 0.226 % at tt, slow and fast.
   * - R51
     - A threshold of 6 codes lets the ratio of sample 3's B move 0.19 % and the band error 0.11 % before the next retrim, which with the residual and the loop's error passes 0.5 %.
     - Serious
     - Done. retrim_due rises at 3 codes.
     - As R50.
   * - R52
     - A window cut short by traffic left the loop paused without bound and without a flag, and A and B left 0.5 % within about 0.5 ms at the drift bench's pace.
     - Serious
     - Done. A cut window is thrown away, the loop resumes at once, the request stays open with STATUS bit 14 set, and the unfinished follower is redone from a new replica sum in the next quiet window. A stage that runs out of decisions sets the retrim time-out and keeps its old offset.
     - Logic bench case retrim_window_cut (a 0.15 ms window, then traffic at 48-bit gaps).
   * - R53
     - A coarse step pending at a retrim was baked into the offsets and then waited through the traffic after the window, leaving A and B 0.70 % off until the next retrim.
     - Serious
     - Done. A pending coarse step lands at the first idle seen high in the retrim, before the replica sum, and never between a replica sum and the stage that uses it.
     - Logic bench case retrim_pending_step.
   * - R54
     - trim_r could end 11 codes from where A and B were trimmed while the position moved less than 6, after a reversal of the drift through coarse steps, and the band's ratio error then reached 0.48 % for a follower 70 codes away.
     - Serious
     - Done in the logic, case missed. retrim_due also rises when trim_r alone has moved 3 codes. In the case that reverses the drift, the answer's delay and the retrims' own pauses let the position reach 3 codes first every time, and B reached 0.542 %.
     - Logic bench case retrim_drift_reversal, a listed miss of the logic bench on signoff/pending.
   * - R55
     - trim_limit judged by the calibration's rule at a retrim missed a follower that would clamp once trim_r moved across its band, and could clear a flag set by the coarse code at an end.
     - Serious
     - Done. A retrim judges each follower at both edges of trim_r's band plus one coarse step, and only sets the flag.
     - Logic bench case retrim_trim_limit.
   * - R56
     - Code writes during a retrim were taken, and a written coarse code trimmed A and B against a replica one coarse step off.
     - Minor
     - Done. Code writes are refused while a retrim request is open.
     - Logic bench case retrim_burst_arrives.
   * - R57
     - The position uses the rounded coarse equivalent, so each coarse step can move the true position by up to 0.8 code more than the logic counts.
     - Minor
     - None. With a threshold of 3 codes, two coarse steps between retrims add at most about 0.05 % of ratio movement.
     - Bench drift at every corner.
   * - R58
     - A retrim holds a follower open while freeze is high and releases it with idle's fall, 3.2 ns before the first bit of a burst at 1.25 Gb/s, which no transistor bench runs.
     - Minor
     - Open. In the circuit hold wins over freeze (the trim bench counts A and B held open with freeze high). No lane deck yet drives hold in the gap before a burst.
     - None yet.
   * - R59
     - The cases moved the ratio 1.5 % where 40 fixed seeds give 2.0 % at 3 sigma, the bench answered at once with a window always long enough, and every drift ran one way.
     - Minor
     - Done, two cases missed. The cases move the ratio 2.0 %, take the answer's delay, the window's length, cut windows and a reversal from the case file, and run at the drift bench's pace of 1 % of frequency a millisecond. At that pace a retrim pauses the loop for 0.3 to 0.55 ms, the replica drifts about 0.5 %, and A and B share that until the loop catches up, so retrim_ratio_moves (B 0.628 %) and retrim_drift_reversal (B 0.542 %) miss. Keeping the loop running inside the window would double a retrim's length. Supply and temperature on a chip move far slower than the bench's pace, and the transistor drift bench, whose stops fall at the ends of its ramps, holds 0.5 %.
     - Logic bench cases retrim_ratio_moves and retrim_drift_reversal, listed misses of the logic bench on signoff/pending.

A and B in a burst, R60
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R60
     - A and B ran 0.73 % slow in bursts at slow, loaded by a tracking nand idle during the held-open count.
     - Serious
     - Done. A held gate turns tracking on at half rate.
     - Bench trim, rows osc_a_in_use, osc_b_in_use.
