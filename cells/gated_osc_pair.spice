* Gated oscillator pair
.subckt gated_osc_pair d db half freeze hold_a hold_b ic_a ic_b trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 clk_a clk_b vdd vss

* invert the static controls
xhba_n holdb_a hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xhba_p holdb_a hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xhbb_n holdb_b hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xhbb_p holdb_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xhfb_n halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xhfb_p halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xfrb_n freezeb freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xfrb_p freezeb freeze vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input

* buffer the trim bits
xtb0_a_n tb0_a trim_a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb0_a_p tb0_a trim_a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt0_a_n t0_a tb0_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt0_a_p t0_a tb0_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb1_a_n tb1_a trim_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb1_a_p tb1_a trim_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt1_a_n t1_a tb1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt1_a_p t1_a tb1_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb2_a_n tb2_a trim_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb2_a_p tb2_a trim_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt2_a_n t2_a tb2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt2_a_p t2_a tb2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb3_a_n tb3_a trim_a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb3_a_p tb3_a trim_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt3_a_n t3_a tb3_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt3_a_p t3_a tb3_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb4_a_n tb4_a trim_a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb4_a_p tb4_a trim_a4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt4_a_n t4_a tb4_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt4_a_p t4_a tb4_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb5_a_n tb5_a trim_a5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb5_a_p tb5_a trim_a5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt5_a_n t5_a tb5_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt5_a_p t5_a tb5_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb0_b_n tb0_b trim_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb0_b_p tb0_b trim_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt0_b_n t0_b tb0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt0_b_p t0_b tb0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb1_b_n tb1_b trim_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb1_b_p tb1_b trim_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt1_b_n t1_b tb1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt1_b_p t1_b tb1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb2_b_n tb2_b trim_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb2_b_p tb2_b trim_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt2_b_n t2_b tb2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt2_b_p t2_b tb2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb3_b_n tb3_b trim_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb3_b_p tb3_b trim_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt3_b_n t3_b tb3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt3_b_p t3_b tb3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb4_b_n tb4_b trim_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb4_b_p tb4_b trim_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt4_b_n t4_b tb4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt4_b_p t4_b tb4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch
xtb5_b_n tb5_b trim_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives two switch gates
xtb5_b_p tb5_b trim_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives two switch gates
xt5_b_n t5_b tb5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the bit for the other switch
xt5_b_p t5_b tb5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the bit for the other switch

* oscillator A bias
* input diode and pmos reference
xind_a ic_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=56 mult=56 $ input diode, 56 units, so one unit carries ic/56
xpsrc_a pref_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ 32 units into the pmos reference
xpref_a pref_a pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ pmos reference diode, long for a low drain sensitivity
cw_pref_a pref_a vss 12f $ 60 um

* nmos bias diode and its main source
xnbd_a vbn_a vbn_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ nmos bias diode, 4 starving units at the density of the ring
xnmain_a nmain_a pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=148 mult=148 $ 148 units, so trim code t gives 148 + t
xnmains_a vbn_a vss nmain_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18 $ always on, same drop as a trim switch

* pmos bias diode and its main sink
* The pmos diode takes its current from a low-overdrive nmos sink on ic, not from a
* copy of vbn, so the stack keeps its headroom at code 127 and trim 63 at 1.71 V.
xpbd_a vbp_a vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=4 mult=4 $ pmos bias diode, 4 starving units at the density of the ring
xpmain_a pmain_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=148 mult=148 $ 148 units, so trim code t gives 148 + t
xpmains_a vbp_a vdd pmain_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18 $ always on, same drop as a trim switch

* trim branches
* Each branch runs at all codes and is steered to its diode or to a dump, so a
* code step moves no charge on pref, ic or the bias lines.
xtn0_a tn0_a pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into the nmos diode, 1 unit
xtn0on_a vbn_a tb0_a tn0_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn0off_a vss t0_a tn0_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp0_a tp0_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ from the pmos diode, 1 unit
xtp0on_a vbp_a t0_a tp0_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp0off_a vdd tb0_a tp0_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn1_a tn1_a pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ into the nmos diode, 2 units
xtn1on_a vbn_a tb1_a tn1_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn1off_a vss t1_a tn1_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp1_a tp1_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ from the pmos diode, 2 units
xtp1on_a vbp_a t1_a tp1_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp1off_a vdd tb1_a tp1_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn2_a tn2_a pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ into the nmos diode, 4 units
xtn2on_a vbn_a tb2_a tn2_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn2off_a vss t2_a tn2_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp2_a tp2_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ from the pmos diode, 4 units
xtp2on_a vbp_a t2_a tp2_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp2off_a vdd tb2_a tp2_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn3_a tn3_a pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ into the nmos diode, 8 units
xtn3on_a vbn_a tb3_a tn3_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn3off_a vss t3_a tn3_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp3_a tp3_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ from the pmos diode, 8 units
xtp3on_a vbp_a t3_a tp3_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp3off_a vdd tb3_a tp3_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn4_a tn4_a pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ into the nmos diode, 16 units
xtn4on_a vbn_a tb4_a tn4_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the nmos diode
xtn4off_a vss t4_a tn4_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the dump
xtp4_a tp4_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ from the pmos diode, 16 units
xtp4on_a vbp_a t4_a tp4_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the pmos diode
xtp4off_a vdd tb4_a tp4_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the dump
xtn5_a tn5_a pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ into the nmos diode, 32 units
xtn5on_a vbn_a tb5_a tn5_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the nmos diode
xtn5off_a vss t5_a tn5_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the dump
xtp5_a tp5_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ from the pmos diode, 32 units
xtp5on_a vbp_a t5_a tp5_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the pmos diode
xtp5off_a vdd tb5_a tp5_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the dump

* decoupling
xdcn_a vss vbn_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ about 1.7 pF on vbn
xdcp_a vdd vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ about 1.7 pF on vbp
xdcr_a vdd pref_a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quiet pmos reference
cw_vbn_a vbn_a vss 12f $ 60 um
cw_vbp_a vbp_a vss 12f $ 60 um

* oscillator B bias
* input diode and pmos reference
xind_b ic_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=56 mult=56 $ input diode, 56 units, so one unit carries ic/56
xpsrc_b pref_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ 32 units into the pmos reference
xpref_b pref_b pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ pmos reference diode, long for a low drain sensitivity
cw_pref_b pref_b vss 12f $ 60 um

* nmos bias diode and its main source
xnbd_b vbn_b vbn_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ nmos bias diode, 4 starving units at the density of the ring
xnmain_b nmain_b pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=148 mult=148 $ 148 units, so trim code t gives 148 + t
xnmains_b vbn_b vss nmain_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18 $ always on, same drop as a trim switch

* pmos bias diode and its main sink
* The pmos diode takes its current from a low-overdrive nmos sink on ic, not from a
* copy of vbn, so the stack keeps its headroom at code 127 and trim 63 at 1.71 V.
xpbd_b vbp_b vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=4 mult=4 $ pmos bias diode, 4 starving units at the density of the ring
xpmain_b pmain_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=148 mult=148 $ 148 units, so trim code t gives 148 + t
xpmains_b vbp_b vdd pmain_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18 $ always on, same drop as a trim switch

* trim branches
* Each branch runs at all codes and is steered to its diode or to a dump, so a
* code step moves no charge on pref, ic or the bias lines.
xtn0_b tn0_b pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into the nmos diode, 1 unit
xtn0on_b vbn_b tb0_b tn0_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn0off_b vss t0_b tn0_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp0_b tp0_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ from the pmos diode, 1 unit
xtp0on_b vbp_b t0_b tp0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp0off_b vdd tb0_b tp0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn1_b tn1_b pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ into the nmos diode, 2 units
xtn1on_b vbn_b tb1_b tn1_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn1off_b vss t1_b tn1_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp1_b tp1_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ from the pmos diode, 2 units
xtp1on_b vbp_b t1_b tp1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp1off_b vdd tb1_b tp1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn2_b tn2_b pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ into the nmos diode, 4 units
xtn2on_b vbn_b tb2_b tn2_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn2off_b vss t2_b tn2_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp2_b tp2_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ from the pmos diode, 4 units
xtp2on_b vbp_b t2_b tp2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp2off_b vdd tb2_b tp2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn3_b tn3_b pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ into the nmos diode, 8 units
xtn3on_b vbn_b tb3_b tn3_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn3off_b vss t3_b tn3_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp3_b tp3_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ from the pmos diode, 8 units
xtp3on_b vbp_b t3_b tp3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp3off_b vdd tb3_b tp3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn4_b tn4_b pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ into the nmos diode, 16 units
xtn4on_b vbn_b tb4_b tn4_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the nmos diode
xtn4off_b vss t4_b tn4_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the dump
xtp4_b tp4_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ from the pmos diode, 16 units
xtp4on_b vbp_b t4_b tp4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the pmos diode
xtp4off_b vdd tb4_b tp4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the dump
xtn5_b tn5_b pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ into the nmos diode, 32 units
xtn5on_b vbn_b tb5_b tn5_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the nmos diode
xtn5off_b vss t5_b tn5_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the dump
xtp5_b tp5_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ from the pmos diode, 32 units
xtp5on_b vbp_b t5_b tp5_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the pmos diode
xtp5off_b vdd tb5_b tp5_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the dump

* decoupling
xdcn_b vss vbn_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ about 1.7 pF on vbn
xdcp_b vdd vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ about 1.7 pF on vbp
xdcr_b vdd pref_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quiet pmos reference
cw_vbn_b vbn_b vss 12f $ 60 um
cw_vbp_b vbp_b vss 12f $ 60 um

* gate selects, run = hold or (d and not idle)
* One compound gate ahead of the multiplexers keeps the switch strength the
* same whether d or hold opens the gate, so a trimmed frequency holds in use.
xsna_p1 sna_pm db vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ oai21, stacked, fast rising select
xsna_p2 run_a idle_a sna_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ oai21, stacked
xsna_p3 run_a holdb_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ oai21, hold input
xsna_n1 run_a db sna_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21, stacked
xsna_n2 run_a idle_a sna_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21, stacked
xsna_n3 sna_nm holdb_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21, stacked
xsra_p1 sra_pm hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21, stacked
xsra_p2 stop_a d sra_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21, stacked
xsra_p3 stop_a active_a sra_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21, stacked
xsra_n1 stop_a d sra_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi21, stacked, fast falling select
xsra_n2 sra_nm active_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi21, stacked
xsra_n3 stop_a hold_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi21, hold input
xsnb_p1 snb_pm d vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ oai21, stacked, fast rising select
xsnb_p2 run_b idle_b snb_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ oai21, stacked
xsnb_p3 run_b holdb_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ oai21, hold input
xsnb_n1 run_b d snb_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21, stacked
xsnb_n2 run_b idle_b snb_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21, stacked
xsnb_n3 snb_nm holdb_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21, stacked
xsrb_p1 srb_pm hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21, stacked
xsrb_p2 stop_b db srb_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21, stacked
xsrb_p3 stop_b active_b srb_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21, stacked
xsrb_n1 stop_b db srb_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi21, stacked, fast falling select
xsrb_n2 srb_nm active_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi21, stacked
xsrb_n3 stop_b hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi21, hold input

* oscillator A
* restart level for the second gate stage
* Both segments have an even stage count, so the second gate stage
* restarts from the inverse of r.
xr2_a_n r2_a r_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart input copy, settles well inside T/4
xr2_a_p r2_a r_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input copy, settles well inside T/4

* first gate stage
xg1_a_ap g1_a_pa end_a vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ ring input
xg1_a_onp0 g1_a stop_a g1_a_pa vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gate switch
xg1_a_onn0 g1_a run_a g1_a_na vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low threshold for a fast restart
xg1_a_an g1_a_na end_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring input, low threshold
xg1_a_rp g1_a_pr0 r_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart input
xg1_a_offp0 g1_a run_a g1_a_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart switch
xg1_a_offn0 g1_a stop_a g1_a_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart switch, low threshold
xg1_a_rn g1_a_nr0 r_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input, low threshold

* first segment
xs1a_a_ps s1a_a_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xs1a_a_p s1a_a g1_a s1a_a_tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage
xs1a_a_n s1a_a g1_a s1a_a_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs1a_a_ns s1a_a_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xs1b_a_ps s1b_a_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=5 mult=5 $ starving source, 5 starving units
xs1b_a_p s1_a s1a_a s1b_a_tp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ring stage, drives the gate stage and the tap
xs1b_a_n s1_a s1a_a s1b_a_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage, drives the gate stage and the tap
xs1b_a_ns s1b_a_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=5 mult=5 $ starving sink, 5 starving units

* second gate stage
xg2_a_ap g2_a_pa s1_a vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ ring input
xg2_a_onp0 g2_a stop_a g2_a_pa vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gate switch
xg2_a_onn0 g2_a run_a g2_a_na vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low threshold for a fast restart
xg2_a_an g2_a_na s1_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring input, low threshold
xg2_a_rp g2_a_pr0 r2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart input
xg2_a_offp0 g2_a run_a g2_a_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart switch
xg2_a_offn0 g2_a stop_a g2_a_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart switch, low threshold
xg2_a_rn g2_a_nr0 r2_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input, low threshold
xg2ld_a_n vss g2_a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same load as the tracking input on g1
xg2ld_a_p vdd g2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same load as the tracking input on g1

* second segment
xs2a_a_ps s2a_a_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xs2a_a_p s2a_a g2_a s2a_a_tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage
xs2a_a_n s2a_a g2_a s2a_a_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs2a_a_ns s2a_a_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xs2b_a_ps s2b_a_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=5 mult=5 $ starving source, 5 starving units
xs2b_a_p s2_a s2a_a s2b_a_tp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ring stage, drives the ring end
xs2b_a_n s2_a s2a_a s2b_a_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage, drives the ring end
xs2b_a_ns s2b_a_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=5 mult=5 $ starving sink, 5 starving units

* ring end
xend_a_n end_a s2_a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ unstarved, odd inversion count
xend_a_p end_a s2_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ unstarved, odd inversion count
xs2ld_a_n vss s2_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the clock tap on s1
xs2ld_a_p vdd s2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ same load as the clock tap on s1
* clock tap and buffer
xtap_a_ap tap_a_pa s1_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ ring input
xtap_a_onp0 tap_a vss tap_a_pa vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ gate switch
xtap_a_onn0 tap_a vdd tap_a_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate switch, tied on
xtap_a_an tap_a_na s1_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input copy
xtap_a_rp tap_a_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ restart input
xtap_a_offp0 tap_a vdd tap_a_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ restart switch
xtap_a_offn0 tap_a vss tap_a_nr0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart switch, tied off
xtap_a_rn tap_a_nr0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input copy
xcb_a_n clk_a tap_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 100 um, clock_mux and count_divider
xcb_a_p clk_a tap_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives 100 um, clock_mux and count_divider

* oscillator B
* restart level for the second gate stage
xr2_b_n r2_b r_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart input copy, settles well inside T/4
xr2_b_p r2_b r_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input copy, settles well inside T/4

* first gate stage
xg1_b_ap g1_b_pa end_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ ring input
xg1_b_onp0 g1_b stop_b g1_b_pa vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gate switch
xg1_b_onn0 g1_b run_b g1_b_na vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low threshold for a fast restart
xg1_b_an g1_b_na end_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring input, low threshold
xg1_b_rp g1_b_pr0 r_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart input
xg1_b_offp0 g1_b run_b g1_b_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart switch
xg1_b_offn0 g1_b stop_b g1_b_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart switch, low threshold
xg1_b_rn g1_b_nr0 r_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input, low threshold

* first segment
xs1a_b_ps s1a_b_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xs1a_b_p s1a_b g1_b s1a_b_tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage
xs1a_b_n s1a_b g1_b s1a_b_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs1a_b_ns s1a_b_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xs1b_b_ps s1b_b_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=5 mult=5 $ starving source, 5 starving units
xs1b_b_p s1_b s1a_b s1b_b_tp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ring stage, drives the gate stage and the tap
xs1b_b_n s1_b s1a_b s1b_b_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage, drives the gate stage and the tap
xs1b_b_ns s1b_b_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=5 mult=5 $ starving sink, 5 starving units

* second gate stage
xg2_b_ap g2_b_pa s1_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ ring input
xg2_b_onp0 g2_b stop_b g2_b_pa vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gate switch
xg2_b_onn0 g2_b run_b g2_b_na vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low threshold for a fast restart
xg2_b_an g2_b_na s1_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring input, low threshold
xg2_b_rp g2_b_pr0 r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart input
xg2_b_offp0 g2_b run_b g2_b_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart switch
xg2_b_offn0 g2_b stop_b g2_b_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart switch, low threshold
xg2_b_rn g2_b_nr0 r2_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input, low threshold
xg2ld_b_n vss g2_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same load as the tracking input on g1
xg2ld_b_p vdd g2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same load as the tracking input on g1

* second segment
xs2a_b_ps s2a_b_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xs2a_b_p s2a_b g2_b s2a_b_tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage
xs2a_b_n s2a_b g2_b s2a_b_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs2a_b_ns s2a_b_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xs2b_b_ps s2b_b_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=5 mult=5 $ starving source, 5 starving units
xs2b_b_p s2_b s2a_b s2b_b_tp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ring stage, drives the ring end
xs2b_b_n s2_b s2a_b s2b_b_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage, drives the ring end
xs2b_b_ns s2b_b_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=5 mult=5 $ starving sink, 5 starving units

* ring end
xend_b_n end_b s2_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ unstarved, odd inversion count
xend_b_p end_b s2_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ unstarved, odd inversion count
xs2ld_b_n vss s2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the clock tap on s1
xs2ld_b_p vdd s2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ same load as the clock tap on s1
* clock tap and buffer
xtap_b_ap tap_b_pa s1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ ring input
xtap_b_onp0 tap_b vss tap_b_pa vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ gate switch
xtap_b_onn0 tap_b vdd tap_b_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate switch, tied on
xtap_b_an tap_b_na s1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input copy
xtap_b_rp tap_b_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ restart input
xtap_b_offp0 tap_b vdd tap_b_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ restart switch
xtap_b_offn0 tap_b vss tap_b_nr0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart switch, tied off
xtap_b_rn tap_b_nr0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input copy
xcb_b_n clk_b tap_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 100 um, clock_mux and count_divider
xcb_b_p clk_b tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives 100 um, clock_mux and count_divider

* tracking paths
* Each starved nand and the gate stage it drives make T/8. With track low
* the nand holds r high, which restarts the ring with a rising clock.
xtrb_ps trb_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=8 mult=8 $ starving source, 8 starving units
xtrb_pa r_b g1_a trb_tp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ tracked clock input
xtrb_pe r_b track trb_tp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ mode input, holds the output high
xtrb_na r_b g1_a trb_mid vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ tracked clock input, stacked
xtrb_ne trb_mid track trb_tn vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ mode input, stacked
xtrb_ns trb_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=8 mult=8 $ starving sink, 8 starving units
xtra_ps tra_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=8 mult=8 $ starving source, 8 starving units
xtra_pa r_a g1_b tra_tp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ tracked clock input
xtra_pe r_a track tra_tp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ mode input, holds the output high
xtra_na r_a g1_b tra_mid vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ tracked clock input, stacked
xtra_ne tra_mid track tra_tn vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ mode input, stacked
xtra_ns tra_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=8 mult=8 $ starving sink, 8 starving units
cw_r_a r_a vss 6f $ 30 um
cw_r_b r_b vss 6f $ 30 um

* data level at freeze release
xfl_tn held freeze d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, transparent during freeze
xfl_tp held freezeb d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, transparent during freeze
xfl_i_n heldb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch inverter
xfl_i_p heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
xfl_kp fl_kpm heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
xfl_kpe held freeze fl_kpm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off during freeze
xfl_kne held freezeb fl_knm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off during freeze
xfl_kn fl_knm heldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* same = d equals the held level
xsx_p1 sx_m1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi22 pull-up
xsx_p2 sx_m1 heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi22 pull-up
xsx_p3 same db sx_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi22 pull-up
xsx_p4 same held sx_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi22 pull-up
xsx_n1 same d sx_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi22 pull-down
xsx_n2 sx_m2 heldb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi22 pull-down
xsx_n3 same db sx_m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi22 pull-down
xsx_n4 sx_m3 held vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi22 pull-down

* freeze latch, frozenb = not (freeze or (frozen and same))
xfz_p1 fz_m freeze vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ aoi21 pull-up
xfz_p2 frozenb frozen fz_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ aoi21 pull-up
xfz_p3 frozenb same fz_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ aoi21 pull-up
xfz_n1 frozenb freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ aoi21 pull-down
xfz_n2 frozenb frozen fz_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ aoi21 pull-down
xfz_n3 fz_n same vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ aoi21 pull-down
xfz_i_n frozen frozenb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch loop
xfz_i_p frozen frozenb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch loop

* idle_a = frozen and held, idle_b = frozen and not held
* While frozen, the ring that the idle level would run is kept closed. Only the
* held level enters, so the first data edge opens the other ring at full speed.
xida_p1 active_a frozen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand2, static at data edges
xida_p2 active_a held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand2, static at data edges
xida_n1 active_a frozen ida_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand2, stacked
xida_n2 ida_m held vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand2, stacked
xida_i_n idle_a active_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two select gates
xida_i_p idle_a active_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two select gates
xidb_p1 active_b frozen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand2, static at data edges
xidb_p2 active_b heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand2, static at data edges
xidb_n1 active_b frozen idb_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand2, stacked
xidb_n2 idb_m heldb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand2, stacked
xidb_i_n idle_b active_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two select gates
xidb_i_p idle_b active_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two select gates

* track = half and not freeze and not (frozen and same)
* The same input lets the first data edge start tracking before the latch
* has flipped, so the second edge of a burst meets a settled ring.
xtk_p1 tk_m1 halfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ aoi211 pull-up, three high, drives both nands
xtk_p2 tk_m2 freeze tk_m1 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ aoi211 pull-up, three high
xtk_p3 track frozen tk_m2 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ aoi211 pull-up, three high
xtk_p4 track same tk_m2 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ aoi211 pull-up, three high
xtk_n1 track halfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ aoi211 pull-down
xtk_n2 track freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ aoi211 pull-down
xtk_n3 track frozen tk_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi211 pull-down, stacked
xtk_n4 tk_n same vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi211 pull-down, stacked
cw_track track vss 12f $ 60 um

.ends gated_osc_pair
