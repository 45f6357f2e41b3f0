* Input termination
.subckt termination inp inn vss

* Set each leg to 50 ohm at tt from the body alone. The combined kit model of
* res_generic_po adds no head resistance, so nothing is taken off for the heads.
xleg_p inp tap sky130_fd_pr__res_generic_po w=4 l=4.09
xleg_n inn tap sky130_fd_pr__res_generic_po w=4 l=4.09

* centre tap decoupling, 1.9 pF
xtap tap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends termination
