Track-and-hold clamp bias at power-up
* ----------------------------------------------------------------------------
* th_startup.sp : clamp gate settling after a vddio ramp
* ----------------------------------------------------------------------------
* vddio ramps from 0 in 1 us and vdd in 0.5 us, from an operating point
* with every supply at zero. The clock is held, since the clamp bias does not use it, and the input is read
* at the clamp's output, since a held clock lets the bootstrap leak away.
* The clamp must pass the input well before the search ends, 13.2 us after
* vtiq_ok rises.

* supplies, vddio ramp
vdd   vdd   0 pwl(0 0 0.5u {vdd})
vio   vddio 0 pwl(0 0 1u {vddio})
vtq   vtiq  0 pwl(0 0 1u 1.2)

* reference and input through 100 ohm, ramped with vddio, input at the top
* of the range
vrs   vrs  0 pwl(0 0 1u {vref})
rref  vrs  vref 100
vins  vins 0 pwl(0 0 1u 1.05)
rin   vins vin 100

* input selected, track held
vsel  sel 0 0
vck   ck  0 {vdd}
vckb  ckb 0 0

xdut vin vref sel ck ckb hold vdd vddio 0 th
xbank hold t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtiq 0 tiq_bank

.option method=gear reltol=1e-4
.tran 10n 30u
.save v(xdut.vgc) v(xdut.vlow) v(xdut.srail) v(xdut.clamped) v(vddio)

.control
run
meas tran gate_final find v(xdut.vgc) at=30u
meas tran low_final find v(xdut.vlow) at=30u
meas tran pass_final find v(xdut.clamped) at=30u
let gate_target = 0.95*gate_final
let pass_target = 0.95*pass_final
meas tran gate_time when v(xdut.vgc)=gate_target rise=1
meas tran pass_time when v(xdut.clamped)=pass_target rise=1
let clamp_settle_us = 1e6*gate_time
let input_settle_us = 1e6*pass_time
print clamp_settle_us input_settle_us gate_final low_final pass_final
.endc
.end
