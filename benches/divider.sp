divider bench: extended-range divider under a dithered word sequence at 2.0 GHz, then the eight moduli at 1.68 and 1.60 GHz
.include spice/divider.spice
.include tests/cases/divider_words.spice

vdd vdd 0 {vdd}

* tank from the word file: common mode vdd and the oscillator's least swing at the corner
* a side (drive), behind the coil's own series elements: each half of the winding, 1.0 nH and
* 1.5 ohm, with the halves coupled by k = 0.5 as in spice/coil.spice
rtankp tankp tankpl 1.5
ltankp tankpl clkp 1n
ltankn clkn tanknl 1n
rtankn tanknl tankn 1.5
ktank ltankp ltankn 0.5

* bias block, enabled through a kit buffer; its other outputs go into their mirror diodes
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ib_vco ib1 ib2 ib_if ib_buf ib_amp bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* word bits through kit buffers, as from the logic
xbuf4 word4_in 0 0 vdd vdd word4 sky130_fd_sc_hd__buf_2
xbuf3 word3_in 0 0 vdd vdd word3 sky130_fd_sc_hd__buf_2
xbuf2 word2_in 0 0 vdd vdd word2 sky130_fd_sc_hd__buf_2
xbuf1 word1_in 0 0 vdd vdd word1 sky130_fd_sc_hd__buf_2
xbuf0 word0_in 0 0 vdd vdd word0 sky130_fd_sc_hd__buf_2

xdivider vdd 0 clkp clkn word4 word3 word2 word1 word0 div_out ib1 ib2 ib_if divider

* pfd input and its wire
xload1 div_out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 load1 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
Cw_div_out div_out 0 8f ; 60 um from the retiming to the pfd

* known start: every cell and flop of the divider begins in the state of word 16 with
* its outputs low, so the phase of div_out, and so the word change times, are the same
* at every corner
.ic v(xdivider.xcell1.qp)={vdd-0.4} v(xdivider.xcell1.qn)={vdd} v(xdivider.xcell1.qmp)={vdd-0.4} v(xdivider.xcell1.qmn)={vdd}
.ic v(xdivider.mod1p)={vdd-0.65} v(xdivider.mod1n)={vdd-0.25} v(xdivider.xcell1.mmp)={vdd-0.4} v(xdivider.xcell1.mmn)={vdd}
.ic v(xdivider.xcell2.qp)={vdd-0.4} v(xdivider.xcell2.qn)={vdd} v(xdivider.xcell2.qmp)={vdd-0.4} v(xdivider.xcell2.qmn)={vdd}
.ic v(xdivider.mod2p)={vdd-0.65} v(xdivider.mod2n)={vdd-0.25} v(xdivider.xcell2.mmp)={vdd-0.4} v(xdivider.xcell2.mmn)={vdd}
.ic v(xdivider.xcell3.qslave)={vdd} v(xdivider.xcell3.mslave)={vdd} v(xdivider.xcell4.qslave)=0 v(xdivider.xcell4.mslave)={vdd}
.ic v(xdivider.xextend.retimed)=0 v(xdivider.xextend.hold)={vdd} v(xdivider.xextend.ahead4n)=0
.ic v(xdivider.xextend.ahead3n)={vdd} v(xdivider.xextend.ahead2n)={vdd} v(xdivider.xextend.ahead1n)={vdd} v(xdivider.xextend.ahead0n)={vdd}
.ic v(xdivider.xextend.p3n)={vdd} v(xdivider.xextend.p2n)={vdd} v(xdivider.xextend.p1n)={vdd} v(xdivider.xextend.p0n)={vdd}

* klu gives the same edges as the default solver here in less time
.option method=trap klu
.save v(clkp) v(clkn) v(xdivider.c2p) v(xdivider.c2n) v(xdivider.clk) v(xdivider.xextend.mux) v(xdivider.d)
.save v(xdivider.xretime.q1p) v(xdivider.xretime.q1n) v(xdivider.xretime.q2p) v(xdivider.xretime.q2n) v(div_out) v(word4) v(word3) v(word2) v(word1) v(word0)
.save v(word4_in) v(word3_in) v(word2_in) v(word1_in) v(word0_in)
.tran 10p 806n

.control
set num_threads=1
run
rusage time > divider_cpu.txt
set wr_singlescale
set wr_vecnames
wrdata divider_waves.txt v(clkp,clkn) v(xdivider.c2p,xdivider.c2n) v(xdivider.clk) v(xdivider.xextend.mux) v(xdivider.d) v(xdivider.xretime.q1p,xdivider.xretime.q1n) v(xdivider.xretime.q2p,xdivider.xretime.q2n) v(div_out) v(word4) v(word3) v(word2) v(word1) v(word0) v(word4_in) v(word3_in) v(word2_in) v(word1_in) v(word0_in)
.endc

.end
