pump dc compliance and trim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pump.spice
.param vsup=1.8
.temp 27
.option method=trap

* supply and bias block stand-in
vdd vdd 0 {vsup}
iib vdd ib 20u

* switch states, up alone to start
vup up 0 {vsup}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vsup}

* codes, set from the control loop
vg5 g5 0 0
vg4 g4 0 0
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vf1 f1 0 0
vf0 f0 0 0

* output held through a kit resistor
vhold hold 0 0.85
vsense hold feed 0
xrhold feed out 0 sky130_fd_pr__res_high_po_0p69 l=1 ; about 1 kohm
xpump vdd 0 up upb dn dnb out g5 g4 g3 g2 g1 g0 t4 t3 t2 t1 t0 f1 f0 ib pump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = 1.8
let gains = vector(3)
let gains[0] = 0
let gains[1] = 32
let gains[2] = 63
let trims = vector(3)
let trims[0] = 0
let trims[1] = -16
let trims[2] = 15
let forcecode = 1
let gi = 0
while gi < 3
  let code = gains[gi]
  let b5 = floor(code/32)
  let b4 = floor((code - 32*b5)/16)
  let b3 = floor((code - 32*b5 - 16*b4)/8)
  let b2 = floor((code - 32*b5 - 16*b4 - 8*b3)/4)
  let b1 = floor((code - 32*b5 - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = code - 32*b5 - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let v5 = b5*supply
  let v4 = b4*supply
  let v3 = b3*supply
  let v2 = b2*supply
  let v1 = b1*supply
  let v0 = b0*supply
  alter vg5 dc = $&v5
  alter vg4 dc = $&v4
  alter vg3 dc = $&v3
  alter vg2 dc = $&v2
  alter vg1 dc = $&v1
  alter vg0 dc = $&v0
  let ti = 0
  while ti < 3
    let trim = trims[ti]
    let word = trim
    if trim < 0
      let word = trim + 32
    end
    let c4 = floor(word/16)
    let c3 = floor((word - 16*c4)/8)
    let c2 = floor((word - 16*c4 - 8*c3)/4)
    let c1 = floor((word - 16*c4 - 8*c3 - 4*c2)/2)
    let c0 = word - 16*c4 - 8*c3 - 4*c2 - 2*c1
    let w4 = c4*supply
    let w3 = c3*supply
    let w2 = c2*supply
    let w1 = c1*supply
    let w0 = c0*supply
    alter vt4 dc = $&w4
    alter vt3 dc = $&w3
    alter vt2 dc = $&w2
    alter vt1 dc = $&w1
    alter vt0 dc = $&w0

    alter vup dc = $&supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&supply
    dc vhold -0.4 1.9 0.02
    let iout = -i(vsense)
    wrdata pump_dc_up_{$&gi}{$&ti}.txt v(out) iout

    alter vup dc = 0
    alter vupb dc = $&supply
    alter vdn dc = $&supply
    alter vdnb dc = 0
    dc vhold -0.4 1.9 0.02
    let iout = i(vsense)
    wrdata pump_dc_dn_{$&gi}{$&ti}.txt v(out) iout
    let ti = ti + 1
  end
  let gi = gi + 1
end

* force taps with the pump idle, loaded from both rails
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = 0
alter vdnb dc = $&supply
while forcecode < 4
  let f1 = floor(forcecode/2)*supply
  let f0 = (forcecode - 2*floor(forcecode/2))*supply
  alter vf1 dc = $&f1
  alter vf0 dc = $&f0
  dc vhold 0 $&supply 0.02
  let iout = -i(vsense)
  wrdata pump_force_{$&forcecode}.txt v(out) iout
  let forcecode = forcecode + 1
end
.endc
.end
