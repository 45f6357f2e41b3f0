* Clock buffer
.subckt clock_buffer ck_rec ck ckb vdd vss

* input stage
xin_n rec_n ck_rec vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on clock_mux
xin_p rec_n ck_rec vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ small load on clock_mux

* true path, four inversions
xt2_n true2 rec_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ delay set equal to the pass gate
xt2_p true2 rec_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ delay set equal to the pass gate
xt3_n true3 true2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of 3, p/n 2.4 for equal edges
xt3_p true3 true2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ taper of 3, p/n 2.4 for equal edges
xt4_n ck true3 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ fanout 5 into 90 fF of clock load
xt4_p ck true3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ fanout 5 into 90 fF of clock load

* complement path, pass gate in place of an inverter
xc2_n comp2 vdd rec_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ always on, p sized for the rising edge
xc2_p comp2 vss rec_n vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always on, p sized for the rising edge
xc3_n comp3 comp2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the true path
xc3_p comp3 comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ same as the true path
xc4_n ckb comp3 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ same as the true path
xc4_p ckb comp3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ same as the true path

* cross-coupled pairs pull the two paths together
xxa_n comp3 true3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the edges together
xxa_p comp3 true3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ weak, pulls the edges together
xxb_n true3 comp3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the edges together
xxb_p true3 comp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ weak, pulls the edges together
xya_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the output edges together
xya_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ weak, pulls the output edges together
xyb_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the output edges together
xyb_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ weak, pulls the output edges together

.ends clock_buffer
