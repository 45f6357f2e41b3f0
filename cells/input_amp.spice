* Input amplifier
.subckt input_amp inp inn outp outn iref vdd vss

* reference diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA per um keeps the overdrive low

* tail mirror
xtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 40x the reference, about 0.85 mA

* input pair
xin_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ gain of 4 with the 1.1 kohm loads
xin_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ gain of 4 with the 1.1 kohm loads

* loads
xload_p vdd outn sky130_fd_pr__res_generic_po w=2 l=45.2
xload_n vdd outp sky130_fd_pr__res_generic_po w=2 l=45.2
.ends input_amp
