Track-and-hold held node against source steps in the hold phase
* ----------------------------------------------------------------------------
* th_hold.sp : held node change while the source moves in hold
* ----------------------------------------------------------------------------

* Nineteen hold phases, one case each, after two settling cycles. The
* source steps by 0.3 V with a 0.2 ns edge, or ramps at 63 mV/ns (a
* full-scale 50 MHz sine at its steepest), early, midway or late in the
* hold phase, up and down. Three cases hold a still source, and two step
* at the bottom and top of the range. The source returns to the next
* case's level early in the following track phase.
*
*   hold  case                       hold  case
*   1     still at 0.45 V            9     still at 0.75 V
*   2-4   0.45 to 0.75 V, fast       10-12 0.75 to 0.45 V, fast
*   5-7   0.45 to 0.55 V, slew       13-15 0.75 to 0.65 V, slew
*   8     0.45 to 0.73 V, slew       16    0.75 to 0.47 V, slew
*         over the whole hold              over the whole hold
*   17    0.15 to 0.45 V, fast       18    0.75 to 1.05 V, fast
*   19    still at 0.15 V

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
+  192.5n 0.75 192.7n 1.05 195.3n 1.05 195.5n 0.15)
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
.tran 20p 206n
.save v(hold) v(vins) v(ck) v(xdut.track) v(xdut.gate) v(xdut.pwell)
+     v(xdut.boott) v(xdut.bootb) v(xdut.passg) v(xdut.gatelow) v(xdut.lowd)

.control
run
linearize v(hold)

* The held node settles in the first nanosecond of every hold phase, as
* the switch's channel charge and then the cancellation step arrive, by
* the same amount whatever the source does later. The kick of a case is
* therefore its change from 0.4 ns after the sampling edge, less that of
* the still case at the same level, at every point to 0.1 ns before the
* next track phase. Points are 20 ps apart.
let h = v(hold)
let reference = vector(19)*0
let k = 8
while k < 16
  let reference[k] = 8
  let k = k + 1
end
let reference[16] = 18
let reference[17] = 8
let reference[18] = 18
let kick = vector(19)*0
let span = 225
let k = 0
while k < 19
  let first = 1020 + k*500
  let last = first + span
  let r = reference[k]
  let rfirst = 1020 + r*500
  let rlast = rfirst + span
  let own = h[$&first,$&last] - h[$&first]
  let still = h[$&rfirst,$&rlast] - h[$&rfirst]
  let kick[k] = vecmax(abs(own - still))
  let k = k + 1
end
let kick_mv = 1e3*kick
print kick_mv

* droop of the still cases from 1.5 ns after the sampling edge, once the
* cancellation step is in
let droop = vector(3)
let cases = vector(3)
let cases[0] = 0
let cases[1] = 8
let cases[2] = 18
let k = 0
while k < 3
  let first = 1075 + cases[k]*500
  let last = 1245 + cases[k]*500
  let droop[k] = abs(h[last] - h[first])
  let k = k + 1
end

* plain change from 0.4 ns, cancellation step included
let change = vector(19)*0
let k = 0
while k < 19
  let first = 1020 + k*500
  let last = first + span
  let change[k] = vecmax(abs(h[$&first,$&last] - h[$&first]))
  let k = k + 1
end

let hold_kick_mv = 1e3*vecmax(kick)
let hold_droop_mv = 1e3*vecmax(droop)
let hold_change_mv = 1e3*vecmax(change)
print hold_kick_mv hold_droop_mv hold_change_mv
.endc
.end
