* Bias current DAC
.subckt bias_dac iref code0 code1 code2 code3 code4 code5 code6 ic_rep ic_a ic_b ic_mux vdd vss

* invert the code bits
xcode0_p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives switch gates only
xcode0_n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives switch gates only
xcode1_p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives switch gates only
xcode1_n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives switch gates only
xcode2_p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives switch gates only
xcode2_n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives switch gates only
xcode3_p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives switch gates only
xcode3_n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives switch gates only
xcode4_p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives switch gates only
xcode4_n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives switch gates only
xcode5_p code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives switch gates only
xcode5_n code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives switch gates only
xcode6_p code6_b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, drives switch gates only
xcode6_n code6_b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, drives switch gates only

* mirror the reference
* Every grouped device carries mult next to m because the kit scales mismatch by mult
* only, so m alone would give the whole group the mismatch of one unit.
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 units for 20 uA, long for low drain sensitivity
xref_out vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=76 mult=76 $ 25 uA, 76 not 80 to take out the 1 Mohm leak and drain-voltage gain
xcas_n vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16 units, 5 uA
xcas_p vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode leaves 0.35 V across the units

* PMOS reference, cascoded diode
xunit_ref top_ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units, same as an offset branch
xcascode_ref vbp vbpc top_ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit

* output ic_rep, offset branch
xoffset_rep top_offset_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units of 0.39 uA, large for 0.3 % output matching
xoffset_cascode_rep drain_offset_rep vbpc top_offset_rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit
xoffset_switch_rep ic_rep vss drain_offset_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ always on, same drop as a bit switch

* output ic_rep, binary branches
* Every branch keeps its current at all codes and only the switch pair below its
* cascode moves, so the unit gates and vbpc see no step when the code changes.
xbit0_rep top0_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1 unit
xbit0_cascode_rep drain0_rep vbpc top0_rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one cascode unit per current unit
xbit0_switch_rep ic_rep code0_b drain0_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one switch unit per current unit
xbit0_dump_rep vss code0 drain0_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as the switch
xbit1_rep top1_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ 2 units
xbit1_cascode_rep drain1_rep vbpc top1_rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ one cascode unit per current unit
xbit1_switch_rep ic_rep code1_b drain1_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one switch unit per current unit
xbit1_dump_rep vss code1 drain1_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same as the switch
xbit2_rep top2_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ 4 units
xbit2_cascode_rep drain2_rep vbpc top2_rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ one cascode unit per current unit
xbit2_switch_rep ic_rep code2_b drain2_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one switch unit per current unit
xbit2_dump_rep vss code2 drain2_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same as the switch
xbit3_rep top3_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ 8 units
xbit3_cascode_rep drain3_rep vbpc top3_rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 $ one cascode unit per current unit
xbit3_switch_rep ic_rep code3_b drain3_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one switch unit per current unit
xbit3_dump_rep vss code3 drain3_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same as the switch
xbit4_rep top4_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ 16 units
xbit4_cascode_rep drain4_rep vbpc top4_rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 $ one cascode unit per current unit
xbit4_switch_rep ic_rep code4_b drain4_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one switch unit per current unit
xbit4_dump_rep vss code4 drain4_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same as the switch
xbit5_rep top5_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=32 mult=32 $ 32 units
xbit5_cascode_rep drain5_rep vbpc top5_rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 $ one cascode unit per current unit
xbit5_switch_rep ic_rep code5_b drain5_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one switch unit per current unit
xbit5_dump_rep vss code5 drain5_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same as the switch
xbit6_rep top6_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units
xbit6_cascode_rep drain6_rep vbpc top6_rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit
xbit6_switch_rep ic_rep code6_b drain6_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ one switch unit per current unit
xbit6_dump_rep vss code6 drain6_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ same as the switch

* output ic_a, offset branch
xoffset_a top_offset_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units of 0.39 uA, large for 0.3 % output matching
xoffset_cascode_a drain_offset_a vbpc top_offset_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit
xoffset_switch_a ic_a vss drain_offset_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ always on, same drop as a bit switch

* output ic_a, binary branches
xbit0_a top0_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1 unit
xbit0_cascode_a drain0_a vbpc top0_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one cascode unit per current unit
xbit0_switch_a ic_a code0_b drain0_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one switch unit per current unit
xbit0_dump_a vss code0 drain0_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as the switch
xbit1_a top1_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ 2 units
xbit1_cascode_a drain1_a vbpc top1_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ one cascode unit per current unit
xbit1_switch_a ic_a code1_b drain1_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one switch unit per current unit
xbit1_dump_a vss code1 drain1_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same as the switch
xbit2_a top2_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ 4 units
xbit2_cascode_a drain2_a vbpc top2_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ one cascode unit per current unit
xbit2_switch_a ic_a code2_b drain2_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one switch unit per current unit
xbit2_dump_a vss code2 drain2_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same as the switch
xbit3_a top3_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ 8 units
xbit3_cascode_a drain3_a vbpc top3_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 $ one cascode unit per current unit
xbit3_switch_a ic_a code3_b drain3_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one switch unit per current unit
xbit3_dump_a vss code3 drain3_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same as the switch
xbit4_a top4_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ 16 units
xbit4_cascode_a drain4_a vbpc top4_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 $ one cascode unit per current unit
xbit4_switch_a ic_a code4_b drain4_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one switch unit per current unit
xbit4_dump_a vss code4 drain4_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same as the switch
xbit5_a top5_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=32 mult=32 $ 32 units
xbit5_cascode_a drain5_a vbpc top5_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 $ one cascode unit per current unit
xbit5_switch_a ic_a code5_b drain5_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one switch unit per current unit
xbit5_dump_a vss code5 drain5_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same as the switch
xbit6_a top6_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units
xbit6_cascode_a drain6_a vbpc top6_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit
xbit6_switch_a ic_a code6_b drain6_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ one switch unit per current unit
xbit6_dump_a vss code6 drain6_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ same as the switch

* output ic_b, offset branch
xoffset_b top_offset_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units of 0.39 uA, large for 0.3 % output matching
xoffset_cascode_b drain_offset_b vbpc top_offset_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit
xoffset_switch_b ic_b vss drain_offset_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ always on, same drop as a bit switch

* output ic_b, binary branches
xbit0_b top0_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1 unit
xbit0_cascode_b drain0_b vbpc top0_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one cascode unit per current unit
xbit0_switch_b ic_b code0_b drain0_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one switch unit per current unit
xbit0_dump_b vss code0 drain0_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as the switch
xbit1_b top1_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ 2 units
xbit1_cascode_b drain1_b vbpc top1_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ one cascode unit per current unit
xbit1_switch_b ic_b code1_b drain1_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one switch unit per current unit
xbit1_dump_b vss code1 drain1_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same as the switch
xbit2_b top2_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ 4 units
xbit2_cascode_b drain2_b vbpc top2_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ one cascode unit per current unit
xbit2_switch_b ic_b code2_b drain2_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one switch unit per current unit
xbit2_dump_b vss code2 drain2_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same as the switch
xbit3_b top3_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ 8 units
xbit3_cascode_b drain3_b vbpc top3_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 $ one cascode unit per current unit
xbit3_switch_b ic_b code3_b drain3_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one switch unit per current unit
xbit3_dump_b vss code3 drain3_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same as the switch
xbit4_b top4_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ 16 units
xbit4_cascode_b drain4_b vbpc top4_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 $ one cascode unit per current unit
xbit4_switch_b ic_b code4_b drain4_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one switch unit per current unit
xbit4_dump_b vss code4 drain4_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same as the switch
xbit5_b top5_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=32 mult=32 $ 32 units
xbit5_cascode_b drain5_b vbpc top5_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 $ one cascode unit per current unit
xbit5_switch_b ic_b code5_b drain5_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one switch unit per current unit
xbit5_dump_b vss code5 drain5_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same as the switch
xbit6_b top6_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units
xbit6_cascode_b drain6_b vbpc top6_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit
xbit6_switch_b ic_b code6_b drain6_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ one switch unit per current unit
xbit6_dump_b vss code6 drain6_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ same as the switch

* output ic_mux, offset branch
xoffset_mux top_offset_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units of 0.39 uA, large for 0.3 % output matching
xoffset_cascode_mux drain_offset_mux vbpc top_offset_mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit
xoffset_switch_mux ic_mux vss drain_offset_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ always on, same drop as a bit switch

* output ic_mux, binary branches
xbit0_mux top0_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1 unit
xbit0_cascode_mux drain0_mux vbpc top0_mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one cascode unit per current unit
xbit0_switch_mux ic_mux code0_b drain0_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one switch unit per current unit
xbit0_dump_mux vss code0 drain0_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as the switch
xbit1_mux top1_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2 $ 2 units
xbit1_cascode_mux drain1_mux vbpc top1_mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ one cascode unit per current unit
xbit1_switch_mux ic_mux code1_b drain1_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one switch unit per current unit
xbit1_dump_mux vss code1 drain1_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ same as the switch
xbit2_mux top2_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ 4 units
xbit2_cascode_mux drain2_mux vbpc top2_mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ one cascode unit per current unit
xbit2_switch_mux ic_mux code2_b drain2_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one switch unit per current unit
xbit2_dump_mux vss code2 drain2_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ same as the switch
xbit3_mux top3_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ 8 units
xbit3_cascode_mux drain3_mux vbpc top3_mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 $ one cascode unit per current unit
xbit3_switch_mux ic_mux code3_b drain3_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one switch unit per current unit
xbit3_dump_mux vss code3 drain3_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ same as the switch
xbit4_mux top4_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ 16 units
xbit4_cascode_mux drain4_mux vbpc top4_mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 $ one cascode unit per current unit
xbit4_switch_mux ic_mux code4_b drain4_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ one switch unit per current unit
xbit4_dump_mux vss code4 drain4_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ same as the switch
xbit5_mux top5_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=32 mult=32 $ 32 units
xbit5_cascode_mux drain5_mux vbpc top5_mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 $ one cascode unit per current unit
xbit5_switch_mux ic_mux code5_b drain5_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ one switch unit per current unit
xbit5_dump_mux vss code5 drain5_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 $ same as the switch
xbit6_mux top6_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=64 mult=64 $ 64 units
xbit6_cascode_mux drain6_mux vbpc top6_mux vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64 $ one cascode unit per current unit
xbit6_switch_mux ic_mux code6_b drain6_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ one switch unit per current unit
xbit6_dump_mux vss code6 drain6_mux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64 $ same as the switch

* decouple bias lines to vdd
xdecap_vbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF besides the unit gates
xdecap_vbpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF against coupling from the outputs

* wire loads
cw_vbp vbp vss 20f $ 100 um
cw_vbpc vbpc vss 20f $ 100 um
.ends bias_dac
