* both phases from the samplers to the word clocks

.option method=gear
.param period=1.6n
.param edge=60p

* supplies, one a block for the currents
vdd_drive vdrive 0 {vdd}
vdd_buf vbuf 0 {vdd}
vdd_sample vsample 0 {vdd}
vdd_demux vdemux 0 {vdd}
vdd_word vword 0 {vdd}

* clock source and CMOS driver
vclk clk_src 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period/2-edge} {period})
xcd1_n clk_n clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd1_p clk_n clk_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcd2_n ck_rec clk_n 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd2_p ck_rec clk_n vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* CMOS data driver into dd
xdd1_n dat_n dat_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdd1_p dat_n dat_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdd2_n dd dat_n 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdd2_p dd dat_n vdrive vdrive sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* blocks as in the lane
xbuf ck_rec ck ckb vbuf 0 clock_buffer
xsample_even dd ck ckb q_even vsample 0 sampler
xsample_odd dd ckb ck q_odd vsample 0 sampler
xdemux_even q_even ck ckb wck_even q0 q1 q2 q3 vdemux 0 demux_1to4
xdemux_odd q_odd ckb ck wck q4 q5 q6 q7 vdemux 0 demux_1to4
xword ck ckb wck_even wck vword 0 word_divider

* wire loads as in the lane, and a logic input on each output
cw_ck_rec ck_rec 0 6f
cw_ck ck 0 40f
cw_ckb ckb 0 40f
cw_dd dd 0 20f
cw_q_even q_even 0 10f
cw_q_odd q_odd 0 10f
cw_wck_even wck_even 0 20f
cw_wck wck 0 63f
cq0 q0 0 63f
cq1 q1 0 63f
cq2 q2 0 63f
cq3 q3 0 63f
cq4 q4 0 63f
cq5 q5 0 63f
cq6 q6 0 63f
cq7 q7 0 63f
