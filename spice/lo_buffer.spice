* cml buffer between the tank and the quadrature divider

.subckt lo_buffer vdd vss inp inn outp outn ib

* input coupling and common mode
xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 200 ff: 7x the pair gate
xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; matches xcip
xrgp gp vcm vss sky130_fd_pr__res_high_po_0p35 l=19 ; 20 kohm: 4 ns with xcip
xrgn gn vcm vss sky130_fd_pr__res_high_po_0p35 l=19 ; matches xrgp
xrcm1 vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=31.3 ; 32 kohm: top of the 1.15 V common-mode divider
xrcm2 vcm vss vss sky130_fd_pr__res_high_po_0p35 l=57.3 ; 58 kohm: 20 uA divider
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pf decoupling

* tail mirror, 110:1 from ib
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um: 20 uA at 0.1 V overdrive
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 m=110 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; m=110: 2.0 mA tail

* switching pair and loads
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 16 um lvt: leaves the tail 0.33 V
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xm1
xrlp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=0.62 ; 420 ohm: 0.84 V differential at 2.0 mA
xrln vdd outn vss sky130_fd_pr__res_high_po_1p41 l=0.62 ; matches xrlp

.ends lo_buffer
