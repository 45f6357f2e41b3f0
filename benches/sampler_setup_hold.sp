* sampler setup and hold, four samplers on one clock

.option method=gear
.param period=1.6n
.param edge=60p

vdd_drive vdrive 0 {vdd}
vdd_lane vlane 0 {vdd}

* clock source and CMOS driver into the clock buffer
vclk clk_src 0 pulse(0 {vdd} 0.4n {edge} {edge} {period/2-edge} {period})
xcd1_n clk_n clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd1_p clk_n clk_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcd2_n ck_rec clk_n 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd2_p ck_rec clk_n vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_ck_rec ck_rec 0 6f
xbuf ck_rec ck ckb vlane 0 clock_buffer

* rest of the clock load
xdemux_even q_dummy_even ck ckb wck_even dq0 dq1 dq2 dq3 vlane 0 demux_1to4
xdemux_odd q_dummy_odd ckb ck wck dq4 dq5 dq6 dq7 vlane 0 demux_1to4
xword ck ckb wck_even wck vlane 0 word_divider
cw_ck ck 0 40f
cw_ckb ckb 0 40f
cw_wck_even wck_even 0 20f
cw_wck wck 0 60f
vq_even q_dummy_even 0 0
vq_odd q_dummy_odd 0 0

* CMOS data drivers, 100 um of wire at each d
.subckt data_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38
cw out vss 20f
.ends data_driver

* q load: 50 um of wire and a demux input stage equivalent
.subckt q_load q vdd vss
xn qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw q vss 10f
.ends q_load

* one sampler for each case: setup one, setup zero, hold one, hold zero
xdrv1 src1 d1 vdrive 0 data_driver
xdrv2 src2 d2 vdrive 0 data_driver
xdrv3 src3 d3 vdrive 0 data_driver
xdrv4 src4 d4 vdrive 0 data_driver
xsample1 d1 ck ckb q1 vlane 0 sampler
xsample2 d2 ck ckb q2 vlane 0 sampler
xsample3 d3 ck ckb q3 vlane 0 sampler
xsample4 d4 ck ckb q4 vlane 0 sampler
xload1 q1 vlane 0 q_load
xload2 q2 vlane 0 q_load
xload3 q3 vlane 0 q_load
xload4 q4 vlane 0 q_load
