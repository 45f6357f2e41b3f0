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
xpref_r pref_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=8.96 as=18.24 pd=64.28 ps=128.57 m=2 mult=2 $ pmos reference diode, 160 units, long for a low drain sensitivity

* nmos bias diode and its main source
xnbd_r vbn_r vbn_r vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.576 as=9.576 pd=67.77 ps=67.77 m=1 mult=1 $ nmos bias diode, 20 starving units, 1.6 times the ring's density
xnmain_r nmain_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=13.52 as=13.52 pd=96.338 ps=96.338 m=15 mult=15 $ 1200 units, so trim code t gives 10 (120 + t)
xnmains_r vbn_r vss nmain_r vdd sky130_fd_pr__pfet_01v8 w=61.32 l=0.15 ad=17.4762 as=17.4762 pd=123.21 ps=123.21 m=1 mult=1 $ always on, same drop as a trim switch

* pmos bias diode and its main sink
* The pmos diode takes its current from a low-overdrive nmos sink on ic, not from a
* copy of vbn, so the stack keeps its headroom at code 127 and trim 63 at 1.71 V.
xpbd_r vbp_r vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 ad=6.328 as=6.328 pd=45.1767 ps=45.1767 m=3 mult=3 $ pmos bias diode, 20 starving units, 1.6 times the ring's density
xpmain_r pmain_r ic vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=13.52 as=13.52 pd=96.338 ps=96.338 m=15 mult=15 $ 1200 units, so trim code t gives 10 (120 + t)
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

* ring, gate tied open
* Starving units are wide and short so that they stay saturated near 625 MHz at
* every corner, which keeps d ln f / d ln I and so the trim step nearly constant.
* first gate stage
xg1_r_ap g1_r_pa end_r vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=2.646 as=7.182 pd=25.41 ps=50.97 m=1 mult=1 $ ring input
xg1_r_onp0 g1_r vss g1_r_pa vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.182 as=2.646 pd=50.97 ps=25.41 m=1 mult=1 $ gate switch
xg1_r_onn0 g1_r vdd g1_r_na vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=0.7056 pd=14.01 ps=6.93 m=1 mult=1 $ low threshold for a fast restart
xg1_r_an g1_r_na end_r vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=0.7056 as=1.9152 pd=6.93 ps=14.01 m=1 mult=1 $ ring input, low threshold
xg1_r_rp g1_r_pr0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=1.0584 as=2.8728 pd=10.29 ps=20.73 m=1 mult=1 $ restart input
xg1_r_offp0 g1_r vdd g1_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.8728 as=1.0584 pd=20.73 ps=10.29 m=1 mult=1 $ restart switch
xg1_r_offn0 g1_r vss g1_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9576 as=0.3528 pd=7.29 ps=3.57 m=1 mult=1 $ restart switch, low threshold
xg1_r_rn g1_r_nr0 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.3528 as=0.9576 pd=3.57 ps=7.29 m=1 mult=1 $ restart input, low threshold

* first segment
xs1a_r_ps s1a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 ad=2.8224 as=5.7456 pd=20.44 ps=40.89 m=2 mult=2 $ starving source, 8 starving units
xs1a_r_p s1a_r g1_r s1a_r_tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage
xs1a_r_n s1a_r g1_r s1a_r_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93 m=2 mult=2 $ ring stage
xs1a_r_ns s1a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8304 as=3.8304 pd=27.45 ps=27.45 m=1 mult=1 $ starving sink, 8 starving units
xs1b_r_ps s1b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 ad=6.328 as=6.328 pd=45.1767 ps=45.1767 m=3 mult=3 $ starving source, 20 starving units
xs1b_r_p s1_r s1a_r s1b_r_tp vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.176 as=2.394 pd=8.68 ps=17.37 m=2 mult=2 $ ring stage, drives the gate stage and the tap
xs1b_r_n s1_r s1a_r s1b_r_tn vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage, drives the gate stage and the tap
xs1b_r_ns s1b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.576 as=9.576 pd=67.77 ps=67.77 m=1 mult=1 $ starving sink, 20 starving units

* second gate stage
xg2_r_ap g2_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=2.646 as=7.182 pd=25.41 ps=50.97 m=1 mult=1 $ ring input
xg2_r_onp0 g2_r vss g2_r_pa vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.182 as=2.646 pd=50.97 ps=25.41 m=1 mult=1 $ gate switch
xg2_r_onn0 g2_r vdd g2_r_na vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=0.7056 pd=14.01 ps=6.93 m=1 mult=1 $ low threshold for a fast restart
xg2_r_an g2_r_na s1_r vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=0.7056 as=1.9152 pd=6.93 ps=14.01 m=1 mult=1 $ ring input, low threshold
xg2_r_rp g2_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=1.0584 as=2.8728 pd=10.29 ps=20.73 m=1 mult=1 $ restart input
xg2_r_offp0 g2_r vdd g2_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.8728 as=1.0584 pd=20.73 ps=10.29 m=1 mult=1 $ restart switch
xg2_r_offn0 g2_r vss g2_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9576 as=0.3528 pd=7.29 ps=3.57 m=1 mult=1 $ restart switch, low threshold
xg2_r_rn g2_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.3528 as=0.9576 pd=3.57 ps=7.29 m=1 mult=1 $ restart input, low threshold
xg2ld_r_n vss g2_r vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.8728 as=0 pd=20.73 ps=0 m=1 mult=1 $ same load as the tracking input on g1
xg2ld_r_p vdd g2_r vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.8728 as=0 pd=20.73 ps=0 m=1 mult=1 $ same load as the tracking input on g1

* second segment
xs2a_r_ps s2a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 ad=2.8224 as=5.7456 pd=20.44 ps=40.89 m=2 mult=2 $ starving source, 8 starving units
xs2a_r_p s2a_r g2_r s2a_r_tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage
xs2a_r_n s2a_r g2_r s2a_r_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93 m=2 mult=2 $ ring stage
xs2a_r_ns s2a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8304 as=3.8304 pd=27.45 ps=27.45 m=1 mult=1 $ starving sink, 8 starving units
xs2b_r_ps s2b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 ad=6.328 as=6.328 pd=45.1767 ps=45.1767 m=3 mult=3 $ starving source, 20 starving units
xs2b_r_p s2_r s2a_r s2b_r_tp vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.176 as=2.394 pd=8.68 ps=17.37 m=2 mult=2 $ ring stage, drives the ring end
xs2b_r_n s2_r s2a_r s2b_r_tn vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage, drives the ring end
xs2b_r_ns s2b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.576 as=9.576 pd=67.77 ps=67.77 m=1 mult=1 $ starving sink, 20 starving units

* ring end
xend_r_n end_r s2_r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ unstarved, odd inversion count
xend_r_p end_r s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=1.4112 as=2.8728 pd=10.36 ps=20.73 m=2 mult=2 $ unstarved, odd inversion count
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
* Written by layout/replica_loads.py from the extraction of signoff run signoff/gated_osc_pair.toml --only drc,lvs,pex.
cx0 clk_rep end_r 0.004f
cx1 clk_rep s1_r 0.172f
cx2 clk_rep s1a_r 0.193f
cx3 clk_rep s1b_r_tn 0.038f
cx4 clk_rep s1b_r_tp 0.111f
cx5 clk_rep s2_r 0.295f
cx6 clk_rep tap_r 0.980f
cx7 clk_rep tap_r_pr0 0.002f
cx8 clk_rep vbn_r 0.067f
cx9 clk_rep vbp_r 0.297f
cx10 clk_rep vdd 1.848f
cx11 clk_rep vss 4.511f
cx12 end_r g1_r 1.050f
cx13 end_r s1_r 0.013f
cx14 end_r s1a_r 0.888f
cx15 end_r s1a_r_tn 0.136f
cx16 end_r s1a_r_tp 0.328f
cx17 end_r s1b_r_tn 0.003f
cx18 end_r s2_r 1.237f
cx19 end_r vbn_r 0.420f
cx20 end_r vbp_r 0.510f
cx21 end_r vdd 4.707f
cx22 end_r vss 4.771f
cx23 g1_r g1_r_na 0.040f
cx24 g1_r g1_r_nr0 0.021f
cx25 g1_r g1_r_pa 0.242f
cx26 g1_r g1_r_pr0 0.096f
cx27 g1_r s1a_r 0.733f
cx28 g1_r s1a_r_tn 0.450f
cx29 g1_r s1a_r_tp 0.496f
cx30 g1_r s2_r 0.044f
cx31 g1_r vbn_r 0.267f
cx32 g1_r vbp_r 0.307f
cx33 g1_r vdd 7.570f
cx34 g1_r vss 14.929f
cx35 g1_r_na s1a_r_tn 0.005f
cx36 g1_r_na vdd 0.005f
cx37 g1_r_na vss 0.043f
cx38 g1_r_nr0 vdd 0.004f
cx39 g1_r_nr0 vss 0.026f
cx40 g1_r_pa vdd 0.247f
cx41 g1_r_pr0 vdd 0.101f
cx42 g2_r g2_r_na 0.040f
cx43 g2_r g2_r_nr0 0.021f
cx44 g2_r g2_r_pa 0.242f
cx45 g2_r g2_r_pr0 0.095f
cx46 g2_r s1_r 1.003f
cx47 g2_r s2a_r 1.134f
cx48 g2_r s2a_r_tn 0.465f
cx49 g2_r s2a_r_tp 0.505f
cx50 g2_r tap_r 0.003f
cx51 g2_r vbn_r 1.384f
cx52 g2_r vbp_r 0.656f
cx53 g2_r vdd 8.288f
cx54 g2_r vss 11.220f
cx55 g2_r_na s2a_r_tn 0.005f
cx56 g2_r_na vbn_r 0.004f
cx57 g2_r_na vdd 0.005f
cx58 g2_r_na vss 0.058f
cx59 g2_r_nr0 vdd 0.004f
cx60 g2_r_nr0 vss 0.038f
cx61 g2_r_pa vdd 0.247f
cx62 g2_r_pa vss 0.030f
cx63 g2_r_pr0 vdd 0.101f
cx64 g2_r_pr0 vss 0.009f
cx65 nmain_r pref_r 90.106f
cx66 nmain_r tn0_r 0.003f
cx67 nmain_r vbn_r 11.098f
cx68 nmain_r vdd 96.766f
cx69 nmain_r vss 0.886f
cx70 pmain_r pref_r 0.005f
cx71 pmain_r tp0_r 0.003f
cx72 pmain_r vbp_r 11.098f
cx73 pmain_r vdd 1.501f
cx74 pmain_r vss 164.873f
cx75 pref_r s1b_r_tn 0.005f
cx76 pref_r t0_r 0.751f
cx77 pref_r t1_r 0.428f
cx78 pref_r t2_r 0.143f
cx79 pref_r t3_r 0.172f
cx80 pref_r t4_r 0.179f
cx81 pref_r t5_r 0.179f
cx82 pref_r tb0_r 0.298f
cx83 pref_r tb1_r 0.198f
cx84 pref_r tb2_r 0.173f
cx85 pref_r tb3_r 0.188f
cx86 pref_r tb4_r 0.170f
cx87 pref_r tb5_r 0.168f
cx88 pref_r tn0_r 1.007f
cx89 pref_r tn1_r 1.718f
cx90 pref_r tn2_r 3.152f
cx91 pref_r tn3_r 6.014f
cx92 pref_r tn4_r 12.073f
cx93 pref_r tn5_r 24.018f
cx94 pref_r tp0_r 0.002f
cx95 pref_r vbn_r 10.950f
cx96 pref_r vbp_r 7.198f
cx97 pref_r vdd 167.430f
cx98 pref_r vss 38.421f
cx99 s1_r s1a_r 0.612f
cx100 s1_r s1b_r_tn 1.193f
cx101 s1_r s1b_r_tp 2.144f
cx102 s1_r s2_r 2.802f
cx103 s1_r s2a_r 1.801f
cx104 s1_r s2a_r_tn 0.003f
cx105 s1_r s2a_r_tp 0.070f
cx106 s1_r s2b_r_tn 0.026f
cx107 s1_r s2b_r_tp 0.373f
cx108 s1_r tap_r 1.129f
cx109 s1_r vbn_r 0.721f
cx110 s1_r vbp_r 0.192f
cx111 s1_r vdd 1.343f
cx112 s1_r vss 6.218f
cx113 s1a_r s1a_r_tn 0.975f
cx114 s1a_r s1a_r_tp 1.194f
cx115 s1a_r s1b_r_tn 0.390f
cx116 s1a_r s1b_r_tp 0.800f
cx117 s1a_r s2_r 0.666f
cx118 s1a_r tap_r 0.024f
cx119 s1a_r vbn_r 1.438f
cx120 s1a_r vbp_r 0.187f
cx121 s1a_r vdd 0.459f
cx122 s1a_r vss 3.848f
cx123 s1a_r_tn s1b_r_tn 0.003f
cx124 s1a_r_tn vbn_r 0.541f
cx125 s1a_r_tn vdd 0.124f
cx126 s1a_r_tn vss 4.349f
cx127 s1a_r_tp s1b_r_tp 0.003f
cx128 s1a_r_tp vbp_r 0.635f
cx129 s1a_r_tp vdd 8.137f
cx130 s1a_r_tp vss 0.445f
cx131 s1b_r_tn s2_r 0.309f
cx132 s1b_r_tn vbn_r 0.791f
cx133 s1b_r_tn vdd 0.129f
cx134 s1b_r_tn vss 9.531f
cx135 s1b_r_tp s2_r 0.097f
cx136 s1b_r_tp vbp_r 1.409f
cx137 s1b_r_tp vdd 21.485f
cx138 s1b_r_tp vss 0.420f
cx139 s2_r s2a_r 0.476f
cx140 s2_r s2b_r_tn 1.405f
cx141 s2_r s2b_r_tp 1.888f
cx142 s2_r tap_r 0.292f
cx143 s2_r vbn_r 0.225f
cx144 s2_r vbp_r 1.930f
cx145 s2_r vdd 1.466f
cx146 s2_r vss 4.858f
cx147 s2a_r s2a_r_tn 1.180f
cx148 s2a_r s2a_r_tp 1.242f
cx149 s2a_r s2b_r_tn 0.389f
cx150 s2a_r s2b_r_tp 0.802f
cx151 s2a_r vbn_r 0.274f
cx152 s2a_r vbp_r 1.400f
cx153 s2a_r vdd 0.457f
cx154 s2a_r vss 3.260f
cx155 s2a_r_tn vbn_r 0.666f
cx156 s2a_r_tn vdd 0.124f
cx157 s2a_r_tn vss 4.338f
cx158 s2a_r_tp vbp_r 0.695f
cx159 s2a_r_tp vdd 8.136f
cx160 s2a_r_tp vss 0.522f
cx161 s2b_r_tn tap_r 0.043f
cx162 s2b_r_tn vbn_r 0.791f
cx163 s2b_r_tn vdd 0.155f
cx164 s2b_r_tn vss 9.701f
cx165 s2b_r_tp tap_r 0.001f
cx166 s2b_r_tp vbp_r 1.409f
cx167 s2b_r_tp vdd 21.480f
cx168 s2b_r_tp vss 0.631f
cx169 t0_r t1_r 0.024f
cx170 t0_r tb0_r 1.722f
cx171 t0_r tb1_r 0.010f
cx172 t0_r tn0_r 0.374f
cx173 t0_r tp0_r 0.658f
cx174 t0_r vbn_r 0.564f
cx175 t0_r vbp_r 0.221f
cx176 t0_r vdd 0.704f
cx177 t0_r vss 2.572f
cx178 t1_r t2_r 0.020f
cx179 t1_r tb0_r 0.015f
cx180 t1_r tb1_r 1.691f
cx181 t1_r tb2_r 0.004f
cx182 t1_r tn1_r 0.374f
cx183 t1_r tp1_r 0.658f
cx184 t1_r vbn_r 0.589f
cx185 t1_r vbp_r 0.725f
cx186 t1_r vdd 0.704f
cx187 t1_r vss 2.219f
cx188 t2_r t3_r 0.037f
cx189 t2_r tb1_r 0.024f
cx190 t2_r tb2_r 1.757f
cx191 t2_r tn2_r 0.374f
cx192 t2_r tp2_r 0.658f
cx193 t2_r vbn_r 1.346f
cx194 t2_r vbp_r 0.419f
cx195 t2_r vdd 0.704f
cx196 t2_r vss 2.290f
cx197 t3_r t4_r 0.037f
cx198 t3_r tb2_r 0.022f
cx199 t3_r tb3_r 1.872f
cx200 t3_r tn3_r 0.374f
cx201 t3_r tp2_r 0.001f
cx202 t3_r tp3_r 0.658f
cx203 t3_r vbn_r 1.181f
cx204 t3_r vbp_r 0.417f
cx205 t3_r vdd 0.664f
cx206 t3_r vss 2.377f
cx207 t4_r t5_r 0.018f
cx208 t4_r tb3_r 0.022f
cx209 t4_r tb4_r 1.698f
cx210 t4_r tn4_r 0.412f
cx211 t4_r tp4_r 0.428f
cx212 t4_r vbn_r 0.874f
cx213 t4_r vbp_r 0.396f
cx214 t4_r vdd 0.813f
cx215 t4_r vss 2.793f
cx216 t5_r tb4_r 0.015f
cx217 t5_r tb5_r 1.698f
cx218 t5_r tn5_r 0.552f
cx219 t5_r tp5_r 0.568f
cx220 t5_r vbn_r 0.882f
cx221 t5_r vbp_r 0.496f
cx222 t5_r vdd 0.793f
cx223 t5_r vss 2.984f
cx224 tap_r tap_r_na 0.006f
cx225 tap_r tap_r_nr0 0.006f
cx226 tap_r tap_r_pa 0.014f
cx227 tap_r tap_r_pr0 0.014f
cx228 tap_r vbn_r 0.565f
cx229 tap_r vbp_r 0.149f
cx230 tap_r vdd 1.772f
cx231 tap_r vss 5.788f
cx232 tap_r_na vdd 0.001f
cx233 tap_r_na vss 0.007f
cx234 tap_r_nr0 vdd 0.001f
cx235 tap_r_nr0 vss 0.008f
cx236 tap_r_pa vdd 0.020f
cx237 tap_r_pa vss 0.004f
cx238 tap_r_pr0 vdd 0.022f
cx239 tap_r_pr0 vss 0.002f
cx240 tb0_r tb1_r 0.005f
cx241 tb0_r tn0_r 0.660f
cx242 tb0_r tp0_r 0.376f
cx243 tb0_r vbn_r 0.662f
cx244 tb0_r vbp_r 0.533f
cx245 tb0_r vdd 1.100f
cx246 tb0_r vss 3.601f
cx247 tb1_r tn1_r 0.660f
cx248 tb1_r tp1_r 0.376f
cx249 tb1_r vbn_r 0.683f
cx250 tb1_r vbp_r 0.537f
cx251 tb1_r vdd 1.101f
cx252 tb1_r vss 3.509f
cx253 tb2_r tb3_r 0.013f
cx254 tb2_r tn2_r 0.659f
cx255 tb2_r tp2_r 0.375f
cx256 tb2_r vbn_r 0.500f
cx257 tb2_r vbp_r 0.963f
cx258 tb2_r vdd 1.100f
cx259 tb2_r vss 3.542f
cx260 tb3_r tb4_r 0.013f
cx261 tb3_r tn3_r 0.659f
cx262 tb3_r tp3_r 0.375f
cx263 tb3_r vbn_r 0.379f
cx264 tb3_r vbp_r 1.170f
cx265 tb3_r vdd 1.318f
cx266 tb3_r vss 4.031f
cx267 tb4_r tb5_r 0.003f
cx268 tb4_r tn4_r 0.442f
cx269 tb4_r tp4_r 0.413f
cx270 tb4_r vbn_r 0.388f
cx271 tb4_r vbp_r 0.804f
cx272 tb4_r vdd 1.311f
cx273 tb4_r vss 3.911f
cx274 tb5_r tn5_r 0.582f
cx275 tb5_r tp5_r 0.553f
cx276 tb5_r vbn_r 0.487f
cx277 tb5_r vbp_r 0.810f
cx278 tb5_r vdd 1.413f
cx279 tb5_r vss 3.951f
cx280 tn0_r tn1_r 0.003f
cx281 tn0_r vbn_r 0.862f
cx282 tn0_r vdd 1.465f
cx283 tn0_r vss 1.087f
cx284 tn1_r tn2_r 0.003f
cx285 tn1_r vbn_r 0.908f
cx286 tn1_r vdd 2.735f
cx287 tn1_r vss 1.047f
cx288 tn2_r tn3_r 0.003f
cx289 tn2_r vbn_r 0.862f
cx290 tn2_r vbp_r 0.194f
cx291 tn2_r vdd 5.315f
cx292 tn2_r vss 0.916f
cx293 tn3_r tn4_r 0.003f
cx294 tn3_r vbn_r 0.862f
cx295 tn3_r vbp_r 0.002f
cx296 tn3_r vdd 10.423f
cx297 tn3_r vss 0.890f
cx298 tn4_r tn5_r 0.003f
cx299 tn4_r vbn_r 0.955f
cx300 tn4_r vbp_r 0.001f
cx301 tn4_r vdd 9.355f
cx302 tn4_r vss 1.186f
cx303 tn5_r vbn_r 3.293f
cx304 tn5_r vbp_r 0.002f
cx305 tn5_r vdd 20.327f
cx306 tn5_r vss 3.393f
cx307 tp0_r tp1_r 0.003f
cx308 tp0_r vbp_r 0.862f
cx309 tp0_r vdd 0.616f
cx310 tp0_r vss 2.624f
cx311 tp1_r tp2_r 0.003f
cx312 tp1_r vbp_r 0.862f
cx313 tp1_r vdd 0.615f
cx314 tp1_r vss 4.391f
cx315 tp2_r tp3_r 0.003f
cx316 tp2_r vbn_r 0.002f
cx317 tp2_r vbp_r 0.868f
cx318 tp2_r vdd 0.615f
cx319 tp2_r vss 7.948f
cx320 tp3_r tp4_r 0.003f
cx321 tp3_r vbn_r 0.002f
cx322 tp3_r vbp_r 0.862f
cx323 tp3_r vdd 0.615f
cx324 tp3_r vss 14.972f
cx325 tp4_r tp5_r 0.003f
cx326 tp4_r vbn_r 0.001f
cx327 tp4_r vbp_r 0.955f
cx328 tp4_r vdd 0.904f
cx329 tp4_r vss 18.790f
cx330 tp5_r vbn_r 0.002f
cx331 tp5_r vbp_r 3.293f
cx332 tp5_r vdd 3.302f
cx333 tp5_r vss 38.722f
cx334 vbn_r vbp_r 8.315f
cx335 vbn_r vdd 12.783f
cx336 vbn_r vss 71.638f
cx337 vbp_r vdd 66.450f
cx338 vbp_r vss 53.033f
* end of extracted loads

.ends replica_osc
