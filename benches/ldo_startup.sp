LDO start-up
* ----------------------------------------------------------------------------
* ldo_startup.sp : LDO start-up from a vddio ramp
* ----------------------------------------------------------------------------

* supplies: vdd up first, vddio ramps 0 to final in 1 us from 1 us
vdd   vdd   0 {vdd}
vio   vddio 0 pwl(0 0 1u 0 2u {vddio})
vrs   vrs   0 {vref}
rref  vrs   vref 100

* trim bits through 100 ohm, trim 16 as the search holds it after reset,
* unless a corner sets trim_code
.param trim_code = 16
vt0   s0    0    {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
vt1   s1    0    {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2   s2    0    {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3   s3    0    {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt4   s4    0    {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
rt0   s0    t0   100
rt1   s1    t1   100
rt2   s2    t2   100
rt3   s3    t3   100
rt4   s4    t4   100

xdut vref t0 t1 t2 t3 t4 vtiq ok vdd vddio 0 ldo

* loads: bank with its input at vref, logic input
rbin  vrs   bin  100
xbank bin b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 vtiq 0 tiq_bank
cok   ok    0    5f

.option method=gear reltol=1e-4
.tran 5n 12u 0 10n
.save v(vtiq) v(vddio) v(ok) v(vdd)
.control
run
let time_s = time
let rail = v(vtiq)
let supply = v(vddio)
let last = length(time_s) - 1

* final values from the end of the run
let rail_final = rail[last]
let supply_final = supply[last]

* vddio at 90 % of its final value
let k = 0
while supply[k] < 0.9*supply_final
  let k = k + 1
end
let share = (0.9*supply_final - supply[k-1])/(supply[k] - supply[k-1])
let t90 = time_s[k-1] + share*(time_s[k] - time_s[k-1])

* last exit from the 1 % band
let k = last
while abs(rail[k] - rail_final) <= 0.01*rail_final
  let k = k - 1
end
let settle_us = (time_s[k+1] - t90)*1e6

* overshoot, which the bank's lv devices see
let vtiq_peak_v = maximum(rail)

* worst rail distance while vtiq_ok is high, in percent of the final rail
* The rail overshoots its goal by about 0.24 V on this ramp while the pass
* device still conducts, which the flag's hold-off must outlast.
let half = 0.5 * v(vdd)[last]
let high = v(ok) gt half
let ok_high_share = mean(high)
let distance = abs(rail - rail_final) * high
let worst_after_ok_pct = 100 * maximum(distance) / rail_final
meas tran ok_rise_time when v(ok)=$&half rise=1
let ok_rise_us = ok_rise_time * 1e6
print settle_us vtiq_peak_v worst_after_ok_pct ok_rise_us ok_high_share

* rail and supply for the datasheet plot
wrdata ldo_startup.csv rail supply
.endc
.end
