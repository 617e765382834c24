.subckt div_interface vdd vss ib clkp clkn clk mod3 modinp modinn

* clock: each side ac-coupled into an inverter held at its own threshold
xccp clkp ginp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pf: about twenty times the inverter gate
xccn clkn ginn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pf: matched load on clkn
xrfp ginp amp vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kohm feedback: 10 ns, many clk periods
xrfn ginn amn vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kohm: matched
xanp amp ginp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gain about 6 from 0.27 V at the threshold; at w=1, d came 90 ps later at ss, -40 C and 0.2 V a side
xapp amp ginp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; threshold near mid rail
xann amn ginn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched load on clkn
xapn amn ginn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched load on clkn
xbn clkb amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restores full swing, sized with xanp
xbp clkb amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; restores full swing
xcn clk clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; clk: cell 3, the retiming flop and 80 um of wire, about 40 fF
xcp clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; rise matched to the nfet

* modulus: cmos mod3 (active low) to cml with the common mode of the cml modout
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode for 12 to 28 uA
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 ; 200 uA, 10x the ib diode
xm3bn mod3b mod3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; small gate
xm3bp mod3b mod3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate
xmp modinp mod3 tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; full cmos drive steers all of the tail
xmn modinn mod3b tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xmp
xrcm vdd top vss sky130_fd_pr__res_high_po_0p69 l=1.54 ; 1.25 kohm: common mode of the cml modout
xrp top modinp vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, 0.4 V swing at 200 uA
xrn top modinn vss sky130_fd_pr__res_high_po_0p69 l=3.13 ; 2 kohm, matched
.ends div_interface
