Design notes
============

Each design failure met while the lane was built is kept here with its cause and its fix. The runs named are plain ngspice runs of the block benches in benches/ at the corner given.

Channel
-------

Ladder too lossy above 5 GHz and late
   With one LC cell a section (76 sections of 25 ps) the ladder read 24 dB at 10 GHz against the model's 15 dB, and its pulse arrived 11 ps late, because the wave slows near the ladder's cutoff. Each section's L and C is now split into four cells of 10 ps with the loss branches kept once a section. The ladder reads 17 dB at 10 GHz and the pulse centre is within 1.6 ps of the FFT of S21 (tests/test_channel.py).

Too few loss branches moved the loss at 625 MHz
   Five skin and five dielectric branches a section moved the loss at 625 MHz by up to 0.14 dB and made the cursor errors worse. Six of each are kept.

Ladder channel ran late and cost time in every lane run
   The 48-section ladder's pulse centre sat 1.6 ps late against the FFT of S21, the lane's crossings about 5 ps late against a vector fit, and the ladder took about 15 % of a lane deck's transient. The lane now uses channel/channel_fit.spice, written by channel/make_fit.py: the lines' S21 fitted with the 1846 ps front delay taken out, behind a matched lossless T line, with the bond wire and pad as real elements. Its pulse centre is within 0.02 ps of the FFT and its largest S21 error to 20 GHz is 2.2e-4. The ladder stays as a cross-check in tests/test_channel.py.

Vector fit off near 100 kHz
   A fit grid that started at 1 MHz left the fitted S21 0.4 % off near 100 kHz, which shows as a slow tail in the pulse response. The grid now reaches down to 10 kHz.

Front end
---------

Level-shifted complementary amplifier could not switch
   The first diff_to_cmos took input_amp's outputs through source followers into a self-biased complementary amplifier. Body effect put the followers' outputs at 0.53 V, which left the NMOS half off, so d and db sat high together at balance and d missed edges. It was replaced by an NMOS pair with PMOS diode loads and mirrored output stages, which accept the 1.1 to 1.5 V common mode that input_amp delivers.

Run-length dependent delay in diff_to_cmos
   With the pair fully switched, the off PMOS diode crept toward vdd during long runs, so the edge after seven identical bits came up to 30 ps late (43.5 ps peak-to-peak jitter on d at slow). A 20 uA bleed on each diode cut the jitter to 18.8 ps.

Skew under mismatch
   Weak cross-coupled inverters (0.42/0.84 um) between the two output paths gave up to 13.7 ps of d to db skew in mismatch samples at tt, over the 10 ps budget. Twice the strength brought the worst sample to 4.3 ps at tt and 7.5 ps at slow, for 18 ps more delay.

Termination length
   The combined kit model of res_generic_po carries no head resistance, although the kit's notes suggest it does. Each 50 ohm leg is sized on its body alone (w = 4 um, l = 4.09 um).

Oscillators and clock multiplexer
---------------------------------

A and B differed by 8 %
   The d and hold switches sat in parallel in each gate multiplexer, so the gate stage doubled in strength when both were on and a held oscillator ran at another frequency than in use. One compound select gate (run = hold or d, less idle) now drives a single switch, so hold and d open the gate with the same strength.

Frequency hardly followed the bias current
   Wide starving devices had enough internal capacitance to share charge with the stage output, and the frequency moved only 1.35 times over a threefold current range. Narrow, short starving devices (0.42/0.3 um NMOS units) at higher current density fixed it.

Erratic restart with one stage a segment
   With one starved stage a T/4 segment, its output ramps lasted about 700 ps and never settled within T/4. Two stages a segment, the last with four times the current of the first, settle in time. Three stages left 0.87 ns of fixed delay a period, so the slow corner could not reach its range.

Restart edges differed by 60 ps between polarities
   The gate multiplexer's PMOS was weak and the PMOS and NMOS starving sides were unbalanced. The multiplexer PMOS, the PMOS starving unit and the clock tap were resized.

Select of clock_mux switched early
   With one starved stage in the select path the multiplexer switched 109 ps after the stopped oscillator's last copy. Three starved stages put the switch in the middle of the hand-over window.

Tracking path longer than T/8
   The first tracking path took about 255 ps instead of 200 ps at tt. Ten starving units in the tracking NAND bring it to T/8 with the gate multiplexer included.

Second edge of a burst met an unsettled ring
   Releasing freeze took four gate delays, so at slow the second data edge of a burst met a ring still settling and ck_rec lost an edge. The tracking enable now uses the comparison of d with the held level directly, so tracking starts on the first data edge.

First hand-over of a burst shortened a ck phase
   The ring left running during idle had an arbitrary phase, so the first hand-over cut a ck_rec phase to 340 to 550 ps. While frozen, the ring that the idle level would run is now held closed, so ck_rec is static through the gap and the first data edge opens a settled ring.

Low-threshold devices outside the gate stages
   The first clock tap, the clock_mux copies and data_delay's copy of the gate multiplexer used low-threshold NMOS. They now use standard devices, so low-threshold NMOS stays in the oscillators' gate-stage multiplexers alone.

Clock slightly late in the eye
   The first lane at tt (bench lane, case idle_short) had 0.55 UI of setup margin and 0.39 UI of hold margin, so the sampling edge sat about 65 ps late. One inverter pair in data_delay moves the data 52 ps later. The pair was later replaced by a gate load (see Centring inverter pair overshot).

Starved ring gave no linear trim at slow
   Narrow 0.42/0.3 um starving units ran near triode at 625 MHz, so d ln f / d ln I was 0.27 at slow and 0.65 at fast, and no main trim weight met +11 % of span with 0.35 % steps. Wide short units (1.68/0.15 NMOS, 5.04/0.15 PMOS), stage switches sized to their current and larger gate multiplexers bring it to 0.48 to 0.60. The largest step is still 0.36 to 0.43 % (bench range), listed on signoff/pending.

PMOS starving bias out of headroom at slow
   The PMOS bias diode sat on an NMOS copy of vbn, which fell into triode at slow with 60 to 70 uA, so the PMOS side rose by only 11 to 15 % where the NMOS side rose 19 to 22 % over the trim (design review R17). The PMOS bias now has its own low-overdrive NMOS sink on ic, both sides carry the same main weight of 148 units and binary trims of 1 to 32 units, and the smallest headroom at code 127 and trim 63 is 140 mV (slow cold).

Switched trim branches kicked the bias lines
   A trim step from 31 to 32 inside a burst moved ck_rec by 151 ps at tt, because the switched branches dropped into triode and moved charge on vbn and vbp (design review R24). Every trim branch now runs at all codes and is steered to its diode or to a dump, and the same step moves the clock by 3.9 ps (bench trim_step_burst).

Starving devices at the stage outputs rejected
   Placing the starving devices next to the stage outputs made the ring two to three times slower because of their drain capacitance, so they stay at the rails.

Tracking path too slow after the resize
   After the ring was widened the tracking path took 245 ps at tt and 355 ps at slow against T/8 of 200 ps. A 2.52/0.84 um restart leg and 2.52 um NAND inputs with 8 starving units bring it to 198, 225 and 175 ps at tt, slow and fast.

Clock duty cycle at fast
   The weak PMOS at fast and cold left a duty cycle of 0.457. A 4.2 um stage-b PMOS and a 6.3 um multiplexer PMOS give 0.48 to 0.52 at every corner.

Select of clock_mux early again
   With two starving units in each select delay stage the switch came 47 to 87 ps early. Stages of 1, 2 and 2 units centre it in the hand-over window.

Coarse range too narrow at the crossed corners
   Slow and cold needs 1.7 to 1.8 times the current of fast and hot at 1.71 V, and after the first resize code 127 reached only 699 to 722 MHz at slow cold. Larger ring switches and a 56-unit input diode give 738 MHz at slow cold (code 127) and 545 MHz at fast hot (code 0).

Oscillator mismatch beyond the trim span
   Over five fixed-seed samples at tt, A and B at equal codes differed by -5.6 to +5.2 %, and at fast sample 1 A ran 14.6 % fast against the replica, past the 7.3 % that trim 0 reaches, so calibration ended in trim_limit and A stayed 6.7 % off (bench trim). The netlists of A and B match device by device, so the spread is mismatch, mostly from the 0.15 um bias diodes and the starving units at low overdrive. Because the kit scales mismatch by mult, the ring, its bias and the pair's gate logic are now four equal units in parallel at four times the current, and the bias diodes eight, which keeps every voltage and share of the period and cuts A's error at fast sample 1 to 6.6 % untrimmed and 0.134 % trimmed (doc/attempts/osc_a_trimmed_4.rst). The supply current rises by about 10 pJ/bit at 1.25 Gb/s.

Four rings in parallel behind one tap
   With the ring four times over and the clock tap, its buffer and the wire loads single, the ring ran 7 % faster at equal input current. The input diode has 62 units instead of 56, so 625 MHz stays on the same coarse code.

Four-unit gate logic loaded the data
   With d and db driving gate logic four times over, d's duty-cycle error rose from 4.8 to 30.5 ps and the setup margin at slow fell to 0.343 UI. d and db now reach the gate logic through one crossed inverter each, which keeps their load that of the single ring, but adds about 25 ps that data_delay and the delayed select of clock_mux do not copy (listed as data_input_inverter).

Mirror units at a lower density kicked the bias lines
   A variant with the mirror units at a quarter of the ring's density made each trim step kick the bias lines about eight times harder (trim_step_shift 0.119 UI, ripple 0.287 UI). Every mirror unit stays at the single ring's density, and the bias scale stays an integer so that the trim stays binary.

MIM capacitance set by m
   The kit's sky130_fd_pr__cap_mim_m3_1 scales with m and not with mult (6.125 fF for 1.6 um by 1.6 um, 24.5 fF with m=4).

Ring supply sensitivity over budget
   A 1 % supply step moves the ring period by -1.26, -1.19 and -1.59 % at tt, slow and fast (bench osc_supply), against the 0.8 %/% of the supply budget, so 60 mVpp of ripple shifts the clock 0.14 UI after seven bits. The pmos bias line follows vdd within 2.7 mV of an 18 mV step, so decoupling does not help. The rest comes from the starving units' drain sensitivity and about 0.4 %/% from the unstarved stages. Not fixed yet, see doc/attempts/.

Width-scaled mirror outputs broke the ratio
   In a trial copy, bias sources of 4 um width gated from 1 um reference diodes gave the wrong mirror ratio, and the ring ran 24 % slow at code 0 and 10 % slow at code 127. Mirrors are scaled by more units of the same device, never by width (doc/attempts/osc_a_trimmed_3.rst).

A drifts against the replica under its extraction load
   A fixed capacitance on A's starved nodes slows it by a share that follows those nodes' own device capacitance, which moves with supply and temperature, so A's ratio to the replica moves 0.82 % between the extremes at fast (bench drift). The unstarved nodes give only 0.035 %. A MIM load of 6.1 fF a unit on the starved nodes of all three oscillators brought drift_a to 0.234 % at fast, but the current that 625 MHz then needs leaves the ring at slow near its speed limit, so range_high fell to 702.9 MHz and trim_up to 8.52 %, and the load was dropped (doc/attempts/drift_a_2.rst). The same holds for the trim step and the supply sensitivity (trim_step_2.rst, ripple_shift_2.rst). Wider starving units lower d ln f / d ln I through the charge of their tail nodes, and a starving unit next to the output put its drain junction on the output (222 to 412 MHz), so both were dropped.

Low-threshold ring devices for speed at slow
   Low-threshold nmos stage switches add 6 to 7 % speed at slow and let a light MIM load keep the range there, but they do not narrow the spread of d ln f / d ln I across corners, and unloaded they put range_low at fast over 562.5 MHz (573.4 MHz). The kit's low-threshold pmos has no model below l = 0.35 um, and at that length it loads the stage before it, so trim_up at slow fell to 10 %. None was adopted (doc/attempts/drift_a_3.rst, trim_step_3.rst, ripple_shift_3.rst).

Fixed drift allowance on a larger ring
   The drift bench loaded A with 0.54 fF a node, sized for the single ring, which slowed the four-unit ring by only 1.3 %. The bench now sizes the load on the ring it is given by a search at the middle condition (at most five runs, within 0.25 % of a 5 % slowing).

Data and select ahead of the oscillators
   The pair takes d and db through one 6.3/12.6 um inverter each into its four-unit gate logic, 61 to 74 ps from d at tt, 78 to 92 ps at slow and 41 to 62 ps at fast (bench input_copy). data_delay and the delayed select of clock_mux did not copy it, so the data and the select ran ahead of the oscillators by that inverter (design review R27). Both blocks now start with a quarter-size copy of the crossed inverters that drives one unit of the gate logic's load, which keeps the load on d and db small. In a lane run at slow the hold margin went from 0.379 to 0.454 UI and the hand-over window before the select from 138 to 218 ps.

Input copies late against the pair
   The first quarter-size copies, with plain gates equal to one unit of the gate logic as their load, ran 2 to 5 ps late at tt and up to 9 ps late at slow (bench input_copy), because plain gates load more than the logic's stacked gates and the narrow nmos falls in a slower model bin at slow and fast. A dummy load a tenth lighter, one off unit of the freeze latch's pass gate on d_in as in the pair, and a 1.72 um nmos bring the copies within 3.0, 1.1 and 2.1 ps of the pair at tt, slow and fast.

Centring inverter pair overshot
   With the input copy in data_delay the data came about 66 ps later at tt, and the 52 ps centring pair then put the clock early (setup 0.427 UI, hold 0.480 UI at tt). The pair was replaced by a gate load on the bypass driver copy, worth about 40 ps at tt. In lane runs on the 32-bit decks setup and hold are now 0.460 and 0.447 UI at tt, 0.453 and 0.454 UI at slow and 0.440 and 0.413 UI at fast.

Layout
------

Extraction slowed the pair by a quarter
   The first drawn pair, with every device on its own diffusion and every net through the routing channel, ran at 439 MHz against 628 MHz on the schematic at 37.5 uA and trim 21 at tt (one ngspice deck holding both netlists). The wiring added 12 to 38 fF to each ring node, about half of it beside the devices (gate poly against the contact columns of the tall fingers) and half in the channel. Series pairs drawn on one diffusion with no contact between their gates, shared drains in the starved stages, li-contacted fingers up to 9 um and a floorplan with the tracking paths on the axis cut the slowing to about 20 % (make pair_shift, A at trim 21 against the schematic), which is still about four times the 5 % that the trim span allows. Folding every ring device into fingers of 9 um did not help, because the coupling of a drain column to its gate grows with the total width and not with the finger count.

Input diodes traded headroom for the wiring
   Shrinking the input diodes of the pair and the replica from 62 to 33 units brought the drawn rings back to 625 MHz, but every mirror then ran at 1.9 times its current density. At slow the nmos main source had -61 mV of headroom at code 127 and trim 63, the coarse range reached only 700 MHz and the span up fell to 7.1 % (bench range at slow). Bias diodes of 20 starving units in place of 32, with the input diodes at 62, kept the least headroom at 151 mV and the range at 807 MHz at slow (bench range at slow on the drawn pair).

Replica slower than the drawn pair at slow
   A replica carrying the extracted pair's node loads as capacitors to vss ran 0.5 % below A at tt but 3.3 % below it at slow at equal current, and the drift bench found A and B 3.6 to 5.9 % above the replica at slow. The kit's models are binned by width, and the schematic's four-unit devices run 3.4 % slower at slow than the drawn pair's wide fingers of the same total width, while the drawn shared drains and series pairs also carry less junction. With the replica given A's drawn finger widths and counts, A's extracted junctions and A's extracted loads (layout/replica_match.py, couplings inside the ring kept as couplings), A and the replica agreed within 0.3 % at every corner, and drift_a came to 0.18, 0.17 and 0.25 % at tt, slow and fast (bench drift on the drawn pair).

Span up short at slow on the drawn pair
   With the pair drawn, a larger part of the ring period sits in the unstarved gate stages, whose wiring the bias does not pay for. The slope of frequency against current fell from 0.49 to 0.43 at slow and the span up from 11.4 to 10.0 % (bench range at slow). A trim of 10 units a code on a main of 120 codes (8 on 148 before) gave 11.73 % at slow, with a largest step of 0.50 % at fast (doc/attempts/trim_step_4.rst).

Restart out of phase on the drawn pair at slow
   With all of the above, the lane's clock path at slow still failed: the first clock edge after a data edge came 0.3 to 0.45 UI late, the stopped ring restarted out of phase while the preamble toggled every bit, and the model bench found 6 sampling edges in a run of 7 (clock path stage of bench model at slow). The tracking outputs r_a and r_b carried 50 to 57 fF of wiring (18 fF of it between the two), against the 6 fF that the schematic estimated. With those capacitors cut to an eighth in the same deck, every first edge came 0.54 to 0.63 UI after the data, as on the schematic. Twice the current in the tracking nands, or no coupling between r_a and r_b, fixed the runs but not the preamble. A floorplan with the tracking paths on the axis and the shared logic in rows of its own brought r_a and r_b to 25 fF, and the preamble then restarted on time, but the first clock edge after each later data edge still came 0.27 UI behind the running ring's grid at slow (clock path stage of bench model at slow), and the span up at slow fell to 10.5 % with the longer gate-stage nets (bench range at slow). The selects, the data inputs and the gate stages also gained 40 to 50 fF each, which added 280 ps to the clock path at slow, and the data path's copies carried none of it. The lane therefore still simulates the schematic pair (signoff/pending, layout_in_lane), and the cells are those of the landing before. The restart path (input inverters, selects and gate switches) must get back the 200 ps that its wiring costs at slow, by stronger drivers or by a layout that keeps those nets short, and the data path's copies must carry the drawn wiring, before the lane can take the extraction.

Capacitance of the fast nets on the first drawn pair
   Bench pair prints, from the extraction, each fast net's capacitance to the supplies and the substrate (ground) and to every other net (coupling), against the width of the devices attached to it in the schematic (W times m of every gate and of every drain or source on the net). The table is from signoff sim signoff/gated_osc_pair.toml pair --corner tt with the bench of commit e956f43, on the first drawn pair (the layout script as it stands there). The ring nets and gate logic carry 0.3 to 0.55 fF per um of attached width, as the architecture expects, while r2, held, heldb, frozen, tap and clk carry 0.9 to 3.4 fF per um, so most of theirs is routing.

   ======== ========= =========== ======== ======= =================== =========
   Net      Ground fF Coupling fF Total fF Gate um Drain and source um fF per um
   ======== ========= =========== ======== ======= =================== =========
   r_a      5.56      19.53       25.08    18.48   30.24               0.515
   r_b      6.72      18.10       24.82    18.48   30.24               0.510
   r2_a     3.78      15.50       19.28    13.44   5.04                1.043
   r2_b     3.65      15.76       19.41    13.44   5.04                1.051
   g1_a     11.34     28.95       40.29    30.24   45.36               0.533
   s1a_a    3.79      7.97        11.76    23.52   10.08               0.350
   s1_a     4.72      19.57       24.29    34.86   23.52               0.416
   g2_a     13.46     25.82       39.27    30.24   45.36               0.519
   s2a_a    2.23      7.69        9.91     23.52   10.08               0.295
   s2_a     6.19      11.99       18.18    33.18   23.52               0.321
   end_a    8.48      19.20       27.67    31.92   30.24               0.445
   tap_a    5.55      4.44        10.00    5.04    5.88                0.915
   g1_b     11.50     28.04       39.54    30.24   45.36               0.523
   s1a_b    3.79      7.97        11.76    23.52   10.08               0.350
   s1_b     4.73      19.56       24.29    34.86   23.52               0.416
   g2_b     13.45     25.82       39.27    30.24   45.36               0.520
   s2a_b    2.23      7.69        9.91     23.52   10.08               0.295
   s2_b     6.19      11.99       18.18    33.18   23.52               0.321
   end_b    8.49      19.15       27.63    31.92   30.24               0.445
   tap_b    5.55      4.44        10.00    5.04    5.88                0.915
   d_in     12.60     36.65       49.25    76.48   23.94               0.490
   db_in    10.03     42.21       52.24    76.48   18.90               0.548
   run_a    13.24     25.74       38.98    33.60   56.32               0.434
   run_b    13.16     25.93       39.09    33.60   56.32               0.435
   stop_a   8.26      35.09       43.35    57.12   65.76               0.353
   stop_b   8.16      35.45       43.61    57.12   65.76               0.355
   held     6.57      30.82       37.40    18.48   8.40                1.391
   heldb    6.69      31.59       38.27    16.80   5.04                1.752
   same     3.99      15.14       19.13    31.92   13.44               0.422
   frozen   14.62     42.41       57.03    45.36   10.08               1.029
   frozenb  3.07      8.20        11.27    10.08   16.80               0.419
   active_a 5.75      17.41       23.16    39.92   10.08               0.463
   active_b 5.75      17.41       23.16    39.92   10.08               0.463
   idle_a   3.76      11.13       14.89    34.88   5.04                0.373
   idle_b   3.76      11.13       14.89    34.88   5.04                0.373
   track    9.05      28.32       37.37    40.32   47.04               0.428
   clk_a    3.59      13.45       17.04    0.00    5.04                3.381
   clk_b    3.59      13.45       17.04    0.00    5.04                3.381
   ======== ========= =========== ======== ======= =================== =========

Restart and tracking delays of the first drawn pair
   make pair_delay runs bench pair_delay on the extraction and on the schematic at tt, slow and fast and prints what the wiring adds. The restart delay runs from d_in (db_in for B) rising to the first edge of clk_a (clk_b) in full-rate mode, with each ring stopped for two bits, and the gate delay to the first edge of g1_a (g1_b). The tracking delay runs from the running ring's g1 to the stopped ring's g1 in half-rate mode, and the nand delay to its restart level r_a (r_b). Both rings are held at trim 21 on 37.5 uA. The figures below are A's, from make pair_delay at commit 51325cf on the first drawn pair. B's restart and gate delays are within 4 ps of A's and its tracking delays within 11 ps, but its nand alone differs by up to 19 ps.

   ====== ================ ========= ========= =====
   Corner Delay (ps)       Schematic Extracted Added
   ====== ================ ========= ========= =====
   tt     restart          620.6     919.8     299.2
   tt     gate             118.5     176.1     57.6
   tt     tracking         162.6     246.2     83.6
   tt     tracking nand    49.7      82.2      32.5
   slow   restart          697.4     1013.3    315.9
   slow   gate             157.4     227.1     69.7
   slow   tracking         209.4     285.3     75.9
   slow   tracking nand    61.5      94.9      33.4
   fast   restart          602.9     902.4     299.5
   fast   gate             88.2      122.0     33.8
   fast   tracking         139.0     212.0     73.0
   fast   tracking nand    31.9      75.0      43.1
   ====== ================ ========= ========= =====

   The restart delay gains about 300 ps at every corner, because the extraction slows the whole first segment behind the gate stage as well as the restart path. Of that, 34 to 70 ps sits between d_in and g1 (input inverters, selects and gate switches), the part that a copy in the data path must carry, and the tracking path gains 73 to 84 ps against its T/8.

Range bench short of rises on the drawn pair
   make range_extracted runs bench range with the drawn pair's extraction in place of its schematic. On the first drawn pair at commit c61bb0f, A and B ran from 379 to 700 MHz over the coarse codes at trim 21, against the replica's 496 to 905 MHz, and the bench stopped in its coarse search with 4 rises where it needs 5, because its runs were sized for oscillators near the replica (540 MHz at least). A run whose slowest clock makes too few rises is now run again, longer by the share of rises it lacked, at most twice, and the first run keeps its length, so the schematic's runs are unchanged (tests/test_range.py).

Every fast net twice over in the fast core
   The second drawing put the fast core in a pair of rows of its own above the bias frame's: the shared logic on the axis, then each oscillator's idle logic, input inverter, selects and tracking path, and its ring folded back on itself from gate stage one (g1, s1a, end, s1b, s2b, g2, s2a, then the tap). Every fast net ran on a metal1 track in both channels of the core over the full span of its pins, so that one metal2 bridge could join the two. g1 crossed the axis twice over, about 100 um in each channel, and carried 61 fF against 40 fF on the first drawing, and run, stop and d_in gained 5 to 9 fF. d_in to g1 came 193, 245 and 135 ps at tt, slow and fast, against 176, 227 and 122 ps on the first drawing (make pair_delay on that drawing). Each fast net of the core now runs its full length in one channel only, the one where its pins spread furthest, and the other channel holds short pieces about its own pins (pins more than 5 um apart get pieces of their own), each bridged to the long run. g1 fell to 45 fF and d_in, db_in, run and stop to 37 to 46 fF, and every restart and tracking delay came below the first drawing's (tables below).

Bridges beside their own stubs
   A bridge placed on the 0.05 um grid 0.07 um from a stub of its own net made a via1 and a via2 too close (via.1a_b and via.2). Stubs of the bridge's own net are obstacles like any other, except at exactly the stub's own x, where the bridge prolongs the stub.

No room for a bridge
   In the second drawing a net whose tracks in the two channels overlapped over only a few stubs found no clear x for its bridge (frozenb), and so both tracks spanned every pin in both channels. With pieces, a piece's track ended exactly at its pin, and the rounding of that end in float put the pin 1e-14 um outside the piece, so the pin's own x was never tried (d_in's piece at 37.49 um). Ends are now compared within 1e-6 um. A piece gets 0.5 um of track beyond its pins, and one that still finds no room grows by 1 um a side, at most three times, before its net runs whole in both channels. In the drawing at commit 831f5bc every piece found a bridge.

Pair mismatch from unmirrored bridges
   The second drawing first placed each bridge where it found room, so A's and B's bridges coupled to different neighbours, and pair_match came to 1.0 to 1.24 %. B's bridge is drawn at the mirror of A's, and twin nets that overlap in one channel take the inner track in turn, A in one channel and B in the other.

Gate stage one nearer the axis
   A floorplan with the tracking path and gate stage one between the input inverter and the selects cut g1 from 45 to 44 fF but lengthened d_in, db_in and run to 50, 51 and 43 fF, and the restart delay at tt rose from 870 to 881 ps (bench pair_delay at tt on that drawing). It was not taken.

A and B pulled each other on the redrawn pair
   With the long runs of g1_a and g1_b on neighbouring tracks of one channel for about 85 um, the two rings pulled towards one frequency whenever they ran close together. In bench range on the extraction at tt, A at trim 0 ran faster than A at trim 1, because B ran 0.2 % above it in that run, and the largest step came to 0.75 % (make range_extracted at commit 831f5bc). Putting the long runs of A's and B's twin nets in different channels lengthened g1 to 61 fF and d_in to 55 fF (bench pair at tt on that drawing). Twin tracks that overlap now keep a track apart (tests/test_layout.py). The largest step fell to 0.46 % at tt, A's steps are monotonic, and pair_match came to 0.12 to 0.18 %, with the together runs 0.08 to 0.20 % apart on the schematic as well.

Capacitance of the fast nets on the redrawn pair
   The table is from make pair_shift at commit 6b5c4a4 (bench pair at tt on the extraction of the layout script of commit da32487), with the total of the first drawn pair's table above beside it. Every net of the restart path is lighter than on the first drawing except g1, which crosses the axis to the other oscillator's tracking path, and track, a mode input that does not switch within a burst. The ring nets other than g1 and the tap keep 0.25 to 0.43 fF per um of attached width, close to the floor that design review R38 names, so the rings still run 23.4, 21.2 and 26.5 % below the schematic at trim 21 at tt, slow and fast (A, make pair_shift at 6b5c4a4). At tt A runs at 483.9 MHz on this drawing and 484.4 MHz on the first.

   ======== ======== ========= =========== ======== =========
   Net      First fF Ground fF Coupling fF Total fF fF per um
   ======== ======== ========= =========== ======== =========
   r_a      25.08    6.67      12.29       18.96    0.389
   r_b      24.82    6.81      12.08       18.89    0.388
   r2_a     19.28    5.06      11.39       16.45    0.890
   r2_b     19.41    5.06      11.44       16.51    0.893
   g1_a     40.29    13.04     32.27       45.31    0.599
   s1a_a    11.76    4.58      9.87        14.45    0.430
   s1_a     24.29    8.03      14.07       22.10    0.379
   g2_a     39.27    8.50      13.66       22.16    0.293
   s2a_a    9.91     4.48      8.99        13.48    0.401
   s2_a     18.18    6.51      9.27        15.78    0.278
   end_a    27.67    8.18      7.38        15.56    0.250
   tap_a    10.00    5.04      1.20        6.24     0.572
   g1_b     39.54    8.44      38.46       46.90    0.620
   s1a_b    11.76    4.57      9.78        14.34    0.427
   s1_b     24.29    7.96      14.09       22.05    0.378
   g2_b     39.27    8.46      13.60       22.06    0.292
   s2a_b    9.91     4.43      8.89        13.32    0.396
   s2_b     18.18    6.47      9.34        15.81    0.279
   end_b    27.63    8.12      7.68        15.80    0.254
   tap_b    10.00    5.04      1.20        6.24     0.571
   d_in     49.25    14.63     30.93       45.56    0.454
   db_in    52.24    12.47     29.69       42.16    0.442
   run_a    38.98    12.39     24.84       37.23    0.414
   run_b    39.09    12.38     24.97       37.35    0.415
   stop_a   43.35    9.46      28.89       38.35    0.312
   stop_b   43.61    9.45      28.90       38.35    0.312
   held     37.40    6.21      16.90       23.11    0.860
   heldb    38.27    5.95      13.42       19.37    0.887
   same     19.13    5.41      17.56       22.97    0.506
   frozen   57.03    9.34      23.53       32.87    0.593
   frozenb  11.27    3.81      9.07        12.87    0.479
   active_a 23.16    7.80      11.21       19.01    0.380
   active_b 23.16    7.78      11.23       19.01    0.380
   idle_a   14.89    4.85      11.46       16.31    0.409
   idle_b   14.89    4.77      11.36       16.13    0.404
   track    37.37    4.83      54.23       59.07    0.676
   clk_a    17.04    4.93      3.74        8.67     1.720
   clk_b    17.04    4.93      3.74        8.67     1.720
   ======== ======== ========= =========== ======== =========

Restart and tracking delays of the redrawn pair
   From make pair_delay at commit 6b5c4a4, A's figures as in the first drawing's table, with the first drawing's extracted figure beside them. B's restart and gate delays are within 3 ps of A's and its tracking delays within 13 ps. Its nand alone differs from A's by up to 19 ps, as on the schematic, where the two nands differ by up to 11 ps.

   ====== ============= ========= ============= ======== =====
   Corner Delay (ps)    Schematic First drawing Redrawn  Added
   ====== ============= ========= ============= ======== =====
   tt     restart       620.6     919.8         871.3    250.7
   tt     gate          118.5     176.1         164.0    45.5
   tt     tracking      162.6     246.2         236.3    73.7
   tt     tracking nand 49.7      82.2          56.2     6.5
   slow   restart       697.4     1013.3        948.5    251.1
   slow   gate          157.4     227.1         209.3    51.9
   slow   tracking      209.4     285.3         272.7    63.3
   slow   tracking nand 61.5      94.9          84.8     23.3
   fast   restart       602.9     902.4         863.9    261.0
   fast   gate          88.2      122.0         113.8    25.6
   fast   tracking      139.0     212.0         195.2    56.2
   fast   tracking nand 31.9      75.0          61.6     29.7
   ====== ============= ========= ============= ======== =====

   The redrawn pair is faster than the first on every delay, by 39 to 65 ps on the restart. The restart still gains about 250 ps, most of it in the ring behind gate stage one, which runs about a fifth slower than on the schematic, and the bias ratio is to win that back (design review R40). The 26 to 52 ps between d_in and g1 and the 56 to 74 ps on the tracking path are what the data path's copies must carry when the lane takes the extraction.

Range and trim on the redrawn pair's extraction
   make range_extracted at commit 6b5c4a4 runs bench range at tt, slow and fast with the pair's extraction and the schematic replica and bias_dac. The bench picks the coarse code on the replica, so it picks the schematic's code at every corner. The pair's bias ratio is still the schematic's, so A and B run about a fifth below the replica at that code, and the code at which A itself would reach 625 MHz is read off A's coarse ends with the bench's own estimate. Each run on the extraction needed one longer rerun, because A or B made 4 rises where 5 are needed.

   ============================= ====== ====== ======
   Figure                        tt     slow   fast
   ============================= ====== ====== ======
   coarse_low_mhz (replica)      495.64 484.40 508.43
   coarse_high_mhz (B)           701.01 653.20 690.13
   coarse_code (replica)         31     39     28
   A at that code, trim 21 (MHz) 480.03 493.89 460.84
   A at that code, trim 63 (MHz) 545.99 551.47 523.34
   A's code for 625 MHz          87     107    92
   trim_down_pct                 7.53   6.64   7.34
   trim_up_pct                   13.51  11.41  13.30
   trim_step_pct (B, 0 to 1)     0.460  0.436  0.461
   headroom_mv                   182.1  177.8  159.7
   ============================= ====== ====== ======

   Even at trim 63 A stays 12 to 16 % short of 625 MHz at the replica's code, and range_high misses 722 MHz at every corner. trim_down, trim_up and headroom are the replica's and are met. The pair's own spans are 6.8 to 7.7 % down and 11.7 to 13.7 % up. trim_step is B's step from code 0 to 1, which ran beside A at another code, so it carries what pulling is left (A's own largest step is 0.37 %). Raising the coarse code to A's code would put ic_mux 1.6 to 1.7 times as high and speed clock_mux up (design review R40), so the pair and the replica must take the slowing in their own bias ratio. That ratio moves the schematic pair and the replica of the lane as well, so it goes in with the replica generated from the extraction, when the lane takes the drawn pair (signoff/pending, bias_ratio).

Lane clock on the redrawn pair at slow
   The redrawn pair of commit 6b5c4a4 was run in the lane at slow with the variant that brought the oscillator rows back on the first drawing: bias diodes of 20 units, a trim of 10 units on a main of 120 in the pair and the replica, and the replica matched to the extraction by layout/replica_match.py. Bench range at slow put A and B within 0.11 % of the replica at code 38, with trim_up at 10.61 % (at least 11). Bench model at slow then failed in its clock path stage with "found 6 sampling edges in a run of 7 bits", but no longer because a ring restarts out of phase. Every first edge after a data edge sits on its run's grid within 0.017 UI, and each run of seven bits gets seven edges about 804 ps apart. The whole grid comes about 150 ps later against the data than on the schematic (first edges 0.604 to 0.691 ns after the delayed data in half rate, against 0.442 to 0.497 ns), so the seventh edge of the first run lands at 6.86 UI, past the stage's window that ends at 6.75 UI. One lane deck (idle28, half rate, benches/lane.py at the codes that the model stage found, coarse 37 and trims 21, 21 and 22) ran without an error at slow on the extraction, with setup and hold margins of 0.646 and 0.257 UI against 0.455 and 0.434 UI on the schematic, a hand-over window of 30 ps before the select against 226 ps, and a restart window of 168 ps against 298 ps. The deck took 342 CPU s on the extraction and 372 CPU s on the schematic in the same conditions, so the extraction does not lengthen CI. The lateness is the part of the restart and ring delays that the data path's copies do not carry yet (design review R37 and R41). None of these cell changes is in the cells.

Bias ratio of the drawn pair
   Bias diodes of 20 units with a trim of 10 units on a main of 120 left trim_up at 10.61 % at slow on the redrawn pair (bench range at slow). A main of 105 codes, so that trim code t gives 10 (105 + t) units, and bias diodes of 18 units in the pair and the replica gave 11.70 % there, with A, B and a replica matched by layout/replica_match.py within 0.3 % at every corner (bench range at tt, slow and fast on the extraction at commit 3fc4ffb). The extraction slows the rings by a different share at each corner, so no one ratio keeps the coarse code within one of the schematic's everywhere: 18 units put it at 27, 38 and 32 against 31, 39 and 28, and one unit more or less moves one corner five codes off. Each trim code is now a 105th of the main instead of a 148th, so the lowest step grew to 0.53 to 0.61 % (signoff/pending, trim_step).

Tracking nands for the drawn load on r
   With the new bias the tracking delay on the extraction was 211, 262 and 181 ps at tt, slow and fast against the schematic's 163, 209 and 139 ps (make pair_delay). Starving units beyond about 96 stopped helping (211 ps at 32 units, 194 at 64, 188 at 96 and 128, at tt). A low-threshold clock input and a mode input twice as wide, so that the series stack does not limit the pull-down, brought it to 183, 235 and 144 ps (make pair_delay at commit 3fc4ffb). Most of what is left sits in gate stage one, where r falling pulls g1 up through the restart pmos pair into the 45 fF of wiring on g1.

Select copies in the data path
   data_delay and clock_mux's delayed select now start from a unit of A's aoi21 and oai21, hold and idle tied inactive, each carrying a quarter of the extracted wiring on stop and run and the gate units of the second gate stage. data_delay's gate stage copy is a unit of g1 switched by those copies, ring input at the ring end's stopped level and restart input high, so a rising data edge takes the same path as A's restart. At slow the copies of stop and run came 22 to 31 ps after the pair's own nets, and 17 to 26 ps with their stacks a quarter wider (bench input_copy at slow on the cells of commit b872b06 and that variant), because the pair's aoi21 is drawn as fingers of 8 um and 6.72 um on shared diffusion. The wider stacks are in the cells.

Data late after the select copies
   With the copies in, the data came too late: setup and hold margins of 0.310 and 0.506 UI, 79 ps off centre, and a hand-over window of 96 ps before the select at slow (one lane deck, idle28, codes 37, 21, 21, 22, on the cells of commit b872b06). Taking out the centring load of data_delay and giving each starved stage of clock_mux's select an eighth of the extracted wiring of s1a, as the ring stage it copies, put the clock within 23 ps of the centre and the select at least 183 ps from any clock edge at every corner (bench lane at tt, slow and fast on the cells of commit a01077d).

Kit devices in the replica moved it against A
   The first generated replica carried A's extracted loads as kit devices. The kit's MIM moves with its capacitor corner, 34.2, 39.9 and 29.1 fF for a 4 um square at tt, slow and fast, while the extraction holds one set of capacitances at every corner, so with MIMs the replica ran slow at slow and fast at fast against A. The lane's calibration put the coarse code at 22, 45 and 18 and A's trim at 28, 11 and 42, and trim_up fell to 10.04 % at slow (benches lane and range at tt, slow and fast on the cells of commit a01077d). An nfet gate load moves by 1 % over the same corners, but its charge moves with supply and temperature, and with every load to vss a gate A drifted against the replica by 2.24, 0.40 and 4.49 % and B by 2.68, 1.33 and 4.09 % at tt, slow and fast (bench drift on the cells of commit 8607ee1). MIMs of the smallest size or more with gates below it left B at 1.25 % and trim_up at 10.99 % at slow (benches drift and range on the same cells with the replica so written). Couplings below the smallest MIM (46 fF in all between A's ring nets) must also go to vss at both nets, where the pair sees up to twice them between nets that switch in opposite directions.

   The replica stands for A drawn again, so A's extracted wiring is its own wiring, and layout/replica_match.py now writes it as the replica's wire loads, couplings kept, as every cell carries its estimated wire loads. Only the copies' loads, which stand for the pair's wiring in other blocks, are kit devices. With that, bench range picks codes 27, 38 and 32 with trim_up at 11.70 % at slow, and drift_b is 0.36, 0.32 and 0.17 % (benches range and drift at tt, slow and fast on the cells of commit 069382e).

Copies' loads followed the capacitor corner
   With the copies' loads as MIM capacitors, the clock sat 8.9, -20.1 and 29.2 ps from the eye's centre at tt, slow and fast (bench lane on the cells of commit 1ecd6d2), 0.8 ps inside the 30 ps of the centring row at fast, because the MIMs in data_delay and clock_mux moved by 16 % with the capacitor corner while the pair's extracted wiring stayed. As nfet gate loads, which move by 1 %, they put it at 4.3, -2.1 and 13.5 ps (bench lane on the cells of commit 146fba2).

Trim step shift on the drawn pair
   With the bias ratio above, a step of trim_a from 31 to 32 inside a burst moved the clock by 0.0434, 0.0377 and 0.0515 UI at tt, slow and fast (at most 0.025), against 0.012 to 0.015 UI on the schematic (bench trim_step_burst on the cells of commit 8607ee1). Each trim branch was steered to its bias diode or to a supply, so the node between a branch's source and its switches swung by several hundred millivolts when its bit changed, and at 31 to 32 every bit changes. On the drawn pair those nodes also carry their wiring (52 fF on tn5_a), and their charge went onto the bias lines (vbp_a moved 14.5 mV around the step at slow). Dump diodes of four starving units, at the bias diodes' density when half the trim current is dumped, hold each node within a few millivolts of where the other switch takes it, and brought the shift to 0.0257 and 0.0223 UI at slow and fast (bench trim_step_burst on the cells of commit 77beb4f). Decoupling of 32 units on each bias line in place of 16 slows the bias after the step and gave 0.0241 UI at slow, while 24 units gave 0.0271 UI (bench trim_step_burst at slow on the cells of commit 9ade150 and with 24 units), so most of what is left is the frequency step of the code itself. The seventh trim bit of design review R39 would halve it.

Crossed corners on the extracted lane
   make crossed at commit 036767f, with the drawn pair's extraction in every crossed bench that holds it, found two open points. osc_restart, which biases the pair and clock_mux from bench sources at the current for 625 MHz, counts one run without its clock edge at slow_cold and slow_passives_low: the first clock edge after a frozen idle comes 899 ps after the data edge, where the later ones come 340 to 400 ps after it, and the hand-over of that bench ends 310 to 340 ps late. At fast_hot_low its current search took two points 0.3 % apart and stopped with "frequency does not rise with current". trim_step_burst misses trim_step_shift at slow_cold and fast_passives_high, as at fast (doc/crossed_corners.rst). The lane decks at the locked corners lose no bit and keep their windows, so these stay as findings for the crossed corners.

Six trim bits could not give both span and step
   On the drawn pair the 11 % span up at slow needs a main of 105 trim codes, so the lowest code stepped by 0.584, 0.53 and 0.597 % at tt, slow and fast (bench range on the cells of commit db15da7, at most 0.35 %). A seventh bit, a branch of 5 units below the old least significant 10 units on the same main of 1050, halves the step and keeps the span. Trim code t now gives 5 (210 + t) units, the reference trim is 42 and every bit changes at 63 to 64, where half the trim current is dumped as at 31 to 32 before, so the dump diodes keep their size. Bench range then read trim_step 0.322, 0.316 and 0.344 %, trim_down 9.56, 7.76 and 9.68 % and trim_up 15.98, 11.82 and 17.27 % at tt, slow and fast (on the cells of commit 2c77b1e). The worst step is B's from code 0 to 1 at every corner. With the replica, A and B at the same code the step at fast is 0.297 %, so the range bench's rotation, which runs A and B together at different codes, pulls them about 0.05 % apart, as pair_match shows for the rings held open together.

Trim weight slip no longer misses trim_up at tt
   The planted fault that draws the 320-unit pmos-side branch with 160 units (now bit 6) leaves trim_up at 13.38 % at tt, above its 11 %, and 9.9 % at slow, where the row misses (bench range on a patched copy of the cells of commit 1bab6a3). The seven-bit span is as wide as the six-bit one, so the same 160 units were short before, and the fault is caught at slow.

A gap between a branch's two switches kicked the bias lines
   With seven bits a step of trim_a from 63 to 64 inside a burst moved the clock by 0.0451, 0.0377 and 0.0570 UI at tt, slow and fast (bench trim_step_burst on the cells of commit 2c77b1e), against 0.008 to 0.010 UI on the schematic pair. After the step A ran slow, with ic_a 3.4 mV and vbn_a 4.2 mV down and vbp_a 6.2 mV up, where the code's own change moves them by less than 0.5 mV. Each bit had two inverters in a chain, trim to tb and tb to t, so on a falling bit the pmos pair and on a rising bit the nmos pair had both switches off for about an inverter delay. The branch's current source then pulled its node away (475 mV on tp6_a on the extraction), and the partner switch put that charge on the bias line. The drawn wiring of t and tb (9 to 10 fF each) lengthened the gap. On the six-bit pair the same kick was half hidden, because the code's own step was twice as large and of the opposite sign (+43.9 ps of kick against -8.1 ps of step at tt).

   A weak first inverter and a second one four times wider shortened the gap but left 0.0373 UI at tt (cells of commit ec750a0), because a branch node follows its switch gates as a source follower does, so a switch on tb starts to let go as soon as tb leaves the rail. Each bit now drives its pmos switches from a cross-coupled nor2 pair and its nmos switches from a cross-coupled nand2 pair, whose outputs are never both off, so no branch node floats at a code step. Minimum gates held bits 0 to 5 on vbn about 1.2 ns after bit 6 arrived (0.0237 UI at slow on a scratch deck), so tb is a strong balanced inverter and the gates' series pull-ups are 0.84 um (1.26 um on bit 5 and 1.68 um on bit 6). A trim port's metal4 spine also ran 1.15 um beside vbn_a's spine and kicked vbn by about 1 mV at every step, so bias-line spines now keep 5 um from every other spine. The shift is 0.0035, 0.0081 and 0.0109 UI at tt, slow and fast, and coarse_step_shift 0.0283, 0.0213 and 0.0257 UI (bench trim_step_burst on the cells of commit 4a0855c). The drives add 196 static fingers to the pair (736 in all) and one lane deck at slow took 360 CPU s against 342 s before.

Logic's coarse equivalent differs from A's own ratio
   trim_step_burst moved the trims back after a coarse step by A's transistor ratio of the two steps, rounded. The logic rounds counts of the replica instead, and at fast it stores 3 codes (24 counts per coarse step over 8 per trim step) where A's ratio gives 2, because the trim step at A's code 42 is 0.242 % and at the replica's code 43 0.192 %. The bench now fits the oscillators at its corner, calibrates on the logic and applies the equivalent that the logic stores, and prints A's own ratio beside it (design review R46).

Clock late at the slow process and cold
   The lane bench at slow_cold (ss, 1.71 V, -40 C, passives high) is error-free with setup and hold margins of 0.4563 and 0.3775 UI, but the clock sits 31.5 ps late against the eye's centre (make crossed on the cells of commit 4a0855c, 34.6 ps on the six-bit pair). The front end's delay is 1319 ps and data_delay's 978 ps at that corner. The cause of the offset has not been traced. It is a crossed corner outside the locked ones, and it stays an open finding.

A and B slower in a burst than at their count
   The stopped oscillator's tracking nand takes its clock input from the running ring's g1 and its 96 starving units from the running oscillator's bias. It switches only while track is high, in a burst, and then loads the running ring. The calibration counted each oscillator held open with freeze high, where track is low, so the trims never saw that load, and in a burst at slow A and B ran 0.66 to 0.69 % slower than at their count. At slow the trim bench read A at 0.731 % and B at 0.679 % from 625 MHz in a burst, against at most 0.068 % held open (make trim CORNER=slow at commit 375b7e7). A second nand on each ring that switched while track was low matched the two states within 0.05 %, but its gates on g1 slowed every ring by 1.6 % (a scratch copy of the extraction at slow, outside the project). A held gate now turns tracking on in half-rate mode, so the held ring drives the other's nand as it does in a burst, and on the same scratch copy a held count and a burst agreed within 0.001 %. In full-rate mode nothing tracks, held or in a burst, so each mode is calibrated in its own mode, and the model sweeps the oscillators in the lane's mode. With both gates held and track high, each nand's output drives the other running ring's restart inputs and the two rings pulled each other, so that four periods spread by 0.23 %. The benches therefore hold A and then B in each run, each with the other stopped and tracking, as the calibration counts them. The trim bench then read A at 0.145 % and B at 0.131 % in a burst at slow, within 0.03 % of their held counts (make trim CORNER=slow on the cells of commit 56e835a).

Clock early in the eye once A and B ran on frequency
   The clock's centring had been set while A and B ran 0.24 to 0.74 % slow in bursts, which brought the seventh edge of a run 12 to 35 ps late. With the held count equal to the burst, the clock sat -34.2, -14.7 and -6.2 ps from the eye's centre at slow, tt and fast, beyond the 30 ps of clock_centring at slow (bench lane at each corner on the pair of commit 56e835a without the load below). A sampler input gate as a load on clock_mux's centring stage moves the clock 14.7 ps later at tt and 18.8 ps at slow (scratch clock path decks), and the lane bench then read -15.5, -0.03 and +5.6 ps at slow, tt and fast (cells of commit 56e835a).

Licon columns 5 nm too close
   Contacts in a column were rounded to the grid one at a time, which left some 0.165 um apart (licon.2). The column start is rounded once and the cuts step by exact multiples of their pitch.

Tap contacts without enclosure
   Magic wants 0.12 um of tap around a tap contact in one direction (licon.7), and the taps were 0.29 um wide. Taps are 0.41 um wide.

Implants of one type 0.05 um apart
   A tap at the right of one device and the left tap of the next put two implants of the same type 0.05 um apart, and later a series pair's implant ended 0.3 um short of the next device's (nsdm.1 and psdm.1). Devices have no right-hand taps, neighbouring devices of one type share one implant, and a series pair's implant runs to the edge of its second gate stub.

Diffusion too far from a tap
   Fingers of the long mirrors reached 20 um and more from the nearest tap (Magic's LU.2 and LU.3, 15 um). Devices are split into diffusion islands of at most 12 um, and each row has a full-height tap within 13 um of every island.

Short metal3 tracks
   A track that lands one stub was 0.4 um long, under metal3's minimum area (met3.6). Every track is at least 1 um long.

Wire loads of the drawn block
   LVS refuses ideal elements, so the pair's schematic lost its nine estimated wire loads (pref, vbn and vbp of each oscillator, r_a, r_b and track). The lane simulates the extraction, which carries the drawn wiring itself.

Bias and count divider
----------------------

NMOS binary DAC into one PMOS mirror
   The first bias_dac spread its four outputs by up to 7 % under mismatch and lost monotonicity at the MSB step. Part of it came from grouping devices with m, which the kit's mismatch model does not see (only mult scales the mismatch), and the rest from low-overdrive output mirrors. Every output now has its own PMOS unit DAC on a fixed gate line, and grouped devices carry m and mult together. The worst output mismatch over 10 samples at tt is 0.68 %.

Switched-off DAC branches disturbed the gate line
   Branches switched off for a code dropped into triode and moved charge on the 60 pF gate line, so a code step left a 5 to 7 % error that decayed over about 1.5 us. Every branch is now steered to the output or to a dump, so the gate line never sees a step and the outputs settle to 0.05 % within 4.4 ns.

DAC gain error
   The 1 Mohm across the bench reference source and the mirror's drain-voltage gain made the outputs 2 to 5 % high. The reference mirror ratio is 76 units instead of 80.

Sampling side
-------------

Clock buffer skew
   The first clock_buffer had 9 ps of ck to ckb skew at tt because the last stages had a p/n ratio of 2 and the transmission gate and the inverter of the two paths tracked differently. A p/n ratio of 2.4, a transmission gate sized for the rising edge and two cross-coupled pairs brought it to 3.8 ps at tt and 2.0 ps at slow, but the crossed corners gave 14.7 ps at slow process cold and the locked fast corner 7.4 ps. ck rises through a pmos while ckb falls through an nmos, so each output's rise-to-fall difference follows the corner's p/n strength ratio, which neither a pass gate nor cross-coupled inverters track. Doubling the output pair made it worse (20 ps). The complement path is now two inverters after the input stage, sized so that the sums and the alternating sums of the stage delays of both paths agree, which gives at most 3.2 ps at tt, slow, fast and the four crossed corners with 0.05 mA less current (bench clockbuf_skew, runs in build/sim/clockbuf). The clock reaches the samplers 28 to 50 ps earlier than before, and with five mismatch samples at tt the skew reaches 6.6 ps (6.4 ps with the old cell), because the small comp2 nmos now sets most of its spread.

Scaled copy in data_delay ran fast
   A copy of the clock buffer scaled to the dd load was about 70 ps faster than the real buffer, whose cross-coupled pairs and heavier load slow it. data_delay now holds an exact copy of the buffer's ck path with a MOS load at dd.

Benches
-------

Lane runs killed for memory
   A full-rate lane run that kept every vector grew past 2 GB, and sixteen such runs at once were killed by the kernel. The lane and code-search decks now save only the vectors that they measure, which leaves about 1.2 GB a run for the circuit itself, and the lane bench runs its bursts two at a time.

Coarse search failed at slow and fast
   The code search asked for eight whole periods in a 16 ns window, which an oscillator below 560 MHz cannot give, so the first trial at slow ended the bench. Four periods are now enough, since the runs are noise-free.

Lane decks never crossed a burst gap
   Every lane case started from a DC operating point with freeze high, so two idle lengths differed only by a shift of time (design review R18). Each deck now carries two bursts at the 32-bit gap with idle timed as the MAC's window and freeze driven 1 ns after idle through 1 kohm, and the static-start cases are gone.

Third bit of each burst lost at slow
   On one intermediate version of the oscillator cells, ck missed an edge in the third bit of every burst at slow (3 errors a burst). Moving the freeze release changed nothing, and the next version of the cells gives one ck edge a bit with a clean slow lane.

Burst tail against the idle window
   A burst's last bit reaches wck up to (bits left to fill its word) x UI plus 6.2 to 6.8 ns after it. With idle raised 14 bits after the burst, ck stops 13.2 to 14.1 ns after the last bit, which leaves at least 1.4 ns when the last bit opens a word. The tail of the lane deck was lengthened from 12 to 16 ns to carry that word.

Stand-in code search and lane on different time steps
   The transistor code search ran at 5 ps and the lane at 10 ps (design review R19). Both run at 10 ps now. Against 5 ps, a lane deck at tt moved its crossings by 1.5 to 2.0 ps on average (6.7 ps at most), its margins by 2 ps and its windows by 2 ps, and kept 0 errors, for 55 % of the CPU time.

Larger time steps for the lane and the code search
   At 15 and 20 ps the lane decks took 32 % and 48 % fewer time points, but against 5 ps the margins at slow moved by up to 11.8 and 9.4 ps, and at 20 ps the code search stopped at tt because the ring's last two periods spread by 0.108 % against the 0.1 % the sweep accepts. The step stays at 10 ps, which on equal codes is within 2 ps of 5 ps at tt and slow. The codes themselves depend on the step: at slow the 5 ps search gives trim_b 20 and the 10 ps search 21, which moves the hold margin by 14 ps, the size of one code.

Lane decks carried the replica oscillator
   The replica oscillator and count_divider carry no part of the clock or data path, but the replica ring runs through the whole deck and cost about a fifth of each time point. The lane decks now simulate the data path alone (the lane's instances and wire loads without xrep and xcount, with a diode on ic_rep and the count_divider's select gates on clk_a and clk_b), and the replica and count_divider run beside them at the same codes on a supply of their own, whose power is added to the deck's energy over each burst. At tt the margins, windows and received words stayed the same, energy moved by 0.008 % (half rate) and 0.007 % (full rate), and the decks' CPU fell by 15 % and 21 %. The gated oscillators run about 25 ppm fast without the replica's own input on ic_rep, so clk_a moves by up to 0.08 ps at the end of half-rate runs and 0.17 ps at full rate; a stand-in with the replica's input diode and gate load would remove that.

Lane run-out longer than needed
   The decks ran 16 ns after the last bit at the pins, on a stated 12.4 ns for the last word to leave wck. Cutting the saved decks of the last CI run at every corner showed that the wck fall carrying the last bit comes at most 8.41 ns (half rate) and 11.97 ns (full rate) after the end of that bit, both at slow. The run-out is now 12 ns at half rate and 14 ns at full rate, and the figures at tt are bit-identical.

Drift allowance search repeated by the middle sweep
   Each round of the allowance search ran in its own ngspice process, and the middle sweep then ran the landed round's two locating runs again, 6 processes and 25 runs a corner. The search now runs inside the middle sweep's process, a stage alters the allowance capacitors between rounds, and the round that lands goes on into the span runs (4 processes, 23 runs, ngspice CPU 448 to 393 s at tt, figures unchanged at tt and slow).

Trim step burst read the models four times
   The calibration and the three bursts each had their own ngspice process, and the calibration ran 20 ns for 8 periods to place a code whose step is 0.4 to 0.6 %. The calibration now runs on the burst's own circuit in the same process, over 14 ns and 4 periods, and a stage places the code (CPU 304 to 263 s at tt, figures unchanged at all three corners).

KLU in the range chain
   Under KLU most operating points of the range bench fall back to gmin stepping. The default sparse solver avoids that but did not lower the bench's CPU (176 against 174 s at tt), so KLU stays.

make channel failed
   The ladder generator, run by path, could not import the channel package. Both generators now run by path or with -m.

Sampler brackets failed at the high end
   The sampler bench's clock reaches the pins about 200 ps after its data, so source offsets of +150 ps gave -56 ps of hold and the bracket check stopped the model bench. Brackets are now set as ranges at the pins: setup -100 to +400 ps, hold -300 to +200 ps.

Oscillator start-up at slow
   An 11.5 ns record held only four periods at 479 MHz, and its first period, still starting, was 1.4 % short. Records are now 14 ns, and the last four periods must agree within 0.2 %. The trim bench also sets the replica's first gate node to 0 at the start, which cut its operating point from about 1100 iterations to 50 and its start from 1.9 ns to 0.5 ns.

Channel delay taken for ISI
   Matching each data crossing of the model to its nearest bit start picked the wrong bit once the channel delay exceeded half a UI, and showed 813 ps of ISI. The pulse's own delay is taken out first.

Pulse cursors read high
   Sampling the model's pulse at its peak read 0.7 % high because of the FFT's ripple. Cursors are taken at the centre between the 50 % points.

Duty-cycle error of the data hidden in the ISI
   At slow the falling edge at the sampler's D pin arrives 38 ps after the rising one, which made the model's ISI read 48 ps. Channel ISI and the D-pin duty-cycle error are printed apart.

Drift stops on a straight line between the extremes
   The ring's period moves far from linearly along the line from 1.89 V and -40 C to 1.71 V and 85 C, so mid-ramp stops of the drift bench read up to +1.9 % with the loop innocent (the replica read +1.37 % there). The bench fits the oscillators at both extremes and at 1.80 V and 22.5 C, and takes every stop at a fitted condition reached by its own tracked ramp.

Drift ramp too fast for the loop
   A 4 ms ramp for a 15 to 24 % frequency change left the loop 0.2 to 0.4 % behind. The drift bench uses 20 ms for the full swing.

Fit against trim steps
   With grouped devices that had m but no mult, the fitted oscillator curve missed the transistors by 0.33 % at B's code. With m and mult together it misses by at most 0.10 %.

Ripple bench droops too close together
   The bias lines need about 20 ns to recover from a 90 mV droop, so droops 14 UI apart disturbed each other's reference. Droops are 28 UI apart now, with the quiet references taken before them.

Ripple bench zeros reference disturbed
   A droop at the start of a run of ones also lands on the previous run of zeros' ending edge through the 1.1 UI data path, which moved the zeros reference by 0.035 UI. The zeros reference is taken from the first period.

Ripple start-up
   At slow the first pattern period after the ripple starts had not settled (0.016 to 0.019 UI off), because the bias lines were still moving. That period is run and not measured.

Range bench too slow for CI
   The range bench started about 19 ngspice runs a corner, each reading the kit's models again (about 20 s) and recording 10 periods, for 13 to 17 CPU minutes. It now runs every transient in one ngspice process in pipe mode with alter, puts the replica, A and B at rotated trims in each transient, records 2 periods after 2 skipped rises and finds the coarse code in 2 or 3 runs, for about 2.2 to 2.5 CPU minutes.

Errors ignored in ngspice pipe mode
   Fed commands on stdin, ngspice keeps running after an error. Every command is followed by an echoed mark, and the output up to the mark is checked for error messages and "timestep too small".

Headroom copies failed in a transient
   Device copies driven by controlled sources failed with "timestep too small" when a run ended partway through a step. They stay in their own operating-point run, and run lengths are whole steps.

Operating point of the ripple deck with KLU
   The ripple deck tied its static pins to the rails through 0 V sources, and with KLU its operating point failed dynamic gmin, true gmin and source stepping and fell back to a slow transient ramp. With the pins tied in the instance lines, KLU converges in one dynamic gmin stepping at tt, slow and fast. KLU cannot take .nodeset ("KLU mode cannot create a new element"), so an operating point found by the default solver cannot be handed to it.

Ripple deck carried blocks off the measured path
   The ripple deck simulated the whole lane, replica oscillator and count_divider included, which carry no part of the clock or data path. They now leave the deck, with a diode on ic_rep and the count_divider's own select gates (sel0 = sel1 = 0) on clk_a and clk_b in their place. Single gates with source and drain at the rails moved both ripple references by -1.4 and -1.5 ps at tt, while the select gates put them back within 0.05 ps, so the clock-path deck of the model now uses the same select gates. With KLU and a 1.8 ns run-out after the closing bit (the front end delays the data by about 1.14 ns at slow), the bench's ngspice CPU fell from 788 to 544 s at tt with every figure within 0.0002 UI at tt and fast.

Trim sample over its minutes in CI
   In a CI run one trim sample at slow had not finished after 15 minutes, while the same sample alone took 113 s. Its seven short runs waited in the project's ngspice slot queue behind lane decks, and signoff's timer counts the wait. The trim bench's minutes are now 30, every run is bounded to 20 ns, and a fit that gives a clock outside 100 MHz to 5 GHz at any code fails at once.

Two lane decks a mode where one covers every case
   The PRBS7 seed 0x7F puts a run of seven ones at bit 0 and again at bit 127, which is odd, so a 135-bit burst and its inverse sample both run polarities on both half-rate clock edges. One half-rate deck of the pattern and then its inverse replaces two, and the full-rate deck's inverse burst carries only its first run of zeros (8 PRBS7 bits). The other idle edge of each mode is run by make lane_sweep.

Restart bench at a fixed bias
   benches/osc_restart.py feeds the oscillators 37.5 uA, which gives 625 MHz only at tt. At the crossed corners the rings ran 15 to 25 % off frequency, and the bench counted wrong edge numbers (23 bad runs at slow and cold). For the crossed corners, crossed/osc_restart_625.py first finds the current that runs A at 625 MHz at trim 21 and runs the bench there, with no bad runs at any crossed corner and every hand-over and restart window at least 214 ps.

ngspice warnings inside printed values
   ngspice's stderr went into the same log as its buffered stdout, so a model warning after an alter landed inside a printed line and the bias DAC bench lost a value at fast with high passives. stderr now goes to its own file, appended after the output and scanned for errors.

Demultiplexer bench judged start-up reads
   At slow process cold with the new clock buffer, the demux bench failed on an output at 0.79 V at the first wck edge, 1.1 ns into the run, before the bench's own settling time. It sampled every wck edge and dropped the early words only afterwards, so an undecided start-up read failed the run. It now samples only after start-up (make crossed, build/sim/crossed/demux_slow_cold).

Name clash in the front-end bench
   benches/frontend_eye.py defined a function measure that hid the imported measure module, so the bench failed before printing a figure. The function is now eye_figures.

Faults ran the wrong model package
   signoff runs a fault in a copy of the project with the root on PYTHONPATH, behind the script's own folder. The bench scripts put the root ahead of it only when it was missing from the path, so in the copy benches/model.py hid the model package, and the model and range benches failed to import before the faults full_rate_delay_slip and trim_weight_slip could be judged. Every script now puts the root first, and tests/test_bench_imports.py imports each bench with the root on PYTHONPATH.

Split lane deck joined on a disturbed front end
   Running a deck's second burst as its own ngspice run, started 32 bits before the join, moved the half-rate setup margin near the join by 2.2 ps, because the front end carries a slow state from the line's history (data edges about 1 ps off 30 ns after the start). A warm-up of 80 bits at half rate and 48 at full rate brings the join within 0.5 ps. On the present cells at tt the split joined within 0.53 ps and matched the whole deck within 0.3 ps, but its warm-up added 24 % to the time points for 26 % less wall time at one corner, and CI never used it, so it was removed.

BSIM bypass moved the clock
   .option bypass=1 saved 17.5 % of the clock-path deck's CPU and kept the data edges within 0.08 ps, but moved ck edges by up to 7.8 ps within runs of seven, because the small error of each free-running period adds up. It is not used.

Model stage shared through a cache
   The model stage was kept in build/stage_cache so that the model, lane, lane_full and ripple benches read one another's results. Benches must share no results, so the cache is gone and each of these benches computes the stages it needs at its own corner. A fault run of the model bench now computes every stage again (about 420 CPU s at tt).

Clock path CPU spent reading the models
   The clock path deck cost about 128 CPU s at tt for 3586 time points. Its operating point took about 4 s and KLU was already the faster solver, but about 29 s went into copying the kit's binned models into each transistor, and 51 s in the lane deck. set skywaterpdk in .spiceinit halves that, with every table identical to the last digit. The model bench also runs both clock paths in one ngspice process, which took them from 271 to 207 CPU s. Full-rate clock edges moved by at most 0.005 ps.

Lane deck queued behind its own clock path
   The clock path and sampler runs were submitted just after the lane deck, and the clock path took its queue ticket first because the deck's text takes longer to build. The lane bench now submits them only once every deck run holds a ticket.

Half-rate run-out short of the worst word alignment
   The word that holds a deck's last bit leaves wck (bits left to fill its word) x UI plus 6.5 to 6.9 ns after that bit on the 48-bit decks (7.2 ns at full rate and slow on the 32-bit decks). At slow with 7 bits left that is 12.4 ns, against the half-rate run-out of 12 ns, and one ck edge more or less in the gap moves the second burst's alignment. Both run-outs are now 14 ns, and the lane at tt gave identical figures (bench lane, build/sim/lane_tt_tail14).

Clock run-on broke the coarse-step edge match
   The first coarse-step run at tt stopped with 404 ck_rec edges against 405, because the stepped clock, about one trim step fast once settled, fitted one more edge into the 1.5 ns after the last bit. The comparison now ends halfway between the reference run's last edge before the end of the data and its next one, so an edge lost inside the burst still fails (bench trim_step_burst).

Larger time step for the coarse-step runs
   A 25 ps step halved the CPU of the 333 ns coarse-step runs but read 46.1 ps of shift against 38.4 ps at tt, with a noisy profile, and 50 ps read 57.3 ps. A 5 ps step read 38.5 ps, so the 10 ps step stays (bench trim_step_burst at tt).

trim_step_burst longer than a lane deck
   With the coarse step added, the bench ran its calibration, three step runs, three trim bursts and three 333 ns coarse bursts one after another in one ngspice process, 2010 CPU s and 34 minutes at tt (bench trim_step_burst), longer than any lane deck, so it could set the wall time of CI. The first process now ends once the coarse code and the move-back equivalent are known, and the trim bursts and each coarse burst run as their own ngspice runs side by side through the run-slot queue, each reading the models again (about 10 CPU s). The count_divider, which only loads clk_a and clk_b with its select gates, is replaced by those gates as in the lane decks. At tt the bench takes 1821 CPU s and 10.6 minutes, and every printed figure is within 0.01 ps.

Coarse step burst placed A 2 % fast at slow and cold
   make crossed, started at commit 3ec4265, ran the coarse step of bench trim_step_burst at the crossed corners for the first time, and at slow process cold it failed with "208 edges against 234": the run stepped one coarse code up had 13 more edges of clk_a than the run held at its code. The bench places the coarse code from one calibration run at code 40 with a fixed slope d ln f / d ln (64 + code) of 0.55. At slow and cold A ran 531.7 MHz at code 40, the estimate gave code 76, and there A ran about 637 MHz, 2 % fast (clock periods of 1.56 to 1.57 ns against 1.6 ns bits). Both runs then carried an edge within a few ps of the point where the data stops the ring, so the held run stopped just before it and the stepped run just after it (clk_a edges at 60.305 and 61.845 ns after an edge at 60.285 ns). The lane trains A to the replica at 625 MHz, so it never runs there 2 % fast. The bench now reads how many coarse codes A sits from 625 MHz at the placed code, from its own runs at that code and one code up, and when that is two codes or more it runs its stage once more at the code they point to (tests/test_trim_step_burst.py). At slow process cold it moved from code 76 to 71, A ran at 625.01 MHz and trim_step_shift came to 0.0208 UI (signoff sim crossed/crossed.toml trim_step_burst --corner slow_cold). At the locked corners A sits within one code, so their runs are unchanged.

Benches and model imported each other
   benches/lane.py read benches/model_blocks.py inside functions because model_blocks imported lane, and channel/simulate.py imported the ngspice runner from benches. The runner and the deck lines that both sides share now sit in spice/, below benches, model and channel, and tests/test_import_layers.py scans the lower packages for imports from above. The lane, clock-path, replica, ripple and code-search decks came out byte-identical, and the range and trim_step_burst benches at tt printed the same figures.

Two PRBS7 seed conventions
   benches/far_end.py sent the seed's seven ones first, model/measure.py started after the seed, and the lane added the ones by hand. One generator, measure.prbs7, now takes the seed's position as a required argument, and tests/test_prbs7_users.py pins every bench's sequence, which stayed bit for bit the same.

Lane margins from two sampler searches
   The lane bench's own entry point took setup and hold from the sampler bench's 11-step search over 700 ps, while the signoff lane benches used the 7-step brackets of the model stage. Both now run the one search defined in benches/sampler_setup_hold.py.

Restart bench counted tracking copies as clock edges
   At slow_cold osc_restart found a run without its clock edge, with the first edge after a frozen idle 899 ps after the data edge and later ones 340 to 400 ps after it (make crossed at commit 036767f, design review R49). At that corner a bit's own ck_rec edge comes 1.22 to 1.29 ns after its data edge, more than a UI, and the stopped ring's tracking copies land 342 to 553 ps after the data edge, before the select switch, so clock_mux never passes them. The bench took the copies for first edges and started each run's window at its data edge, so the burst's first edge fell into the second run. A short lane deck at slow_cold showed the same waves (first restart at 898 ps, copies at 347 to 568 ps, ck_rec at 1235 ps), and the bias of the pair and clock_mux in the bench matched the lane's within 2 mV. Each run now owns the ck_rec edges between the select switch that its data edge causes and the next one, both moved on by the measured multiplexer delay, and the windows are taken as the lane bench takes them. osc_restart then finds no bad run at any crossed corner (signoff sim of crossed/crossed.toml at slow_cold, slow_passives_low and fast_hot_low on the cells of commit d1f879b).

Current search between rings that pull each other
   At fast_hot_low the search for the current that runs A at 625 MHz failed on two currents 0.3 % apart. With both rings running, A and B pull each other by about 0.2 % with the phase they start at, so two decks 1e-15 uA apart gave 622.62 and 624.16 MHz. With B stopped both gave 627.079 MHz. The search now measures A alone in full-rate mode and fits the exponent through the two currents farthest apart, never closer than a ratio of 1.1.

Added devices moved every later mismatch draw
   ngspice draws a sample's threshold offsets device by device in the order of the netlist, so a residual gate load placed inside the pair would have shifted the draw of every device after it and run another sample than the one the drift bench picked. The residual's gate loads are top-level devices at the end of the deck, and each case checks that the two oscillators it leaves alone keep their ratio from the sample search within 0.05 % (at most 0.0154 % seen).

Drift on a mismatch sample moves with supply and temperature
   Without the allowance load, on the fixed-seed mismatch sample with the largest offset of A from the replica and a residual of 1 % of ring load on A or on the replica, drift_a read 0.375, 0.605 and 0.475 % and drift_b 0.834, 0.821 and 1.829 % at tt, slow and fast (bench drift at commit e1503b2, sample 3 at every corner). In sample 3 B runs 4.29 % above the replica at equal codes when cold (1.89 V, -40 C) and 2.34 % when hot (1.71 V, 85 C) at the fast process, and the loop holds B at the code offset that calibration stored at one extreme. Taking one group's mismatch out at a time on a copy of the extraction (mult set very large on that group, which keeps the order of the draws) put 0.96 % of B's 1.66 % movement at fast on the ring's starving devices, 0.46 % on the bias diodes, 0.21 % on the ring's switching devices and 0.16 % on the input diode. The bias lines of B stay 2.7 mV and -1.0 mV from the replica's at both extremes, while the ring's frequency per mV of vbn falls from 0.494 to 0.281 %/mV from cold to hot at fast, because the starving devices sit near threshold when cold. Over 40 fixed seeds the offset of an oscillator from the replica has a sigma of 1.70 % at fast and 1.44 % at slow when cold, against the plan's 3 % at 3 sigma, and its movement from cold to hot a sigma of 0.66 % at fast.

   No sizing brought the movement down. With the bias diodes' mismatch taken out, sample 3's B still moved 1.19 % at fast. Starving devices and bias diodes three times longer at the same width left trim_up at 9.8 % at slow and put coarse code 0 at 743 MHz at fast, because their channel charge on the virtual rails feeds each edge instead of the starved current, and at the same W/L the ring was no longer starved (768 to 877 MHz over every code at slow). Half the nmos starving width raised the overdrive but also the threshold mismatch, and left the movement's sigma at 0.62 to 0.63 %. A movement of 0.3 % at 3 sigma would need about 40 times the matching area, the ring's switching devices included. The diagnostics are copies of the extraction at commit e1503b2, outside the project. The loop, not the devices, must follow this movement. A and B are now counted again against the reference in quiet windows that the MAC opens when the logic raises retrim_due (rtl/README.md, Retrim of A and B). With the retrim the drift bench read drift_a 0.159, 0.232 and 0.213 % and drift_b 0.143, 0.220 and 0.226 % at tt, slow and fast, on sample 5, which the trim switches' drivers made the sample with the largest offset of A at every corner (bench drift on the cells of commit 066699b).

Settle check failed on a pulled clock
   On drift sample 5 at slow and cold, a sweep run with A at trim 42 and B at 127 failed the check that the last two periods agree within 0.1 % (0.100 % against 0.100 %). A 20 ns copy of the run showed A's periods wandering between 1564 and 1567.7 ps with the beat against B, not settling. Every oscillator frequency of the sweeps is now taken over the last four periods, and the check compares the mean period of their two halves, which read 0.01 % apart on the same run. The runs are two periods longer.

Logic
-----

Count register held only four-window counts
   The COUNT register took the window length from the sequencer's request state instead of the counter's, so it never held a single-window count. The counter now exports the window length of each result.

Code-change watcher too narrow
   The watcher that restarts the 64-cycle settling was 27 bits wide for a 29-bit vector of codes and selects, so a change of sel alone did not restart settling (found by Verilator's lint). It is 29 bits wide, and the residuals_ramp case checks a tracking on and off.

Select assigned twice in one cycle
   sel was assigned twice in one clock cycle, which Icarus shows as a zero-width glitch that the bench's settle monitor counted. It has one assignment, and the monitor ignores changes undone within the same time step.

Seventeen decisions in a loop
   A loop could make 17 measurements, because the limit of 16 ignored the decision being made. The limit counts it.

Reset test fed by a clock edge at time zero
   The reset test started its clocks at time zero, so an edge at time zero could fill a register that has no reset and hide it. The clocks stay unknown until 0.5 ns, and a register left without reset on purpose now shows as unknown outputs.

Bench hung under a planted fault
   The tracking-restart check waited without a bound and hung when the trim loop's comparison was inverted. It is bounded at 10000 reference cycles.

Oscillator model slow
   Calling the power function on every fdiv edge made the behavioural oscillators about four times slower. Periods are recomputed on code changes and every 0.5 us of drift.

PRBS7 checker counted the burst gap
   Dropping the lock at the first word after freeze still counted errors in every one of 32 two-burst runs at both rates (up to 44), because the word that holds the last bit and up to two gap words reach the checker before it acts on freeze. The checker now holds each word's count for three words and discards the held counts at the end of a burst. Two held words were enough on the bench's lane model but failed with a clock that stops 1 ns later, and three held up to a 10 ns stop. Errors in the last three words of a burst (up to 43 bits at 1.25 Gb/s) go uncounted (logic bench, cases prbs_bursts_half and prbs_bursts_full).

Idle window alignments did not walk
   Clearing the lane model after the reset gave a wck falling edge whenever the previous run had stopped with wck high, which moved the word domain's reset release by one byte, so the payload started at word bit 10 or 18 depending on the run before. The lane model is now cleared before the reset, and the idle window cases check on the received bits that the last bit met all 16 word positions and every position of the wck cycle.

Idle edges raced wck
   Idle edges 0.1 ns after a bit boundary coincided with the lane model's wck edges, which is a race in Icarus. Bit boundaries now sit 0.2 ns after a reference edge and idle edges 0.4 ns ahead of a bit boundary, so no idle edge meets a refclk, ck, wck or q edge.

Lane model's clock ran on after freeze
   The bench's lane model stopped ck 1.5 ns after freeze rose, but on the transistor lane the last ck edge came 0.34 ns (tt) and 0.60 ns (slow) after freeze at half rate and 1.46 ns (tt) and 1.23 ns (fast) at full rate, and at another phase of freeze against the ring it can come up to one ck edge earlier (benches lane and lane_full, clock_stop_after_freeze_ns). The model now takes no ck edge after freeze, which cut the worst margin of the last word at 28 bits and 1.25 Gb/s from 3.9 to 2.3 ns, still more than the 0.8 ns between ck edges.

Register write lost to a loop move
   A register write of trim_r, trim_a or trim_b in the same reference cycle as a loop move or coarse step stored the follower's offset against the old trim_r, one code off. It was found by reading calibration.sv for the seven-bit change. A write now wins over a move in the same cycle, and the move waits for the next sum. The deliberate test bug tests/cases/logic_faults/write_loses_to_move.patch shows that the logic tests catch it.

Follower far from the replica lags a fast drift
   A at +70 codes from the replica, on the minimum-gap cases' drift of 3 % in 1 ms, reached 0.576 % while the loop tracked (logic bench, first derivation of case follower_offset_70). A follower at a fixed code offset carries the band's ratio error, about 0.26 % at +70 over 6 codes, and the loop trails the replica by about 0.12 % plus 1.5 sums of drift. At the drift cases' pace of 7.6 % in 5 ms it reached 0.501 % rising and 0.474 % falling. The case now drifts over 20 ms and stays within 0.383 %, and drift_down and drift_up, with A at +60, reach 0.446 and 0.456 % (logic bench at commit a6fe41c). The design is unchanged: supply and temperature move far slower on a chip, and bench drift holds the transistors to 0.5 %.

Retrim paused the loop at the bench's pace
   The first retrim judged A and B against 4096 with the loop paused and answered retrim_due after 6 codes. A review worked the drift bench's pace by hand and found B 0.55 % fast after the pause, a threshold too coarse, an unbounded pause when the quiet window was cut, and a pending coarse step baked into the offsets (design review R50 to R59). The retrim now counts the replica before each follower, judges the follower against the replica's own error, lands a pending coarse step first, gives the counter back to the loop when a window is cut, and answers 3 codes of movement. At the drift bench's pace of 1 % of frequency a millisecond a retrim still pauses the loop for 0.3 to 0.55 ms, and the cases retrim_ratio_moves and retrim_drift_reversal reached 0.628 and 0.542 % (logic bench at commit 2f49bf7). They stay in as listed misses.
