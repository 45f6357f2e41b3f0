* Data delay
.subckt data_delay d db dd vdd vss

* input inverter copies
* The pair takes d and db through one inverter each into four units of gate
* logic. Each copy is a quarter of that inverter driving one unit of the
* logic's load, so it has the pair's fanout and delay at a quarter of the load
* on d and db. The plain gates below stand in for the logic's stacked gates,
* which load less, so they are a tenth lighter, and the nmos is one model bin
* wider than a quarter. Both keep the copy within 3 ps of the pair's inverter
* at every corner (bench input_copy).
xdin_n d_in db vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ quarter of the pair's, one bin wider
xdin_p d_in db vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ quarter of the pair's input inverter
xdbin_n db_in d vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ quarter of the pair's, one bin wider
xdbin_p db_in d vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ quarter of the pair's input inverter
xdl_n vss d_in vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ a unit of the pair's other nmos gates on d_in less a tenth
xdl_p vdd d_in vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ a unit of the pair's other pmos gates on d_in less a tenth
xdbl_n vss db_in vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ a unit of the pair's other nmos gates on db_in less a tenth
xdbl_p vdd db_in vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ a unit of the pair's other pmos gates on db_in less a tenth
xdj_n vss vss d_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit of the freeze latch's pass gate, off
xdj_p vdd vdd d_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit of the freeze latch's pass gate, off

* select copies, a unit of A's, idle low and hold low
* The restart edge of the data starts in these gates, as in the pair.
xsr_p1 sr_pm vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aoi21 unit, hold input tied low
xsr_p2 stop_c d_in sr_pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aoi21 unit, stacked
xsr_p3 stop_c vdd sr_pm vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ aoi21 unit, active input tied high
xsr_n1 stop_c d_in sr_nm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ aoi21 unit, the restart edge
xsr_n2 sr_nm vdd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ aoi21 unit, active input tied high
xsr_n3 stop_c vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi21 unit, hold input tied low
xsn_p1 sn_pm db_in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ oai21 unit, the restart edge
xsn_p2 run_c vss sn_pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ oai21 unit, idle input tied low
xsn_p3 run_c vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ oai21 unit, hold input tied off
xsn_n1 run_c db_in sn_nm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ oai21 unit
xsn_n2 run_c vss sn_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21 unit, idle input tied low, held off, so the pair's 2 um for its junction on run
xsn_n3 sn_nm vdd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ oai21 unit, hold input tied off
xsl_stop_p vdd stop_c vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ the second gate stage's switch unit on stop
xsl_stop_n vss stop_c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the second gate stage's switch unit on stop
xsl_run_p vdd run_c vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the second gate stage's switch unit on run
xsl_run_n vss run_c vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the second gate stage's switch unit on run

* gate stage copy, a unit of g1, ring input low and restart input high
* The selects switch it as they restart the oscillator.
xgm_ap gm_pa vss vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ ring input unit, held at the ring end's stopped level
xgm_onp gate_out stop_c gm_pa vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gate switch unit
xgm_onn gate_out run_c gm_na vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate switch unit
xgm_an gm_na vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ring input unit, held off
xgm_rp gm_pr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart input unit, held off
xgm_offp gate_out run_c gm_pr vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ restart switch unit
xgm_offn gate_out stop_c gm_nr vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart switch unit, pulls down as the oscillator stops
xgm_rn gm_nr vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restart input unit, held on
xgl_p vdd gate_out vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the tracking input unit on g1
xgl_n vss gate_out vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the tracking input unit on g1

* extracted copy loads
* Written by layout/replica_match.py from the pair's extraction (signoff extract signoff/gated_osc_pair.toml gated_osc_pair --to build/extracted_loads).
xcopy_d_in vss d_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 11.44 fF of the pair's wiring
xcopy_db_in vss db_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.97 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10.55 fF of the pair's wiring
xcopy_gate_out vss gate_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 11.42 fF of the pair's wiring
xcopy_run_c vss run_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.39 fF of the pair's wiring
xcopy_stop_c vss stop_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.69 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 9.79 fF of the pair's wiring
* end of extracted copy loads

* oscillator clock buffer copy
xcb1_n osc1 gate_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the first clock buffer, and a unit of the ring stage on g1
xcb1_p osc1 gate_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the first clock buffer, and a unit of the ring stage on g1
xcb2_n osc_clock osc1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ copy of the clk_a driver
xcb2_p osc_clock osc1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ copy of the clk_a driver
* The gate below stands in for the 100 um clk_a wire and the count_divider input.
xcl_osc vss osc_clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MOS load of about 20 fF

* clock_mux pass gate copy
xmon_n mux_out vdd osc_clock vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the clock_mux pass gate
xmon_p mux_out vss osc_clock vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the clock_mux pass gate
xmoff_n mux_out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the idle pass gate
xmoff_p mux_out vdd vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the idle pass gate
xmb1_n mux1 mux_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the restoring inverter
xmb1_p mux1 mux_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the restoring inverter
xmb2_n mux2 mux1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the bypass driver
xmb2_p mux2 mux1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the bypass driver
xfl_p vdd mux2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ load of the full-rate delay input
xfl_n vss mux2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load of the full-rate delay input

* full-rate bypass copy
xbon_n bypass_out vdd mux2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the bypass pass gate
xbon_p bypass_out vss mux2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the bypass pass gate
xboff_n bypass_out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the idle delay pass gate
xboff_p bypass_out vdd vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the idle delay pass gate

* clock buffer copy to ck
xb1_n buf1 bypass_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the clock buffer input
xb1_p buf1 bypass_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as the clock buffer input
xb2_n buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as the clock buffer second stage
xb2_p buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as the clock buffer second stage
xb3_n buf3 buf2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the clock buffer third stage
xb3_p buf3 buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ same as the clock buffer third stage
xb4_n dd buf3 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ same as the clock buffer output
xb4_p dd buf3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ same as the clock buffer output
* The gate below makes up the difference between the ck load and the dd load.
xcl_dd vss dd vss vss sky130_fd_pr__nfet_01v8 w=14 l=1.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ MOS load, ck load less dd load

.ends data_delay
