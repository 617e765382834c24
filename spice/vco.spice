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
xcgp tankn gp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf: 4x the gate capacitance
xcgn tankp gn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; matches xcgp
xrgp gp vgate vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm: gate bias feed, 10 ns with xcgp
xrgn gn vgate vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrgp

* bias ladder, 15 ua
* group taps 0.2625 V apart from 0.30 to 1.35 V, where the gate bias is taken, and the top group's at 1.65 V
xr7 vdd tf vss sky130_fd_pr__res_high_po_0p35 l=9.08 ; 10 kohm
xr6 tf te vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; 20 kohm: 0.30 V to the top group
xr5 te td vss sky130_fd_pr__res_high_po_0p35 l=16.62 ; 17.5 kohm: one 0.2625 V group step
xr4 td tc vss sky130_fd_pr__res_high_po_0p35 l=16.62 ; same as xr5
xr3 tc tb vss sky130_fd_pr__res_high_po_0p35 l=16.62 ; same as xr5
xr2 tb ta vss sky130_fd_pr__res_high_po_0p35 l=16.62 ; same as xr5
xr1 ta vss vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; 20 kohm
xrgate te vgate vss sky130_fd_pr__res_high_po_0p35 l=9 ; 1.35 V gate bias: lifts the gate trough and the tail, so the pair's gate-drain and drain-source peaks stay below 1.95 V at the largest swing
xcgate vgate vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling
xcva ta vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling
xcvb tb vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling
xcvc tc vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling
xcvd td vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling
xcve te vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling
xcvf tf vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling

* varactor groups, gates biased at 0.30, 0.5625, 0.825, 1.0875, 1.35 and 1.65 V
* the groups reach past each end of the window, so the gain stays flat when the varactor threshold
* moves by 0.11 V at the ss and ff corners. the end groups are larger, since no group lies beyond them
xcap tankp vap sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcan tankn van sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcap
xrap vap ta vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xran van ta vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrap
xvap vap vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=7 ; 7 fingers: end group, holds the gain at the bottom of the window at ff
xvan van vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=7 ; matches xvap
xcbp tankp vbp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcbn tankn vbn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcbp
xrbp vbp tb vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrbn vbn tb vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrbp
xvbp vbp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5 ; 5 fingers of 4.2 um: a 0.26 V slice of the 34 MHz/V gain
xvbn vbn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5 ; matches xvbp
xccp tankp vcp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xccn tankn vcn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xccp
xrcp vcp tc vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrcn vcn tc vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrcp
xvcp vcp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5 ; 5 fingers of 4.2 um: a 0.26 V slice of the 34 MHz/V gain
xvcn vcn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5 ; matches xvcp
xcdp tankp vdp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcdn tankn vdn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcdp
xrdp vdp td vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrdn vdn td vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrdp
xvdp vdp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5 ; 5 fingers of 4.2 um: a 0.26 V slice of the 34 MHz/V gain
xvdn vdn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5 ; matches xvdp
xcep tankp vep sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcen tankn ven sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcep
xrep vep te vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xren ven te vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrep
xvep vep vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5 ; 5 fingers of 4.2 um: a 0.26 V slice of the 34 MHz/V gain
xven ven vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5 ; matches xvep
xcfp tankp vfp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1119 ff: 10x the varactor maximum
xcfn tankn vfn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; matches xcfp
xrfp vfp tf vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm feed from 1.65 V, not vdd: keeps the varactors within 2.0 V with vtune at the pump's floor in band 63 at ff
xrfn vfn tf vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrfp
xvfp vfp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=8 ; 8 fingers: end group, holds the gain at the top of the window at ss
xvfn vfn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=8 ; matches xvfp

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
xcfix tankp tankn sky130_fd_pr__cap_mim_m3_1 w=32.61 l=32.61 ; 2.15 pf: puts band 63 at 1.80 GHz

* binary bank, bit k is 2^k units of 40.8 ff a side
* an off unit's switch nodes sit at half the band bit, so they swing about vdd/2 and its drain-gate and
* junction voltages stay within 1.95 V when the tank peaks above vdd. an on unit's nodes sit at vss
xcb5p tankp b5p sky130_fd_pr__cap_mim_m3_1 w=65.13 l=9.85 ; 1305.6 ff
xcb5n tankn b5n sky130_fd_pr__cap_mim_m3_1 w=65.13 l=9.85 ; matches xcb5p
xsw5 b5p s5 b5n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=32 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb5p b5p h5 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb5n b5n h5 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb5p
xrh5a band5 h5 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh5b h5 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh5a
xcb4p tankp b4p sky130_fd_pr__cap_mim_m3_1 w=32.49 l=9.85 ; 652.8 ff
xcb4n tankn b4n sky130_fd_pr__cap_mim_m3_1 w=32.49 l=9.85 ; matches xcb4p
xsw4 b4p s4 b4n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb4p b4p h4 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb4n b4n h4 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb4p
xrh4a band4 h4 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh4b h4 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh4a
xcb3p tankp b3p sky130_fd_pr__cap_mim_m3_1 w=16.17 l=9.85 ; 326.4 ff
xcb3n tankn b3n sky130_fd_pr__cap_mim_m3_1 w=16.17 l=9.85 ; matches xcb3p
xsw3 b3p s3 b3n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb3p b3p h3 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb3n b3n h3 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb3p
xrh3a band3 h3 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh3b h3 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh3a
xcb2p tankp b2p sky130_fd_pr__cap_mim_m3_1 w=8.01 l=9.85 ; 163.2 ff
xcb2n tankn b2n sky130_fd_pr__cap_mim_m3_1 w=8.01 l=9.85 ; matches xcb2p
xsw2 b2p s2 b2n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb2p b2p h2 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb2n b2n h2 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb2p
xrh2a band2 h2 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh2b h2 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh2a
xcb1p tankp b1p sky130_fd_pr__cap_mim_m3_1 w=3.93 l=9.85 ; 81.6 ff
xcb1n tankn b1n sky130_fd_pr__cap_mim_m3_1 w=3.93 l=9.85 ; matches xcb1p
xsw1 b1p s1 b1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb1p b1p h1 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb1n b1n h1 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb1p
xrh1a band1 h1 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh1b h1 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh1a
xcb0p tankp b0p sky130_fd_pr__cap_mim_m3_1 w=1.89 l=9.85 ; 40.8 ff
xcb0n tankn b0n sky130_fd_pr__cap_mim_m3_1 w=1.89 l=9.85 ; matches xcb0p
xsw0 b0p s0 b0n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um a unit: branch q near 30
xrb0p b0p h0 vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm bias feed
xrb0n b0n h0 vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrb0p
xrh0a band0 h0 vss sky130_fd_pr__res_high_po_0p35 l=95 ; 100 kohm: half-supply divider, 9 uA with the bit high
xrh0b h0 vss vss sky130_fd_pr__res_high_po_0p35 l=95 ; matches xrh0a

.ends vco
