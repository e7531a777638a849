Flip-flop setup and hold
* ----------------------------------------------------------------------------
* ff_setup.sp : thermometer flip-flop setup, hold and clock-to-q
* ----------------------------------------------------------------------------
* Each of the 15 thermometer flip-flops gets its own data-to-clock offset, so
* one transient covers a fixed grid. Edges 2 to 5 test setup (grid of 30 ps,
* shifted by 15 ps on edges 4 and 5), edges 6 to 9 test hold. Offsets are
* taken from the measured data and ck crossings, not from the source times.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* bank rail, vdd - 0.24 V first
.param vt = {vdd - 0.24}
.param te = 50p
.param tlag = 0.15n

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvt vt 0 {vt}

* clock pin, rising at 5 ns and every 10 ns
Vclk clksrc 0 PULSE(0 {vdd} 5n 60p 60p 4.94n 10n)
Rclk clksrc clkin 100
Xclk clkin ck ckb vdd vss clkgen
Cthck  ck  0 30f
Cthckb ckb 0 30f

* bank output model: 100 ps edges through 5 kohm
.subckt datasrc out k=1
.param os  = {0.40n - (k - 1) * 0.03n}
.param osb = {os - 0.015n}
.param ho  = {-0.25n + (k - 1) * 0.03n}
.param hob = {ho + 0.015n}
.param r2 = {15n + tlag - os}
.param f3 = {25n + tlag - os}
.param r4 = {35n + tlag - osb}
.param f5 = {45n + tlag - osb}
.param r6 = {55n + tlag - 1.5n}
.param f6 = {55n + tlag + ho}
.param r7 = {65n + tlag + ho}
.param f8 = {75n + tlag + hob}
.param r9 = {85n + tlag + hob}
Vd src 0 PWL(0 0
+ {r2 - te} 0 {r2 + te} {vt} {f3 - te} {vt} {f3 + te} 0
+ {r4 - te} 0 {r4 + te} {vt} {f5 - te} {vt} {f5 + te} 0
+ {r6 - te} 0 {r6 + te} {vt} {f6 - te} {vt} {f6 + te} 0
+ {r7 - te} 0 {r7 + te} {vt} {f8 - te} {vt} {f8 + te} 0
+ {r9 - te} 0 {r9 + te} {vt})
Rd src out 5k
.ends datasrc

Xs1  t1  datasrc k=1
Xs2  t2  datasrc k=2
Xs3  t3  datasrc k=3
Xs4  t4  datasrc k=4
Xs5  t5  datasrc k=5
Xs6  t6  datasrc k=6
Xs7  t7  datasrc k=7
Xs8  t8  datasrc k=8
Xs9  t9  datasrc k=9
Xs10 t10 datasrc k=10
Xs11 t11 datasrc k=11
Xs12 t12 datasrc k=12
Xs13 t13 datasrc k=13
Xs14 t14 datasrc k=14
Xs15 t15 datasrc k=15

* flip-flop row with its encoder
Xrow t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
+ ck ckb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 d0 d1 d2 d3 t8out
+ vdd vss ff_row
Xenc q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 b0 b1 b2 b3
+ vdd vss encoder

* output loads, one cell input and wire each
Xl0 y0 d0 vdd vss sg13g2_inv_1
Xl1 y1 d1 vdd vss sg13g2_inv_1
Xl2 y2 d2 vdd vss sg13g2_inv_1
Xl3 y3 d3 vdd vss sg13g2_inv_1
Xl8a y8a t8out vdd vss sg13g2_inv_1
Xl8b y8b t8out vdd vss sg13g2_inv_1
Cw0 d0 0 5f
Cw1 d1 0 5f
Cw2 d2 0 5f
Cw3 d3 0 5f
Cw8 t8out 0 10f

.save v(vdd) v(vt) v(ck)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15)
.tran 20p 90n

.control
let setup_worst = 0
let hold_worst  = -1
let cq_worst    = 0
let case = 1
while case le 2
  if case eq 2
    * second rail, vdd + 0.12 V but at most 1.32 V
    let vt2 = v(vdd)[0] + 0.12
    if vt2 gt 1.32
      let vt2 = 1.32
    end
    alterparam vt = $&vt2
    reset
  end
  run
  let vmid = v(vdd)[0] / 2
  let vdat = v(vt)[0] / 2

  * nominal clock-to-q, largest setup offset
  let cq = vector(10)
  let n = 2
  while n le 5
    meas tran tck when v(ck)=$&vmid rise=$&n > /dev/null
    let tc = tck + 0
    let tlo = tc - 0.05n
    let thi = tc + 4n
    meas tran tq when v(q1)=$&vmid cross=1 from=$&tlo to=$&thi > /dev/null
    let cq[n] = tq - tc
    let n = n + 1
  end

  * every sample, edges 2 to 9
  let fail_setup = -1
  let fail_hold  = -1
  let pass_setup = vector(31) * 0 + 1
  let pass_hold  = vector(31) * 0 + 1
  let off_setup  = vector(31) * 0
  let off_hold   = vector(31) * 0
  let n = 2
  while n le 9
    meas tran tck when v(ck)=$&vmid rise=$&n > /dev/null
    let tc = tck + 0
    let expect = (n % 2) eq 0
    let tlo = tc - 0.8n
    let thi = tc + 0.8n
    let tpre = tc - 0.05n
    let tpost = tc + 4n
    let k = 1
    while k le 15
      meas tran td when v(t$&k)=$&vdat cross=1 from=$&tlo to=$&thi > /dev/null
      meas tran qa find v(q$&k) at=$&tpost > /dev/null
      meas tran qb find v(q$&k) at=$&tpre > /dev/null
      let tdv = td + 0
      let after  = (qa gt vmid) eq expect
      let before = (qb gt vmid) eq expect
      let good = after & (before eq 0)
      if good
        meas tran tq when v(q$&k)=$&vmid cross=1 from=$&tpre to=$&tpost > /dev/null
        let nominal = cq[2 + (n % 2)]
        let good = (tq - tc) le (1.1 * nominal)
      end
      if n le 5
        let offset = tc - tdv
        if good eq 0
          if offset gt fail_setup
            let fail_setup = offset
          end
        end
        let idx = k + 15 * (n gt 3) - 1
        let off_setup[idx] = offset
        let pass_setup[idx] = pass_setup[idx] & good
      else
        let offset = tdv - tc
        if good eq 0
          if offset gt fail_hold
            let fail_hold = offset
          end
        end
        let idx = k + 15 * (n gt 7) - 1
        let off_hold[idx] = offset
        let pass_hold[idx] = pass_hold[idx] & good
      end
      let k = k + 1
    end
    let n = n + 1
  end

  * smallest passing offset above the worst failing one
  let setup = 1
  let hold  = 1
  let i = 0
  while i lt 30
    if (pass_setup[i] eq 1) & (off_setup[i] gt fail_setup) & (off_setup[i] lt setup)
      let setup = off_setup[i]
    end
    if (pass_hold[i] eq 1) & (off_hold[i] gt fail_hold) & (off_hold[i] lt hold)
      let hold = off_hold[i]
    end
    let i = i + 1
  end
  let cqmax = cq[2]
  let i = 3
  while i le 5
    if cq[i] gt cqmax
      let cqmax = cq[i]
    end
    let i = i + 1
  end
  echo "* rail $&v(vt)[0] V: setup $&setup, hold $&hold, clock-to-q $&cqmax"
  if setup gt setup_worst
    let setup_worst = setup
  end
  if hold gt hold_worst
    let hold_worst = hold
  end
  if cqmax gt cq_worst
    let cq_worst = cqmax
  end
  let case = case + 1
end

let setup_ns = setup_worst * 1e9
let hold_ns = hold_worst * 1e9
let clk_to_q_ns = cq_worst * 1e9
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
echo "clk_to_q_ns = $&clk_to_q_ns"
quit
.endc
.end
