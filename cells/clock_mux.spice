* Clock multiplexer
.subckt clock_mux clk_a clk_b d db half ic_mux ck_rec vdd vss

* bias, trim tied to code 21
* input diode and pmos reference
xind_m ic_mux ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=56 mult=56 $ input diode, 56 units, so one unit carries ic/56
xpsrc_m pref_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ 32 units into the pmos reference
xpref_m pref_m pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ pmos reference diode, long for a low drain sensitivity
cw_pref_m pref_m vss 12f $ 60 um

* nmos bias diode and its main source
xnbd_m vbn_m vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4 $ nmos bias diode, 4 starving units at the density of the ring
xnmain_m nmain_m pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=259 mult=259 $ 259 units, the pair's bias ratio, so trim code t gives 259 + t
xnmains_m vbn_m vss nmain_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ always on, same drop as a trim switch

* pmos bias diode and its main sink
* The pmos diode takes its current from a low-overdrive nmos sink on ic, not from a
* copy of vbn, so the stack keeps its headroom at code 127 and trim 63 at 1.71 V.
xpbd_m vbp_m vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=4 mult=4 $ pmos bias diode, 4 starving units at the density of the ring
xpmain_m pmain_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=259 mult=259 $ 259 units, the pair's bias ratio, so trim code t gives 259 + t
xpmains_m vbp_m vdd pmain_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ always on, same drop as a trim switch

* trim branches
* Each branch runs at all codes and is steered to its diode or to a dump, so a
* code step moves no charge on pref, ic or the bias lines.
xtn0_m tn0_m pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into the nmos diode, 1 unit
xtn0on_m vbn_m vss tn0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn0off_m vss vdd tn0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp0_m tp0_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ from the pmos diode, 1 unit
xtp0on_m vbp_m vdd tp0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp0off_m vdd vss tp0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn1_m tn1_m pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ into the nmos diode, 2 units
xtn1on_m vbn_m vdd tn1_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn1off_m vss vss tn1_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp1_m tp1_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ from the pmos diode, 2 units
xtp1on_m vbp_m vss tp1_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp1off_m vdd vdd tp1_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn2_m tn2_m pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ into the nmos diode, 4 units
xtn2on_m vbn_m vss tn2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn2off_m vss vdd tn2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp2_m tp2_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ from the pmos diode, 4 units
xtp2on_m vbp_m vdd tp2_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp2off_m vdd vss tp2_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn3_m tn3_m pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ into the nmos diode, 8 units
xtn3on_m vbn_m vdd tn3_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the nmos diode
xtn3off_m vss vss tn3_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtp3_m tp3_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ from the pmos diode, 8 units
xtp3on_m vbp_m vss tp3_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the pmos diode
xtp3off_m vdd vdd tp3_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump
xtn4_m tn4_m pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ into the nmos diode, 16 units
xtn4on_m vbn_m vss tn4_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the nmos diode
xtn4off_m vss vdd tn4_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the dump
xtp4_m tp4_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ from the pmos diode, 16 units
xtp4on_m vbp_m vdd tp4_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the pmos diode
xtp4off_m vdd vss tp4_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ steers to the dump
xtn5_m tn5_m pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ into the nmos diode, 32 units
xtn5on_m vbn_m vdd tn5_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the nmos diode
xtn5off_m vss vss tn5_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the dump
xtp5_m tp5_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ from the pmos diode, 32 units
xtp5on_m vbp_m vss tp5_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the pmos diode
xtp5off_m vdd vdd tp5_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ steers to the dump

* decoupling
xdcn_m vss vbn_m vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ about 1.7 pF on vbn
xdcp_m vdd vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ about 1.7 pF on vbp
xdcr_m vdd pref_m vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quiet pmos reference
cw_vbn_m vbn_m vss 12f $ 60 um
cw_vbp_m vbp_m vss 12f $ 60 um

* input inverter copies
* The pair takes d and db through one inverter each into four units of gate
* logic. Each copy is a quarter of that inverter driving one unit of the
* logic's load, so the select starts from the edge that the oscillators see.
* The plain gates below stand in for the logic's stacked gates, which load
* less, so they are a tenth lighter, and the nmos is one model bin wider than
* a quarter. Both keep the copy within 3 ps of the pair's inverter at every
* corner (bench input_copy).
xdin_n d_in db vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ quarter of the pair's, one bin wider
xdin_p d_in db vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ quarter of the pair's input inverter
xdbin_n db_in d vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ quarter of the pair's, one bin wider
xdbin_p db_in d vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ quarter of the pair's input inverter
xdl_n vss d_in vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ a unit of the pair's other nmos gates on d_in less a tenth
xdl_p vdd d_in vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ a unit of the pair's other pmos gates on d_in less a tenth
xdbl_n vss db_in vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ a unit of the pair's other nmos gates on db_in less a tenth
xdbl_p vdd db_in vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ a unit of the pair's other pmos gates on db_in less a tenth
xdj_n vss vss d_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit of the freeze latch's pass gate, off
xdj_p vdd vdd d_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit of the freeze latch's pass gate, off

* delayed select
* Each select starts in a unit of the stop gate that its data edge drives in the pair.
* d_in and db_in take equal paths so that the pass gates switch together. One
* stage of the three has half the current, which puts the switch in the middle
* of the hand-over window.
xsa_p1 sa_pm vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aoi21 unit, hold input tied low
xsa_p2 sa0 d_in sa_pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aoi21 unit, stacked
xsa_p3 sa0 vdd sa_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21 unit, active input tied high
xsa_n1 sa0 d_in sa_nm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ aoi21 unit, the restart edge
xsa_n2 sa_nm vdd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ aoi21 unit, active input tied high
xsa_n3 sa0 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi21 unit, hold input tied low
xsal_p vdd sa0 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ the gate stages' switch units on stop
xsal_n vss sa0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the gate stages' switch units on stop
xsad0_ps sad0_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ starving source, 1 starving unit
xsad0_p sad0 sa0 sad0_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsad0_n sad0 sa0 sad0_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsad0_ns sad0_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ starving sink, 1 starving unit
xsad1_ps sad1_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xsad1_p sad1 sad0 sad1_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsad1_n sad1 sad0 sad1_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsad1_ns sad1_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xsad2_ps sad2_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xsad2_p sad2 sad1 sad2_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsad2_n sad2 sad1 sad2_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsad2_ns sad2_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xsa1_n sa1 sad2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the select edge
xsa1_p sa1 sad2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the select edge
xsa2_n sa2 sa1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pass gates
xsa2_p sa2 sa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the pass gates
xsb_p1 sb_pm vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aoi21 unit, hold input tied low
xsb_p2 sb0 db_in sb_pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aoi21 unit, stacked
xsb_p3 sb0 vdd sb_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21 unit, active input tied high
xsb_n1 sb0 db_in sb_nm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ aoi21 unit, the restart edge
xsb_n2 sb_nm vdd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ aoi21 unit, active input tied high
xsb_n3 sb0 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi21 unit, hold input tied low
xsbl_p vdd sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ the gate stages' switch units on stop
xsbl_n vss sb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the gate stages' switch units on stop
xsbd0_ps sbd0_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ starving source, 1 starving unit
xsbd0_p sbd0 sb0 sbd0_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsbd0_n sbd0 sb0 sbd0_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsbd0_ns sbd0_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ starving sink, 1 starving unit
xsbd1_ps sbd1_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xsbd1_p sbd1 sbd0 sbd1_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsbd1_n sbd1 sbd0 sbd1_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsbd1_ns sbd1_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xsbd2_ps sbd2_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xsbd2_p sbd2 sbd1 sbd2_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsbd2_n sbd2 sbd1 sbd2_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsbd2_ns sbd2_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xsb1_n sb1 sbd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the select edge
xsb1_p sb1 sbd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the select edge
xsb2_n sb2 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pass gates
xsb2_p sb2 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the pass gates

* clock pass gates
xtga_n mux sa2 clk_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate for clk_a
xtga_p mux sb2 clk_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate for clk_a
xtgb_n mux sb2 clk_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate for clk_b
xtgb_p mux sa2 clk_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate for clk_b
xmb1_n mb1 mux vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the clock
xmb1_p mb1 mux vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the clock
xmb2_n mb2 mb1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the delay and the bypass, balanced edges
xmb2_p mb2 mb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ drives the delay and the bypass, balanced edges

* full-rate delay, one ring segment
* Standard devices stand in for the low-threshold ones of the ring copy.
xfd_m_ap fd_m_pa mb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ ring input
xfd_m_onp0 fd_m vss fd_m_pa vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gate switch
xfd_m_onn0 fd_m vdd fd_m_na vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ gate switch, tied on
xfd_m_an fd_m_na mb2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ring input copy
xfd_m_rp fd_m_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart input
xfd_m_offp0 fd_m vdd fd_m_pr0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart switch
xfd_m_offn0 fd_m vss fd_m_nr0 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ restart switch, tied off
xfd_m_rn fd_m_nr0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ restart input copy
xfd_a_ps fd_a_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=2 mult=2 $ starving source, 2 starving units
xfd_a_p fd_a fd_m fd_a_tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage
xfd_a_n fd_a fd_m fd_a_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xfd_a_ns fd_a_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2 $ starving sink, 2 starving units
xfd_b_ps fd_b_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 m=5 mult=5 $ starving source, 5 starving units
xfd_b_p fd_s fd_a fd_b_tp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ring stage, drives the gate stage copy
xfd_b_n fd_s fd_a fd_b_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring stage, drives the gate stage copy
xfd_b_ns fd_b_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=5 mult=5 $ starving sink, 5 starving units
xfd_e_n fd_c fd_s vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ring end inverter copy
xfd_e_p fd_c fd_s vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ ring end inverter copy
xfd_ld_n vss fd_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as a ring segment end
xfd_ld_p vdd fd_s vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ same load as a ring segment end

* extracted copy loads
* Written by layout/replica_match.py from the pair's extraction (signoff extract signoff/gated_osc_pair.toml gated_osc_pair --to build/extracted_loads).
xcopy_d_in vss d_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 11.44 fF of the pair's wiring
xcopy_db_in vss db_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.97 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10.55 fF of the pair's wiring
xcopy_fd_a vss fd_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3.60 fF of the pair's wiring
xcopy_fd_m vss fd_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 11.42 fF of the pair's wiring
xcopy_fd_s vss fd_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.06 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5.52 fF of the pair's wiring
xcopy_sa0 vss sa0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.69 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.79 fF of the pair's wiring
xcopy_sad0 vss sad0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.80 fF of the pair's wiring
xcopy_sad1 vss sad1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.80 fF of the pair's wiring
xcopy_sad2 vss sad2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.80 fF of the pair's wiring
xcopy_sb0 vss sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.69 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.80 fF of the pair's wiring
xcopy_sbd0 vss sbd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.80 fF of the pair's wiring
xcopy_sbd1 vss sbd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.80 fF of the pair's wiring
xcopy_sbd2 vss sbd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.80 fF of the pair's wiring
* end of extracted copy loads

* bypass multiplexer, bypass while half is high
xhb_n halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xhb_p halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xbyb_n byp half mb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass pass gate
xbyb_p byp halfb mb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass pass gate
xbyd_n byp halfb fd_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay pass gate
xbyd_p byp half fd_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay pass gate

* aperture centring delay, sampler input size
xap1_n ap1 byp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sampler input gate size, balanced edges
xap1_p ap1 byp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sampler input gate size, balanced edges
xapl_n vss ap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ centring load, a sampler input gate, 15 ps at tt
xapl_p vdd ap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ centring load, a sampler input gate, 15 ps at tt
xap2_n ck_rec ap1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sampler input gate size, drives clock_buffer
xap2_p ck_rec ap1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ sampler input gate size, drives clock_buffer

.ends clock_mux
