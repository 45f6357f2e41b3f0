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
* The bias diodes, their main and trim sources and the decoupling have eight
* times the single ring's units, because the diodes set most of the remaining
* mismatch. Mirror units stay at the single ring's density, so a trim step
* kicks the bias lines no harder than before. The input diode's 62 units take
* back most of the 7 %, so 625 MHz stays near the same coarse code. The bias
* diodes have 20 starving units, so the ring runs 1.6 times the current that
* the same bias gave 32 units, which pays for the drawn pair's wiring.
* input diode and pmos reference
xind_r ic ic vss vss sky130_fd_pr__nfet_01v8 w=62 l=2 ad=17.67 as=17.67 pd=124.57 ps=124.57 m=1 mult=1 $ input diode, 62 units, so one unit carries ic/62
xpsrc_r pref_r ic vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=8.96 as=18.24 pd=64.28 ps=128.57 m=2 mult=2 $ 128 units into the pmos reference
xpref_r pref_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=8.96 as=18.24 pd=64.28 ps=128.57 m=2 mult=2 $ pmos reference diode, 128 units, long for a low drain sensitivity
cw_pref_r pref_r vss 12f $ 60 um

* nmos bias diode and its main source
xnbd_r vbn_r vbn_r vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.576 as=9.576 pd=67.77 ps=67.77 m=1 mult=1 $ nmos bias diode, 20 starving units, 1.6 times the ring's density
xnmain_r nmain_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=14 as=21.25 pd=100.28 ps=150.425 m=12 mult=12 $ 1200 units, so trim code t gives 10 (120 + t)
xnmains_r vbn_r vss nmain_r vdd sky130_fd_pr__pfet_01v8 w=61.32 l=0.15 ad=17.4762 as=17.4762 pd=123.21 ps=123.21 m=1 mult=1 $ always on, same drop as a trim switch

* pmos bias diode and its main sink
* The pmos diode takes its current from a low-overdrive nmos sink on ic, not from a
* copy of vbn, so the stack keeps its headroom at code 127 and trim 63 at 1.71 V.
xpbd_r vbp_r vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=7.056 as=14.364 pd=50.68 ps=101.37 m=2 mult=2 $ pmos bias diode, 20 starving units, 1.6 times the ring's density
xpmain_r pmain_r ic vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 ad=14 as=21.25 pd=100.28 ps=150.425 m=12 mult=12 $ 1200 units, so trim code t gives 10 (120 + t)
xpmains_r vbp_r vdd pmain_r vss sky130_fd_pr__nfet_01v8 w=61.32 l=0.15 ad=17.4762 as=17.4762 pd=123.21 ps=123.21 m=1 mult=1 $ always on, same drop as a trim switch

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
xdcp_r vdd vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=22.8 as=0 pd=160.57 ps=0 m=2 mult=2 $ about 13.6 pF on vbp, eight times the single ring's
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
xg2ld_r_p vdd g2_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.071 as=763.915 pd=7.985 ps=5424.2 m=2 mult=2 $ same load as the tracking input on g1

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
xcouple_nmain_r_pref_r nmain_r pref_r sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52 $ 89.32 fF of the pair's wiring
xcouple_nmain_r_vbn_r nmain_r vbn_r sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.20 $ 11.09 fF of the pair's wiring
xcouple_pmain_r_vbp_r pmain_r vbp_r sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.20 $ 11.09 fF of the pair's wiring
xcouple_pref_r_tn2_r pref_r tn2_r sky130_fd_pr__cap_mim_m3_1 w=1.10 l=1.10 $ 3.15 fF of the pair's wiring
xcouple_pref_r_tn3_r pref_r tn3_r sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 $ 6.01 fF of the pair's wiring
xcouple_pref_r_tn4_r pref_r tn4_r sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 12.07 fF of the pair's wiring
xcouple_pref_r_tn5_r pref_r tn5_r sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31 $ 24.02 fF of the pair's wiring
xcouple_pref_r_vbn_r pref_r vbn_r sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 $ 2.92 fF of the pair's wiring
xcouple_pref_r_vbp_r pref_r vbp_r sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53 $ 14.45 fF of the pair's wiring
xcouple_tn5_r_vbn_r tn5_r vbn_r sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ 3.29 fF of the pair's wiring
xcouple_tp5_r_vbp_r tp5_r vbp_r sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ 3.29 fF of the pair's wiring
xcouple_vbn_r_vbp_r vbn_r vbp_r sky130_fd_pr__cap_mim_m3_1 w=2.43 l=2.43 $ 13.36 fF of the pair's wiring
xload_clk_rep clk_rep vss sky130_fd_pr__cap_mim_m3_1 w=1.93 l=1.93 $ 8.67 fF of the pair's wiring
xload_end_r end_r vss sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63 $ 15.56 fF of the pair's wiring
xload_g1_r g1_r vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 $ 42.14 fF of the pair's wiring
xload_g1_r_na g1_r_na vss sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36 $ 4.59 fF of the pair's wiring
xload_g1_r_nr0 vss g1_r_nr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.06 fF of the pair's wiring
xload_g1_r_pa g1_r_pa vss sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 $ 6.28 fF of the pair's wiring
xload_g1_r_pr0 g1_r_pr0 vss sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67 $ 6.67 fF of the pair's wiring
xload_g2_r g2_r vss sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89 $ 18.54 fF of the pair's wiring
xload_g2_r_na g2_r_na vss sky130_fd_pr__cap_mim_m3_1 w=1.20 l=1.20 $ 3.67 fF of the pair's wiring
xload_g2_r_nr0 vss g2_r_nr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.06 fF of the pair's wiring
xload_g2_r_pa g2_r_pa vss sky130_fd_pr__cap_mim_m3_1 w=1.71 l=1.71 $ 6.98 fF of the pair's wiring
xload_g2_r_pr0 g2_r_pr0 vss sky130_fd_pr__cap_mim_m3_1 w=1.68 l=1.68 $ 6.76 fF of the pair's wiring
xload_nmain_r nmain_r vss sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 $ 68.58 fF of the pair's wiring
xload_pmain_r pmain_r vss sky130_fd_pr__cap_mim_m3_1 w=8.12 l=8.12 $ 137.08 fF of the pair's wiring
xload_pref_r pref_r vss sky130_fd_pr__cap_mim_m3_1 w=10.09 l=10.09 $ 210.13 fF of the pair's wiring
xload_s1_r s1_r vss sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 $ 22.11 fF of the pair's wiring
xload_s1a_r s1a_r vss sky130_fd_pr__cap_mim_m3_1 w=2.53 l=2.53 $ 14.45 fF of the pair's wiring
xload_s1a_r_tn s1a_r_tn vss sky130_fd_pr__cap_mim_m3_1 w=1.78 l=1.78 $ 7.47 fF of the pair's wiring
xload_s1a_r_tp s1a_r_tp vss sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ 14.94 fF of the pair's wiring
xload_s1b_r_tn s1b_r_tn vss sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ 13.03 fF of the pair's wiring
xload_s1b_r_tp s1b_r_tp vss sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38 $ 25.13 fF of the pair's wiring
xload_s2_r s2_r vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65 $ 15.78 fF of the pair's wiring
xload_s2a_r s2a_r vss sky130_fd_pr__cap_mim_m3_1 w=2.44 l=2.44 $ 13.47 fF of the pair's wiring
xload_s2a_r_tn s2a_r_tn vss sky130_fd_pr__cap_mim_m3_1 w=1.64 l=1.64 $ 6.46 fF of the pair's wiring
xload_s2a_r_tp s2a_r_tp vss sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ 12.94 fF of the pair's wiring
xload_s2b_r_tn s2b_r_tn vss sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 12.06 fF of the pair's wiring
xload_s2b_r_tp s2b_r_tp vss sky130_fd_pr__cap_mim_m3_1 w=3.40 l=3.40 $ 25.36 fF of the pair's wiring
xload_t0_r t0_r vss sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ 7.89 fF of the pair's wiring
xload_t1_r t1_r vss sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ 7.86 fF of the pair's wiring
xload_t2_r t2_r vss sky130_fd_pr__cap_mim_m3_1 w=1.87 l=1.87 $ 8.23 fF of the pair's wiring
xload_t3_r t3_r vss sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ 7.92 fF of the pair's wiring
xload_t4_r t4_r vss sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81 $ 7.76 fF of the pair's wiring
xload_t5_r t5_r vss sky130_fd_pr__cap_mim_m3_1 w=1.87 l=1.87 $ 8.24 fF of the pair's wiring
xload_tap_r tap_r vss sky130_fd_pr__cap_mim_m3_1 w=1.61 l=1.61 $ 6.24 fF of the pair's wiring
xload_tb0_r tb0_r vss sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.01 $ 9.43 fF of the pair's wiring
xload_tb1_r tb1_r vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ 9.27 fF of the pair's wiring
xload_tb2_r tb2_r vss sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.01 $ 9.41 fF of the pair's wiring
xload_tb3_r tb3_r vss sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.10 $ 10.19 fF of the pair's wiring
xload_tb4_r tb4_r vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ 9.30 fF of the pair's wiring
xload_tb5_r tb5_r vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ 9.75 fF of the pair's wiring
xload_tn0_r tn0_r vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 $ 5.47 fF of the pair's wiring
xload_tn1_r tn1_r vss sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77 $ 7.44 fF of the pair's wiring
xload_tn2_r tn2_r vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 8.34 fF of the pair's wiring
xload_tn3_r tn3_r vss sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ 13.22 fF of the pair's wiring
xload_tn4_r tn4_r vss sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33 $ 12.36 fF of the pair's wiring
xload_tn5_r tn5_r vss sky130_fd_pr__cap_mim_m3_1 w=3.37 l=3.37 $ 24.86 fF of the pair's wiring
xload_tp0_r tp0_r vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ 5.15 fF of the pair's wiring
xload_tp1_r tp1_r vss sky130_fd_pr__cap_mim_m3_1 w=1.70 l=1.70 $ 6.91 fF of the pair's wiring
xload_tp2_r tp2_r vss sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13 $ 10.47 fF of the pair's wiring
xload_tp3_r tp3_r vss sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.80 $ 17.49 fF of the pair's wiring
xload_tp4_r tp4_r vss sky130_fd_pr__cap_mim_m3_1 w=3.12 l=3.12 $ 21.50 fF of the pair's wiring
xload_tp5_r tp5_r vss sky130_fd_pr__cap_mim_m3_1 w=4.48 l=4.48 $ 43.15 fF of the pair's wiring
xload_vbn_r vbn_r vss sky130_fd_pr__cap_mim_m3_1 w=8.02 l=8.02 $ 133.89 fF of the pair's wiring
xload_vbp_r vbp_r vss sky130_fd_pr__cap_mim_m3_1 w=8.59 l=8.59 $ 153.26 fF of the pair's wiring
* end of extracted loads

.ends replica_osc
