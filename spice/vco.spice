* class-C LC oscillator core, switched MIM bank and varactor groups

.subckt vco vdd vss tankp tankn vtune band5 band4 band3 band2 band1 band0 ib

* tail mirror, 180:1 from ib
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um: 20 uA at 0.1 V overdrive
xmtail tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 m=180 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; m=180: 3.2 mA tail
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf: holds the tail through the class-C current pulses

* mirror noise filter, 22 khz
* the flicker of xmref and of the bias block would reach the tail 180 times over, so the tail gate
* sits behind a low-pass. its 7 us time constant is bypassed until the tail has settled
xrfilter ib tailgate vss sky130_fd_pr__res_xhigh_po_0p35 l=163 ; 1.2 Mohm: 22 khz with xcfilter and the tail gates
xcfilter tailgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pf: the bias charges it in 0.2 us
xmbypass ib bypass tailgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um: 1 kohm on, so the tail gate follows xmref in 30 ns
xmdummy tailgate release tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of xmbypass: takes back the charge that xmbypass leaves on the tail gate
cw_tailgate tailgate vss 10f ; 80 um from the filter to the tail array

* bypass timer, started by the bias current itself
* the bypass opens about 1.2 us after the bias current arrives and closes within 20 ns once it stops,
* so the oscillator needs no enable of its own
xmsense ready ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a third of xmref: 6 uA against the pull-up's 1.8 uA
xrpull vdd ready vss sky130_fd_pr__res_xhigh_po_0p35 l=135 ; 1 Mohm: holds ready high without bias
xmcharge charge ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, in series with xrdelay
xrdelay charge delayed vss sky130_fd_pr__res_xhigh_po_0p35 l=135 ; 1 Mohm
xcdelay delayed vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf: 1.2 us to the inverter's threshold
xmreset delayed ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; empties xcdelay at once without bias
xibp bypass delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xibn bypass delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xirp release bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xirn release bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter

* cross-coupled pair, gates ac-coupled from the opposite drain
xm1 tankp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 80 um: keeps the tail above 0.3 V at start-up
xm2 tankn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xm1
xcgp gp tankn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf: 4x the gate capacitance, bottom plate on the drain side so the gate keeps its share of the swing
xcgn gn tankp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; matches xcgp
cbgp tankn vss 5.6f ; bottom plate of xcgp
cbgn tankp vss 5.6f ; bottom plate of xcgn
xrgp gp vgate vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm: gate bias feed, 10 ns with xcgp
xrgn gn vgate vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrgp

* tap reference
* the group taps and the gate bias hang from two stacked low-threshold diodes on a copy of ib, not from
* a share of vdd. at 20 ua the pair sits near its zero-temperature point, and the short resistor above it
* adds a small drift of the opposite sign
xmcopy mirror tailgate vss vss sky130_fd_pr__nfet_01v8 w=11 l=4 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 20 uA from xmref's gate, long so that its own flicker and channel noise stay off the taps; its gate behind the tail's filter keeps the flicker of xmref and of the bias block off as well
xpdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 m=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 160 um: weak inversion, so that xpfeed stays saturated with 0.15 V of drain
xpfeed tf mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 m=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1.2 times xpdiode: 24 uA, the string's 5.5 uA included
xrtop tf top vss sky130_fd_pr__res_xhigh_po_0p35 l=0.15 ; lifts tf about 20 mV above the stack
xdupper top top stack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1 at 20 uA: zero temperature coefficient with the body effect of the upper diode
xdlower stack stack vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xdupper
* the tank's frequency rises with vdd through the junctions at vdd, the off units' half-supply bias and
* the bias current, by 5.5 to 8 mhz/v with taps held fixed. xrsupply lifts the taps by about 15% per volt
* of supply, which takes most of that back
xrsupply vdd tf vss sky130_fd_pr__res_xhigh_po_0p35 l=10.5 ; 80 kohm: 4 uA at 1.8 V
xcstack stack vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 1 pf: quiets the lower diode's flicker

* tap string, 5.5 ua
* each tap sees 30 to 60 kohm, so the 0.5 ua that the noise budget's pushing deck puts into a tap or
* the gate moves it by 15 to 30 mv. the group nodes' coupling capacitors load the string, and the taps come
* within 25 mv of their values 3 us after the bias arrives
xr5 tf te vss sky130_fd_pr__res_xhigh_po_0p35 l=5.3 ; 39 kohm: one 0.22 V group step
xr4 te td vss sky130_fd_pr__res_xhigh_po_0p35 l=5.3 ; same as xr5
xr3 td tc vss sky130_fd_pr__res_xhigh_po_0p35 l=5.3 ; same as xr5
xr2 tc tb vss sky130_fd_pr__res_xhigh_po_0p35 l=5.3 ; same as xr5
xr1 tb ta vss sky130_fd_pr__res_xhigh_po_0p35 l=5.3 ; same as xr5
xr0 ta vss vss sky130_fd_pr__res_xhigh_po_0p35 l=9.7 ; 71 kohm: 0.40 V to the bottom group
xrgate te vgate vss sky130_fd_pr__res_high_po_0p35 l=9 ; 1.26 V gate bias: lifts the gate trough and the tail, so the pair's gate-drain and drain-source peaks stay below 1.95 V at the largest swing
xcgate vgate vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling
xcva ta vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf: 2.5 mhz with the tap's 30 kohm
xcvb tb vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf filter
xcvc tc vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf filter
xcvd td vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf filter
xcve te vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf filter
xcvf tf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2 ; 10 pf: every tap follows tf, so this filters the flicker of xmcopy and the stack above 0.9 mhz

* varactor groups, gates biased at 0.40, 0.61, 0.83, 1.04, 1.26 and 1.47 V
* the groups reach past each end of the window, so the gain stays flat when the varactor threshold
* moves by 0.11 V at the ss and ff corners. the end groups are larger, since no group lies beyond them.
* every coupling capacitor has its bottom plate on the tank, where its 10.7 fF to substrate is fixed
* tank load, rather than on the group node, where substrate noise would move the varactors directly
xcap vap tankp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcan van tankn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcap
cbap tankp vss 10.7f ; bottom plate of xcap: 552 um2 and 94 um of edge
cban tankn vss 10.7f ; bottom plate of xcan
xrap vap ta vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xran van ta vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrap
xvap vap vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=6 ; 6 fingers: end group, holds the gain at the bottom of the window at ff
xvan van vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=6 ; matches xvap
xcbp vbp tankp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcbn vbn tankn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcbp
cbbp tankp vss 10.7f ; bottom plate of xcbp: 552 um2 and 94 um of edge
cbbn tankn vss 10.7f ; bottom plate of xcbn
xrbp vbp tb vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrbn vbn tb vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrbp
xvbp vbp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=4 ; 4 fingers: a 0.22 V slice of the 34 MHz/V gain
xvbn vbn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=4 ; matches xvbp
xccp vcp tankp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xccn vcn tankn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xccp
cbcp tankp vss 10.7f ; bottom plate of xccp: 552 um2 and 94 um of edge
cbcn tankn vss 10.7f ; bottom plate of xccn
xrcp vcp tc vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrcn vcn tc vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrcp
xvcp vcp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=4 ; 4 fingers: a 0.22 V slice of the 34 MHz/V gain
xvcn vcn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=4 ; matches xvcp
xcdp vdp tankp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcdn vdn tankn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcdp
cbdp tankp vss 10.7f ; bottom plate of xcdp: 552 um2 and 94 um of edge
cbdn tankn vss 10.7f ; bottom plate of xcdn
xrdp vdp td vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrdn vdn td vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrdp
xvdp vdp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=4 ; 4 fingers: a 0.22 V slice of the 34 MHz/V gain
xvdn vdn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=4 ; matches xvdp
xcep vep tankp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcen ven tankn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcep
cbep tankp vss 10.7f ; bottom plate of xcep: 552 um2 and 94 um of edge
cben tankn vss 10.7f ; bottom plate of xcen
xrep vep te vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xren ven te vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrep
xvep vep vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=3 ; 3 fingers: overlaps group f, whose peak lies inside the window at tt and ff
xven ven vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=3 ; matches xvep
xcfp vfp tankp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcfn vfn tankn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcfp
cbfp tankp vss 10.7f ; bottom plate of xcfp: 552 um2 and 94 um of edge
cbfn tankn vss 10.7f ; bottom plate of xcfn
xrfp vfp tf vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrfn vfn tf vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrfp
xvfp vfp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=9 ; 9 fingers: end group, holds the gain at the top of the window at ss
xvfn vfn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=9 ; matches xvfp

* band bits, inverted to drive the switch gates
xip5 s5 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, static
xin5 s5 band5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter, static
xip4 s4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, static
xin4 s4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter, static
xip3 s3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, static
xin3 s3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter, static
xip2 s2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, static
xin2 s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter, static
xip1 s1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, static
xin1 s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter, static
xip0 s0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, static
xin0 s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter, static

* fixed tank capacitance
* drawn as two halves turned opposite ways, so that each tank node carries half of the bottom plate
xcfixp tankp tankn sky130_fd_pr__cap_mim_m3_1 w=22.96 l=22.96 ; 1.065 pf, half of the fixed capacitance
xcfixn tankn tankp sky130_fd_pr__cap_mim_m3_1 w=22.96 l=22.96 ; matches xcfixp
cbfixp tankn vss 10.3f ; bottom plate of xcfixp
cbfixn tankp vss 10.3f ; bottom plate of xcfixn

* tank wiring
cw_tankp tankp vss 30f ; 300 um of 4 um met5 along the bank, the varactor groups and the pair to the coil
cw_tankn tankn vss 30f ; matches cw_tankp

* binary bank, bit k is 2^k units of 44.2 ff a side
* an off unit's switch nodes sit at half the band bit, so they swing about vdd/2 and its drain-gate and
* junction voltages stay within 1.95 V when the tank peaks above vdd. an on unit's nodes sit at vss
xcb5p tankp b5p sky130_fd_pr__cap_mim_m3_1 w=70.57 l=9.85 ; 1414.4 ff
xcb5n tankn b5n sky130_fd_pr__cap_mim_m3_1 w=70.57 l=9.85 ; matches xcb5p
cb5p b5p vss 15.21f ; bottom plate of xcb5p, shorted while the unit is on
cb5n b5n vss 15.21f ; bottom plate of xcb5n
xsw5 b5p s5 b5n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=32 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb5p b5p h5 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb5n b5n h5 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb5p
xrh5a band5 h5 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh5b h5 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh5a
xcb4p tankp b4p sky130_fd_pr__cap_mim_m3_1 w=35.21 l=9.85 ; 707.2 ff
xcb4n tankn b4n sky130_fd_pr__cap_mim_m3_1 w=35.21 l=9.85 ; matches xcb4p
cb4p b4p vss 8.00f ; bottom plate of xcb4p, shorted while the unit is on
cb4n b4n vss 8.00f ; bottom plate of xcb4n
xsw4 b4p s4 b4n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb4p b4p h4 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb4n b4n h4 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb4p
xrh4a band4 h4 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh4b h4 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh4a
xcb3p tankp b3p sky130_fd_pr__cap_mim_m3_1 w=17.53 l=9.85 ; 353.6 ff
xcb3n tankn b3n sky130_fd_pr__cap_mim_m3_1 w=17.53 l=9.85 ; matches xcb3p
cb3p b3p vss 4.39f ; bottom plate of xcb3p, shorted while the unit is on
cb3n b3n vss 4.39f ; bottom plate of xcb3n
xsw3 b3p s3 b3n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb3p b3p h3 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb3n b3n h3 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb3p
xrh3a band3 h3 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh3b h3 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh3a
xcb2p tankp b2p sky130_fd_pr__cap_mim_m3_1 w=8.69 l=9.85 ; 176.8 ff
xcb2n tankn b2n sky130_fd_pr__cap_mim_m3_1 w=8.69 l=9.85 ; matches xcb2p
cb2p b2p vss 2.58f ; bottom plate of xcb2p, shorted while the unit is on
cb2n b2n vss 2.58f ; bottom plate of xcb2n
xsw2 b2p s2 b2n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb2p b2p h2 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb2n b2n h2 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb2p
xrh2a band2 h2 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh2b h2 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh2a
xcb1p tankp b1p sky130_fd_pr__cap_mim_m3_1 w=4.27 l=9.85 ; 88.4 ff
xcb1n tankn b1n sky130_fd_pr__cap_mim_m3_1 w=4.27 l=9.85 ; matches xcb1p
cb1p b1p vss 1.68f ; bottom plate of xcb1p, shorted while the unit is on
cb1n b1n vss 1.68f ; bottom plate of xcb1n
xsw1 b1p s1 b1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb1p b1p h1 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb1n b1n h1 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb1p
xrh1a band1 h1 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh1b h1 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh1a
xcb0p tankp b0p sky130_fd_pr__cap_mim_m3_1 w=2.06 l=9.85 ; 44.2 ff
xcb0n tankn b0n sky130_fd_pr__cap_mim_m3_1 w=2.06 l=9.85 ; matches xcb0p
cb0p b0p vss 1.23f ; bottom plate of xcb0p, shorted while the unit is on
cb0n b0n vss 1.23f ; bottom plate of xcb0n
xsw0 b0p s0 b0n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb0p b0p h0 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb0n b0n h0 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb0p
xrh0a band0 h0 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh0b h0 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh0a

.ends vco
