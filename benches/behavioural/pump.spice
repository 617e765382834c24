* behavioural stand-in for the pump: 3 uA units, force taps at vdd fractions
.subckt pump vdd vss up upb dn dnb out gain5 gain4 gain3 gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 force1 force0 ib
bunits units 0 v = 24 + 32*(v(gain5)>0.9) + 16*(v(gain4)>0.9) + 8*(v(gain3)>0.9) + 4*(v(gain2)>0.9) + 2*(v(gain1)>0.9) + (v(gain0)>0.9)
bcp 0 out i = 3u*v(units)*(0.5 + 0.5*tanh(20*(v(up)-0.9)) - 0.5 - 0.5*tanh(20*(v(dn)-0.9)))
bfcode fcode 0 v = 2*(v(force1)>0.9) + (v(force0)>0.9)
bforce 0 out i = (v(fcode)>0.5) * (v(vdd)*(0.55 + 0.3*(v(fcode)-1))/1.8 - v(out)) / 1k
rib ib vss 40k
.ends
