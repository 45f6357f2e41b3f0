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
xtb0_a_n trimb_a0 trim_a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb0_a_p trimb_a0 trim_a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb1_a_n trimb_a1 trim_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb1_a_p trimb_a1 trim_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb2_a_n trimb_a2 trim_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb2_a_p trimb_a2 trim_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb3_a_n trimb_a3 trim_a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb3_a_p trimb_a3 trim_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb4_a_n trimb_a4 trim_a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb4_a_p trimb_a4 trim_a4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb5_a_n trimb_a5 trim_a5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb5_a_p trimb_a5 trim_a5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb0_b_n trimb_b0 trim_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb0_b_p trimb_b0 trim_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb1_b_n trimb_b1 trim_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb1_b_p trimb_b1 trim_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb2_b_n trimb_b2 trim_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb2_b_p trimb_b2 trim_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb3_b_n trimb_b3 trim_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb3_b_p trimb_b3 trim_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb4_b_n trimb_b4 trim_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb4_b_p trimb_b4 trim_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb5_b_n trimb_b5 trim_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb5_b_p trimb_b5 trim_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input

* oscillator A bias
* input diode and mirrors
xind_a ic_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 $ diode for the bias_dac current, 25 units
xmain_a pa_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 $ 48 units against 25, sets 625 MHz at tt near 38 uA
xtsrc_a pq_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ trim reference, 3 units
xpad_a pa_a pa_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ main diode, 8 units
xpam_a vbn_a pa_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ main copy into the bias diode
xpqd_a pq_a pq_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 $ trim diode, 9 trim units

* trim branches
xtr0_a tr0_a pq_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ binary weight, 1 trim unit
xtrs0_a vbn_a trimb_a0 tr0_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr1_a tr1_a pq_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ binary weight, 2 trim units
xtrs1_a vbn_a trimb_a1 tr1_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr2_a tr2_a pq_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ binary weight, 4 trim units
xtrs2_a vbn_a trimb_a2 tr2_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr3_a tr3_a pq_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ binary weight, 8 trim units
xtrs3_a vbn_a trimb_a3 tr3_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr4_a tr4_a pq_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ binary weight, 16 trim units
xtrs4_a vbn_a trimb_a4 tr4_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr5_a tr5_a pq_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ binary weight, 32 trim units
xtrs5_a vbn_a trimb_a5 tr5_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch

* starving biases
xnbd_a vbn_a vbn_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ nmos bias diode, 4 bias units
xnbm_a vbp_a vbn_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ copy for the pmos bias
xpbd_a vbp_a vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ pmos bias diode, 4 bias units

* decoupling
xdcn_a vss vbn_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pF on vbn
xdcp_a vdd vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pF on vbp
xdcq_a vdd pq_a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quiet trim reference
cw_vbn_a vbn_a vss 12f $ 60 um
cw_vbp_a vbp_a vss 12f $ 60 um

* oscillator B bias
* input diode and mirrors
xind_b ic_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 $ diode for the bias_dac current, 25 units
xmain_b pa_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 $ 48 units against 25, sets 625 MHz at tt near 38 uA
xtsrc_b pq_b ic_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ trim reference, 3 units
xpad_b pa_b pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ main diode, 8 units
xpam_b vbn_b pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ main copy into the bias diode
xpqd_b pq_b pq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 $ trim diode, 9 trim units

* trim branches
xtr0_b tr0_b pq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ binary weight, 1 trim unit
xtrs0_b vbn_b trimb_b0 tr0_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr1_b tr1_b pq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ binary weight, 2 trim units
xtrs1_b vbn_b trimb_b1 tr1_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr2_b tr2_b pq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ binary weight, 4 trim units
xtrs2_b vbn_b trimb_b2 tr2_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr3_b tr3_b pq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ binary weight, 8 trim units
xtrs3_b vbn_b trimb_b3 tr3_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr4_b tr4_b pq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ binary weight, 16 trim units
xtrs4_b vbn_b trimb_b4 tr4_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr5_b tr5_b pq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ binary weight, 32 trim units
xtrs5_b vbn_b trimb_b5 tr5_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch

* starving biases
xnbd_b vbn_b vbn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ nmos bias diode, 4 bias units
xnbm_b vbp_b vbn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ copy for the pmos bias
xpbd_b vbp_b vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ pmos bias diode, 4 bias units

* decoupling
xdcn_b vss vbn_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pF on vbn
xdcp_b vdd vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pF on vbp
xdcq_b vdd pq_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quiet trim reference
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
xg1_a_ap g1_a_pa end_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ ring input
xg1_a_onp0 g1_a stop_a g1_a_pa vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate switch
xg1_a_onn0 g1_a run_a g1_a_na vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold for a fast restart
xg1_a_an g1_a_na end_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input, low threshold
xg1_a_rp g1_a_pr0 r_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart input
xg1_a_offp0 g1_a run_a g1_a_pr0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart switch
xg1_a_offn0 g1_a stop_a g1_a_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart switch, low threshold
xg1_a_rn g1_a_nr0 r_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart input, low threshold

* first segment
xs1a_a_ps s1a_a_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starving source, 1 bias unit
xs1a_a_p s1a_a g1_a s1a_a_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs1a_a_n s1a_a g1_a s1a_a_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage
xs1a_a_ns s1a_a_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving sink, 1 bias unit
xs1b_a_ps s1b_a_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xs1b_a_p s1_a s1a_a s1b_a_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage, drives the gate stage
xs1b_a_n s1_a s1a_a s1b_a_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage, drives the gate stage
xs1b_a_ns s1b_a_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units

* second gate stage
xg2_a_ap g2_a_pa s1_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ ring input
xg2_a_onp0 g2_a stop_a g2_a_pa vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate switch
xg2_a_onn0 g2_a run_a g2_a_na vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold for a fast restart
xg2_a_an g2_a_na s1_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input, low threshold
xg2_a_rp g2_a_pr0 r2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart input
xg2_a_offp0 g2_a run_a g2_a_pr0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart switch
xg2_a_offn0 g2_a stop_a g2_a_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart switch, low threshold
xg2_a_rn g2_a_nr0 r2_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart input, low threshold
xg2ld_a_n vss g2_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the tracking input on g1
xg2ld_a_p vdd g2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the tracking input on g1

* second segment
xs2a_a_ps s2a_a_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starving source, 1 bias unit
xs2a_a_p s2a_a g2_a s2a_a_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs2a_a_n s2a_a g2_a s2a_a_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage
xs2a_a_ns s2a_a_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving sink, 1 bias unit
xs2b_a_ps s2b_a_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xs2b_a_p s2_a s2a_a s2b_a_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage, drives the gate stage
xs2b_a_n s2_a s2a_a s2b_a_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage, drives the gate stage
xs2b_a_ns s2b_a_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units

* ring end
* The end inverter makes the loop inverting, and the clock is tapped
* through a copy of the gate stage, so s2 gets the same load as s1.
xend_a_n end_a s2_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unstarved, odd inversion count
xend_a_p end_a s2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ unstarved, odd inversion count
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
xg1_b_ap g1_b_pa end_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ ring input
xg1_b_onp0 g1_b stop_b g1_b_pa vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate switch
xg1_b_onn0 g1_b run_b g1_b_na vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold for a fast restart
xg1_b_an g1_b_na end_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input, low threshold
xg1_b_rp g1_b_pr0 r_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart input
xg1_b_offp0 g1_b run_b g1_b_pr0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart switch
xg1_b_offn0 g1_b stop_b g1_b_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart switch, low threshold
xg1_b_rn g1_b_nr0 r_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart input, low threshold

* first segment
xs1a_b_ps s1a_b_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starving source, 1 bias unit
xs1a_b_p s1a_b g1_b s1a_b_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs1a_b_n s1a_b g1_b s1a_b_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage
xs1a_b_ns s1a_b_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving sink, 1 bias unit
xs1b_b_ps s1b_b_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xs1b_b_p s1_b s1a_b s1b_b_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage, drives the gate stage
xs1b_b_n s1_b s1a_b s1b_b_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage, drives the gate stage
xs1b_b_ns s1b_b_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units

* second gate stage
xg2_b_ap g2_b_pa s1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ ring input
xg2_b_onp0 g2_b stop_b g2_b_pa vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate switch
xg2_b_onn0 g2_b run_b g2_b_na vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold for a fast restart
xg2_b_an g2_b_na s1_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input, low threshold
xg2_b_rp g2_b_pr0 r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart input
xg2_b_offp0 g2_b run_b g2_b_pr0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart switch
xg2_b_offn0 g2_b stop_b g2_b_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart switch, low threshold
xg2_b_rn g2_b_nr0 r2_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart input, low threshold
xg2ld_b_n vss g2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the tracking input on g1
xg2ld_b_p vdd g2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the tracking input on g1

* second segment
xs2a_b_ps s2a_b_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starving source, 1 bias unit
xs2a_b_p s2a_b g2_b s2a_b_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs2a_b_n s2a_b g2_b s2a_b_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage
xs2a_b_ns s2a_b_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving sink, 1 bias unit
xs2b_b_ps s2b_b_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xs2b_b_p s2_b s2a_b s2b_b_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage, drives the gate stage
xs2b_b_n s2_b s2a_b s2b_b_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage, drives the gate stage
xs2b_b_ns s2b_b_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units

* ring end
xend_b_n end_b s2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unstarved, odd inversion count
xend_b_p end_b s2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ unstarved, odd inversion count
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
xtrb_ps trb_tp vbp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=10 $ starving source, 10 bias units
xtrb_pa r_b g1_a trb_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tracked clock input
xtrb_pe r_b track trb_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mode input, holds the output high
xtrb_na r_b g1_a trb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tracked clock input, stacked
xtrb_ne trb_mid track trb_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mode input, stacked
xtrb_ns trb_tn vbn_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 $ starving sink, 10 bias units
xtra_ps tra_tp vbp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=10 $ starving source, 10 bias units
xtra_pa r_a g1_b tra_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tracked clock input
xtra_pe r_a track tra_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mode input, holds the output high
xtra_na r_a g1_b tra_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tracked clock input, stacked
xtra_ne tra_mid track tra_tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mode input, stacked
xtra_ns tra_tn vbn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 $ starving sink, 10 bias units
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
