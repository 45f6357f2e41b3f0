* Receiver lane
.subckt rx_lane inp inn iref_amp iref_dac half freeze hold_a hold_b
+ code0 code1 code2 code3 code4 code5 code6
+ trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 trim_r6
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6
+ sel0 sel1 q0 q1 q2 q3 q4 q5 q6 q7 wck fdiv vdd vss

* front end
xterm inp inn vss termination
xamp inp inn amp_p amp_n iref_amp vdd vss input_amp
xconv amp_p amp_n d db vdd vss diff_to_cmos
xdelay d db dd vdd vss data_delay

* oscillators and bias
xdac iref_dac code0 code1 code2 code3 code4 code5 code6 ic_rep ic_a ic_b ic_mux vdd vss bias_dac
xrep ic_rep trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 trim_r6 clk_rep vdd vss replica_osc
xosc d db half freeze hold_a hold_b ic_a ic_b
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6
+ clk_a clk_b vdd vss gated_osc_pair
xcount clk_rep clk_a clk_b sel0 sel1 fdiv vdd vss count_divider

* clock path
xmux clk_a clk_b d db half ic_mux ck_rec vdd vss clock_mux
xbuf ck_rec ck ckb vdd vss clock_buffer

* samplers, odd phase on swapped clocks
xsample_even dd ck ckb q_even vdd vss sampler
xsample_odd dd ckb ck q_odd vdd vss sampler

* demultiplexers and word clocks
xdemux_even q_even ck ckb wck_even q0 q1 q2 q3 vdd vss demux_1to4
xdemux_odd q_odd ckb ck wck q4 q5 q6 q7 vdd vss demux_1to4
xword ck ckb wck_even wck vdd vss word_divider

* wire loads between blocks, 0.2 fF/um
cw_amp_p amp_p vss 4f $ 20 um
cw_amp_n amp_n vss 4f $ 20 um
cw_d d vss 30f $ 150 um to oscillators, clock_mux and data_delay
cw_db db vss 30f $ 150 um
cw_dd dd vss 20f $ 100 um to both samplers
cw_ic_rep ic_rep vss 40f $ 200 um
cw_ic_a ic_a vss 40f $ 200 um
cw_ic_b ic_b vss 40f $ 200 um
cw_ic_mux ic_mux vss 40f $ 200 um
cw_clk_a clk_a vss 20f $ 100 um to clock_mux and count_divider
cw_clk_b clk_b vss 20f $ 100 um
cw_clk_rep clk_rep vss 20f $ 100 um
cw_ck_rec ck_rec vss 6f $ 30 um
cw_ck ck vss 40f $ 200 um to samplers, demultiplexers and word_divider
cw_ckb ckb vss 40f $ 200 um
cw_q_even q_even vss 10f $ 50 um
cw_q_odd q_odd vss 10f $ 50 um
cw_wck_even wck_even vss 20f $ 100 um
cw_wck wck vss 60f $ 300 um to the logic
cw_fdiv fdiv vss 60f $ 300 um to the logic
cw_q0 q0 vss 60f $ 300 um to the logic
cw_q1 q1 vss 60f $ 300 um
cw_q2 q2 vss 60f $ 300 um
cw_q3 q3 vss 60f $ 300 um
cw_q4 q4 vss 60f $ 300 um
cw_q5 q5 vss 60f $ 300 um
cw_q6 q6 vss 60f $ 300 um
cw_q7 q7 vss 60f $ 300 um
.ends rx_lane
