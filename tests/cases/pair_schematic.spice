* Tiny pair schematic
.subckt gated_osc_pair d clk_a vdd vss
xinv_n end_a r_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 $ ring end
xinv_p end_a r_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 m=4 mult=4 $ ring end
xbuf_n clk_a end_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xr_n r_a d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2
.ends gated_osc_pair
