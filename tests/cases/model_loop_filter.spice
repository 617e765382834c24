* loop filter as the corner netlist gives it, with a second C1 device and a continuation line
.subckt loop_filter in out vss
xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6
xc1b in vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; trim of C1
xr2 in zero vss sky130_fd_pr__res_high_po_1p41
+ l=88.67
xc2 zero vss sky130_fd_pr__cap_mim_m3_1 w=157.96 l=157.96
xr3 in out vss sky130_fd_pr__res_high_po_1p41 l=16.16
xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=25.0 l=25.0
.ends loop_filter

.subckt other a b
r1 a b 1k
.ends other
