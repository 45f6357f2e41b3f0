* clock buffer and data delay with the lane loads

.option method=gear
.param period=1.6n
.param half_vdd={vdd/2}

* supplies, one a block for the currents
vdd_drive vdrive 0 {vdd}
vdd_buf vbuf 0 {vdd}
vdd_delay vdelay 0 {vdd}
vdd_sample vsample 0 {vdd}
vdd_demux vdemux 0 {vdd}
vdd_word vword 0 {vdd}

* clock source and CMOS driver
vclk clk_src 0 pulse(0 {vdd} 0.4n 60p 60p {period/2-60p} {period})
xcd1_n clk_n clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd1_p clk_n clk_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcd2_n ck_rec clk_n 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd2_p ck_rec clk_n vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* data source, one bit a UI, and CMOS drivers for d and db
vdat dat_src 0 pulse(0 {vdd} 0.6n 60p 60p {period/2-60p} {period})
xdd1_n dat_n dat_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdd1_p dat_n dat_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdd2_n d dat_n 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdd2_p d dat_n vdrive vdrive sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xdb2_n db d 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdb2_p db d vdrive vdrive sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* blocks as in the lane
xbuf ck_rec ck ckb vbuf 0 clock_buffer
xdelay d db dd vdelay 0 data_delay
xsample_even dd ck ckb q_even vsample 0 sampler
xsample_odd dd ckb ck q_odd vsample 0 sampler
xdemux_even q_even ck ckb wck_even q0 q1 q2 q3 vdemux 0 demux_1to4
xdemux_odd q_odd ckb ck wck q4 q5 q6 q7 vdemux 0 demux_1to4
xword ck ckb wck_even wck vword 0 word_divider

* wire loads
cw_ck_rec ck_rec 0 6f
cw_ck ck 0 40f
cw_ckb ckb 0 40f
cw_dd dd 0 20f
cw_q_even q_even 0 10f
cw_q_odd q_odd 0 10f
cw_wck_even wck_even 0 20f
cw_wck wck 0 60f
cq0 q0 0 60f
cq1 q1 0 60f
cq2 q2 0 60f
cq3 q3 0 60f
cq4 q4 0 60f
cq5 q5 0 60f
cq6 q6 0 60f
cq7 q7 0 60f

.tran 2p 12n 0 5p

* clock buffer delay and skew, sixth edges
.meas tran buffer_delay_rise trig v(ck_rec) val=half_vdd rise=6 targ v(ck) val=half_vdd rise=6
.meas tran buffer_delay_fall trig v(ck_rec) val=half_vdd fall=6 targ v(ck) val=half_vdd fall=6
.meas tran skew_rise trig v(ck) val=half_vdd rise=6 targ v(ckb) val=half_vdd fall=6
.meas tran skew_fall trig v(ck) val=half_vdd fall=6 targ v(ckb) val=half_vdd rise=6
.meas tran skew_rise_ps param='skew_rise*1e12'
.meas tran skew_fall_ps param='skew_fall*1e12'
.meas tran ck_slew_rise trig v(ck) val={0.2*vdd} rise=6 targ v(ck) val={0.8*vdd} rise=6
.meas tran ckb_slew_rise trig v(ckb) val={0.2*vdd} rise=6 targ v(ckb) val={0.8*vdd} rise=6

* data delay
.meas tran data_delay_rise trig v(d) val=half_vdd rise=6 targ v(dd) val=half_vdd rise=6
.meas tran data_delay_fall trig v(d) val=half_vdd fall=6 targ v(dd) val=half_vdd fall=6
.meas tran copy_delay_rise trig v(xdelay.bypass_out) val=half_vdd rise=6 targ v(dd) val=half_vdd rise=6
.meas tran copy_delay_fall trig v(xdelay.bypass_out) val=half_vdd fall=6 targ v(dd) val=half_vdd fall=6

* supply currents over four clock periods
.meas tran current_buffer avg i(vdd_buf) from=5.2n to=11.6n
.meas tran current_delay avg i(vdd_delay) from=5.2n to=11.6n
.meas tran current_sample avg i(vdd_sample) from=5.2n to=11.6n
.meas tran current_demux avg i(vdd_demux) from=5.2n to=11.6n
.meas tran current_word avg i(vdd_word) from=5.2n to=11.6n
