* Clock buffer
.subckt clock_buffer ck_rec ck ckb vdd vss

* input stage, shared by both paths
xin_n rec_n ck_rec vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on clock_mux
xin_p rec_n ck_rec vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ small load on clock_mux

* true path, three inversions after rec_n
xt2_n true2 rec_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light stage, data_delay copies this path
xt2_p true2 rec_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ light stage, data_delay copies this path
xt3_n true3 true2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of 3, p/n 2.4 for equal edges
xt3_p true3 true2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ taper of 3, p/n 2.4 for equal edges
xt4_n ck true3 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ fanout 5 into 90 fF of clock load
xt4_p ck true3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ fanout 5 into 90 fF of clock load

* complement path, two inversions after rec_n
* The rise to fall delay difference of a chain is the alternating sum of its
* stage delays scaled by the corner's p/n strength error, and ck rises through
* a pmos where ckb falls through an nmos. Size comp2 as slow as the true2 and
* ck stages together and the ckb stage as fast as the true3 stage, so that both
* the sums and the alternating sums of the two paths agree and the outputs
* cross together at every process and temperature. A pass gate or a
* cross-coupled pair does not track this.
xc2_n comp2 rec_n vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 $ fanout 7 on purpose, delay of the true2 and ck stages
xc2_p comp2 rec_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.82 l=0.15 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ p/n 2.2, set for zero skew at tt
xc3_n ckb comp2 vss vss sky130_fd_pr__nfet_01v8 w=6.32 l=0.15 ad=1.8328 as=1.8328 pd=13.22 ps=13.22 $ 1.6 times ck's driver, delay of the true3 stage into the same load
xc3_p ckb comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=13.47 l=0.15 ad=3.9063 as=3.9063 pd=27.52 ps=27.52 $ p/n 2.13, set for zero skew at tt

.ends clock_buffer
