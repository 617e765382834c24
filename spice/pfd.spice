* output pair: the reset gates the flop output, so both pulses end one gate after the same reset edge,
* then true and complement paths of four equal stages tapered to the pump's switch gates
.subckt pfd_outpair vdd vss q resetb out outb qtap qlate
xgn1 qb q gmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two, as strong as a 1 um nfet
xgn2 gmid resetb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two
xgp1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fan-out of 3 into both paths
xgp2 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ends the pulse

* true path
xtgn qb vdd qt0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always-on pass gate, delay of xn1c/xp1c
xtgp qb vss qt0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.88 ps=3.88 ; always-on pass gate, delay of xn1c/xp1c
xn1t qt1 qt0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper of about 2.5 a stage
xp1t qt1 qt0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet for equal edges
xn2t qt2 qt1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; taper of about 2.5
xp2t qt2 qt1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; twice xn2t
xn3t out qt2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 130 fF of up switch gates in 40 ps
xp3t out qt2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; about 130 fF of up switch gates in 40 ps

* complement path
xn1c qc1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xn1t, so both paths have four equal stages
xp1c qc1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.88 ps=3.88 ; 1.5 um: matches the pass gate's pfet load
xn2c qc2 qc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xn1t
xp2c qc2 qc1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xp1t
xn3c qc3 qc2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; same as xn2t
xp3c qc3 qc2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as xp2t
xn4c outb qc3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as xn3t
xp4c outb qc3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same as xp3t

xan outb out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; weak cross-coupled pair pulls the two crossings together
xap outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak cross-coupled pair
xbn out outb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; weak cross-coupled pair
xbp out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak cross-coupled pair

* ungated copies of the flop output for the reset and its hold
* two minimum stages before the reset sets the shortest pulse, about 230 ps at tt and 300 ps at ss;
* with faster stages the gate's output has not settled when the reset arrives, and the short pulse loses width
xna qa q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum: these two stages set the shortest pulse
xpa qa q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
xnb qtap qa vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum: tap for the reset start
xpb qtap qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
xnc qc qtap vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum: two more stages delay the hold copy
xpc qc qtap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
xnd qlate qc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum: tap for the reset hold
xpd qlate qc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
.ends pfd_outpair

.subckt pfd vdd vss en ref div up upb dn dnb

* input inverters
xinref ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_1
xindiv div vss vss vdd vdd divb sky130_fd_sc_hd__inv_1

* state flops, clocked on the falling edge of the inverted inputs
xffup refb vdd resetb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtn_1
xffdn divb vdd resetb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtn_1

* reset, held while en is low
* the outputs end on the reset, so the reset must outlast both flop outputs; a copy two stages
* later than the one that starts it holds it past the first flop output to fall
xinen en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xhold quplate qdnlate enb vss vss vdd vdd hold sky130_fd_sc_hd__a21o_1
xclear quptap qdntap hold vss vss vdd vdd resetb sky130_fd_sc_hd__a21oi_2
cw_resetb resetb vss 2f ; 20 um to both flops and both output pairs

* outputs
xoutup vdd vss qup resetb up upb quptap quplate pfd_outpair
xoutdn vdd vss qdn resetb dn dnb qdntap qdnlate pfd_outpair
.ends pfd
