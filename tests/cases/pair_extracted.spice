* The cells of bench pair
* gated_osc_pair, extracted by Magic
.subckt gated_osc_pair d clk_a vdd vss
X0 end_a r_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X1 end_a r_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
X2 clk_a end_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
X3 r_a d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw0 r_a vss 3.5e-15
Cw1 end_a r_a 1.25e-15
Cw2 end_a vdd 2e-15
Cw3 clk_a vss 1e-14
Cw4 clk_a end_a 0.5f
Cw5 d vss 1e-15
Rfloat0 net@(1.2,3.4) 0 1e15
.ends gated_osc_pair
