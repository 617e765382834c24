.subckt div_extend_inv vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; small gate, fan-out of two or three
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rise matched to the nfet
.ends div_extend_inv

.subckt div_extend_inv2 vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; drives the clock gates of a flop or a cell input
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; rise matched to the nfet
.ends div_extend_inv2

.subckt div_extend_inv8 vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.088 as=1.088 pd=8.47 ps=8.47 ; d: the word register's clocks, the retiming input and 40 um of wire, about 60 fF; 2.5 um fingers, since the kit bin of 2.6 um fingers has a negative mobility at -40 C
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 nf=2 ad=2.262 as=2.262 pd=16.47 ps=16.47 ; rise matched to the nfet
.ends div_extend_inv8

.subckt div_extend_tg vdd vss a b on onb
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; passes a small latch node
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes a small latch node
.ends div_extend_tg

* rising-edge flop on ck; qn is the slave node itself, one stage ahead of q
.subckt div_extend_dff vdd vss d ck ckb q qn
xtin vdd vss d m1 ckb ck div_extend_tg
xm2 vdd vss m1 m2 div_extend_inv
xmfb vdd vss m2 mf div_extend_inv
xtmfb vdd vss mf m1 ck ckb div_extend_tg
xtms vdd vss m2 qn ck ckb div_extend_tg
xq vdd vss qn q div_extend_inv2
xsfb vdd vss q sf div_extend_inv
xtsfb vdd vss sf qn ckb ck div_extend_tg
.ends div_extend_dff

* y = not (a or (b and c))
.subckt div_extend_aoi vdd vss a b c y
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; single pull-down branch
xnb y b mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, sized up for the stack
xnc mid c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, sized up for the stack
xpa y a top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series with the b, c pair
xpb top b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; parallel pair over xpa
xpc top c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; parallel pair over xpa
.ends div_extend_aoi

.subckt div_extend_nor vdd vss a b y
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; parallel pull-down
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; parallel pull-down
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, sized up for the stack
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, sized up for the stack
.ends div_extend_nor

.subckt div_extend vdd vss clk f3 f4 word4 word3 word2 word1 word0 div_out p3 p2 p1 p0 en4

* word register in two ranks, both loaded on the extension's own output (d in the divider),
* which leads div_out by the retiming's latency
* the first rank takes the word one period ahead, so that ext is known when the period
* that it sets begins; the second rank passes the p bits on for that period
xdivb vdd vss div_out divb div_extend_inv2
xa4 vdd vss word4 div_out divb ext ahead4n div_extend_dff
xa3 vdd vss word3 div_out divb ahead3 ahead3n div_extend_dff
xa2 vdd vss word2 div_out divb ahead2 ahead2n div_extend_dff
xa1 vdd vss word1 div_out divb ahead1 ahead1n div_extend_dff
xa0 vdd vss word0 div_out divb ahead0 ahead0n div_extend_dff
xr3 vdd vss ahead3 div_out divb p3 p3n div_extend_dff
xr2 vdd vss ahead2 div_out divb p2 p2n div_extend_dff
xr1 vdd vss ahead1 div_out divb p1 p1n div_extend_dff
xr0 vdd vss ahead0 div_out divb p0 p0n div_extend_dff

* ext taken on the rising edge of the selected output (f3, or f4, which rises with f3);
* the flop keeps its complement (hold) and gives en4 one stage later
xen4 vdd vss ext mux muxb en4 hold div_extend_dff

* multiplexer: f4, or f3 while cell 4 is held
* f4 is low whenever en4 is; hold turns the f3 branch on before en4 stops cell 4, and
* the delayed copy keeps it on until a released cell 4 has raised f4, so the output
* stays high through either switch
xhd1 vdd vss hold hd1 div_extend_inv
xhd2 vdd vss hd1 hd2 div_extend_inv
xhd3 vdd vss hd2 hd3 div_extend_inv
xhd4 vdd vss hd3 hd4 div_extend_inv
xholdn vdd vss hold hd4 holdn div_extend_nor
xholdor vdd vss holdn holdor div_extend_inv
xmux vdd vss f4 f3 holdor muxb div_extend_aoi
xmuxp vdd vss muxb mux div_extend_inv2

* retiming on the falling edge of clk, half a clk period after cells 3 and 4 switch
xclkb vdd vss clk clkb div_extend_inv2
xretime vdd vss muxb clkb clk retimedb retimed div_extend_dff
xdrive vdd vss retimedb div_out div_extend_inv8
.ends div_extend
