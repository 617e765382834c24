* centre-tapped spiral, differential pi model
* the kit has no inductor, so this one cell uses ideal L, R, C and K elements

.subckt coil a b ct

* halves, 3.0 nH differential with k = 0.5
* la and lb are written in the direction of the differential current, so k adds
la a ra 1.0n
ra ra ct 1.5
rb ct rb 1.5
lb rb b 1.0n
kab la lb 0.5

* interwinding capacitance
cab a b 20f

* oxide and substrate at each end, returned to global ground
cox_a a sa 60f
rsub_a sa 0 400
cox_b b sb 60f
rsub_b sb 0 400

.ends coil
