* Clock multiplexer
.subckt clock_mux clk_a clk_b d db half ic_mux ck_rec vdd vss

* bias, trim tied to code 21
* input diode and mirrors
xind_m ic_mux ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 $ diode for the bias_dac current, 25 units
xmain_m pa_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 $ 48 units against 25, sets 625 MHz at tt near 38 uA
xtsrc_m pq_m ic_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ trim reference, 3 units
xpad_m pa_m pa_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ main diode, 8 units
xpam_m vbn_m pa_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ main copy into the bias diode
xpqd_m pq_m pq_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 $ trim diode, 9 trim units

* trim branches
xtr0_m tr0_m pq_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ binary weight, 1 trim unit
xtrs0_m vbn_m vss tr0_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr1_m tr1_m pq_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ binary weight, 2 trim units
xtrs1_m vbn_m vdd tr1_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr2_m tr2_m pq_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ binary weight, 4 trim units
xtrs2_m vbn_m vss tr2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr3_m tr3_m pq_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ binary weight, 8 trim units
xtrs3_m vbn_m vdd tr3_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr4_m tr4_m pq_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ binary weight, 16 trim units
xtrs4_m vbn_m vss tr4_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch
xtr5_m tr5_m pq_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ binary weight, 32 trim units
xtrs5_m vbn_m vdd tr5_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim switch

* starving biases
xnbd_m vbn_m vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ nmos bias diode, 4 bias units
xnbm_m vbp_m vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ copy for the pmos bias
xpbd_m vbp_m vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ pmos bias diode, 4 bias units

* decoupling
xdcn_m vss vbn_m vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pF on vbn
xdcp_m vdd vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pF on vbp
xdcq_m vdd pq_m vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quiet trim reference
cw_vbn_m vbn_m vss 12f $ 60 um
cw_vbp_m vbp_m vss 12f $ 60 um

* delayed select
* d and db take equal paths so that the pass gates switch together.
xsa0_n sa0 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the data
xsa0_p sa0 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the data
xsad0_ps sad0_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xsad0_p sad0 sa0 sad0_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsad0_n sad0 sa0 sad0_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsad0_ns sad0_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units
xsad1_ps sad1_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xsad1_p sad1 sad0 sad1_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsad1_n sad1 sad0 sad1_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsad1_ns sad1_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units
xsad2_ps sad2_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xsad2_p sad2 sad1 sad2_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsad2_n sad2 sad1 sad2_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsad2_ns sad2_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units
xsa1_n sa1 sad2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the select edge
xsa1_p sa1 sad2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the select edge
xsa2_n sa2 sa1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pass gates
xsa2_p sa2 sa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the pass gates
xsb0_n sb0 db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the data
xsb0_p sb0 db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the data
xsbd0_ps sbd0_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xsbd0_p sbd0 sb0 sbd0_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsbd0_n sbd0 sb0 sbd0_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsbd0_ns sbd0_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units
xsbd1_ps sbd1_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xsbd1_p sbd1 sbd0 sbd1_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsbd1_n sbd1 sbd0 sbd1_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsbd1_ns sbd1_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units
xsbd2_ps sbd2_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xsbd2_p sbd2 sbd1 sbd2_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select delay
xsbd2_n sbd2 sbd1 sbd2_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ select delay
xsbd2_ns sbd2_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units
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
xfd_m_ap fd_m_pa mb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ ring input
xfd_m_onp0 fd_m vss fd_m_pa vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate switch
xfd_m_onn0 fd_m vdd fd_m_na vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ gate switch, tied on
xfd_m_an fd_m_na mb2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ring input copy
xfd_m_rp fd_m_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart input
xfd_m_offp0 fd_m vdd fd_m_pr0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restart switch
xfd_m_offn0 fd_m vss fd_m_nr0 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ restart switch, tied off
xfd_m_rn fd_m_nr0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ restart input copy
xfd_a_ps fd_a_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starving source, 1 bias unit
xfd_a_p fd_a fd_m fd_a_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage
xfd_a_n fd_a fd_m fd_a_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage
xfd_a_ns fd_a_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starving sink, 1 bias unit
xfd_b_ps fd_b_tp vbp_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4 $ starving source, 4 bias units
xfd_b_p fd_s fd_a fd_b_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring stage, drives the gate stage
xfd_b_n fd_s fd_a fd_b_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stage, drives the gate stage
xfd_b_ns fd_b_tn vbn_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ starving sink, 4 bias units
xfd_e_n fd_c fd_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring end inverter copy
xfd_e_p fd_c fd_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring end inverter copy
xfd_ld_n vss fd_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load as a ring segment end
xfd_ld_p vdd fd_s vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ same load as a ring segment end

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
xap2_n ck_rec ap1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sampler input gate size, drives clock_buffer
xap2_p ck_rec ap1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ sampler input gate size, drives clock_buffer

.ends clock_mux
