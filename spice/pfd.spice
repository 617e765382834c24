* output pair, complements aligned within a few ps
.subckt pfd_outpair vdd vss q out outb
xn0 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; light load on the flop output, which also starts the reset
xp0 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the flop output
xtgn qb vdd qbd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always-on pass gate, matches the delay of xn1/xp1
xtgp qb vss qbd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.88 ps=3.88 ; always-on pass gate, matches the delay of xn1/xp1
xn1 qd qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; complement path
xp1 qd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.88 ps=3.88 ; complement path
xn2 out qbd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives up to 150 fF of pump switch gates in 50 ps
xp2 out qbd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives up to 150 fF of pump switch gates in 50 ps
xn3 outb qd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as xn2
xp3 outb qd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as xp2
xan outb out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; weak cross-coupled pair pulls the two crossings together
xap outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak cross-coupled pair
xbn out outb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; weak cross-coupled pair
xbp out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak cross-coupled pair
.ends pfd_outpair

.subckt pfd vdd vss en ref div up upb dn dnb

* input inverters
xinref ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_1
xindiv div vss vss vdd vdd divb sky130_fd_sc_hd__inv_1

* state flops, clocked on the falling edge of the inverted inputs
xffup refb vdd resetb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtn_1
xffdn divb vdd resetb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtn_1

* reset, held while en is low
* a flop whose reset ends just after its output falls can return to one, so a delayed copy of the
* clear term holds the reset about 200 ps longer; the hold ends after the pulses and does not set their width
xinen en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xholdup qup vss vss vdd vdd qupheld sky130_fd_sc_hd__buf_1
xholddn qdn vss vss vdd vdd qdnheld sky130_fd_sc_hd__buf_1
xhold qupheld qdnheld enb vss vss vdd vdd hold sky130_fd_sc_hd__a21o_1
xclear qup qdn hold vss vss vdd vdd resetb sky130_fd_sc_hd__a21oi_2

* outputs
xoutup vdd vss qup up upb pfd_outpair
xoutdn vdd vss qdn dn dnb pfd_outpair
.ends pfd
