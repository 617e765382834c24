* cml d latch; tracks while trk is high, holds while hld is high
.subckt div_retime_latch vdd vss dp dn trk hld qp qn bias
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.263 as=3.263 pd=24.31 ps=24.31 ; 100 uA, 5x the bias diode
xtrk track trk tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; clock switch, half of the cml cell's for half its current
xhld hold hld tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched to xtrk
xd1 qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steers 100 uA fully from 0.3 V of the 0.4 V swing
xd0 qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xd1
xh1 qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regeneration, loop gain above 1.5 at 60 uA
xh0 qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xh1
xrp vdd qp vss sky130_fd_pr__res_high_po_0p69 l=7.37 ; 4 kohm, 0.4 V swing at 100 uA
xrn vdd qn vss sky130_fd_pr__res_high_po_0p69 l=7.37 ; 4 kohm, matched
.ends div_retime_latch

* the same latch at twice the current, for the flop on the tank
.subckt div_retime_fast vdd vss dp dn trk hld qp qn bias
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 ; 200 uA, 10x the bias diode
xtrk track trk tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; clock switch, as in the cml cells
xhld hold hld tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to xtrk
xd1 qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; steers 200 uA fully from 0.3 V of the 0.4 V swing
xd0 qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xd1
xh1 qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; regeneration, loop gain above 1.5 at 120 uA
xh0 qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xh1
xrp vdd qp vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm: 0.4 V swing at 200 uA, half the settling time of the 4 kohm latch
xrn vdd qn vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, matched
.ends div_retime_fast

* clock input, ac-coupled onto the bias diode's level like the cml cells' own
.subckt div_retime_clock vss clkp clkn ckp ckn bias
xccp clkp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pf coupling
xccn clkn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pf: matched
xrbp ckp bias vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm: 80 MHz corner with the coupling cap
xrbn ckn bias vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm: matched
.ends div_retime_clock

.subckt div_retime vdd vss tankp tankn c2p c2n d div_out ib

* local bias copied from ib, so that the clock coupling stays off the shared mirror node
xin mirror ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copies the 20 uA of the ib diode
xpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.3 V overdrive at 20 uA
xpm bias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xpd
xbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode for the tails and the clock level
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pf: holds the bias node against the coupled clocks
* the conversion's own bias, off the node that the clock couplings and the flop tails disturb:
* on the shared node the conversion's delay followed the node's level by 1.85 ps/mV at ss, and
* the level moved by 1 mV with the modulus, which spread div_out by 1.83 ps (divider bench at
* ss with the extracted cml cells, development run); on its own node it spread by 0.81 ps
xpc cbias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xpm
xcdiode cbias cbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xbias
xccbias cbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pf: holds the conversion's bias

* data from the extension, full cmos levels on the first data pair
xdbn db d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; small gate on the extension's output
xdbp db d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rise matched to the nfet

* first flop on cell 2's input clock, output changes on the rising edge of c2
xc2clock vss c2p c2n c2kp c2kn bias div_retime_clock
xmaster1 vdd vss d db c2kn c2kp m1p m1n bias div_retime_latch
xslave1 vdd vss m1p m1n c2kp c2kn q1p q1n bias div_retime_latch

* second flop on the tank, output changes on the rising edge of tankp - tankn
* c2 reaches the first flop ac-coupled, and cell 1's swallow shifts its coupled level, so the
* first flop's output comes up to 18 ps earlier after an odd modulus at ss. The second flop's
* master then settles further before it holds, and its output swings about 2 mV more, which
* the slow conversion would turn into an earlier div_out.
xtankclock vss tankp tankn tkp tkn bias div_retime_clock
xmaster2 vdd vss q1p q1n tkn tkp m2p m2n bias div_retime_fast
xslave2 vdd vss m2p m2n tkp tkn q2p q2n bias div_retime_fast

* third flop on the tank, output changes on the falling edge of tankp - tankn
* it samples the second flop's output once its swing has settled, so the swing that the
* conversion sees no longer follows the modulus. The rising edge would leave only the
* second flop's own delay, 45 to 75 ps, between the data and the edge that launched it.
xmaster3 vdd vss q2p q2n tkp tkn m3p m3n bias div_retime_fast
xslave3 vdd vss m3p m3n tkn tkp q3p q3n bias div_retime_fast

* dc-coupled conversion: followers drop the cml level by a threshold so that the
* pair below can pull its output to a level that the inverters read
* the followers and the pair are low-threshold devices. Regular ones left the pair's gate near its
* threshold at ss, 1.71 V and -40 C, where the idle mirror diode was still drifting at the next
* edge and div_out's delay followed the modulus by 8.7 ps
xfp fp q3p vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower, 0.1 V less drop than a regular nfet at 40 uA
xfn fn q3n vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xfp
xfpt fp cbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 40 uA follower current
xfnt fn cbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; matched to xfpt
xat atail cbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; pair tail, 80 uA, 0.08 to 0.42 V of drain from ss and -40 C to ff
xa1 amid fp atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steers the tail fully from the 0.4 V swing, 80 uA from 0.78 V of gate at ss and -40 C
xa0 aout fn atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xa1
xam amid amid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror diode
xao aout amid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror output, pulls aout to vdd when q2 is high
xi1n ob aout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores full swing
xi1p ob aout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restores full swing
xi2n div_out ob vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; div_out: the pfd input and 60 um of wire, about 20 fF
xi2p div_out ob vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; rise matched to the nfet
.ends div_retime
