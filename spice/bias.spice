* beta-multiplier current reference with cascoded mirror outputs

.subckt bias vdd vss en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp

* enable
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the pmos gates to vdd when disabled
xoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the nmos gates to vss when disabled
xoffvco ib_vco enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties the oscillator's mirror when disabled, which restarts its filter bypass

* core, K = 4
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1: 20 uA in moderate inversion
xmn2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4x xmn1
xrs rs vss vss sky130_fd_pr__res_high_po_0p69 l=7.9 ; 4.4 kohm: sets 20 uA
xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/1 mirror unit, 0.3 V overdrive
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp1
xcpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pf: quiets the mirror gates

* start-up, released once ng rises
xst1 sx enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
xst2 sx ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers xst1 once the core runs
xst3 pg sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kick current into the pmos diode
xst4 sx enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the kick off when disabled

* cascode gate bias
xmn3 pc ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copies 20 uA
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter size: leaves the mirror 0.4 V of drain

* outputs, 20 uA each
xmovco dvco pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp1
xmcvco ib_vco pc dvco vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um cascode, 0.2 V overdrive
xmocml1 dcml1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp1
xmccml1 ib_cml1 pc dcml1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um cascode, 0.2 V overdrive
xmocml2 dcml2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp1
xmccml2 ib_cml2 pc dcml2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um cascode, 0.2 V overdrive
xmoif dif pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp1
xmcif ib_if pc dif vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um cascode, 0.2 V overdrive
xmobuf dbuf pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp1
xmcbuf ib_buf pc dbuf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um cascode, 0.2 V overdrive
xmoamp damp pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp1
xmcamp ib_amp pc damp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um cascode, 0.2 V overdrive

.ends bias
