* Replica oscillator
.subckt replica_osc ic trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 trim_r6 clk_rep vdd vss

* buffer the trim bits
xtb0_r_n tb0_r trim_r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xtb0_r_p tb0_r trim_r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xt0_r_n t0_r tb0_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xt0_r_p t0_r tb0_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xtb1_r_n tb1_r trim_r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xtb1_r_p tb1_r trim_r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xt1_r_n t1_r tb1_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xt1_r_p t1_r tb1_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xtb2_r_n tb2_r trim_r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xtb2_r_p tb2_r trim_r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xt2_r_n t2_r tb2_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xt2_r_p t2_r tb2_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xtb3_r_n tb3_r trim_r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xtb3_r_p tb3_r trim_r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xt3_r_n t3_r tb3_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xt3_r_p t3_r tb3_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xtb4_r_n tb4_r trim_r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xtb4_r_p tb4_r trim_r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xt4_r_n t4_r tb4_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xt4_r_p t4_r tb4_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xtb5_r_n tb5_r trim_r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xtb5_r_p tb5_r trim_r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xt5_r_n t5_r tb5_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xt5_r_p t5_r tb5_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xtb6_r_n tb6_r trim_r6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xtb6_r_p tb6_r trim_r6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 m=1 mult=1 $ weak, so tb's edges are slow and its switches lead t's
xt6_r_n t6_r tb6_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge
xt6_r_p t6_r tb6_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ strong, switches t near the middle of the slow tb edge

* Every device of the ring, its bias and the pair's gate logic is four units
* in parallel, so one oscillator's random mismatch is half that of a single
* ring at the same frequency. The clock tap, its buffer and the wire loads
* stay single, which leaves the ring about 7 % faster at equal current.

* bias
* The bias diodes, their main and trim sources and the decoupling are many
* units wide, because the diodes set most of the remaining mismatch. Mirror
* units stay at the single ring's density, so a trim step kicks the bias
* lines no harder than before. The input diode's 62 units take back most of
* the 7 %. The bias diodes have 18 starving units, so the ring runs 1.78
* times the current that 32 units gave on the same bias, which pays for the
* drawn pair's wiring and keeps 625 MHz near the schematic's coarse code.
* input diode and pmos reference
xind_r ic ic vss vss sky130_fd_pr__nfet_01v8 w=62 l=2 ad=17.67 as=17.67 pd=124.57 ps=124.57 m=1 mult=1 $ input diode, 62 units, so one unit carries ic/62
xpsrc_r pref_r ic vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=8.96 as=18.24 pd=64.28 ps=128.57 m=2 mult=2 $ 128 units into the pmos reference
xpref_r pref_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=8.96 as=18.24 pd=64.28 ps=128.57 m=2 mult=2 $ pmos reference diode, 128 units, long for a low drain sensitivity
cw_pref_r pref_r vss 12f $ 60 um

* nmos bias diode and its main source
xnbd_r vbn_r vbn_r vss vss sky130_fd_pr__nfet_01v8 w=30.24 l=0.15 ad=8.6184 as=8.6184 pd=61.05 ps=61.05 m=1 mult=1 $ nmos bias diode, 18 starving units, 1.78 times the ring's density
xnmain_r nmain_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=95.455 l=2 ad=14.622 as=19.6551 pd=104.439 ps=139.256 m=11 mult=11 $ 1050 units, so trim code t gives 5 (210 + t), a span wide enough up at slow
xnmains_r vbn_r vss nmain_r vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.3216 as=15.3216 pd=108.09 ps=108.09 m=1 mult=1 $ always on, same drop as a trim switch

* pmos bias diode and its main sink
* The pmos diode takes its current from a low-overdrive nmos sink on ic, not from a
* copy of vbn, so the stack keeps its headroom at code 127 and trim 127 at 1.71 V.
xpbd_r vbp_r vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=90.72 l=0.15 ad=25.8552 as=25.8552 pd=182.01 ps=182.01 m=1 mult=1 $ pmos bias diode, 18 starving units, 1.78 times the ring's density
xpmain_r pmain_r ic vss vss sky130_fd_pr__nfet_01v8 w=95.455 l=2 ad=14.622 as=19.6551 pd=104.439 ps=139.256 m=11 mult=11 $ 1050 units, so trim code t gives 5 (210 + t), a span wide enough up at slow
xpmains_r vbp_r vdd pmain_r vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 ad=15.3216 as=15.3216 pd=108.09 ps=108.09 m=1 mult=1 $ always on, same drop as a trim switch

* dump diodes
* Half the trim current is dumped at trim 63 and 64, so dump diodes of four units sit
* within a few millivolts of the bias diodes there, and a step of the top bit moves
* little charge between a branch's drawn node and the bias lines.
xndd_r dn_r dn_r vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ nmos dump diode, the bias diode's density at trim 63
xpdd_r dp_r dp_r vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 ad=5.7456 as=5.7456 pd=40.89 ps=40.89 m=1 mult=1 $ pmos dump diode, the bias diode's density at trim 63

* trim branches
* Each branch runs at all codes and is steered to its diode or to a dump diode, so a
* code step moves no charge on pref or ic.
xtn0_r tn0_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.425 as=1.425 pd=10.57 ps=10.57 m=1 mult=1 $ into the nmos diode, 5 units
xtn0on_r vbn_r tb0_r tn0_r vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0.5985 pd=4.77 ps=4.77 m=1 mult=1 $ steers to the nmos diode, a switch unit for each mirror unit as in the 10-unit branch, so the same drop
xtn0off_r dn_r t0_r tn0_r vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0.5985 pd=4.77 ps=4.77 m=1 mult=1 $ steers to the dump diode, a switch unit for each mirror unit as in the 10-unit branch, so the same drop
xtp0_r tp0_r ic vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.425 as=1.425 pd=10.57 ps=10.57 m=1 mult=1 $ from the pmos diode, 5 units
xtp0on_r vbp_r t0_r tp0_r vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0.5985 pd=4.77 ps=4.77 m=1 mult=1 $ steers to the pmos diode, a switch unit for each mirror unit as in the 10-unit branch, so the same drop
xtp0off_r dp_r tb0_r tp0_r vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0.5985 pd=4.77 ps=4.77 m=1 mult=1 $ steers to the dump diode, a switch unit for each mirror unit as in the 10-unit branch, so the same drop
xtn1_r tn1_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.85 as=2.85 pd=20.57 ps=20.57 m=1 mult=1 $ into the nmos diode, 10 units
xtn1on_r vbn_r tb1_r tn1_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the nmos diode
xtn1off_r dn_r t1_r tn1_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump diode
xtp1_r tp1_r ic vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.85 as=2.85 pd=20.57 ps=20.57 m=1 mult=1 $ from the pmos diode, 10 units
xtp1on_r vbp_r t1_r tp1_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the pmos diode
xtp1off_r dp_r tb1_r tp1_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump diode
xtn2_r tn2_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.7 as=5.7 pd=40.57 ps=40.57 m=1 mult=1 $ into the nmos diode, 20 units
xtn2on_r vbn_r tb2_r tn2_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the nmos diode
xtn2off_r dn_r t2_r tn2_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump diode
xtp2_r tp2_r ic vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.7 as=5.7 pd=40.57 ps=40.57 m=1 mult=1 $ from the pmos diode, 20 units
xtp2on_r vbp_r t2_r tp2_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the pmos diode
xtp2off_r dp_r tb2_r tp2_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump diode
xtn3_r tn3_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.4 as=11.4 pd=80.57 ps=80.57 m=1 mult=1 $ into the nmos diode, 40 units
xtn3on_r vbn_r tb3_r tn3_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the nmos diode
xtn3off_r dn_r t3_r tn3_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump diode
xtp3_r tp3_r ic vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.4 as=11.4 pd=80.57 ps=80.57 m=1 mult=1 $ from the pmos diode, 40 units
xtp3on_r vbp_r t3_r tp3_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the pmos diode
xtp3off_r dp_r tb3_r tp3_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump diode
xtn4_r tn4_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=22.8 as=22.8 pd=160.57 ps=160.57 m=1 mult=1 $ into the nmos diode, 80 units
xtn4on_r vbn_r tb4_r tn4_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the nmos diode
xtn4off_r dn_r t4_r tn4_r vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump diode
xtp4_r tp4_r ic vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=22.8 as=22.8 pd=160.57 ps=160.57 m=1 mult=1 $ from the pmos diode, 80 units
xtp4on_r vbp_r t4_r tp4_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the pmos diode
xtp4off_r dp_r tb4_r tp4_r vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.197 as=1.197 pd=8.97 ps=8.97 m=1 mult=1 $ steers to the dump diode
xtn5_r tn5_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=11.2 as=22.8 pd=80.28 ps=160.57 m=2 mult=2 $ into the nmos diode, 160 units
xtn5on_r vbn_r tb5_r tn5_r vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.394 as=2.394 pd=17.37 ps=17.37 m=1 mult=1 $ steers to the nmos diode
xtn5off_r dn_r t5_r tn5_r vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.394 as=2.394 pd=17.37 ps=17.37 m=1 mult=1 $ steers to the dump diode
xtp5_r tp5_r ic vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=11.2 as=22.8 pd=80.28 ps=160.57 m=2 mult=2 $ from the pmos diode, 160 units
xtp5on_r vbp_r t5_r tp5_r vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.394 as=2.394 pd=17.37 ps=17.37 m=1 mult=1 $ steers to the pmos diode
xtp5off_r dp_r tb5_r tp5_r vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.394 as=2.394 pd=17.37 ps=17.37 m=1 mult=1 $ steers to the dump diode
xtn6_r tn6_r pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=11.2 as=17 pd=80.28 ps=120.425 m=4 mult=4 $ into the nmos diode, 320 units
xtn6on_r vbn_r tb6_r tn6_r vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.788 as=4.788 pd=34.17 ps=34.17 m=1 mult=1 $ steers to the nmos diode
xtn6off_r dn_r t6_r tn6_r vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.788 as=4.788 pd=34.17 ps=34.17 m=1 mult=1 $ steers to the dump diode
xtp6_r tp6_r ic vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=11.2 as=17 pd=80.28 ps=120.425 m=4 mult=4 $ from the pmos diode, 320 units
xtp6on_r vbp_r t6_r tp6_r vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=4.788 as=4.788 pd=34.17 ps=34.17 m=1 mult=1 $ steers to the pmos diode
xtp6off_r dp_r tb6_r tp6_r vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=4.788 as=4.788 pd=34.17 ps=34.17 m=1 mult=1 $ steers to the dump diode

* decoupling
xdcn_r vss vbn_r vss vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=22.8 as=0 pd=160.57 ps=0 m=4 mult=4 $ about 27.2 pF on vbn, sixteen times the single ring's, slows the bias after a trim step
xdcp_r vdd vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=22.8 as=0 pd=160.57 ps=0 m=4 mult=4 $ about 27.2 pF on vbp, sixteen times the single ring's, slows the bias after a trim step
xdcr_r vdd pref_r vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.4 as=0 pd=80.57 ps=0 m=1 mult=1 $ quiet pmos reference, 8 units
cw_vbn_r vbn_r vss 12f $ 60 um
cw_vbp_r vbp_r vss 12f $ 60 um

* ring, gate tied open
* Starving units are wide and short so that they stay saturated near 625 MHz at
* every corner, which keeps d ln f / d ln I and so the trim step nearly constant.
* first gate stage
xg1_r_ap g1_r_pa end_r vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.582 as=1.582 pd=11.5767 ps=11.5767 m=3 mult=3 $ ring input
xg1_r_onp0 g1_r vss g1_r_pa vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.582 as=1.582 pd=11.5767 ps=11.5767 m=3 mult=3 $ gate switch
xg1_r_onn0 g1_r vdd g1_r_na vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ low threshold for a fast restart
xg1_r_an g1_r_na end_r vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ ring input, low threshold
xg1_r_rp g1_r_pr0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ restart input
xg1_r_offp0 g1_r vdd g1_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ restart switch
xg1_r_offn0 g1_r vss g1_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9576 as=0.3528 pd=7.29 ps=3.57 m=1 mult=1 $ restart switch, low threshold
xg1_r_rn g1_r_nr0 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.3528 as=0.9576 pd=3.57 ps=7.29 m=1 mult=1 $ restart input, low threshold

* first segment
xs1a_r_ps s1a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 ad=11.4912 as=11.4912 pd=81.21 ps=81.21 m=1 mult=1 $ starving source, 8 starving units
xs1a_r_p s1a_r g1_r s1a_r_tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage
xs1a_r_n s1a_r g1_r s1a_r_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93 m=2 mult=2 $ ring stage
xs1a_r_ns s1a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8304 as=3.8304 pd=27.45 ps=27.45 m=1 mult=1 $ starving sink, 8 starving units
xs1b_r_ps s1b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=7.056 as=14.364 pd=50.68 ps=101.37 m=2 mult=2 $ starving source, 20 starving units
xs1b_r_p s1_r s1a_r s1b_r_tp vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.176 as=2.394 pd=8.68 ps=17.37 m=2 mult=2 $ ring stage, drives the gate stage and the tap
xs1b_r_n s1_r s1a_r s1b_r_tn vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage, drives the gate stage and the tap
xs1b_r_ns s1b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.576 as=9.576 pd=67.77 ps=67.77 m=1 mult=1 $ starving sink, 20 starving units

* second gate stage
xg2_r_ap g2_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.582 as=1.582 pd=11.5767 ps=11.5767 m=3 mult=3 $ ring input
xg2_r_onp0 g2_r vss g2_r_pa vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.582 as=1.582 pd=11.5767 ps=11.5767 m=3 mult=3 $ gate switch
xg2_r_onn0 g2_r vdd g2_r_na vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ low threshold for a fast restart
xg2_r_an g2_r_na s1_r vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9152 as=1.9152 pd=14.01 ps=14.01 m=1 mult=1 $ ring input, low threshold
xg2_r_rp g2_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ restart input
xg2_r_offp0 g2_r vdd g2_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ restart switch
xg2_r_offn0 g2_r vss g2_r_nr0 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9576 as=0.3528 pd=7.29 ps=3.57 m=1 mult=1 $ restart switch, low threshold
xg2_r_rn g2_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.3528 as=0.9576 pd=3.57 ps=7.29 m=1 mult=1 $ restart input, low threshold
xg2ld_r_n vss g2_r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.071 as=0 pd=7.985 ps=0 m=2 mult=2 $ same load as the tracking input on g1
xg2ld_r_p vdd g2_r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.071 as=0 pd=7.985 ps=0 m=2 mult=2 $ same load as the tracking input on g1

* second segment
xs2a_r_ps s2a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 ad=11.4912 as=11.4912 pd=81.21 ps=81.21 m=1 mult=1 $ starving source, 8 starving units
xs2a_r_p s2a_r g2_r s2a_r_tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage
xs2a_r_n s2a_r g2_r s2a_r_tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4788 pd=1.96 ps=3.93 m=2 mult=2 $ ring stage
xs2a_r_ns s2a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8304 as=3.8304 pd=27.45 ps=27.45 m=1 mult=1 $ starving sink, 8 starving units
xs2b_r_ps s2b_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=7.056 as=14.364 pd=50.68 ps=101.37 m=2 mult=2 $ starving source, 20 starving units
xs2b_r_p s2_r s2a_r s2b_r_tp vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.176 as=2.394 pd=8.68 ps=17.37 m=2 mult=2 $ ring stage, drives the ring end
xs2b_r_n s2_r s2a_r s2b_r_tn vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 m=2 mult=2 $ ring stage, drives the ring end
xs2b_r_ns s2b_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.576 as=9.576 pd=67.77 ps=67.77 m=1 mult=1 $ starving sink, 20 starving units

* ring end
xend_r_n end_r s2_r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=0.7056 as=1.4364 pd=5.32 ps=10.65 m=2 mult=2 $ unstarved, odd inversion count
xend_r_p end_r s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.2656 as=1.2656 pd=9.3367 ps=9.3367 m=3 mult=3 $ unstarved, odd inversion count
xs2ld_r_n vss s2_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0 pd=2.25 ps=0 m=1 mult=1 $ same load as the four tap inputs on s1
xs2ld_r_p vdd s2_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0 pd=4.77 ps=0 m=1 mult=1 $ same load as the four tap inputs on s1
xg1ld_r_n vss g1_r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ same load as the tracking input in the pair
xg1ld_r_p vdd g1_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4 $ same load as the tracking input in the pair

* clock tap and buffer
xtap_r_ap tap_r_pa s1_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.2205 as=0.5985 pd=2.31 ps=4.77 m=1 mult=1 $ ring input
xtap_r_onp0 tap_r vss tap_r_pa vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0.2205 pd=4.77 ps=2.31 m=1 mult=1 $ gate switch
xtap_r_onn0 tap_r vdd tap_r_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.0882 pd=2.25 ps=1.05 m=1 mult=1 $ gate switch, tied on
xtap_r_an tap_r_na s1_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2394 pd=1.05 ps=2.25 m=1 mult=1 $ ring input copy
xtap_r_rp tap_r_pr0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.2205 as=0.5985 pd=2.31 ps=4.77 m=1 mult=1 $ restart input
xtap_r_offp0 tap_r vdd tap_r_pr0 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.5985 as=0.2205 pd=4.77 ps=2.31 m=1 mult=1 $ restart switch
xtap_r_offn0 tap_r vss tap_r_nr0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.0882 pd=2.25 ps=1.05 m=1 mult=1 $ restart switch, tied off
xtap_r_rn tap_r_nr0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2394 pd=1.05 ps=2.25 m=1 mult=1 $ restart input copy
xcb_r_n clk_rep tap_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 m=1 mult=1 $ drives 100 um, clock_mux and count_divider
xcb_r_p clk_rep tap_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9576 as=0.9576 pd=7.29 ps=7.29 m=1 mult=1 $ drives 100 um, clock_mux and count_divider

* extracted loads
* Written by layout/replica_match.py from the pair's extraction (signoff extract signoff/gated_osc_pair.toml gated_osc_pair --to build/extracted_loads).
cw_clk_rep_g2_r clk_rep g2_r 0.0519f
cw_clk_rep_s1_r clk_rep s1_r 0.1155f
cw_clk_rep_s2a_r clk_rep s2a_r 0.0556f
cw_clk_rep_s2a_r_tn clk_rep s2a_r_tn 0.0535f
cw_clk_rep_s2a_r_tp clk_rep s2a_r_tp 0.0741f
cw_clk_rep_tap_r clk_rep tap_r 0.2897f
cw_clk_rep_vbp_r clk_rep vbp_r 0.1107f
cw_clk_rep_vdd clk_rep vdd 2.4622f
cw_clk_rep_vss clk_rep vss 4.7879f
cw_dn_r_dp_r dn_r dp_r 3.3985f
cw_dn_r_pref_r dn_r pref_r 1.6095f
cw_dn_r_t0_r dn_r t0_r 0.8828f
cw_dn_r_t1_r dn_r t1_r 0.8826f
cw_dn_r_t2_r dn_r t2_r 0.7515f
cw_dn_r_t3_r dn_r t3_r 0.3459f
cw_dn_r_t4_r dn_r t4_r 0.3458f
cw_dn_r_t5_r dn_r t5_r 0.3836f
cw_dn_r_t6_r dn_r t6_r 0.4887f
cw_dn_r_tb0_r dn_r tb0_r 0.1589f
cw_dn_r_tb1_r dn_r tb1_r 0.5446f
cw_dn_r_tb2_r dn_r tb2_r 0.8789f
cw_dn_r_tb3_r dn_r tb3_r 0.5380f
cw_dn_r_tb4_r dn_r tb4_r 0.6237f
cw_dn_r_tb5_r dn_r tb5_r 0.6118f
cw_dn_r_tb6_r dn_r tb6_r 0.2843f
cw_dn_r_tn0_r dn_r tn0_r 0.5057f
cw_dn_r_tn1_r dn_r tn1_r 0.6499f
cw_dn_r_tn2_r dn_r tn2_r 0.6498f
cw_dn_r_tn3_r dn_r tn3_r 0.6496f
cw_dn_r_tn4_r dn_r tn4_r 0.6496f
cw_dn_r_tn5_r dn_r tn5_r 0.9252f
cw_dn_r_tn6_r dn_r tn6_r 3.2621f
cw_dn_r_vbn_r dn_r vbn_r 6.7961f
cw_dn_r_vbp_r dn_r vbp_r 0.3790f
cw_dn_r_vdd dn_r vdd 3.3151f
cw_dn_r_vss dn_r vss 9.8088f
cw_dp_r_pref_r dp_r pref_r 0.7280f
cw_dp_r_t0_r dp_r t0_r 0.2246f
cw_dp_r_t1_r dp_r t1_r 0.7350f
cw_dp_r_t2_r dp_r t2_r 0.8458f
cw_dp_r_t3_r dp_r t3_r 0.6274f
cw_dp_r_t4_r dp_r t4_r 0.6717f
cw_dp_r_t5_r dp_r t5_r 0.6743f
cw_dp_r_t6_r dp_r t6_r 0.3441f
cw_dp_r_tb0_r dp_r tb0_r 0.7788f
cw_dp_r_tb1_r dp_r tb1_r 0.8468f
cw_dp_r_tb2_r dp_r tb2_r 0.7511f
cw_dp_r_tb3_r dp_r tb3_r 0.3208f
cw_dp_r_tb4_r dp_r tb4_r 0.3314f
cw_dp_r_tb5_r dp_r tb5_r 0.3552f
cw_dp_r_tb6_r dp_r tb6_r 0.4583f
cw_dp_r_tp0_r dp_r tp0_r 0.5057f
cw_dp_r_tp1_r dp_r tp1_r 0.6499f
cw_dp_r_tp2_r dp_r tp2_r 0.6509f
cw_dp_r_tp3_r dp_r tp3_r 0.6496f
cw_dp_r_tp4_r dp_r tp4_r 0.6496f
cw_dp_r_tp5_r dp_r tp5_r 0.9252f
cw_dp_r_tp6_r dp_r tp6_r 3.2621f
cw_dp_r_vbn_r dp_r vbn_r 0.7751f
cw_dp_r_vbp_r dp_r vbp_r 6.8266f
cw_dp_r_vdd dp_r vdd 6.5246f
cw_dp_r_vss dp_r vss 11.0076f
cw_end_r_g1_r end_r g1_r 1.2334f
cw_end_r_g1_r_na end_r g1_r_na 0.4398f
cw_end_r_g1_r_pa end_r g1_r_pa 0.5374f
cw_end_r_s1a_r end_r s1a_r 0.6208f
cw_end_r_s1a_r_tn end_r s1a_r_tn 0.1805f
cw_end_r_s1a_r_tp end_r s1a_r_tp 0.2125f
cw_end_r_s2_r end_r s2_r 1.2811f
cw_end_r_vbn_r end_r vbn_r 0.2108f
cw_end_r_vbp_r end_r vbp_r 0.1835f
cw_end_r_vdd end_r vdd 4.2912f
cw_end_r_vss end_r vss 6.4610f
cw_g1_r_g1_r_na g1_r g1_r_na 0.9018f
cw_g1_r_g1_r_pa g1_r g1_r_pa 3.1695f
cw_g1_r_g1_r_pr0 g1_r g1_r_pr0 2.0478f
cw_g1_r_s1a_r g1_r s1a_r 0.8558f
cw_g1_r_s1a_r_tn g1_r s1a_r_tn 0.7623f
cw_g1_r_s1a_r_tp g1_r s1a_r_tp 1.2399f
cw_g1_r_vbn_r g1_r vbn_r 0.3724f
cw_g1_r_vbp_r g1_r vbp_r 0.3826f
cw_g1_r_vdd g1_r vdd 3.5349f
cw_g1_r_vss g1_r vss 30.6145f
cw_g1_r_na_s1a_r_tn g1_r_na s1a_r_tn 0.1013f
cw_g1_r_na_vbn_r g1_r_na vbn_r 0.0875f
cw_g1_r_na_vdd g1_r_na vdd 0.0814f
cw_g1_r_na_vss g1_r_na vss 3.0271f
cw_g1_r_pa_vbp_r g1_r_pa vbp_r 0.1746f
cw_g1_r_pa_vdd g1_r_pa vdd 2.8262f
cw_g1_r_pa_vss g1_r_pa vss 2.7775f
cw_g1_r_pr0_vbp_r g1_r_pr0 vbp_r 0.1261f
cw_g1_r_pr0_vdd g1_r_pr0 vdd 1.7765f
cw_g1_r_pr0_vss g1_r_pr0 vss 2.6052f
cw_g2_r_g2_r_na g2_r g2_r_na 1.0626f
cw_g2_r_g2_r_pa g2_r g2_r_pa 3.6412f
cw_g2_r_g2_r_pr0 g2_r g2_r_pr0 1.9430f
cw_g2_r_s1_r g2_r s1_r 1.0690f
cw_g2_r_s2a_r g2_r s2a_r 1.8338f
cw_g2_r_s2a_r_tn g2_r s2a_r_tn 0.5491f
cw_g2_r_s2a_r_tp g2_r s2a_r_tp 0.4496f
cw_g2_r_vbn_r g2_r vbn_r 0.2021f
cw_g2_r_vbp_r g2_r vbp_r 0.4537f
cw_g2_r_vdd g2_r vdd 3.0326f
cw_g2_r_vss g2_r vss 7.8588f
cw_g2_r_na_s1_r g2_r_na s1_r 0.3898f
cw_g2_r_na_vdd g2_r_na vdd 0.0814f
cw_g2_r_na_vss g2_r_na vss 2.1195f
cw_g2_r_pa_s1_r g2_r_pa s1_r 1.2058f
cw_g2_r_pa_s2a_r g2_r_pa s2a_r 0.1630f
cw_g2_r_pa_vbp_r g2_r_pa vbp_r 0.1809f
cw_g2_r_pa_vdd g2_r_pa vdd 2.7860f
cw_g2_r_pa_vss g2_r_pa vss 2.6011f
cw_g2_r_pr0_s1_r g2_r_pr0 s1_r 0.1337f
cw_g2_r_pr0_s2a_r g2_r_pr0 s2a_r 0.2393f
cw_g2_r_pr0_vbp_r g2_r_pr0 vbp_r 0.1977f
cw_g2_r_pr0_vdd g2_r_pr0 vdd 1.8151f
cw_g2_r_pr0_vss g2_r_pr0 vss 2.4187f
cw_nmain_r_pref_r nmain_r pref_r 78.1012f
cw_nmain_r_vbn_r nmain_r vbn_r 9.7696f
cw_nmain_r_vdd nmain_r vdd 59.5432f
cw_nmain_r_vss nmain_r vss 0.2078f
cw_pmain_r_vbp_r pmain_r vbp_r 9.7696f
cw_pmain_r_vdd pmain_r vdd 1.3532f
cw_pmain_r_vss pmain_r vss 116.9882f
cw_pref_r_t0_r pref_r t0_r 0.1953f
cw_pref_r_t1_r pref_r t1_r 0.1558f
cw_pref_r_t2_r pref_r t2_r 0.1413f
cw_pref_r_t3_r pref_r t3_r 0.1414f
cw_pref_r_t4_r pref_r t4_r 0.1700f
cw_pref_r_t5_r pref_r t5_r 0.1771f
cw_pref_r_t6_r pref_r t6_r 0.1776f
cw_pref_r_tb0_r pref_r tb0_r 0.3030f
cw_pref_r_tb1_r pref_r tb1_r 0.1737f
cw_pref_r_tb2_r pref_r tb2_r 0.1725f
cw_pref_r_tb3_r pref_r tb3_r 0.1727f
cw_pref_r_tb4_r pref_r tb4_r 0.1872f
cw_pref_r_tb5_r pref_r tb5_r 0.1693f
cw_pref_r_tb6_r pref_r tb6_r 0.1617f
cw_pref_r_tn0_r pref_r tn0_r 0.5065f
cw_pref_r_tn1_r pref_r tn1_r 1.0070f
cw_pref_r_tn2_r pref_r tn2_r 1.7180f
cw_pref_r_tn3_r pref_r tn3_r 3.1517f
cw_pref_r_tn4_r pref_r tn4_r 6.0143f
cw_pref_r_tn5_r pref_r tn5_r 12.0733f
cw_pref_r_tn6_r pref_r tn6_r 24.0176f
cw_pref_r_vbn_r pref_r vbn_r 2.4498f
cw_pref_r_vbp_r pref_r vbp_r 15.2959f
cw_pref_r_vdd pref_r vdd 157.1100f
cw_pref_r_vss pref_r vss 38.4570f
cw_s1_r_s1a_r s1_r s1a_r 0.9598f
cw_s1_r_s1b_r_tn s1_r s1b_r_tn 1.5250f
cw_s1_r_s1b_r_tp s1_r s1b_r_tp 1.9370f
cw_s1_r_s2_r s1_r s2_r 0.6428f
cw_s1_r_s2a_r s1_r s2a_r 1.3588f
cw_s1_r_s2a_r_tp s1_r s2a_r_tp 0.0746f
cw_s1_r_s2b_r_tp s1_r s2b_r_tp 0.2947f
cw_s1_r_tap_r s1_r tap_r 0.6707f
cw_s1_r_vbn_r s1_r vbn_r 0.2326f
cw_s1_r_vbp_r s1_r vbp_r 0.4820f
cw_s1_r_vdd s1_r vdd 2.7387f
cw_s1_r_vss s1_r vss 8.2953f
cw_s1a_r_s1a_r_tn s1a_r s1a_r_tn 1.0313f
cw_s1a_r_s1a_r_tp s1a_r s1a_r_tp 1.3119f
cw_s1a_r_s1b_r_tn s1a_r s1b_r_tn 0.5246f
cw_s1a_r_s1b_r_tp s1a_r s1b_r_tp 1.3781f
cw_s1a_r_s2_r s1a_r s2_r 1.2936f
cw_s1a_r_vbn_r s1a_r vbn_r 0.2692f
cw_s1a_r_vbp_r s1a_r vbp_r 0.4378f
cw_s1a_r_vdd s1a_r vdd 2.0384f
cw_s1a_r_vss s1a_r vss 3.6094f
cw_s1a_r_tn_vbn_r s1a_r_tn vbn_r 0.6382f
cw_s1a_r_tn_vdd s1a_r_tn vdd 0.1148f
cw_s1a_r_tn_vss s1a_r_tn vss 4.6072f
cw_s1a_r_tp_vbp_r s1a_r_tp vbp_r 0.8248f
cw_s1a_r_tp_vdd s1a_r_tp vdd 10.6891f
cw_s1a_r_tp_vss s1a_r_tp vss 0.6193f
cw_s1b_r_tn_s2_r s1b_r_tn s2_r 0.3272f
cw_s1b_r_tn_s2b_r_tn s1b_r_tn s2b_r_tn 0.0530f
cw_s1b_r_tn_vbn_r s1b_r_tn vbn_r 0.8851f
cw_s1b_r_tn_vdd s1b_r_tn vdd 0.1279f
cw_s1b_r_tn_vss s1b_r_tn vss 9.5025f
cw_s1b_r_tp_s2_r s1b_r_tp s2_r 0.1201f
cw_s1b_r_tp_vbp_r s1b_r_tp vbp_r 1.6280f
cw_s1b_r_tp_vdd s1b_r_tp vdd 19.3346f
cw_s1b_r_tp_vss s1b_r_tp vss 0.7300f
cw_s2_r_s2a_r s2_r s2a_r 0.4606f
cw_s2_r_s2b_r_tn s2_r s2b_r_tn 1.2458f
cw_s2_r_s2b_r_tp s2_r s2b_r_tp 2.3298f
cw_s2_r_vbn_r s2_r vbn_r 0.2888f
cw_s2_r_vbp_r s2_r vbp_r 0.1879f
cw_s2_r_vdd s2_r vdd 2.4842f
cw_s2_r_vss s2_r vss 5.1545f
cw_s2a_r_s2a_r_tn s2a_r s2a_r_tn 0.9472f
cw_s2a_r_s2a_r_tp s2a_r s2a_r_tp 0.9289f
cw_s2a_r_s2b_r_tn s2a_r s2b_r_tn 0.3736f
cw_s2a_r_s2b_r_tp s2a_r s2b_r_tp 1.0741f
cw_s2a_r_tap_r s2a_r tap_r 0.1095f
cw_s2a_r_vbn_r s2a_r vbn_r 0.2883f
cw_s2a_r_vbp_r s2a_r vbp_r 0.4986f
cw_s2a_r_vdd s2a_r vdd 2.1324f
cw_s2a_r_vss s2a_r vss 3.0661f
cw_s2a_r_tn_vbn_r s2a_r_tn vbn_r 0.4280f
cw_s2a_r_tn_vdd s2a_r_tn vdd 0.1221f
cw_s2a_r_tn_vss s2a_r_tn vss 4.3407f
cw_s2a_r_tp_vbp_r s2a_r_tp vbp_r 0.5302f
cw_s2a_r_tp_vdd s2a_r_tp vdd 10.8335f
cw_s2b_r_tn_vbn_r s2b_r_tn vbn_r 0.7088f
cw_s2b_r_tn_vdd s2b_r_tn vdd 0.1189f
cw_s2b_r_tn_vss s2b_r_tn vss 9.4772f
cw_s2b_r_tp_vbp_r s2b_r_tp vbp_r 1.6766f
cw_s2b_r_tp_vdd s2b_r_tp vdd 19.3629f
cw_s2b_r_tp_vss s2b_r_tp vss 0.8096f
cw_t0_r_tb0_r t0_r tb0_r 2.0752f
cw_t0_r_tn0_r t0_r tn0_r 0.3529f
cw_t0_r_tp0_r t0_r tp0_r 0.6302f
cw_t0_r_vbn_r t0_r vbn_r 0.7723f
cw_t0_r_vbp_r t0_r vbp_r 0.4281f
cw_t0_r_vdd t0_r vdd 0.9307f
cw_t0_r_vss t0_r vss 2.5700f
cw_t1_r_tb1_r t1_r tb1_r 1.6654f
cw_t1_r_tn1_r t1_r tn1_r 0.3749f
cw_t1_r_tp1_r t1_r tp1_r 0.6580f
cw_t1_r_vbn_r t1_r vbn_r 0.6785f
cw_t1_r_vbp_r t1_r vbp_r 0.3361f
cw_t1_r_vdd t1_r vdd 0.9861f
cw_t1_r_vss t1_r vss 2.7393f
cw_t2_r_tb2_r t2_r tb2_r 1.7172f
cw_t2_r_tn2_r t2_r tn2_r 0.3749f
cw_t2_r_tp2_r t2_r tp2_r 0.6579f
cw_t2_r_vbn_r t2_r vbn_r 0.6789f
cw_t2_r_vbp_r t2_r vbp_r 0.3361f
cw_t2_r_vdd t2_r vdd 0.9856f
cw_t2_r_vss t2_r vss 2.6490f
cw_t3_r_tb3_r t3_r tb3_r 1.9789f
cw_t3_r_tn3_r t3_r tn3_r 0.3748f
cw_t3_r_tp3_r t3_r tp3_r 0.6578f
cw_t3_r_vbn_r t3_r vbn_r 0.8199f
cw_t3_r_vbp_r t3_r vbp_r 0.4467f
cw_t3_r_vdd t3_r vdd 0.9858f
cw_t3_r_vss t3_r vss 2.5513f
cw_t4_r_tb4_r t4_r tb4_r 2.0423f
cw_t4_r_tn4_r t4_r tn4_r 0.3738f
cw_t4_r_tp4_r t4_r tp4_r 0.6573f
cw_t4_r_vbn_r t4_r vbn_r 0.6791f
cw_t4_r_vbp_r t4_r vbp_r 0.4349f
cw_t4_r_vdd t4_r vdd 0.9469f
cw_t4_r_vss t4_r vss 2.5542f
cw_t5_r_tb5_r t5_r tb5_r 1.9167f
cw_t5_r_tn5_r t5_r tn5_r 0.4117f
cw_t5_r_tp5_r t5_r tp5_r 0.4280f
cw_t5_r_vbn_r t5_r vbn_r 0.3214f
cw_t5_r_vbp_r t5_r vbp_r 0.3796f
cw_t5_r_vdd t5_r vdd 1.0877f
cw_t5_r_vss t5_r vss 2.9631f
cw_t6_r_tb6_r t6_r tb6_r 1.9295f
cw_t6_r_tn6_r t6_r tn6_r 0.5517f
cw_t6_r_tp6_r t6_r tp6_r 0.5680f
cw_t6_r_vbn_r t6_r vbn_r 0.3286f
cw_t6_r_vbp_r t6_r vbp_r 0.5838f
cw_t6_r_vdd t6_r vdd 1.0663f
cw_t6_r_vss t6_r vss 3.0703f
cw_tap_r_vdd tap_r vdd 2.0317f
cw_tap_r_vss tap_r vss 3.0996f
cw_tb0_r_tn0_r tb0_r tn0_r 0.6315f
cw_tb0_r_tp0_r tb0_r tp0_r 0.3543f
cw_tb0_r_vbn_r tb0_r vbn_r 0.3971f
cw_tb0_r_vbp_r tb0_r vbp_r 0.7423f
cw_tb0_r_vdd tb0_r vdd 1.0766f
cw_tb0_r_vss tb0_r vss 3.9088f
cw_tb1_r_tn1_r tb1_r tn1_r 0.6598f
cw_tb1_r_tp1_r tb1_r tp1_r 0.3758f
cw_tb1_r_vbn_r tb1_r vbn_r 0.3895f
cw_tb1_r_vbp_r tb1_r vbp_r 0.7168f
cw_tb1_r_vdd tb1_r vdd 1.0836f
cw_tb1_r_vss tb1_r vss 3.9288f
cw_tb2_r_tn2_r tb2_r tn2_r 0.6597f
cw_tb2_r_tp2_r tb2_r tp2_r 0.3757f
cw_tb2_r_vbn_r tb2_r vbn_r 0.3895f
cw_tb2_r_vbp_r tb2_r vbp_r 0.7168f
cw_tb2_r_vdd tb2_r vdd 1.0837f
cw_tb2_r_vss tb2_r vss 3.6243f
cw_tb3_r_tn3_r tb3_r tn3_r 0.6596f
cw_tb3_r_tp3_r tb3_r tp3_r 0.3756f
cw_tb3_r_vbn_r tb3_r vbn_r 0.5377f
cw_tb3_r_vbp_r tb3_r vbp_r 0.8215f
cw_tb3_r_vdd tb3_r vdd 1.0841f
cw_tb3_r_vss tb3_r vss 3.8108f
cw_tb4_r_tn4_r tb4_r tn4_r 0.6587f
cw_tb4_r_tp4_r tb4_r tp4_r 0.3751f
cw_tb4_r_vbn_r tb4_r vbn_r 0.4202f
cw_tb4_r_vbp_r tb4_r vbp_r 0.7586f
cw_tb4_r_vdd tb4_r vdd 1.3078f
cw_tb4_r_vss tb4_r vss 4.3302f
cw_tb5_r_tn5_r tb5_r tn5_r 0.4421f
cw_tb5_r_tp5_r tb5_r tp5_r 0.4130f
cw_tb5_r_vbn_r tb5_r vbn_r 0.4343f
cw_tb5_r_vbp_r tb5_r vbp_r 0.3308f
cw_tb5_r_vdd tb5_r vdd 1.2581f
cw_tb5_r_vss tb5_r vss 4.2005f
cw_tb6_r_tn6_r tb6_r tn6_r 0.5821f
cw_tb6_r_tp6_r tb6_r tp6_r 0.5530f
cw_tb6_r_vbn_r tb6_r vbn_r 0.6377f
cw_tb6_r_vbp_r tb6_r vbp_r 0.3755f
cw_tb6_r_vdd tb6_r vdd 1.2183f
cw_tb6_r_vss tb6_r vss 4.2575f
cw_tn0_r_vbn_r tn0_r vbn_r 0.6389f
cw_tn0_r_vdd tn0_r vdd 0.5614f
cw_tn0_r_vss tn0_r vss 0.5482f
cw_tn1_r_vbn_r tn1_r vbn_r 0.8608f
cw_tn1_r_vdd tn1_r vdd 1.4628f
cw_tn1_r_vss tn1_r vss 0.4707f
cw_tn2_r_vbn_r tn2_r vbn_r 0.8606f
cw_tn2_r_vdd tn2_r vdd 2.7325f
cw_tn2_r_vss tn2_r vss 0.5266f
cw_tn3_r_vbn_r tn3_r vbn_r 0.9582f
cw_tn3_r_vbp_r tn3_r vbp_r 0.2029f
cw_tn3_r_vdd tn3_r vdd 5.3134f
cw_tn3_r_vss tn3_r vss 0.3089f
cw_tn4_r_vbn_r tn4_r vbn_r 0.8603f
cw_tn4_r_vdd tn4_r vdd 10.4377f
cw_tn4_r_vss tn4_r vss 0.2688f
cw_tn5_r_vbn_r tn5_r vbn_r 0.9581f
cw_tn5_r_vdd tn5_r vdd 9.3648f
cw_tn5_r_vss tn5_r vss 0.2894f
cw_tn6_r_vbn_r tn6_r vbn_r 3.2929f
cw_tn6_r_vdd tn6_r vdd 20.3537f
cw_tn6_r_vss tn6_r vss 0.1450f
cw_tp0_r_vbn_r tp0_r vbn_r 0.2577f
cw_tp0_r_vbp_r tp0_r vbp_r 0.6389f
cw_tp0_r_vdd tp0_r vdd 0.1245f
cw_tp0_r_vss tp0_r vss 1.0924f
cw_tp1_r_vbn_r tp1_r vbn_r 0.2575f
cw_tp1_r_vbp_r tp1_r vbp_r 0.8608f
cw_tp1_r_vdd tp1_r vdd 0.1294f
cw_tp1_r_vss tp1_r vss 2.2765f
cw_tp2_r_vbn_r tp2_r vbn_r 0.2575f
cw_tp2_r_vbp_r tp2_r vbp_r 0.8606f
cw_tp2_r_vdd tp2_r vdd 0.1294f
cw_tp2_r_vss tp2_r vss 4.0444f
cw_tp3_r_vbn_r tp3_r vbn_r 0.2664f
cw_tp3_r_vbp_r tp3_r vbp_r 0.8609f
cw_tp3_r_vdd tp3_r vdd 0.1296f
cw_tp3_r_vss tp3_r vss 7.6022f
cw_tp4_r_vbn_r tp4_r vbn_r 0.2575f
cw_tp4_r_vbp_r tp4_r vbp_r 0.8603f
cw_tp4_r_vdd tp4_r vdd 0.1294f
cw_tp4_r_vss tp4_r vss 14.6273f
cw_tp5_r_vbn_r tp5_r vbn_r 0.5539f
cw_tp5_r_vbp_r tp5_r vbp_r 0.9581f
cw_tp5_r_vdd tp5_r vdd 0.1421f
cw_tp5_r_vss tp5_r vss 18.1432f
cw_tp6_r_vbn_r tp6_r vbn_r 1.0009f
cw_tp6_r_vbp_r tp6_r vbp_r 3.2929f
cw_tp6_r_vdd tp6_r vdd 0.2030f
cw_tp6_r_vss tp6_r vss 37.6334f
cw_vbn_r_vbp_r vbn_r vbp_r 24.5058f
cw_vbn_r_vdd vbn_r vdd 11.7342f
cw_vbn_r_vss vbn_r vss 153.3314f
cw_vbp_r_vdd vbp_r vdd 107.3100f
cw_vbp_r_vss vbp_r vss 66.2259f
* end of extracted loads

.ends replica_osc
