* Clock select and divide by 8
.subckt count_divider clk_rep clk_a clk_b sel0 sel1 fdiv vdd vss

* decode the select
xsel0_inv_p sel0_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
xsel0_inv_n sel0_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
xsel1_inv_p sel1_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
xsel1_inv_n sel1_b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size

* gate each clock with its select
* The clock drives the input next to the output, which is the fastest one.
xgate_rep_na gated_rep clk_rep gate_rep_x1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_rep_nb gate_rep_x1 sel0_b gate_rep_x2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_rep_nc gate_rep_x2 sel1_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_rep_pa gated_rep clk_rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_rep_pb gated_rep sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_rep_pc gated_rep sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_a_na gated_a clk_a gate_a_x1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_a_nb gate_a_x1 sel0 gate_a_x2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_a_nc gate_a_x2 sel1_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_a_pa gated_a clk_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_a_pb gated_a sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_a_pc gated_a sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_b_na gated_b clk_b gate_b_x1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_b_nb gate_b_x1 sel0_b gate_b_x2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_b_nc gate_b_x2 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_b_pa gated_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_b_pb gated_b sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xgate_b_pc gated_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow

* merge the gated clocks, low at sel = 3
xmerge_na clock gated_rep merge_x1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xmerge_nb merge_x1 gated_a merge_x2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xmerge_nc merge_x2 gated_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3-stack sized for a 0.9 GHz edge at slow
xmerge_pa clock gated_rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xmerge_pb clock gated_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow
xmerge_pc clock gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack sized for a 0.9 GHz edge at slow

* toggle stage 1
xclock1_n_p ck1_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ local clock, 1.0 GHz at stage 1
xclock1_n_n ck1_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ local clock, 1.0 GHz at stage 1
xclock1_p_p ck1 ck1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ local clock, drives four gates
xclock1_p_n ck1 ck1_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ local clock, drives four gates
xmaster1_in_n q1_b ck1_b master1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pass gate
xmaster1_in_p q1_b ck1 master1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
xmaster1_fwd_p master1_b master1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave pass gate
xmaster1_fwd_n master1_b master1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave pass gate
xmaster1_keep_p master1_fb master1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xmaster1_keep_n master1_fb master1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xmaster1_hold_n master1_fb ck1 master1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper gate
xmaster1_hold_p master1_fb ck1_b master1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper gate
xslave1_in_n master1_b ck1 slave1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pass gate
xslave1_in_p master1_b ck1_b slave1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
xslave1_fwd_p q1 slave1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter
xslave1_fwd_n q1 slave1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the output inverter
xslave1_keep_p slave1_fb q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xslave1_keep_n slave1_fb q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xslave1_hold_n slave1_fb ck1_b slave1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper gate
xslave1_hold_p slave1_fb ck1 slave1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper gate
xout1_p q1_b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ feeds back to the master and clocks the next stage
xout1_n q1_b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ feeds back to the master and clocks the next stage

* toggle stage 2
xclock2_n_p ck2_b q1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local clock, slower stage
xclock2_n_n ck2_b q1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock, slower stage
xclock2_p_p ck2 ck2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local clock, drives four gates
xclock2_p_n ck2 ck2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock, drives four gates
xmaster2_in_n q2_b ck2_b master2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pass gate
xmaster2_in_p q2_b ck2 master2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
xmaster2_fwd_p master2_b master2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave pass gate
xmaster2_fwd_n master2_b master2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave pass gate
xmaster2_keep_p master2_fb master2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xmaster2_keep_n master2_fb master2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xmaster2_hold_n master2_fb ck2 master2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper gate
xmaster2_hold_p master2_fb ck2_b master2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper gate
xslave2_in_n master2_b ck2 slave2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pass gate
xslave2_in_p master2_b ck2_b slave2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
xslave2_fwd_p q2 slave2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter
xslave2_fwd_n q2 slave2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the output inverter
xslave2_keep_p slave2_fb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xslave2_keep_n slave2_fb q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xslave2_hold_n slave2_fb ck2_b slave2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper gate
xslave2_hold_p slave2_fb ck2 slave2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper gate
xout2_p q2_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ feeds back to the master and clocks the next stage
xout2_n q2_b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ feeds back to the master and clocks the next stage

* toggle stage 3
xclock3_n_p ck3_b q2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local clock, slower stage
xclock3_n_n ck3_b q2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock, slower stage
xclock3_p_p ck3 ck3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local clock, drives four gates
xclock3_p_n ck3 ck3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock, drives four gates
xmaster3_in_n q3_b ck3_b master3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pass gate
xmaster3_in_p q3_b ck3 master3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
xmaster3_fwd_p master3_b master3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave pass gate
xmaster3_fwd_n master3_b master3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave pass gate
xmaster3_keep_p master3_fb master3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xmaster3_keep_n master3_fb master3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xmaster3_hold_n master3_fb ck3 master3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper gate
xmaster3_hold_p master3_fb ck3_b master3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper gate
xslave3_in_n master3_b ck3 slave3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pass gate
xslave3_in_p master3_b ck3_b slave3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
xslave3_fwd_p q3 slave3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter
xslave3_fwd_n q3 slave3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the output inverter
xslave3_keep_p slave3_fb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xslave3_keep_n slave3_fb q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the pass gate
xslave3_hold_n slave3_fb ck3_b slave3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper gate
xslave3_hold_p slave3_fb ck3 slave3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper gate
xout3_p q3_b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ feeds back to the master and clocks the next stage
xout3_n q3_b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ feeds back to the master and clocks the next stage

* output buffer
xfdiv_pre_p fdiv_b q3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ isolates the last stage
xfdiv_pre_n fdiv_b q3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ isolates the last stage
xfdiv_drive_p fdiv fdiv_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the counter clock in the logic
xfdiv_drive_n fdiv fdiv_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the counter clock in the logic

* wire loads
cw_clock clock vss 4f $ 20 um
.ends count_divider
