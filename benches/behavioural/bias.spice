* behavioural stand-in for the bias: resistive loads on each output
.subckt bias vdd vss en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp
r1 vdd ib_vco 100k
r2 vdd ib_cml1 100k
r3 vdd ib_cml2 100k
r4 vdd ib_if 100k
r5 vdd ib_buf 100k
r6 vdd ib_amp 100k
ren en vss 1meg
.ends

.subckt lo_buffer vdd vss inp inn outp outn ib
rp inp outp 1k
rn inn outn 1k
.ends
