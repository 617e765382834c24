vco with coil, bias, lo buffer and first divider cell at one band code and tuning voltage
* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.param code=32 vt=0.85 tkick=0.1n en0=1 ten=1n
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.option method=trap

.include ../spice/coil.spice
.include ../spice/vco.spice
.include ../spice/bias.spice
.include ../spice/lo_buffer.spice
.include ../spice/cml_div23.spice

* supplies, one per block for the current budget
vvco vdd_vco 0 {supply}
vbias vdd_bias 0 {supply}
vbuf vdd_buf 0 {supply}
ven en 0 pwl(0 {en0*supply} {ten} {en0*supply} {ten+0.2n} {supply})

* tuning voltage through 1 kohm, band code at cmos levels
vtune vtune_src 0 {vt}
xrtune vtune_src vtune 0 sky130_fd_pr__res_high_po_1p41 l=3.14
vband5 band5 0 {b5*supply}
vband4 band4 0 {b4*supply}
vband3 band3 0 {b3*supply}
vband2 band2 0 {b2*supply}
vband1 band1 0 {b1*supply}
vband0 band0 0 {b0*supply}

* blocks
xbias vdd_bias 0 en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias
xcoil tankp tankn vdd_vco coil
xvco vdd_vco 0 tankp tankn vtune band5 band4 band3 band2 band1 band0 ib_vco vco
xbuf vdd_buf 0 tankp tankn outp outn ib_buf lo_buffer

* first cml divider cell on the tank, dividing by 2, its outputs loaded by the next cell's clock input
vdiv vdd_div 0 {supply}
vmodinp modinp 0 {supply-0.4}
xcell1 vdd_div 0 tankp tankn modinp vdd_div 0 c2p c2n mod1p mod1n ib_cml1 cml_div23
xc2p c2p 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xc2n c2n 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* quadrature divider input and wire, 100 ff a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* unused bias outputs into diode loads
xdcml2 ib_cml2 ib_cml2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdif ib_if ib_if 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* start-up kick, 0.1 pc into one side of the tank
ikick 0 tankp pulse(0 1m {tkick} 20p 20p 60p)

.control
tran 12p 40n 0 12p
wrdata vco_sweep.txt v(tankp) v(tankn) v(outp) v(outn) i(vvco) i(vbias) i(vbuf) v(ib_vco)
.endc
.end
