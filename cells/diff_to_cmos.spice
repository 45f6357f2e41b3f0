* Differential to CMOS converter
.subckt diff_to_cmos inp inn d db vdd vss

* tail bias
xbias_r vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=50
xbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 uA from the 47 kohm resistor
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 8x the reference, about 160 uA

* input pair
xin_p sense_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full swing at the output stage from 300 mVppd
xin_n sense_n inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full swing at the output stage from 300 mVppd

* Keep a bleed current in both PMOS diodes. A diode that turns off creeps
* toward vdd during a long run, and the next edge is then late by up to 30 ps.
xbleed_p sense_p bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the reference
xbleed_n sense_n bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the reference

* PMOS diodes
xsense_p sense_p sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, for a fast mirror pole
xsense_n sense_n sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, for a fast mirror pole

* d output stage
xup_d amp_d sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of the PMOS diode
xcopy_d turn_d sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of the PMOS diode
xturn_d turn_d turn_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode for the pull-down
xdown_d amp_d turn_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the NMOS diode

* db output stage
xup_db amp_db sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the d stage
xcopy_db turn_db sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the d stage
xturn_db turn_db turn_db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the d stage
xdown_db amp_db turn_db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the d stage

* first inverters
xid1_n mid_d amp_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the output stage
xid1_p mid_d amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the output stage
xib1_n mid_db amp_db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the output stage
xib1_p mid_db amp_db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the output stage

* Cross-couple the middle nodes, so that the two paths pull each other into
* step. With mismatch the d to db skew reaches 14 ps without them.
xkd_n mid_d mid_db vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ just below the 1 um driver
xkd_p mid_d mid_db vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ just below the 2 um driver
xkb_n mid_db mid_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ just below the 1 um driver
xkb_p mid_db mid_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ just below the 2 um driver

* output drivers
xod_n d mid_d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized for the 60 fF load on the output
xod_p d mid_d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized for the 60 fF load on the output
xob_n db mid_db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized for the 60 fF load on the output
xob_p db mid_db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized for the 60 fF load on the output
.ends diff_to_cmos
