.subckt cml_div23 vdd vss clkp clkn modinp modinn p outp outn modoutp modoutn ib

* bias; the ib diode also sets the clock common mode, so the tails sit near their own
* saturation voltage while the clock crosses and well above it at either peak
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode for 12 to 28 uA, about 0.7 V at 20 uA
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pf: holds the clock bias node against the coupled clock
xibd ib vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ; tied-off finger that parts the diode's ib strip from the next tail's vss strip
xtaild vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ; tied-off end gates of the array of tails and diode

* clock inputs, ac-coupled so that the tank (common mode vdd) and cell 1 (common mode
* near 1.5 V) drive the same cell
xccp clkp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pf: about seven times the clock switch gate
xccn clkn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pf: matched
xrbp ckp ib vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm: 80 MHz corner with the coupling cap
xrbn ckn ib vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm: matched

* p selects the swallow; pb turns the swallow steering off
xpbn pb p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; static control bit
xpbp pb p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control bit
xpbnd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ; tied-off end gate
xpbnd2 pb pb pb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ; tied-off end gate
xpbpd1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; tied-off end gate
xpbpd2 pb pb pb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; tied-off end gate

* divider master, open while clk is low: next q = not q and not (m and p)
xtqm tqm ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.6 as=6.6 pd=3.3 ps=3.3 ; 200 uA, ten unit fingers of the ib diode
xqmck qmtrk ckn tqm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=3.25 as=4.06 pd=2.6 ps=3.25 ; clock switch, full steering from 0.15 V a side
xqmhd qmhld ckp tqm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=3.25 as=4.06 pd=2.6 ps=3.25 ; clock switch, full steering from 0.15 V a side
xqmckd tqm tqm tqm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ; tied-off end gates of an island
xqms qmp modoutp qmtrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; swallow: steers the current away from the q pair
xqmsb qmpass modoutn qmtrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; matched to xqms
xqmsd qmtrk qmtrk qmtrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xqmpb qmpass pb qmtrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.98 pd=0.66 ps=1.32 ; gate at vdd when p is low takes the whole current
xqmpbd qmtrk qmtrk qmtrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xqmq1 qmp qp qmpass vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xqmq0 qmn qn qmpass vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xqmqd qmpass qmpass qmpass vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xqmh1 qmp qmn qmhld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; regeneration, loop gain above 1.5 down to 12 uA
xqmh2 qmn qmp qmhld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; regeneration, loop gain above 1.5 down to 12 uA
xqmhd2 qmhld qmhld qmhld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xrqmp vdd qmp vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, 0.4 V swing at 200 uA
xrqmn vdd qmn vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, matched

* divider slave, open while clk is high
xtqs tqs ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.6 as=6.6 pd=3.3 ps=3.3 ; 200 uA, ten unit fingers of the ib diode
xqsck qstrk ckp tqs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=3.25 as=4.06 pd=2.6 ps=3.25 ; clock switch, full steering from 0.15 V a side
xqshd qshld ckn tqs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=3.25 as=4.06 pd=2.6 ps=3.25 ; clock switch, full steering from 0.15 V a side
xqsckd tqs tqs tqs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ; tied-off end gates of an island
xqsd1 qn qmp qstrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xqsd2 qp qmn qstrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xqsdd qstrk qstrk qstrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xqsh1 qp qn qshld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; regeneration, loop gain above 1.5 down to 12 uA
xqsh2 qn qp qshld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; regeneration, loop gain above 1.5 down to 12 uA
xqshd2 qshld qshld qshld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xrqsp vdd qp vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, 0.4 V swing at 200 uA
xrqsn vdd qn vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, matched

* end-of-cycle master: next m = modin and q
xtmm tmm ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.6 as=6.6 pd=3.3 ps=3.3 ; 200 uA, ten unit fingers of the ib diode
xmmck mmtrk ckn tmm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=3.25 as=4.06 pd=2.6 ps=3.25 ; clock switch, full steering from 0.15 V a side
xmmhd mmhld ckp tmm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=3.25 as=4.06 pd=2.6 ps=3.25 ; clock switch, full steering from 0.15 V a side
xmmckd tmm tmm tmm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ; tied-off end gates of an island
xmmd0 mmp modinn mmtrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; modin low steers the current away from the q pair
xmmd1 mmpass modinp mmtrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; matched to xmmd0
xmmdd mmtrk mmtrk mmtrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xmmq1 mmn qp mmpass vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xmmq0 mmp qn mmpass vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xmmqd mmpass mmpass mmpass vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xmmh1 mmp mmn mmhld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; regeneration, loop gain above 1.5 down to 12 uA
xmmh2 mmn mmp mmhld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; regeneration, loop gain above 1.5 down to 12 uA
xmmhd2 mmhld mmhld mmhld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xrmmp vdd mmp vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, 0.4 V swing at 200 uA
xrmmn vdd mmn vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, matched

* end-of-cycle slave; its shared resistor drops the common mode by 0.25 V to suit the
* middle level of the masters here and in the cell before
xtms tms ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.6 as=6.6 pd=3.3 ps=3.3 ; 200 uA, ten unit fingers of the ib diode
xmsck mstrk ckp tms vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=3.25 as=4.06 pd=2.6 ps=3.25 ; clock switch, full steering from 0.15 V a side
xmshd mshld ckn tms vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=3.25 as=4.06 pd=2.6 ps=3.25 ; clock switch, full steering from 0.15 V a side
xmsckd tms tms tms vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ; tied-off end gates of an island
xmsd1 modoutn mmp mstrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xmsd2 modoutp mmn mstrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xmsdd mstrk mstrk mstrk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xmsh1 modoutp modoutn mshld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; regeneration, loop gain above 1.5 down to 12 uA
xmsh2 modoutn modoutp mshld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; regeneration, loop gain above 1.5 down to 12 uA
xmshd2 mshld mshld mshld vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xrmscm vdd mstop vss sky130_fd_pr__res_high_po_0p69 l=1.54 ; 1.25 kohm: 0.25 V common-mode drop at 200 uA
xrmsp mstop modoutp vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, 0.4 V swing at 200 uA
xrmsn mstop modoutn vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, matched

* output buffer
xtbf tbf ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.6 as=6.6 pd=3.3 ps=3.3 ; 200 uA, ten unit fingers of the ib diode
xbf1 outn qp tbf vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; isolates the q latch from the next clock input
xbf2 outp qn tbf vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.99 as=1.49 pd=0.66 ps=0.99 ; matched to xbf1
xbfd tbf tbf tbf vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ; tied-off end gates of an island
xrbfp vdd outp vss sky130_fd_pr__res_high_po_0p69 l=5.25 ; 3 kohm: 0.36 V a side at 12 uA, clips near 0.6 V at 28 uA
xrbfn vdd outn vss sky130_fd_pr__res_high_po_0p69 l=5.25 ; 3 kohm, matched
.ends cml_div23
