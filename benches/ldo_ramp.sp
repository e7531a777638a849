LDO slow ramp
* ----------------------------------------------------------------------------
* ldo_ramp.sp : regulation flag on a slow vddio ramp, up and down
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vddio rises from 0 in 200 us, holds, then falls at the same slope to
* 1.5 V, below the flag's falling trip. 100 mVpp of 100 kHz ripple at the
* final vddio, scaled with the ramp, rides on it, as in the ripple row.
.param ramp_start = 5u
.param ramp_time = 200u
.param hold_time = 20u
.param low_end = 1.5
.param fall_start = {ramp_start + ramp_time + hold_time}
.param fall_time = {ramp_time * (vddio - low_end) / vddio}
* the flag's falling edge must lie before the end
.param stop_time = {fall_start + fall_time + 5u}
.param ripple_share = {0.05 / vddio}
.param ripple_frequency = 100k
.csparam hold_end = {fall_start}
vdd   vdd   0 {vdd}
vramp ramp  0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vddio}
+                 {fall_start} {vddio} {fall_start + fall_time} {low_end})
bvio  vddio 0 v = v(ramp) * (1 + ripple_share * sin(6.2831853 * ripple_frequency * time))
vrs   vrs   0 {vref}
rref  vrs   vref 100

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* trim bits through 100 ohm, trim 16 as the search holds it after reset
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

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut vref t0 t1 t2 t3 t4 vtiq ok vdd vddio 0 ldo

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* bank with its input at vref, logic input
rbin  vrs   bin  100
xbank bin b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 vtiq 0 tiq_bank
cok   ok    0    5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Steps of at most 100 ns resolve the flag's 2 us hold-off and the rail's
* 160 ns settling, and the 345 us run takes about 20 s.
.option method=gear reltol=1e-4
.tran 20n {stop_time} 0 100n
.save v(vtiq) v(vddio) v(ok) v(vdd)
.control
run
let time_s = time
let rail = v(vtiq)
let supply = v(vddio)
let flag = v(ok)
let half = 0.5 * v(vdd)[0]
let last = length(time_s) - 1

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* final rail, the mean over the last two ripple periods of the hold
let hold_start = hold_end - 20u
meas tran rail_final avg v(vtiq) from=$&hold_start to=$&hold_end

* flag edges, one rise on the way up and one fall on the way down
meas tran ok_rise_time when v(ok)=$&half rise=1
meas tran ok_fall_time when v(ok)=$&half fall=1
meas tran ok_rise_vddio find v(vddio) at=ok_rise_time
meas tran ok_fall_vddio find v(vddio) at=ok_fall_time
let high = flag gt half
let ok_edges = mean(abs(high[1,last] - high[0,last - 1])) * last
let ok_at_start = flag[0]

* worst rail distance while the flag is high, in percent of the final rail
let distance = abs(rail - rail_final) * high
let worst_after_ok_pct = 100 * maximum(distance) / rail_final

print ok_rise_vddio ok_fall_vddio worst_after_ok_pct ok_edges ok_at_start rail_final
.endc
.end
