LDO DC figures
* ----------------------------------------------------------------------------
* ldo_dc.sp : LDO rail against trim, ripple gain, current, detector
* ----------------------------------------------------------------------------

* supplies, vddio carries the ripple stimulus
vdd   vdd   0 {vdd}
vio   vddio 0 dc {vddio} ac 1
vrs   vrs   0 {vref}
rref  vrs   vref 100

* trim bits through 100 ohm
vt0   s0    0 0
vt1   s1    0 0
vt2   s2    0 0
vt3   s3    0 0
vt4   s4    0 0
rt0   s0    t0 100
rt1   s1    t1 100
rt2   s2    t2 100
rt3   s3    t3 100
rt4   s4    t4 100

xdut vref t0 t1 t2 t3 t4 vtiq ok vdd vddio 0 ldo

* loads: bank with its input at vref, logic input
rbin  vrs   bin  100
xbank bin b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 vtiq 0 tiq_bank
cok   ok    0    5f

* rail force for the detector sweep, open until altered
vforce force 0 0
rforce force vtiq 1e12

.save v(vtiq) v(ok) i(vio) v(vdd)
.control
op
let supply = v(vdd)
set high = "$&supply"

* Results live in the constant plot, which every later analysis can see.
setplot const
let logic = $high
let rail = vector(32)
let iq_vddio_ma = vector(1)
let code = 0
while code < 32
  let bit = code
  let index = 0
  while index < 5
    let level = bit - 2*floor(bit/2)
    let bit = floor(bit/2)
    if level > 0.5
      alter vt$&index dc = $high
    else
      alter vt$&index dc = 0
    end
    let index = index + 1
  end
  op
  let rail[code] = v(vtiq)
  if code = 16
    let iq_vddio_ma[0] = -i(vio)*1e3
  end
  let code = code + 1
end

* steps between neighbouring codes
setplot const
let step = rail[1,31] - rail[0,30]
let step_min_mv = 1e3*minimum(step)
let step_max_mv = 1e3*maximum(step)
let nonmonotonic_steps = 0
let k = 0
while k < 31
  if step[k] <= 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  let k = k + 1
end
let vtiq_code0_v = rail[0]
let vtiq_code16_v = rail[16]
let vtiq_code31_v = rail[31]

* ripple gain at code 16
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $high
ac lin 1 100k 100k
let gain = mag(v(vtiq))
set gain = "$&gain"

* detector threshold, rail forced upwards
alter rforce r = 1
dc vforce 0.5 1.2 0.005
let okv = v(ok)
let railv = v(vtiq)
let half = 0.5*$high
let k = 0
while okv[k] < half
  let k = k + 1
end
let share = (half - okv[k-1])/(okv[k] - okv[k-1])
let trip = railv[k-1] + share*(railv[k] - railv[k-1])
set trip = "$&trip"

setplot const
let ripple_gain = $gain
let ok_threshold_v = $trip
print vtiq_code0_v vtiq_code16_v vtiq_code31_v step_min_mv step_max_mv nonmonotonic_steps ripple_gain iq_vddio_ma ok_threshold_v
.endc
.end
