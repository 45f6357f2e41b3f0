* Ring loads of a small pair and replica for the drift bench's tests, written by hand
* Stage capacitances in fF, each node's capacitors summed: on A, g1 40, s1a 8,
* s1 26, g2 15, s2a 5, s2 25, end 2; on the replica, g1 12, s1a 4, s1 9, g2 6,
* s2a 3, s2 7.5, end 1.
.subckt count_divider clk_rep clk_a vdd vss
xinv g1_a clk_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cstray g1_a vss 100f
.ends count_divider

.subckt gated_osc_pair ic_a clk_a vdd vss
X0 g1_a end_a g1_a_pa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 g1_a end_a g1_a_na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 g1_a_pr0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 g1_a_nr0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 s1a_a g1_a s1a_a_tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 s1a_a g1_a s1a_a_tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 s1_a s1a_a s1b_a_tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 s1_a s1a_a s1b_a_tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 g2_a s1_a g2_a_pa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 g2_a s1_a g2_a_na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 g2_a_pr0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 g2_a_nr0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 s2a_a g2_a s2a_a_tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 s2a_a g2_a s2a_a_tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X14 s2_a s2a_a s2b_a_tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X15 s2_a s2a_a s2b_a_tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X16 end_a s2_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X17 clk_a g1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 g1_a vss 30f
Cw1 g1_a_pa vss 5f
Cw2 g1_a g1_a_na 2f
Cw3 g1_a s1a_a 1f
Cw4 s1a_a vdd 4f
Cw5 s1a_a_tn vss 3f
Cw6 s1_a vss 20f
Cw7 s1b_a_tp vdd 6e-15
Cw8 g2_a vss 0.015p
Cw9 s2a_a vss 5f
Cw10 s2_a vss 25000a
Cw11 end_a vss 2f
Cw12 g1_b vss 50f
.ends gated_osc_pair

.subckt replica_osc ic clk_rep vdd vss
xg1_r_ap g1_r_pa end_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xg1_r_onp0 g1_r vss g1_r_pa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xg1_r_onn0 g1_r vdd g1_r_na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xg1_r_rp g1_r_pr0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xg1_r_rn g1_r_nr0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs1a_r_n s1a_r g1_r s1a_r_tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs1a_r_p s1a_r g1_r s1a_r_tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs1b_r_n s1_r s1a_r s1b_r_tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs1b_r_p s1_r s1a_r s1b_r_tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xg2_r_ap g2_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xg2_r_an g2_r s1_r g2_r_na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xg2_r_rp g2_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xg2_r_rn g2_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs2a_r_n s2a_r g2_r s2a_r_tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs2a_r_p s2a_r g2_r s2a_r_tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xs2b_r_n s2_r s2a_r s2b_r_tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs2b_r_p s2_r s2a_r s2b_r_tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xend_r_n end_r s2_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcb_r_n clk_rep g1_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw_pref_r pref_r vss 12f $ 60 um

* extracted loads
cw_g1_r_vss g1_r vss 10f
cw_g1_r_pa_vss g1_r_pa vss 2f
cw_s1a_r_vss s1a_r vss 3f
cw_s1a_r_tp_vdd s1a_r_tp vdd 1f
cw_s1_r_vss s1_r vss 9f
cw_g2_r_vss g2_r vss 6f
cw_s2a_r_s2a_r_tn s2a_r s2a_r_tn 1.5f
cw_s2_r_vss s2_r vss 7.5f
cw_end_r_vss end_r vss 1f
* end of extracted loads
.ends replica_osc
