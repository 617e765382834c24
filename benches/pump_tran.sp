pfd, pump and loop filter with the divider late by a fixed time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/pfd.spice
.include ../spice/pump.spice
.include ../spice/loop_filter.spice
.param vsup=1.8
.param late=1n
.temp 27
.option method=trap

* supply and bias block stand-in
vdd vdd 0 {vsup}
vdrive drive 0 {vsup}
iib vdd ib 20u
ven en 0 {vsup}

* 100 MHz reference, divider output late by the parameter, 200 ps edges
vrefsrc refsrc 0 pwl(0 0 4.9n 0 5.1n {vsup} 9.9n {vsup} 10.1n 0 14.9n 0) r=4.9n
vdivsrc divsrc 0 pwl(0 0 {4.9n+late} 0 {5.1n+late} {vsup} {9.9n+late} {vsup} {10.1n+late} 0 {14.9n+late} 0) r={4.9n+late}
xbufref refsrc 0 0 drive drive ref sky130_fd_sc_hd__buf_2
xbufdiv divsrc 0 0 drive drive div sky130_fd_sc_hd__buf_2

* gain code 26 for 150 uA, trim 0, force released
vg5 g5 0 0
vg4 g4 0 {vsup}
vg3 g3 0 {vsup}
vg2 g2 0 0
vg1 g1 0 {vsup}
vg0 g0 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vf1 f1 0 0
vf0 f0 0 0

* blocks under test
xpfd vdd 0 en ref div up upb dn dnb pfd
xpump vdd 0 up upb dn dnb pumpout g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 f1 f0 ib pump

* pump current from the drop on a kit resistor, whose value a twin resistor gives at this corner
xrsense pumpout vtunein 0 sky130_fd_pr__res_high_po_1p41 l=1 ; about 510 ohm
vcal cal 0 1
xrcal cal 0 0 sky130_fd_pr__res_high_po_1p41 l=1 ; twin of xrsense

* filter, oscillator load and wires
xfilter vtunein vtune 0 loop_filter
xvaractor vtune 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; 0.3 pF stand-in for the oscillator varactors
Cw_up up 0 5f ; wire 80 um
Cw_dn dn 0 5f ; wire 80 um
Cw_upb upb 0 5f ; wire 80 um
Cw_dnb dnb 0 5f ; wire 80 um

.ic v(vtunein)=0.85 v(xfilter.zero)=0.85 v(vtune)=0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 120n 0 20p
let rsense = -1/i(vcal)
let ipump = (v(pumpout) - v(vtunein))/rsense
let isupply = -i(vdd)
wrdata pump_tran.txt v(up) v(dn) v(upb) v(dnb) ipump isupply v(vtunein) v(vtune)
.endc
.end
