* Replica oscillator
.subckt replica_osc ic trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 clk_rep vdd vss

* buffer the trim bits
xtb0_r_n tb0_r trim_r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb0_r_p tb0_r trim_r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt0_r_n t0_r tb0_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt0_r_p t0_r tb0_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb1_r_n tb1_r trim_r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb1_r_p tb1_r trim_r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt1_r_n t1_r tb1_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt1_r_p t1_r tb1_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb2_r_n tb2_r trim_r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb2_r_p tb2_r trim_r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt2_r_n t2_r tb2_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt2_r_p t2_r tb2_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb3_r_n tb3_r trim_r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb3_r_p tb3_r trim_r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt3_r_n t3_r tb3_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt3_r_p t3_r tb3_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb4_r_n tb4_r trim_r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb4_r_p tb4_r trim_r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt4_r_n t4_r tb4_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt4_r_p t4_r tb4_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb5_r_n tb5_r trim_r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb5_r_p tb5_r trim_r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt5_r_n t5_r tb5_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt5_r_p t5_r tb5_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch

* Every device of the ring, its bias and the pair's gate logic is four units
* in parallel, so one oscillator's random mismatch is half that of a single
* ring at the same frequency. The clock tap, its buffer and the wire loads
* stay single, which leaves the ring about 7 % faster at equal current.

* bias
* The bias diodes, their main and trim sources and the decoupling have eight
* times the single ring's units, because the diodes set most of the remaining
* mismatch. Mirror units stay at the single ring's density, so a trim step
* kicks the bias lines no harder than before. The input diode's 62 units take
* back most of the 7 %, so 625 MHz stays near the same coarse code.
* input diode and pmos reference
xind_r ic ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=62 mult=62 $ input diode, 62 units, so one unit carries ic/62
xpsrc_r pref_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128 $ 128 units into the pmos reference
xpref_r pref_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128 $ pmos reference diode, 128 units, long for a low drain sensitivity
cw_pref_r pref_r vss 12f $ 60 um

* nmos bias diode and its main source
xnbd_r vbn_r vbn_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=32 mult=32 $ nmos bias diode, 32 starving units at the density of the ring
xnmain_r nmain_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1184 mult=1184 $ 1184 units, so trim code t gives 8 (148 + t)
xnmains_r vbn_r vss nmain_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=144 mult=144 $ always on, same drop as a trim switch

* pmos bias diode and its main sink
* The pmos diode takes its current from a low-overdrive nmos sink on ic, not from a
* copy of vbn, so the stack keeps its headroom at code 127 and trim 63 at 1.71 V.
xpbd_r vbp_r vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=32 mult=32 $ pmos bias diode, 32 starving units at the density of the ring
xpmain_r pmain_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1184 mult=1184 $ 1184 units, so trim code t gives 8 (148 + t)
xpmains_r vbp_r vdd pmain_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=144 mult=144 $ always on, same drop as a trim switch

* trim branches
* Each branch runs at all codes and is steered to its diode or to a dump, so a
* code step moves no charge on pref, ic or the bias lines.
xtn0_r tn0_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ into the nmos diode, 8 units
xtn0on_r vbn_r tb0_r tn0_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the nmos diode
xtn0off_r vss t0_r tn0_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the dump
xtp0_r tp0_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ from the pmos diode, 8 units
xtp0on_r vbp_r t0_r tp0_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the pmos diode
xtp0off_r vdd tb0_r tp0_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the dump
xtn1_r tn1_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ into the nmos diode, 16 units
xtn1on_r vbn_r tb1_r tn1_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the nmos diode
xtn1off_r vss t1_r tn1_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the dump
xtp1_r tp1_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ from the pmos diode, 16 units
xtp1on_r vbp_r t1_r tp1_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the pmos diode
xtp1off_r vdd tb1_r tp1_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the dump
xtn2_r tn2_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ into the nmos diode, 32 units
xtn2on_r vbn_r tb2_r tn2_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the nmos diode
xtn2off_r vss t2_r tn2_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the dump
xtp2_r tp2_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ from the pmos diode, 32 units
xtp2on_r vbp_r t2_r tp2_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the pmos diode
xtp2off_r vdd tb2_r tp2_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the dump
xtn3_r tn3_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ into the nmos diode, 64 units
xtn3on_r vbn_r tb3_r tn3_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the nmos diode
xtn3off_r vss t3_r tn3_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the dump
xtp3_r tp3_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ from the pmos diode, 64 units
xtp3on_r vbp_r t3_r tp3_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the pmos diode
xtp3off_r vdd tb3_r tp3_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ steers to the dump
xtn4_r tn4_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128 $ into the nmos diode, 128 units
xtn4on_r vbn_r tb4_r tn4_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ steers to the nmos diode
xtn4off_r vss t4_r tn4_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ steers to the dump
xtp4_r tp4_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128 $ from the pmos diode, 128 units
xtp4on_r vbp_r t4_r tp4_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ steers to the pmos diode
xtp4off_r vdd tb4_r tp4_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ steers to the dump
xtn5_r tn5_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=256 mult=256 $ into the nmos diode, 256 units
xtn5on_r vbn_r tb5_r tn5_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ steers to the nmos diode
xtn5off_r vss t5_r tn5_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ steers to the dump
xtp5_r tp5_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=256 mult=256 $ from the pmos diode, 256 units
xtp5on_r vbp_r t5_r tp5_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ steers to the pmos diode
xtp5off_r vdd tb5_r tp5_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ steers to the dump

* decoupling
xdcn_r vss vbn_r vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ about 13.6 pF on vbn, eight times the single ring's
xdcp_r vdd vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ about 13.6 pF on vbp, eight times the single ring's
xdcr_r vdd pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8 $ quiet pmos reference, 8 units
cw_vbn_r vbn_r vss 12f $ 60 um
cw_vbp_r vbp_r vss 12f $ 60 um

* ring, gate tied open
* Starving units are wide and short so that they stay saturated near 625 MHz at
* every corner, which keeps d ln f / d ln I and so the trim step nearly constant.
* first gate stage
xg1_r_ap g1_r_pa end_r vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 m=4 mult=4 $ ring input
xg1_r_onp0 g1_r vss g1_r_pa vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 m=4 mult=4 $ gate switch
xg1_r_onn0 g1_r vdd g1_r_na vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ low threshold for a fast restart
xg1_r_an g1_r_na end_r vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ ring input, low threshold
xg1_r_rp g1_r_pr0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ restart input
xg1_r_offp0 g1_r vdd g1_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ restart switch
xg1_r_offn0 g1_r vss g1_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ restart switch, low threshold
xg1_r_rn g1_r_nr0 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ restart input, low threshold

* first segment
xs1a_r_ps s1a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=8 mult=8 $ starving source, 8 starving units
xs1a_r_p s1a_r g1_r s1a_r_tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ ring stage
xs1a_r_n s1a_r g1_r s1a_r_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ ring stage
xs1a_r_ns s1a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=8 mult=8 $ starving sink, 8 starving units
xs1b_r_ps s1b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=20 mult=20 $ starving source, 20 starving units
xs1b_r_p s1_r s1a_r s1b_r_tp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=4 mult=4 $ ring stage, drives the gate stage and the tap
xs1b_r_n s1_r s1a_r s1b_r_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ ring stage, drives the gate stage and the tap
xs1b_r_ns s1b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=20 mult=20 $ starving sink, 20 starving units

* second gate stage
xg2_r_ap g2_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 m=4 mult=4 $ ring input
xg2_r_onp0 g2_r vss g2_r_pa vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 m=4 mult=4 $ gate switch
xg2_r_onn0 g2_r vdd g2_r_na vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ low threshold for a fast restart
xg2_r_an g2_r_na s1_r vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ ring input, low threshold
xg2_r_rp g2_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ restart input
xg2_r_offp0 g2_r vdd g2_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ restart switch
xg2_r_offn0 g2_r vss g2_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ restart switch, low threshold
xg2_r_rn g2_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ restart input, low threshold
xg2ld_r_n vss g2_r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ same load as the tracking input on g1
xg2ld_r_p vdd g2_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ same load as the tracking input on g1

* second segment
xs2a_r_ps s2a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=8 mult=8 $ starving source, 8 starving units
xs2a_r_p s2a_r g2_r s2a_r_tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ ring stage
xs2a_r_n s2a_r g2_r s2a_r_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ ring stage
xs2a_r_ns s2a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=8 mult=8 $ starving sink, 8 starving units
xs2b_r_ps s2b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=20 mult=20 $ starving source, 20 starving units
xs2b_r_p s2_r s2a_r s2b_r_tp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=4 mult=4 $ ring stage, drives the ring end
xs2b_r_n s2_r s2a_r s2b_r_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ ring stage, drives the ring end
xs2b_r_ns s2b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=20 mult=20 $ starving sink, 20 starving units

* ring end
xend_r_n end_r s2_r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ unstarved, odd inversion count
xend_r_p end_r s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=4 mult=4 $ unstarved, odd inversion count
xs2ld_r_n vss s2_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the four tap inputs on s1
xs2ld_r_p vdd s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ same load as the four tap inputs on s1
xg1ld_r_n vss g1_r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ same load as the tracking input in the pair
xg1ld_r_p vdd g1_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ same load as the tracking input in the pair

* clock tap and buffer
xtap_r_ap tap_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ ring input
xtap_r_onp0 tap_r vss tap_r_pa vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ gate switch
xtap_r_onn0 tap_r vdd tap_r_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate switch, tied on
xtap_r_an tap_r_na s1_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input copy
xtap_r_rp tap_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ restart input
xtap_r_offp0 tap_r vdd tap_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ restart switch
xtap_r_offn0 tap_r vss tap_r_nr0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart switch, tied off
xtap_r_rn tap_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input copy
xcb_r_n clk_rep tap_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 100 um, clock_mux and count_divider
xcb_r_p clk_rep tap_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives 100 um, clock_mux and count_divider

.ends replica_osc
