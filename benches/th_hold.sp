Track-and-hold held node against source steps in the hold phase
* ----------------------------------------------------------------------------
* th_hold.sp : held node change while the source moves in hold
* ----------------------------------------------------------------------------

* Eighteen hold phases, one case each, after two settling cycles. The
* source steps by 0.3 V with a 0.2 ns edge, or ramps at 63 mV/ns (a
* full-scale 50 MHz sine at its steepest), early, midway or late in the
* hold phase, up and down. Two cases hold a still source for the droop, and
* two step at the bottom and top of the range. The source returns to the
* next case's level early in the following track phase.
*
*   hold  case                       hold  case
*   1     still at 0.45 V            9     still at 0.75 V
*   2-4   0.45 to 0.75 V, fast       10-12 0.75 to 0.45 V, fast
*   5-7   0.45 to 0.55 V, slew       13-15 0.75 to 0.65 V, slew
*   8     0.45 to 0.73 V, slew       16    0.75 to 0.47 V, slew
*         over the whole hold              over the whole hold
*   17    0.15 to 0.45 V, fast       18    0.75 to 1.05 V, fast

* supplies and bank rail
vdd   vdd   0 {vdd}
vio   vddio 0 {vddio}
vtq   vtiq  0 1.2

* reference and signal through 100 ohm, signal selected
vrs   vrs  0 {vref}
rref  vrs  vref 100
vins  vins 0 pwl(0 0.45
+  30.5n 0.45 30.7n 0.75 35.3n 0.75 35.5n 0.45
+  42.5n 0.45 42.7n 0.75 45.3n 0.75 45.5n 0.45
+  54.3n 0.45 54.5n 0.75 55.3n 0.75 55.5n 0.45
+  60.5n 0.45 62.09n 0.55 65.3n 0.55 65.5n 0.45
+  71.9n 0.45 73.49n 0.55 75.3n 0.55 75.5n 0.45
+  83.2n 0.45 84.79n 0.55 85.3n 0.55 85.5n 0.45
+  90.5n 0.45 94.9n 0.73 95.3n 0.73 95.5n 0.75
+  110.5n 0.75 110.7n 0.45 115.3n 0.45 115.5n 0.75
+  122.5n 0.75 122.7n 0.45 125.3n 0.45 125.5n 0.75
+  134.3n 0.75 134.5n 0.45 135.3n 0.45 135.5n 0.75
+  140.5n 0.75 142.09n 0.65 145.3n 0.65 145.5n 0.75
+  151.9n 0.75 153.49n 0.65 155.3n 0.65 155.5n 0.75
+  163.2n 0.75 164.79n 0.65 165.3n 0.65 165.5n 0.75
+  170.5n 0.75 174.9n 0.47 175.3n 0.47 175.5n 0.15
+  182.5n 0.15 182.7n 0.45 185.3n 0.45 185.5n 0.75
+  192.5n 0.75 192.7n 1.05)
rin   vins vin 100
vsel  sel  0 0

* clock 100 MHz through 50 ohm, track while ck is high
vcks  cks  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rck   cks  ck 50
vckbs ckbs 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rckb  ckbs ckb 50

xdut vin vref sel ck ckb hold vdd vddio 0 th
xbank hold t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtiq 0 tiq_bank

.option method=gear reltol=1e-4 itl1=500 itl2=200
.tran 20p 196n
.save v(hold) v(vins) v(ck) v(xdut.track) v(xdut.gate) v(xdut.pwell)
+     v(xdut.boott) v(xdut.bootb) v(xdut.passg) v(xdut.gatelow) v(xdut.lowd)

.control
run

* Change of the held node from 0.4 ns after the sampling edge, once the
* pedestal is in, to 0.1 ns before the next track phase.
let kick = vector(18)*0
let k = 0
while k < 18
  let t_start = 20.4e-9 + k*10e-9
  let t_stop = 24.9e-9 + k*10e-9
  meas tran h_start find v(hold) at=$&t_start
  meas tran h_max max v(hold) from=$&t_start to=$&t_stop
  meas tran h_min min v(hold) from=$&t_start to=$&t_stop
  let up = h_max - h_start
  let down = h_start - h_min
  if up > down
    let kick[k] = up
  else
    let kick[k] = -down
  end
  let k = k + 1
end
let kick_mv = 1e3*kick
print kick_mv

let still = vector(2)
let still[0] = abs(kick[0])
let still[1] = abs(kick[8])
let rising = vector(9)
let falling = vector(7)
let k = 0
while k < 7
  let rising[k] = abs(kick[k+1])
  let falling[k] = abs(kick[k+9])
  let k = k + 1
end
let rising[7] = abs(kick[16])
let rising[8] = abs(kick[17])
let hold_droop_mv = 1e3*vecmax(still)
let hold_kick_rise_mv = 1e3*vecmax(rising)
let hold_kick_fall_mv = 1e3*vecmax(falling)
let hold_kick_mv = 1e3*vecmax(abs(kick))
print hold_droop_mv hold_kick_rise_mv hold_kick_fall_mv hold_kick_mv
.endc
.end
