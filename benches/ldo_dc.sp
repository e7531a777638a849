LDO DC figures
* ----------------------------------------------------------------------------
* ldo_dc.sp : LDO rail against trim, ripple gain, current, detector
* ----------------------------------------------------------------------------

* supplies, vddio carries the ripple stimulus
vdd   vdd   0 {vdd}
vio   vddio 0 dc {vddio} ac 1
vrs   vrs   0 {vref}
rref  vrs   vref 100

* trim bits through 100 ohm, code 16 first
vt0   s0    0 0
vt1   s1    0 0
vt2   s2    0 0
vt3   s3    0 0
vt4   s4    0 {vdd}
rt0   s0    t0 100
rt1   s1    t1 100
rt2   s2    t2 100
rt3   s3    t3 100
rt4   s4    t4 100

xdut vref t0 t1 t2 t3 t4 vtiq ok vdd vddio 0 ldo

* logic load on the detector
cok   ok    0 5f

* rail force for the detector sweep, open until altered
vforce force 0 0
rforce force vtiq 1e12

.save v(vtiq) v(ok) i(vio) v(vdd)
.control
op
let logic_high = v(vdd)
let vtiq_code16_v = v(vtiq)
let iq_vddio_ma = -i(vio)*1e3

alter vt4 dc = 0
op
let vtiq_code0_v = v(vtiq)

alter vt0 dc = logic_high
alter vt1 dc = logic_high
alter vt2 dc = logic_high
alter vt3 dc = logic_high
alter vt4 dc = logic_high
op
let vtiq_code31_v = v(vtiq)

* ripple gain at code 16
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
ac lin 1 100k 100k
let ripple_gain = mag(v(vtiq))

* detector threshold, rail forced upwards
alter rforce r = 1
dc vforce 0.5 1.2 0.005
let okv = v(ok)
let railv = v(vtiq)
let k = 0
while okv[k] < 0.5*logic_high
  let k = k + 1
end
let share = (0.5*logic_high - okv[k-1])/(okv[k] - okv[k-1])
let ok_threshold_v = railv[k-1] + share*(railv[k] - railv[k-1])

print vtiq_code0_v vtiq_code16_v vtiq_code31_v ripple_gain iq_vddio_ma ok_threshold_v
.endc
.end
