.subckt cmos_div23_inv vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; small gate, fan-out of two or three
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rise matched to the nfet
.ends cmos_div23_inv

.subckt cmos_div23_inv2 vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; drives the clock gates of two flops
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; rise matched to the nfet
.ends cmos_div23_inv2

.subckt cmos_div23_nand vdd vss a b y
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair, sized up for the stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair, sized up for the stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up
.ends cmos_div23_nand

.subckt cmos_div23_nor vdd vss a b y
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; parallel pull-down
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; parallel pull-down
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, sized up for the stack
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, sized up for the stack
.ends cmos_div23_nor

* y = not (a or (b and c))
.subckt cmos_div23_nor2 vdd vss a b y
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; drives the next cell or the multiplexer
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; drives the next cell or the multiplexer
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, sized up for the stack
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, sized up for the stack
.ends cmos_div23_nor2

.subckt cmos_div23_aoi vdd vss a b c y
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; single pull-down branch
xnb y b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair, sized up for the stack
xnc mid c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair, sized up for the stack
xpa y a top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series with the b, c pair
xpb top b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; parallel pair over xpa
xpc top c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; parallel pair over xpa
.ends cmos_div23_aoi

.subckt cmos_div23_tg vdd vss a b on onb
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; passes a small latch node
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes a small latch node
.ends cmos_div23_tg

* rising-edge flop, q cleared while en is low
.subckt cmos_div23_dffc vdd vss d ck ckb en enb q s1
xtin vdd vss d m1 ckb ck cmos_div23_tg
xmgate vdd vss m1 en m2 cmos_div23_nand
xmfb vdd vss m2 mf cmos_div23_inv
xtmfb vdd vss mf m1 ck ckb cmos_div23_tg
xtms vdd vss m2 s1 ck ckb cmos_div23_tg
xsgate vdd vss s1 enb q cmos_div23_nor
xsfb vdd vss q sf cmos_div23_inv
xtsfb vdd vss sf s1 ckb ck cmos_div23_tg
.ends cmos_div23_dffc

* rising-edge flop, q set while en is low
.subckt cmos_div23_dffp vdd vss d ck ckb en enb q s1
xtin vdd vss d m1 ckb ck cmos_div23_tg
xmgate vdd vss m1 enb m2 cmos_div23_nor
xmfb vdd vss m2 mf cmos_div23_inv
xtmfb vdd vss mf m1 ck ckb cmos_div23_tg
xtms vdd vss m2 s1 ck ckb cmos_div23_tg
xsgate vdd vss s1 en q cmos_div23_nand
xsfb vdd vss q sf cmos_div23_inv
xtsfb vdd vss sf s1 ckb ck cmos_div23_tg
.ends cmos_div23_dffp

.subckt cmos_div23 vdd vss clk modin p en out modout

* clock and enable
* the flops take clk itself as their true clock to save a stage; the skew to ckb is
* one inverter, far shorter than any clock-to-output delay that reaches a flop input
xckb vdd vss clk ckb cmos_div23_inv2
xenb vdd vss en enb cmos_div23_inv

* divider flop, swallows one clock when m and p are high
* held set while en is low, so the first toggle after enable is a fall and the
* first rise comes a whole cycle later, as in a cell that never stopped
xnext vdd vss q m p qnext cmos_div23_aoi
xq vdd vss qnext clk ckb en enb q qslave cmos_div23_dffp
xqb vdd vss q qb cmos_div23_inv

* end-of-cycle flop; modin and modout are active low
xmnext vdd vss modin qb mnext cmos_div23_nor
xm vdd vss mnext clk ckb en enb m mslave cmos_div23_dffc

* outputs; en low forces out low and modout low (asserted)
xout vdd vss qslave enb out cmos_div23_nor2
xmodout vdd vss enb m modout cmos_div23_nor
.ends cmos_div23
