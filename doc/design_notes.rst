Design notes
============

Each design failure met while the lane was built is kept here with its cause and its fix. The runs named are plain ngspice runs of the block benches in benches/ at the corner given.

Channel
-------

Ladder too lossy above 5 GHz and late
   With one LC cell a section (76 sections of 25 ps) the ladder read 24 dB at 10 GHz against the model's 15 dB, and its pulse arrived 11 ps late, because the wave slows near the ladder's cutoff. Each section's L and C is now split into four cells of 10 ps with the loss branches kept once a section. The ladder reads 17 dB at 10 GHz and the pulse centre is within 1.6 ps of the FFT of S21 (tests/test_channel.py).

Too few loss branches moved the loss at 625 MHz
   Five skin and five dielectric branches a section moved the loss at 625 MHz by up to 0.14 dB and made the cursor errors worse. Six of each are kept.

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
   The d and hold switches sat in parallel in each gate multiplexer, so the gate stage doubled in strength when both were on and a held oscillator ran at another frequency than in use. One compound select gate (run = hold or d, less idle) now drives a single switch, so trimming with hold gives the frequency that data will see.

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
   The first lane at tt (bench lane, case idle_short) had 0.55 UI of setup margin and 0.39 UI of hold margin, so the sampling edge sat about 65 ps late. One inverter pair in data_delay moves the data 52 ps later.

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
   The first clock_buffer had 9 ps of ck to ckb skew at tt because the last stages had a p/n ratio of 2 and the transmission gate and the inverter of the two paths tracked differently. A p/n ratio of 2.4 in the last two stages, a transmission gate sized for the rising edge and two cross-coupled pairs bring it to 3.8 ps at tt and 2.0 ps at slow.

Scaled copy in data_delay ran fast
   A copy of the clock buffer scaled to the dd load was about 70 ps faster than the real buffer, whose cross-coupled pairs and heavier load slow it. data_delay now holds an exact copy of the buffer's ck path with a MOS load at dd.

Benches
-------

Lane runs killed for memory
   A full-rate lane run that kept every vector grew past 2 GB, and sixteen such runs at once were killed by the kernel. The lane and code-search decks now save only the vectors that they measure, which leaves about 1.2 GB a run for the circuit itself, and the lane bench runs its bursts two at a time.

Coarse search failed at slow and fast
   The code search asked for eight whole periods in a 16 ns window, which an oscillator below 560 MHz cannot give, so the first trial at slow ended the bench. Four periods are now enough, since the runs are noise-free.
