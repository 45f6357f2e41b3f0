* Replica oscillator
.subckt replica_osc ic trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 clk_rep vdd vss

* buffer the trim bits
xtb0_r_n tb0_r trim_r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ static input, drives two switch gates
xtb0_r_p tb0_r trim_r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ static input, drives two switch gates
xt0_r_n t0_r tb0_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ restores the bit for the other switch
xt0_r_p t0_r tb0_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ restores the bit for the other switch
xtb1_r_n tb1_r trim_r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ static input, drives two switch gates
xtb1_r_p tb1_r trim_r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ static input, drives two switch gates
xt1_r_n t1_r tb1_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ restores the bit for the other switch
xt1_r_p t1_r tb1_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ restores the bit for the other switch
xtb2_r_n tb2_r trim_r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ static input, drives two switch gates
xtb2_r_p tb2_r trim_r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ static input, drives two switch gates
xt2_r_n t2_r tb2_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ restores the bit for the other switch
xt2_r_p t2_r tb2_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ restores the bit for the other switch
xtb3_r_n tb3_r trim_r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ static input, drives two switch gates
xtb3_r_p tb3_r trim_r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ static input, drives two switch gates
xt3_r_n t3_r tb3_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ restores the bit for the other switch
xt3_r_p t3_r tb3_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ restores the bit for the other switch
xtb4_r_n tb4_r trim_r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ static input, drives two switch gates
xtb4_r_p tb4_r trim_r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ static input, drives two switch gates
xt4_r_n t4_r tb4_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ restores the bit for the other switch
xt4_r_p t4_r tb4_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ restores the bit for the other switch
xtb5_r_n tb5_r trim_r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ static input, drives two switch gates
xtb5_r_p tb5_r trim_r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ static input, drives two switch gates
xt5_r_n t5_r tb5_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ restores the bit for the other switch
xt5_r_p t5_r tb5_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ restores the bit for the other switch

* Every device of the ring, its bias and the pair's gate logic is four units
* in parallel, so one oscillator's random mismatch is half that of a single
* ring at the same frequency. The clock tap, its buffer and the wire loads
* stay single, which leaves the ring about 7 % faster at equal current.

* bias
* The bias diodes, their main and trim sources and the decoupling are many
* units wide, because the diodes set most of the remaining mismatch. Mirror
* units stay at the single ring's density, so a trim step kicks the bias
* lines no harder than before. The input diode's 62 units take back most of
* the 7 %. The bias diodes have 18 starving units, so the ring runs 1.78
* times the current that 32 units gave on the same bias, which pays for the
* drawn pair's wiring and keeps 625 MHz near the schematic's coarse code.
* input diode and pmos reference
xind_r ic ic vss vss sky130_fd_pr__nfet_01v8 w=62 l=2 ad=17.67 as=17.67 pd=124.57 ps=124.57 m=1 mult=1 $ input diode, 62 units, so one unit carries ic/62
xpsrc_r pref_r ic vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=8.96 as=18.24 pd=64.28 ps=128.57 m=2 mult=2 $ 128 units into the pmos reference
xpref_r pref_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=8.96 as=18.24 pd=64.28 ps=128.57 m=2 mult=2 $ pmos reference diode, 128 units, long for a low drain sensitivity
cw_pref_r pref_r vss 12f $ 60 um

* nmos bias diode and its main source
xnbd_r vbn_r vbn_r vss vss sky130_fd_pr__nfet_01v8 w=30.24 l=0.15 ad=8.6184 as=8.6184 pd=61.05 ps=61.05 m=1 mult=1 $ nmos bias diode, 18 starving units, 1.78 times the ring's density
xnmain_r nmain_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=95.455 l=2 ad=14.622 as=19.6551 pd=104.439 ps=139.256 m=11 mult=11 $ 1050 units, so trim code t gives 10 (105 + t), a span wide enough up at slow
xnmains_r vbn_r vss nmain_r vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.3216 as=15.3216 pd=108.09 ps=108.09 m=1 mult=1 $ always on, same drop as a trim switch

* pmos bias diode and its main sink
* The pmos diode takes its current from a low-overdrive nmos sink on ic, not from a
* copy of vbn, so the stack keeps its headroom at code 127 and trim 63 at 1.71 V.
xpbd_r vbp_r vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=90.72 l=0.15 ad=25.8552 as=25.8552 pd=182.01 ps=182.01 m=1 mult=1 $ pmos bias diode, 18 starving units, 1.78 times the ring's density
xpmain_r pmain_r ic vss vss sky130_fd_pr__nfet_01v8 w=95.455 l=2 ad=14.622 as=19.6551 pd=104.439 ps=139.256 m=11 mult=11 $ 1050 units, so trim code t gives 10 (105 + t), a span wide enough up at slow
xpmains_r vbp_r vdd pmain_r vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 ad=15.3216 as=15.3216 pd=108.09 ps=108.09 m=1 mult=1 $ always on, same drop as a trim switch

* trim branches
* Each branch runs at all codes and is steered to its diode or to a dump, so a
* code step moves no charge on pref, ic or the bias lines.
xtn0_r tn0_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.85 as=2.85 pd=20.57 ps=20.57 m=1 mult=1 $ into the nmos diode, 10 units
xtn0on_r vbn_r tb0_r tn0_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the nmos diode
xtn0off_r vss t0_r tn0_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump
xtp0_r tp0_r ic vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.85 as=2.85 pd=20.57 ps=20.57 m=1 mult=1 $ from the pmos diode, 10 units
xtp0on_r vbp_r t0_r tp0_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the pmos diode
xtp0off_r vdd tb0_r tp0_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump
xtn1_r tn1_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.7 as=5.7 pd=40.57 ps=40.57 m=1 mult=1 $ into the nmos diode, 20 units
xtn1on_r vbn_r tb1_r tn1_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the nmos diode
xtn1off_r vss t1_r tn1_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump
xtp1_r tp1_r ic vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.7 as=5.7 pd=40.57 ps=40.57 m=1 mult=1 $ from the pmos diode, 20 units
xtp1on_r vbp_r t1_r tp1_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the pmos diode
xtp1off_r vdd tb1_r tp1_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump
xtn2_r tn2_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.4 as=11.4 pd=80.57 ps=80.57 m=1 mult=1 $ into the nmos diode, 40 units
xtn2on_r vbn_r tb2_r tn2_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the nmos diode
xtn2off_r vss t2_r tn2_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump
xtp2_r tp2_r ic vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.4 as=11.4 pd=80.57 ps=80.57 m=1 mult=1 $ from the pmos diode, 40 units
xtp2on_r vbp_r t2_r tp2_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the pmos diode
xtp2off_r vdd tb2_r tp2_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump
xtn3_r tn3_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=22.8 as=22.8 pd=160.57 ps=160.57 m=1 mult=1 $ into the nmos diode, 80 units
xtn3on_r vbn_r tb3_r tn3_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the nmos diode
xtn3off_r vss t3_r tn3_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump
xtp3_r tp3_r ic vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=22.8 as=22.8 pd=160.57 ps=160.57 m=1 mult=1 $ from the pmos diode, 80 units
xtp3on_r vbp_r t3_r tp3_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the pmos diode
xtp3off_r vdd tb3_r tp3_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump
xtn4_r tn4_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=11.2 as=22.8 pd=80.28 ps=160.57 m=2 mult=2 $ into the nmos diode, 160 units
xtn4on_r vbn_r tb4_r tn4_r vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.394 as=2.394 pd=17.37 ps=17.37 m=1 mult=1 $ steers to the nmos diode
xtn4off_r vss t4_r tn4_r vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.394 as=2.394 pd=17.37 ps=17.37 m=1 mult=1 $ steers to the dump
xtp4_r tp4_r ic vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=11.2 as=22.8 pd=80.28 ps=160.57 m=2 mult=2 $ from the pmos diode, 160 units
xtp4on_r vbp_r t4_r tp4_r vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.394 as=2.394 pd=17.37 ps=17.37 m=1 mult=1 $ steers to the pmos diode
xtp4off_r vdd tb4_r tp4_r vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.394 as=2.394 pd=17.37 ps=17.37 m=1 mult=1 $ steers to the dump
xtn5_r tn5_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=11.2 as=17 pd=80.28 ps=120.425 m=4 mult=4 $ into the nmos diode, 320 units
xtn5on_r vbn_r tb5_r tn5_r vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.788 as=4.788 pd=34.17 ps=34.17 m=1 mult=1 $ steers to the nmos diode
xtn5off_r vss t5_r tn5_r vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.788 as=4.788 pd=34.17 ps=34.17 m=1 mult=1 $ steers to the dump
xtp5_r tp5_r ic vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=11.2 as=17 pd=80.28 ps=120.425 m=4 mult=4 $ from the pmos diode, 320 units
xtp5on_r vbp_r t5_r tp5_r vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=4.788 as=4.788 pd=34.17 ps=34.17 m=1 mult=1 $ steers to the pmos diode
xtp5off_r vdd tb5_r tp5_r vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=4.788 as=4.788 pd=34.17 ps=34.17 m=1 mult=1 $ steers to the dump

* decoupling
xdcn_r vss vbn_r vss vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=22.8 as=0 pd=160.57 ps=0 m=2 mult=2 $ about 13.6 pF on vbn, eight times the single ring's
xdcp_r vdd vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=22.8 as=767.41 pd=160.57 ps=5454.43 m=2 mult=2 $ about 13.6 pF on vbp, eight times the single ring's
xdcr_r vdd pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.4 as=0 pd=80.57 ps=0 m=1 mult=1 $ quiet pmos reference, 8 units
cw_vbn_r vbn_r vss 12f $ 60 um
cw_vbp_r vbp_r vss 12f $ 60 um

* ring, gate tied open
* Starving units are wide and short so that they stay saturated near 625 MHz at
* every corner, which keeps d ln f / d ln I and so the trim step nearly constant.
* first gate stage
xg1_r_ap g1_r_pa end_r vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.582 as=1.582 pd=11.5767 ps=11.5767 m=3 mult=3 $ ring input
xg1_r_onp0 g1_r vss g1_r_pa vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.582 as=1.582 pd=11.5767 ps=11.5767 m=3 mult=3 $ gate switch
xg1_r_onn0 g1_r vdd g1_r_na vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ low threshold for a fast restart
xg1_r_an g1_r_na end_r vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ ring input, low threshold
xg1_r_rp g1_r_pr0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ restart input
xg1_r_offp0 g1_r vdd g1_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ restart switch
xg1_r_offn0 g1_r vss g1_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9576 as=0.3528 pd=7.29 ps=3.57 m=1 mult=1 $ restart switch, low threshold
xg1_r_rn g1_r_nr0 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.3528 as=0.9576 pd=3.57 ps=7.29 m=1 mult=1 $ restart input, low threshold

* first segment
xs1a_r_ps s1a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 ad=11.4912 as=11.4912 pd=81.21 ps=81.21 m=1 mult=1 $ starving source, 8 starving units
xs1a_r_p s1a_r g1_r s1a_r_tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage
xs1a_r_n s1a_r g1_r s1a_r_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93 m=2 mult=2 $ ring stage
xs1a_r_ns s1a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8304 as=3.8304 pd=27.45 ps=27.45 m=1 mult=1 $ starving sink, 8 starving units
xs1b_r_ps s1b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=7.056 as=14.364 pd=50.68 ps=101.37 m=2 mult=2 $ starving source, 20 starving units
xs1b_r_p s1_r s1a_r s1b_r_tp vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.176 as=2.394 pd=8.68 ps=17.37 m=2 mult=2 $ ring stage, drives the gate stage and the tap
xs1b_r_n s1_r s1a_r s1b_r_tn vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage, drives the gate stage and the tap
xs1b_r_ns s1b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.576 as=9.576 pd=67.77 ps=67.77 m=1 mult=1 $ starving sink, 20 starving units

* second gate stage
xg2_r_ap g2_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.582 as=1.582 pd=11.5767 ps=11.5767 m=3 mult=3 $ ring input
xg2_r_onp0 g2_r vss g2_r_pa vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.582 as=1.582 pd=11.5767 ps=11.5767 m=3 mult=3 $ gate switch
xg2_r_onn0 g2_r vdd g2_r_na vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ low threshold for a fast restart
xg2_r_an g2_r_na s1_r vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ ring input, low threshold
xg2_r_rp g2_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ restart input
xg2_r_offp0 g2_r vdd g2_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ restart switch
xg2_r_offn0 g2_r vss g2_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9576 as=0.3528 pd=7.29 ps=3.57 m=1 mult=1 $ restart switch, low threshold
xg2_r_rn g2_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.3528 as=0.9576 pd=3.57 ps=7.29 m=1 mult=1 $ restart input, low threshold
xg2ld_r_n vss g2_r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.071 as=0 pd=7.985 ps=0 m=2 mult=2 $ same load as the tracking input on g1
xg2ld_r_p vdd g2_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.071 as=0 pd=7.985 ps=0 m=2 mult=2 $ same load as the tracking input on g1

* second segment
xs2a_r_ps s2a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 ad=11.4912 as=11.4912 pd=81.21 ps=81.21 m=1 mult=1 $ starving source, 8 starving units
xs2a_r_p s2a_r g2_r s2a_r_tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage
xs2a_r_n s2a_r g2_r s2a_r_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93 m=2 mult=2 $ ring stage
xs2a_r_ns s2a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8304 as=3.8304 pd=27.45 ps=27.45 m=1 mult=1 $ starving sink, 8 starving units
xs2b_r_ps s2b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=7.056 as=14.364 pd=50.68 ps=101.37 m=2 mult=2 $ starving source, 20 starving units
xs2b_r_p s2_r s2a_r s2b_r_tp vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.176 as=2.394 pd=8.68 ps=17.37 m=2 mult=2 $ ring stage, drives the ring end
xs2b_r_n s2_r s2a_r s2b_r_tn vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage, drives the ring end
xs2b_r_ns s2b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.576 as=9.576 pd=67.77 ps=67.77 m=1 mult=1 $ starving sink, 20 starving units

* ring end
xend_r_n end_r s2_r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ unstarved, odd inversion count
xend_r_p end_r s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.2656 as=1.2656 pd=9.3367 ps=9.3367 m=3 mult=3 $ unstarved, odd inversion count
xs2ld_r_n vss s2_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0 pd=2.25 ps=0 m=1 mult=1 $ same load as the four tap inputs on s1
xs2ld_r_p vdd s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0 pd=4.77 ps=0 m=1 mult=1 $ same load as the four tap inputs on s1
xg1ld_r_n vss g1_r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ same load as the tracking input in the pair
xg1ld_r_p vdd g1_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ same load as the tracking input in the pair

* clock tap and buffer
xtap_r_ap tap_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.2205 as=0.5985 pd=2.31 ps=4.77 m=1 mult=1 $ ring input
xtap_r_onp0 tap_r vss tap_r_pa vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0.2205 pd=4.77 ps=2.31 m=1 mult=1 $ gate switch
xtap_r_onn0 tap_r vdd tap_r_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.0882 pd=2.25 ps=1.05 m=1 mult=1 $ gate switch, tied on
xtap_r_an tap_r_na s1_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2394 pd=1.05 ps=2.25 m=1 mult=1 $ ring input copy
xtap_r_rp tap_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.2205 as=0.5985 pd=2.31 ps=4.77 m=1 mult=1 $ restart input
xtap_r_offp0 tap_r vdd tap_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0.2205 pd=4.77 ps=2.31 m=1 mult=1 $ restart switch
xtap_r_offn0 tap_r vss tap_r_nr0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.0882 pd=2.25 ps=1.05 m=1 mult=1 $ restart switch, tied off
xtap_r_rn tap_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2394 pd=1.05 ps=2.25 m=1 mult=1 $ restart input copy
xcb_r_n clk_rep tap_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ drives 100 um, clock_mux and count_divider
xcb_r_p clk_rep tap_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ drives 100 um, clock_mux and count_divider

* extracted loads
* Written by layout/replica_match.py from signoff extract of the pair drawn by layout/gated_osc_pair.py.
cx0 clk_rep g2_r 0.053f
cx1 clk_rep s1_r 0.134f
cx2 clk_rep s2a_r 0.056f
cx3 clk_rep s2a_r_tn 0.053f
cx4 clk_rep s2a_r_tp 0.074f
cx5 clk_rep tap_r 0.292f
cx6 clk_rep tap_r_pr0 0.002f
cx7 clk_rep vbn_r 0.010f
cx8 clk_rep vbp_r 0.111f
cx9 clk_rep vdd 2.843f
cx10 clk_rep vss 3.990f
cx11 end_r g1_r 1.233f
cx12 end_r g1_r_na 0.440f
cx13 end_r g1_r_nr0 0.004f
cx14 end_r g1_r_pa 0.537f
cx15 end_r s1a_r 0.621f
cx16 end_r s1a_r_tn 0.180f
cx17 end_r s1a_r_tp 0.213f
cx18 end_r s1b_r_tn 0.005f
cx19 end_r s2_r 1.281f
cx20 end_r vbn_r 0.227f
cx21 end_r vbp_r 0.204f
cx22 end_r vdd 4.291f
cx23 end_r vss 6.461f
cx24 g1_r g1_r_na 0.902f
cx25 g1_r g1_r_nr0 0.025f
cx26 g1_r g1_r_pa 3.169f
cx27 g1_r g1_r_pr0 2.048f
cx28 g1_r s1a_r 0.856f
cx29 g1_r s1a_r_tn 0.762f
cx30 g1_r s1a_r_tp 1.240f
cx31 g1_r s2_r 0.017f
cx32 g1_r vbn_r 0.372f
cx33 g1_r vbp_r 0.383f
cx34 g1_r vdd 3.535f
cx35 g1_r vss 30.619f
cx36 g1_r_na g1_r_pa 0.004f
cx37 g1_r_na s1a_r_tn 0.101f
cx38 g1_r_na vbn_r 0.087f
cx39 g1_r_na vbp_r 0.001f
cx40 g1_r_na vdd 0.081f
cx41 g1_r_na vss 3.005f
cx42 g1_r_nr0 vdd 0.004f
cx43 g1_r_nr0 vss 0.030f
cx44 g1_r_pa g1_r_pr0 0.006f
cx45 g1_r_pa s1a_r 0.033f
cx46 g1_r_pa s1a_r_tp 0.007f
cx47 g1_r_pa vbp_r 0.175f
cx48 g1_r_pa vdd 2.826f
cx49 g1_r_pa vss 2.737f
cx50 g1_r_pr0 vbp_r 0.126f
cx51 g1_r_pr0 vdd 1.776f
cx52 g1_r_pr0 vss 2.575f
cx53 g2_r g2_r_na 1.063f
cx54 g2_r g2_r_nr0 0.025f
cx55 g2_r g2_r_pa 3.641f
cx56 g2_r g2_r_pr0 1.943f
cx57 g2_r s1_r 1.069f
cx58 g2_r s2_r 0.002f
cx59 g2_r s2a_r 1.834f
cx60 g2_r s2a_r_tn 0.549f
cx61 g2_r s2a_r_tp 0.450f
cx62 g2_r s2b_r_tp 0.005f
cx63 g2_r tap_r 0.022f
cx64 g2_r vbn_r 0.202f
cx65 g2_r vbp_r 0.448f
cx66 g2_r vdd 3.033f
cx67 g2_r vss 7.829f
cx68 g2_r_na s1_r 0.390f
cx69 g2_r_na s2a_r_tn 0.004f
cx70 g2_r_na vbn_r 0.006f
cx71 g2_r_na vdd 0.081f
cx72 g2_r_na vss 2.126f
cx73 g2_r_nr0 s1_r 0.004f
cx74 g2_r_nr0 vdd 0.004f
cx75 g2_r_nr0 vss 0.026f
cx76 g2_r_pa g2_r_pr0 0.010f
cx77 g2_r_pa s1_r 1.206f
cx78 g2_r_pa s2a_r 0.163f
cx79 g2_r_pa vbp_r 0.179f
cx80 g2_r_pa vdd 2.786f
cx81 g2_r_pa vss 2.657f
cx82 g2_r_pr0 s1_r 0.134f
cx83 g2_r_pr0 s2_r 0.004f
cx84 g2_r_pr0 s2a_r 0.239f
cx85 g2_r_pr0 vbp_r 0.190f
cx86 g2_r_pr0 vdd 1.815f
cx87 g2_r_pr0 vss 2.424f
cx88 nmain_r pref_r 78.101f
cx89 nmain_r vbn_r 9.770f
cx90 nmain_r vdd 59.543f
cx91 nmain_r vss 0.388f
cx92 pmain_r pref_r 0.002f
cx93 pmain_r vbp_r 9.770f
cx94 pmain_r vdd 1.353f
cx95 pmain_r vss 118.147f
cx96 pref_r t0_r 0.692f
cx97 pref_r t1_r 0.397f
cx98 pref_r t2_r 0.143f
cx99 pref_r t3_r 0.172f
cx100 pref_r t4_r 0.179f
cx101 pref_r t5_r 0.179f
cx102 pref_r tb0_r 0.285f
cx103 pref_r tb1_r 0.198f
cx104 pref_r tb2_r 0.173f
cx105 pref_r tb3_r 0.188f
cx106 pref_r tb4_r 0.170f
cx107 pref_r tb5_r 0.162f
cx108 pref_r tn0_r 1.007f
cx109 pref_r tn1_r 1.718f
cx110 pref_r tn2_r 3.152f
cx111 pref_r tn3_r 6.014f
cx112 pref_r tn4_r 12.073f
cx113 pref_r tn5_r 24.018f
cx114 pref_r vbn_r 2.554f
cx115 pref_r vbp_r 14.274f
cx116 pref_r vdd 156.040f
cx117 pref_r vss 36.699f
cx118 s1_r s1a_r 0.960f
cx119 s1_r s1b_r_tn 1.525f
cx120 s1_r s1b_r_tp 1.937f
cx121 s1_r s2_r 0.643f
cx122 s1_r s2a_r 1.359f
cx123 s1_r s2a_r_tn 0.003f
cx124 s1_r s2a_r_tp 0.075f
cx125 s1_r s2b_r_tn 0.003f
cx126 s1_r s2b_r_tp 0.295f
cx127 s1_r tap_r 0.671f
cx128 s1_r vbn_r 0.233f
cx129 s1_r vbp_r 0.481f
cx130 s1_r vdd 2.739f
cx131 s1_r vss 8.333f
cx132 s1a_r s1a_r_tn 1.031f
cx133 s1a_r s1a_r_tp 1.312f
cx134 s1a_r s1b_r_tn 0.525f
cx135 s1a_r s1b_r_tp 1.378f
cx136 s1a_r s2_r 1.294f
cx137 s1a_r s2a_r 0.010f
cx138 s1a_r s2b_r_tn 0.027f
cx139 s1a_r vbn_r 0.270f
cx140 s1a_r vbp_r 0.478f
cx141 s1a_r vdd 2.038f
cx142 s1a_r vss 3.550f
cx143 s1a_r_tn s1a_r_tp 0.018f
cx144 s1a_r_tn s2_r 0.001f
cx145 s1a_r_tn vbn_r 0.638f
cx146 s1a_r_tn vbp_r 0.002f
cx147 s1a_r_tn vdd 0.115f
cx148 s1a_r_tn vss 4.606f
cx149 s1a_r_tp s1b_r_tp 0.002f
cx150 s1a_r_tp vbn_r 0.002f
cx151 s1a_r_tp vbp_r 0.825f
cx152 s1a_r_tp vdd 10.689f
cx153 s1a_r_tp vss 0.621f
cx154 s1b_r_tn s2_r 0.327f
cx155 s1b_r_tn s2b_r_tn 0.053f
cx156 s1b_r_tn vbn_r 0.915f
cx157 s1b_r_tn vbp_r 0.121f
cx158 s1b_r_tn vdd 0.128f
cx159 s1b_r_tn vss 9.363f
cx160 s1b_r_tp s2_r 0.120f
cx161 s1b_r_tp s2b_r_tp 0.006f
cx162 s1b_r_tp vbp_r 1.628f
cx163 s1b_r_tp vdd 19.335f
cx164 s1b_r_tp vss 0.665f
cx165 s2_r s2a_r 0.461f
cx166 s2_r s2b_r_tn 1.246f
cx167 s2_r s2b_r_tp 2.330f
cx168 s2_r vbn_r 0.327f
cx169 s2_r vbp_r 0.273f
cx170 s2_r vdd 2.484f
cx171 s2_r vss 5.074f
cx172 s2a_r s2a_r_tn 0.947f
cx173 s2a_r s2a_r_tp 0.929f
cx174 s2a_r s2b_r_tn 0.374f
cx175 s2a_r s2b_r_tp 1.074f
cx176 s2a_r tap_r 0.110f
cx177 s2a_r vbn_r 0.268f
cx178 s2a_r vbp_r 0.444f
cx179 s2a_r vdd 2.132f
cx180 s2a_r vss 3.069f
cx181 s2a_r_tn vbn_r 0.428f
cx182 s2a_r_tn vdd 0.122f
cx183 s2a_r_tn vss 4.325f
cx184 s2a_r_tp tap_r 0.005f
cx185 s2a_r_tp vbp_r 0.530f
cx186 s2a_r_tp vdd 10.834f
cx187 s2a_r_tp vss 0.033f
cx188 s2b_r_tn vbn_r 0.694f
cx189 s2b_r_tn vbp_r 0.016f
cx190 s2b_r_tn vdd 0.119f
cx191 s2b_r_tn vss 9.483f
cx192 s2b_r_tp vbp_r 1.677f
cx193 s2b_r_tp vdd 19.363f
cx194 s2b_r_tp vss 0.666f
cx195 t0_r t1_r 0.031f
cx196 t0_r tb0_r 1.770f
cx197 t0_r tb1_r 0.010f
cx198 t0_r tn0_r 0.374f
cx199 t0_r tp0_r 0.658f
cx200 t0_r vbn_r 0.835f
cx201 t0_r vbp_r 0.446f
cx202 t0_r vdd 0.659f
cx203 t0_r vss 2.419f
cx204 t1_r t2_r 0.037f
cx205 t1_r tb0_r 0.022f
cx206 t1_r tb1_r 1.735f
cx207 t1_r tn0_r 0.002f
cx208 t1_r tn1_r 0.374f
cx209 t1_r tp0_r 0.002f
cx210 t1_r tp1_r 0.658f
cx211 t1_r vbn_r 0.730f
cx212 t1_r vbp_r 0.844f
cx213 t1_r vdd 0.704f
cx214 t1_r vss 2.318f
cx215 t2_r t3_r 0.036f
cx216 t2_r tb1_r 0.022f
cx217 t2_r tb2_r 1.735f
cx218 t2_r tn1_r 0.002f
cx219 t2_r tn2_r 0.374f
cx220 t2_r tp1_r 0.002f
cx221 t2_r tp2_r 0.658f
cx222 t2_r vbn_r 0.846f
cx223 t2_r vbp_r 0.897f
cx224 t2_r vdd 0.704f
cx225 t2_r vss 2.441f
cx226 t3_r t4_r 0.037f
cx227 t3_r tb2_r 0.022f
cx228 t3_r tb3_r 1.832f
cx229 t3_r tn3_r 0.374f
cx230 t3_r tp2_r 0.001f
cx231 t3_r tp3_r 0.657f
cx232 t3_r vbn_r 0.731f
cx233 t3_r vbp_r 1.009f
cx234 t3_r vdd 0.665f
cx235 t3_r vss 2.392f
cx236 t4_r t5_r 0.018f
cx237 t4_r tb3_r 0.022f
cx238 t4_r tb4_r 1.694f
cx239 t4_r tn4_r 0.412f
cx240 t4_r tp4_r 0.428f
cx241 t4_r vbn_r 0.372f
cx242 t4_r vbp_r 0.962f
cx243 t4_r vdd 0.813f
cx244 t4_r vss 2.826f
cx245 t5_r tb4_r 0.015f
cx246 t5_r tb5_r 1.694f
cx247 t5_r tn5_r 0.552f
cx248 t5_r tp5_r 0.568f
cx249 t5_r vbn_r 0.423f
cx250 t5_r vbp_r 0.978f
cx251 t5_r vdd 0.793f
cx252 t5_r vss 3.016f
cx253 tap_r tap_r_na 0.008f
cx254 tap_r tap_r_nr0 0.008f
cx255 tap_r tap_r_pa 0.017f
cx256 tap_r tap_r_pr0 0.017f
cx257 tap_r vbp_r 0.040f
cx258 tap_r vdd 2.032f
cx259 tap_r vss 3.063f
cx260 tap_r_na vdd 0.001f
cx261 tap_r_na vss 0.009f
cx262 tap_r_nr0 vdd 0.001f
cx263 tap_r_nr0 vss 0.007f
cx264 tap_r_pa vdd 0.021f
cx265 tap_r_pa vss 0.003f
cx266 tap_r_pr0 vdd 0.019f
cx267 tap_r_pr0 vss 0.002f
cx268 tb0_r tb1_r 0.005f
cx269 tb0_r tn0_r 0.660f
cx270 tb0_r tp0_r 0.376f
cx271 tb0_r vbn_r 0.814f
cx272 tb0_r vbp_r 0.734f
cx273 tb0_r vdd 1.098f
cx274 tb0_r vss 3.668f
cx275 tb1_r tb2_r 0.013f
cx276 tb1_r tn1_r 0.659f
cx277 tb1_r tp1_r 0.376f
cx278 tb1_r vbn_r 0.802f
cx279 tb1_r vbp_r 0.722f
cx280 tb1_r vdd 1.100f
cx281 tb1_r vss 3.621f
cx282 tb2_r tb3_r 0.013f
cx283 tb2_r tn2_r 0.659f
cx284 tb2_r tp2_r 0.375f
cx285 tb2_r vbn_r 0.919f
cx286 tb2_r vbp_r 0.797f
cx287 tb2_r vdd 1.100f
cx288 tb2_r vss 3.608f
cx289 tb3_r tb4_r 0.013f
cx290 tb3_r tn3_r 0.659f
cx291 tb3_r tp3_r 0.375f
cx292 tb3_r vbn_r 0.906f
cx293 tb3_r vbp_r 0.765f
cx294 tb3_r vdd 1.317f
cx295 tb3_r vss 4.091f
cx296 tb4_r tb5_r 0.003f
cx297 tb4_r tn4_r 0.442f
cx298 tb4_r tp4_r 0.413f
cx299 tb4_r vbn_r 0.920f
cx300 tb4_r vbp_r 0.335f
cx301 tb4_r vdd 1.312f
cx302 tb4_r vss 3.980f
cx303 tb5_r tn5_r 0.582f
cx304 tb5_r tp5_r 0.553f
cx305 tb5_r vbn_r 0.935f
cx306 tb5_r vbp_r 0.385f
cx307 tb5_r vdd 1.413f
cx308 tb5_r vss 4.023f
cx309 tn0_r tn1_r 0.003f
cx310 tn0_r vbn_r 0.861f
cx311 tn0_r vbp_r 0.003f
cx312 tn0_r vdd 1.466f
cx313 tn0_r vss 1.091f
cx314 tn1_r tn2_r 0.003f
cx315 tn1_r vbn_r 0.861f
cx316 tn1_r vbp_r 0.003f
cx317 tn1_r vdd 2.735f
cx318 tn1_r vss 1.060f
cx319 tn2_r tn3_r 0.003f
cx320 tn2_r vbn_r 0.982f
cx321 tn2_r vbp_r 0.220f
cx322 tn2_r vdd 5.316f
cx323 tn2_r vss 0.935f
cx324 tn3_r tn4_r 0.003f
cx325 tn3_r vbn_r 0.860f
cx326 tn3_r vbp_r 0.003f
cx327 tn3_r vdd 10.438f
cx328 tn3_r vss 0.876f
cx329 tn4_r tn5_r 0.003f
cx330 tn4_r vbn_r 0.958f
cx331 tn4_r vbp_r 0.003f
cx332 tn4_r vdd 9.364f
cx333 tn4_r vss 1.172f
cx334 tn5_r vbn_r 3.293f
cx335 tn5_r vbp_r 0.004f
cx336 tn5_r vdd 20.354f
cx337 tn5_r vss 3.365f
cx338 tp0_r tp1_r 0.003f
cx339 tp0_r vbn_r 0.003f
cx340 tp0_r vbp_r 0.861f
cx341 tp0_r vdd 0.616f
cx342 tp0_r vss 2.629f
cx343 tp1_r tp2_r 0.003f
cx344 tp1_r vbn_r 0.003f
cx345 tp1_r vbp_r 0.861f
cx346 tp1_r vdd 0.615f
cx347 tp1_r vss 4.390f
cx348 tp2_r tp3_r 0.003f
cx349 tp2_r vbn_r 0.005f
cx350 tp2_r vbp_r 0.862f
cx351 tp2_r vdd 0.615f
cx352 tp2_r vss 7.948f
cx353 tp3_r tp4_r 0.003f
cx354 tp3_r vbn_r 0.003f
cx355 tp3_r vbp_r 0.860f
cx356 tp3_r vdd 0.615f
cx357 tp3_r vss 14.972f
cx358 tp4_r tp5_r 0.003f
cx359 tp4_r vbn_r 0.003f
cx360 tp4_r vbp_r 0.958f
cx361 tp4_r vdd 0.904f
cx362 tp4_r vss 18.785f
cx363 tp5_r vbn_r 0.004f
cx364 tp5_r vbp_r 3.293f
cx365 tp5_r vdd 3.302f
cx366 tp5_r vss 38.721f
cx367 vbn_r vbp_r 30.002f
cx368 vbn_r vdd 10.839f
cx369 vbn_r vss 104.750f
cx370 vbp_r vdd 74.558f
cx371 vbp_r vss 53.684f
* end of extracted loads

.ends replica_osc
