* gated_osc_pair, extracted by Magic
.subckt gated_osc_pair d db g1_b vdd vss
X0 s1a_a g1_a s1a_a_tp vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=1 ps=7 w=3.36 l=0.15
X1 s1a_a_tp g1_a s1a_a vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=9 as=0.6 ps=5 w=3.36 l=0.15
X2 s1a_a g1_a s1a_a_tn vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=1.68 l=0.15
Cw0 g1_a s1a_a 4f
Cw1 g1_a vss 20f
Cw2 s1a_a vdd 1f
Cw3 s1a_a s1a_a_tp 0.5f
Cw4 g1_a g1_b 3f
Cw5 s1a_a_tp vss 1.5f
Cw6 s1a_a_tn vss 0.03f
Cw7 d_in vss 8f
Cw8 db_in d_in 2f
Cw9 db_in vss 1f
.ends gated_osc_pair
