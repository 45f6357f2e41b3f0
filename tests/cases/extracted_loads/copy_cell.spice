* Input copy
.subckt copy_cell d db vdd vss
xd_n d_in d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input copy
xdb_n db_in db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input copy
xg_n g1_c d_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate copy

* extracted copy loads
* end of extracted copy loads
.ends copy_cell
