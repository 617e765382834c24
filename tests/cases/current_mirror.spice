.subckt mirror ib t1 t2 vss
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ; diode
xt1 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ; ten units
xt2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ; six units
.ends mirror
