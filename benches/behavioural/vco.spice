* behavioural stand-in for the vco: a quadrature oscillator whose rate follows band and vtune
.subckt vco vdd vss tankp tankn vtune band5 band4 band3 band2 band1 band0 ib
bcode code 0 v = 32*(v(band5)>0.9) + 16*(v(band4)>0.9) + 8*(v(band3)>0.9) + 4*(v(band2)>0.9) + 2*(v(band1)>0.9) + (v(band0)>0.9)
bw w 0 v = 6.283185307e-9*(1.50e9 + 4.7e6*v(code) + 35e6*(v(vtune)-0.85))
cx x 0 1p
cy y 0 1p
bx 0 x i = 1p*(-v(w)*1e9*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by 0 y i = 1p*(v(w)*1e9*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
ikick 0 x pulse(0 1m 0 10p 10p 100p 1)
bp pdrive 0 v = v(vdd) + 0.6*v(x)
bn ndrive 0 v = v(vdd) - 0.6*v(x)
rp pdrive tankp 50
rn ndrive tankn 50
rib ib vss 40k
cvt vtune vss 300f
.ends

.subckt coil a b ct
r1 a ct 100k
r2 b ct 100k
.ends
