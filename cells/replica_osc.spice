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
* Written by layout/replica_match.py from the pair's extraction (signoff extract signoff/gated_osc_pair.toml gated_osc_pair --to build/extracted_loads).
xcouple_g1_r_g1_r_pa g1_r g1_r_pa sky130_fd_pr__cap_mim_m3_1 w=1.11 l=1.11 $ 3.17 fF of the pair's wiring
xcouple_g2_r_g2_r_pa g2_r g2_r_pa sky130_fd_pr__cap_mim_m3_1 w=1.20 l=1.20 $ 3.64 fF of the pair's wiring
xcouple_nmain_r_pref_r nmain_r pref_r sky130_fd_pr__cap_mim_m3_1 w=6.09 l=6.09 $ 78.10 fF of the pair's wiring
xcouple_nmain_r_vbn_r nmain_r vbn_r sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ 9.77 fF of the pair's wiring
xcouple_pmain_r_vbp_r pmain_r vbp_r sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ 9.77 fF of the pair's wiring
xcouple_pref_r_tn2_r pref_r tn2_r sky130_fd_pr__cap_mim_m3_1 w=1.10 l=1.10 $ 3.15 fF of the pair's wiring
xcouple_pref_r_tn3_r pref_r tn3_r sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 $ 6.01 fF of the pair's wiring
xcouple_pref_r_tn4_r pref_r tn4_r sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 12.07 fF of the pair's wiring
xcouple_pref_r_tn5_r pref_r tn5_r sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31 $ 24.02 fF of the pair's wiring
xcouple_pref_r_vbp_r pref_r vbp_r sky130_fd_pr__cap_mim_m3_1 w=2.51 l=2.51 $ 14.27 fF of the pair's wiring
xcouple_tn5_r_vbn_r tn5_r vbn_r sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ 3.29 fF of the pair's wiring
xcouple_tp5_r_vbp_r tp5_r vbp_r sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ 3.29 fF of the pair's wiring
xcouple_vbn_r_vbp_r vbn_r vbp_r sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 $ 30.00 fF of the pair's wiring
xload_clk_rep vss clk_rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.88 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.62 fF of the pair's wiring
xload_end_r vss end_r vss vss sky130_fd_pr__nfet_01v8 w=0.50 l=5.00 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 15.70 fF of the pair's wiring
xload_g1_r vss g1_r vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=5.00 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ 41.99 fF of the pair's wiring
xload_g1_r_na vss g1_r_na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4.62 fF of the pair's wiring
xload_g1_r_nr0 vss g1_r_nr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.06 fF of the pair's wiring
xload_g1_r_pa vss g1_r_pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6.33 fF of the pair's wiring
xload_g1_r_pr0 vss g1_r_pr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6.53 fF of the pair's wiring
xload_g2_r vss g2_r vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=5.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ 18.53 fF of the pair's wiring
xload_g2_r_na vss g2_r_na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.39 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3.67 fF of the pair's wiring
xload_g2_r_nr0 vss g2_r_nr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.06 fF of the pair's wiring
xload_g2_r_pa vss g2_r_pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.00 fF of the pair's wiring
xload_g2_r_pr0 vss g2_r_pr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6.76 fF of the pair's wiring
xload_nmain_r vss nmain_r vss vss sky130_fd_pr__nfet_01v8 w=1.90 l=5.00 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 59.93 fF of the pair's wiring
xload_pmain_r vss pmain_r vss vss sky130_fd_pr__nfet_01v8 w=3.79 l=5.00 ad=1.099 as=1.099 pd=8.16 ps=8.16 $ 119.50 fF of the pair's wiring
xload_pref_r vss pref_r vss vss sky130_fd_pr__nfet_01v8 w=6.38 l=5.00 ad=1.85 as=1.85 pd=13.34 ps=13.34 $ 200.96 fF of the pair's wiring
xload_s1_r vss s1_r vss vss sky130_fd_pr__nfet_01v8 w=0.70 l=5.00 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 22.19 fF of the pair's wiring
xload_s1a_r vss s1a_r vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=5.00 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 14.38 fF of the pair's wiring
xload_s1a_r_tn vss s1a_r_tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.82 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.46 fF of the pair's wiring
xload_s1a_r_tp vss s1a_r_tp vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=5.00 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ 14.93 fF of the pair's wiring
xload_s1b_r_tn vss s1b_r_tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.90 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12.96 fF of the pair's wiring
xload_s1b_r_tp vss s1b_r_tp vss vss sky130_fd_pr__nfet_01v8 w=0.80 l=5.00 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 25.07 fF of the pair's wiring
xload_s2_r vss s2_r vss vss sky130_fd_pr__nfet_01v8 w=0.50 l=5.00 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 15.88 fF of the pair's wiring
xload_s2a_r vss s2a_r vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=5.00 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ 13.47 fF of the pair's wiring
xload_s2a_r_tn vss s2a_r_tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.43 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6.43 fF of the pair's wiring
xload_s2a_r_tp vss s2a_r_tp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.89 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12.93 fF of the pair's wiring
xload_s2b_r_tn vss s2b_r_tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12.01 fF of the pair's wiring
xload_s2b_r_tp vss s2b_r_tp vss vss sky130_fd_pr__nfet_01v8 w=0.81 l=5.00 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 $ 25.42 fF of the pair's wiring
xload_t0_r vss t0_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.90 fF of the pair's wiring
xload_t1_r vss t1_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.97 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.85 fF of the pair's wiring
xload_t2_r vss t2_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.90 fF of the pair's wiring
xload_t3_r vss t3_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.93 fF of the pair's wiring
xload_t4_r vss t4_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.93 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.76 fF of the pair's wiring
xload_t5_r vss t5_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8.24 fF of the pair's wiring
xload_tap_r vss tap_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6.28 fF of the pair's wiring
xload_tb0_r vss tb0_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.43 fF of the pair's wiring
xload_tb1_r vss tb1_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.26 fF of the pair's wiring
xload_tb2_r vss tb2_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.41 fF of the pair's wiring
xload_tb3_r vss tb3_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10.18 fF of the pair's wiring
xload_tb4_r vss tb4_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.51 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.30 fF of the pair's wiring
xload_tb5_r vss tb5_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.69 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.75 fF of the pair's wiring
xload_tn0_r vss tn0_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.07 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5.47 fF of the pair's wiring
xload_tn1_r vss tn1_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.80 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.42 fF of the pair's wiring
xload_tn2_r vss tn2_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8.49 fF of the pair's wiring
xload_tn3_r vss tn3_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.99 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 13.22 fF of the pair's wiring
xload_tn4_r vss tn4_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.67 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12.36 fF of the pair's wiring
xload_tn5_r vss tn5_r vss vss sky130_fd_pr__nfet_01v8 w=0.79 l=5.00 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 $ 24.86 fF of the pair's wiring
xload_tp0_r vss tp0_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5.15 fF of the pair's wiring
xload_tp1_r vss tp1_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.61 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6.91 fF of the pair's wiring
xload_tp2_r vss tp2_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.96 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10.47 fF of the pair's wiring
xload_tp3_r vss tp3_r vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=5.00 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ 17.49 fF of the pair's wiring
xload_tp4_r vss tp4_r vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=5.00 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ 21.50 fF of the pair's wiring
xload_tp5_r vss tp5_r vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=5.00 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 $ 43.15 fF of the pair's wiring
xload_vbn_r vss vbn_r vss vss sky130_fd_pr__nfet_01v8 w=4.34 l=5.00 ad=1.259 as=1.259 pd=9.26 ps=9.26 $ 136.60 fF of the pair's wiring
xload_vbp_r vss vbp_r vss vss sky130_fd_pr__nfet_01v8 w=4.76 l=5.00 ad=1.38 as=1.38 pd=10.1 ps=10.1 $ 150.08 fF of the pair's wiring
* end of extracted loads

.ends replica_osc
