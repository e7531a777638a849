LDO start-up
* ----------------------------------------------------------------------------
* ldo_startup.sp : LDO start-up from a vddio ramp at trim 16
* ----------------------------------------------------------------------------

* supplies: vdd up first, vddio ramps 0 to final in 1 us from 1 us
vdd   vdd   0 {vdd}
vio   vddio 0 pwl(0 0 1u 0 2u {vddio})
vrs   vrs   0 {vref}
rref  vrs   vref 100

* trim 16 through 100 ohm, as the search holds it after reset
rt4   vdd   t4   100
rt0   0     t0   100

xdut vref t0 t0 t0 t0 t4 vtiq ok vdd vddio 0 ldo

* loads: bank with its input at vref, logic input
rbin  vrs   bin  100
xbank bin b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 vtiq 0 tiq_bank
cok   ok    0    5f

.option method=gear reltol=1e-4
.tran 5n 12u 0 10n
.save v(vtiq) v(vddio)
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
print settle_us vtiq_peak_v
.endc
.end
