bias reference output currents
* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.include ../spice/bias.spice

vdd vdd 0 {supply}
ven en 0 {supply}
xbias vdd 0 en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias

* receiving diodes, 3 um nfet as in the vco mirror
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdcml1 ib_cml1 ib_cml1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdcml2 ib_cml2 ib_cml2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdif ib_if ib_if 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
op
let i_vco = @m.xdvco.msky130_fd_pr__nfet_01v8[id]
let i_cml1 = @m.xdcml1.msky130_fd_pr__nfet_01v8[id]
let i_cml2 = @m.xdcml2.msky130_fd_pr__nfet_01v8[id]
let i_if = @m.xdif.msky130_fd_pr__nfet_01v8[id]
let i_buf = @m.xdbuf.msky130_fd_pr__nfet_01v8[id]
let i_amp = @m.xdamp.msky130_fd_pr__nfet_01v8[id]
let p_bias = -i(vdd)*v(vdd)
print i_vco i_cml1 i_cml2 i_if i_buf i_amp v(ib_vco) p_bias
alter ven dc=0
op
let off_vco = @m.xdvco.msky130_fd_pr__nfet_01v8[id]
let off_amp = @m.xdamp.msky130_fd_pr__nfet_01v8[id]
print off_vco off_amp
.endc
.end
