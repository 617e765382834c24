* C3 counts 0.75 pF of varactor and wire load on out, so 1.25 pF is drawn here
.subckt loop_filter in out vss

* shunt C1
xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6 ; 0.78 pF

* zero R2, C2
xr2 in zero vss sky130_fd_pr__res_high_po_1p41 l=88.67 ; 20.7 kohm, 278 ohm heads plus 230.3 ohm/um
xc2 zero vss sky130_fd_pr__cap_mim_m3_1 w=157.96 l=157.96 ; 50 pF

* third pole R3, C3
xr3 in out vss sky130_fd_pr__res_high_po_1p41 l=16.16 ; 4.0 kohm
xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=25.0 l=25.0 ; 1.25 pF, the varactors add 0.56 to 0.90 pF
.ends loop_filter
