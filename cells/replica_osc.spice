* Replica oscillator
.subckt replica_osc ic trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 clk_rep vdd vss

* invert the trim bits
xtb0_r_n trimb_r0 trim_r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb0_r_p trimb_r0 trim_r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb1_r_n trimb_r1 trim_r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb1_r_p trimb_r1 trim_r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb2_r_n trimb_r2 trim_r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb2_r_p trimb_r2 trim_r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb3_r_n trimb_r3 trim_r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb3_r_p trimb_r3 trim_r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb4_r_n trimb_r4 trim_r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb4_r_p trimb_r4 trim_r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xtb5_r_n trimb_r5 trim_r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xtb5_r_p trimb_r5 trim_r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input

* bias
* input diode and mirrors
xind_r ic ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 $ diode for the bias_dac current, 25 units
xmain_r pa_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 $ 48 units against 25, sets 625 MHz at tt near 38 uA
xtsrc_r pq_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ trim reference, 3 units
xpad_r pa_r pa_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ main diode, 8 units
xpam_r vbn_r pa_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ main copy into the bias diode
xpqd_r pq_r pq_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 $ trim diode, 9 trim units

* trim branches
xtr0_r tr0_r pq_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ binary weight, 1 trim unit
xtrs0_r vbn_r trimb_r0 tr0_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr1_r tr1_r pq_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ binary weight, 2 trim units
xtrs1_r vbn_r trimb_r1 tr1_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr2_r tr2_r pq_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ binary weight, 4 trim units
xtrs2_r vbn_r trimb_r2 tr2_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr3_r tr3_r pq_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ binary weight, 8 trim units
xtrs3_r vbn_r trimb_r3 tr3_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr4_r tr4_r pq_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ binary weight, 16 trim units
xtrs4_r vbn_r trimb_r4 tr4_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr5_r tr5_r pq_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ binary weight, 32 trim units
xtrs5_r vbn_r trimb_r5 tr5_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch

* starving biases
xnbd_r vbn_r vbn_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ nmos bias diode, 4 bias units
xnbm_r vbp_r vbn_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ copy for the pmos bias
xpbd_r vbp_r vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ pmos bias diode, 4 bias units

* decoupling
xdcn_r vss vbn_r vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pF on vbn
xdcp_r vdd vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pF on vbp
xdcq_r vdd pq_r vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quiet trim reference
cw_vbn_r vbn_r vss 12f $ 60 um
cw_vbp_r vbp_r vss 12f $ 60 um

* ring, gate tied open
* first gate stage
xg1_r_ap g1_r_pa end_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ ring input
xg1_r_onp0 g1_r vss g1_r_pa vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate switch
xg1_r_onn0 g1_r vdd g1_r_na vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold for a fast restart
xg1_r_an g1_r_na end_r vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input, low threshold
xg1_r_rp g1_r_pr0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart input
xg1_r_offp0 g1_r vdd g1_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart switch
xg1_r_offn0 g1_r vss g1_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart switch, low threshold
xg1_r_rn g1_r_nr0 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart input, low threshold

* first segment
xs1a_r_ps s1a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starving source, 1 bias unit
xs1a_r_p s1a_r g1_r s1a_r_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs1a_r_n s1a_r g1_r s1a_r_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage
xs1a_r_ns s1a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving sink, 1 bias unit
xs1b_r_ps s1b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xs1b_r_p s1_r s1a_r s1b_r_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage, drives the gate stage
xs1b_r_n s1_r s1a_r s1b_r_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage, drives the gate stage
xs1b_r_ns s1b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units

* second gate stage
xg2_r_ap g2_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ ring input
xg2_r_onp0 g2_r vss g2_r_pa vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate switch
xg2_r_onn0 g2_r vdd g2_r_na vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold for a fast restart
xg2_r_an g2_r_na s1_r vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring input, low threshold
xg2_r_rp g2_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart input
xg2_r_offp0 g2_r vdd g2_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart switch
xg2_r_offn0 g2_r vss g2_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart switch, low threshold
xg2_r_rn g2_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restart input, low threshold
xg2ld_r_n vss g2_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the tracking input on g1
xg2ld_r_p vdd g2_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the tracking input on g1

* second segment
xs2a_r_ps s2a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starving source, 1 bias unit
xs2a_r_p s2a_r g2_r s2a_r_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xs2a_r_n s2a_r g2_r s2a_r_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage
xs2a_r_ns s2a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving sink, 1 bias unit
xs2b_r_ps s2b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xs2b_r_p s2_r s2a_r s2b_r_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage, drives the gate stage
xs2b_r_n s2_r s2a_r s2b_r_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage, drives the gate stage
xs2b_r_ns s2b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units

* ring end
* The end inverter makes the loop inverting, and the clock is tapped
* through a copy of the gate stage, so s2 gets the same load as s1.
xend_r_n end_r s2_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unstarved, odd inversion count
xend_r_p end_r s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ unstarved, odd inversion count
xs2ld_r_n vss s2_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the clock tap on s1
xs2ld_r_p vdd s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ same load as the clock tap on s1
xg1ld_r_n vss g1_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the tracking input in the pair
xg1ld_r_p vdd g1_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as the tracking input in the pair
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
