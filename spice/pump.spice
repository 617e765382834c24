.subckt pump_inv vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum inverter, static control bit
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, static control bit
.ends pump_inv

.subckt pump_nand vdd vss a b out
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum gate, static control bit
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum gate, static control bit
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate, static control bit
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate, static control bit
.ends pump_nand

.subckt pump_tgate vdd vss a b on onb
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um: about 300 ohm with the pfet at mid rail
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um: passes the 1.15 V tap at 1.71 V
.ends pump_tgate

.subckt pump_tgate_big vdd vss a b on onb
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=1.16 pd=9.16 ps=0.58 ; 8 um: under 40 mV at 300 uA from 0.25 V, two fingers with b in the middle
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=2.32 pd=17.74 ps=0.58 ; 16 um: keeps the down path on near 1.45 V, two fingers with b in the middle
.ends pump_tgate_big

.subckt pump_tgate_up vdd vss a b on onb
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um, as 8 um added 5 fC of down charge a cycle at aligned edges; alone only near 0.25 V, where the cascode has room
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=6.96 as=4.64 pd=18.32 ps=1.16 ; 32 um: 45 mV at 310 uA into 1.45 V, four fingers with b on the inner two
.ends pump_tgate_up

* pmos-input amplifier for nodes near vss; out rises with inp
.subckt pump_amp_p vdd vss inp inn out bias
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA tail, copy of the bias diode
xinp left inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular vt lifts the tail so out reaches 1.1 V
xinn out inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xinp
xlefta left left vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load, long for gain
xleftb out left vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load, long for gain
.ends pump_amp_p

* nmos-input amplifier for nodes near vdd; out rises with inp
.subckt pump_amp_n vdd vss inp inn out bias
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA tail, 1:2 copy of the ib diode
xinp left inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regular vt and long, so out reaches 0.85 V
xinn out inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xinp
xlefta left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load, long for gain
xleftb out left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load, long for gain
.ends pump_amp_n

* unity follower for the dump node, nmos and pmos pairs in parallel for 0.2 to 1.6 V
.subckt pump_follower vdd vss in out biasn biasp
xtailn tailn biasn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 40 uA, 2 x the ib diode, for slew
xinn1 leftn in tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, works down to 0.5 V
xinn2 out out tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xinn1
xloadn1 leftn leftn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load
xloadn2 out leftn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load
xtailp tailp biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 40 uA, 4 x the pmos bias diode, for slew
xinp1 leftp in tailp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, works up to 1.2 V
xinp2 out out tailp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xinp1
xloadp1 leftp leftp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xloadp2 out leftp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
.ends pump_follower

.subckt pump vdd vss up upb dn dnb out gain5 gain4 gain3 gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 force1 force0 ib

* each multiplied device passes mult as well as m, because the kit's mismatch model divides by mult
* and m alone would give a bank the mismatch of a single unit

* amplifier biases from ib
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode for 12 to 28 uA
xibp biasp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA into the pmos bias diode
xbiasp biasp biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos tail reference

* reference divider and vdd/R unit
xdivtop vdd tapref vss sky130_fd_pr__res_high_po_0p35 l=346.4 ; 19 units of 18 um
xdivbot tapref vss vss sky130_fd_pr__res_high_po_0p35 l=310 ; 17 units, tap at 17/36 of vdd
xampref vdd vss tapref unitsrc unitgate ib pump_amp_n
xfollow unitp unitgate unitsrc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; follower for 18 uA, lvt and wide keep its gate near 1.55 V
xrunit unitsrc vss vss sky130_fd_pr__res_high_po_0p35 l=46.35 ; 0.85 V over 47 kohm, 18 uA, sets 3.0 uA a gain unit after the mirrors
xunitdiode unitp unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=96 mult=96 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 96 units of 0.19 uA

* cascode biases from the vdd/R unit, which tracks the pump current across corners and not ib
xcnsrc vcn unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8.6 uA into the vcn diode
xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regular vt diode over an lvt cascode leaves about 0.17 V
xcpmid cpmid unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8.6 uA into the nmos mirror for vcp
xcpdiode cpmid cpmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror diode
xcpsrc vcp cpmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8.6 uA out of the vcp diode
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt diode puts xpr about 0.22 V under vdd

* gain code, 24 + code units into the replica, four devices a unit
xleg24 nref unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=96 mult=96 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fixed 24 units
xleg32 leg5 unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain5
xleg16 leg4 unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain4
xleg8 leg3 unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain3
xleg4 leg2 unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain2
xleg2 leg1 unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain1
xleg1 leg0 unitp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain0
xsw5 leg5 gain5 nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 23 uA at gain code 63, 12 mV
xsw4 leg4 gain4 nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 12 uA, 13 mV
xsw3 leg3 gain3 nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 6 uA, 15 mV
xsw2 leg2 gain2 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; under 3 uA, under 25 mV
xsw1 leg1 gain1 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; under 3 uA, under 25 mV
xsw0 leg0 gain0 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; under 3 uA, under 25 mV

* replica, 1/4 of the output stacks
* the ratio is kept low because the replica's noise reaches out multiplied by its square
xnref xnr nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=28 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 28 units, 0.64 to 2.3 uA a unit
xncref nref vcn xnr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, so xnr and xnr2 agree with their drains 0.7 V apart
xnrep xnr2 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=28 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xnref feeding the pmos replica
xncrep pref vcn xnr2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xncref
xpcref pref vcp xpr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sets xpr about 0.22 V under vdd
xpref xpr pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=28 mult=28 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 28 units, same current as xnref

* down current, 112 units plus the 16-unit sign trim
* trim3..0 add up units and trim4 adds 16 down units, so up minus down is the signed trim code times one unit
xndn xn nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=112 mult=112 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 x replica, 72 to 261 uA
xndtrim trimn nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sign unit, -16 lsb
xsnt trimn trim4 xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 40 uA at 0.2 V
xampdn vdd vss xnr xn gatedn biasp pump_amp_p
xncdn cdn gatedn xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=48 mult=48 ad=0.29 as=0.58 pd=0.29 ps=4.58 ; regulated cascode, 300 uA with its gate under 0.8 V, drains shared in pairs
xcgatedn gatedn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 1 pF: without it the drain ramp pulls the gate through Cgd faster than the amplifier restores it
xsteerdn vdd vss out cdn dn dnb pump_tgate_big
cw_cdn cdn vss 6f ; 40 um along the cascode bank to the gates
xdumpdn vdd vss dummy cdn dnb dn pump_tgate_big

* up current, 112 units plus binary trim units
xpup xp pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=112 mult=112 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 x replica
xptrim0 tp0 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; +1 lsb
xptrim1 tp1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; +2 lsb
xptrim2 tp2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; +4 lsb
xptrim3 tp3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; +8 lsb
xspt0 tp0 trimb0 xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 20 uA at 1.6 V
xspt1 tp1 trimb1 xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 20 uA at 1.6 V
xspt2 tp2 trimb2 xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 20 uA at 1.6 V
xspt3 tp3 trimb3 xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 20 uA at 1.6 V
xampup vdd vss xpr xp gateup ib pump_amp_n
xpcup cup gateup xp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=24 mult=24 ad=0.87 as=1.74 pd=0.29 ps=12.58 ; regulated cascode, 300 uA with its gate over 0.9 V, drains shared in pairs
xcgateup gateup vdd sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 1 pF: without it the drain ramp pulls the gate through Cgd faster than the amplifier restores it
xsteerup vdd vss out cup up upb pump_tgate_up
cw_cup cup vss 8f ; 60 um along the cascode bank to the gates
xdumpup vdd vss dummy cup upb up pump_tgate_up

* dump node follows out, so the cascode drains see no step when steered
xdumpfollow vdd vss out dummy ib biasp pump_follower
xcdump dummy vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, 75 mV for 150 fC of one-sided pulse, 20 mV/ns slew

* force ladder
xlad0 vss tap11 vss sky130_fd_pr__res_high_po_1p41 l=22.7 ; 11/36 of about 18 kohm
xlad1 tap11 tap17 vss sky130_fd_pr__res_high_po_1p41 l=11.8 ; 6/36
xlad2 tap17 tap23 vss sky130_fd_pr__res_high_po_1p41 l=11.8 ; 6/36
xlad3 tap23 vdd vss sky130_fd_pr__res_high_po_1p41 l=27.05 ; 13/36

* force decode
xinvf0 vdd vss force0 force0b pump_inv
xinvf1 vdd vss force1 force1b pump_inv
xsel1 vdd vss force0 force1b sel1b pump_nand
xsel2 vdd vss force1 force0b sel2b pump_nand
xsel3 vdd vss force1 force0 sel3b pump_nand
xisel1 vdd vss sel1b sel1 pump_inv
xisel2 vdd vss sel2b sel2 pump_inv
xisel3 vdd vss sel3b sel3 pump_inv
xforce1 vdd vss tap11 out sel1 sel1b pump_tgate
xforce2 vdd vss tap17 out sel2 sel2b pump_tgate
xforce3 vdd vss tap23 out sel3 sel3b pump_tgate

* trim bit inversion
xinvt0 vdd vss trim0 trimb0 pump_inv
xinvt1 vdd vss trim1 trimb1 pump_inv
xinvt2 vdd vss trim2 trimb2 pump_inv
xinvt3 vdd vss trim3 trimb3 pump_inv
.ends pump
