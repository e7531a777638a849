Flip-flop row code, setup and hold
* ----------------------------------------------------------------------------
* ff_row.sp : row and encoder codes, setup and hold
* ----------------------------------------------------------------------------
* The bank's output stages drive the row from their own rail vt, run once at
* 1.08 V and once at 1.32 V. Cycles 0 to 16 apply 17 thermometer codes that
* cover all 16 values, each read at d[3:0] after the second rising edge.
* Edges 18 and 19 give each flip-flop's clock-to-q with data 4 ns early.
* Edges 20 to 23 give each flip-flop its own setup offset (grid of 40 ps,
* shifted by 20 ps on 22 and 23), edges 24 and 25 its own hold offset.
* Offsets are measured at the pins, from the data and ck crossings.

.param vt = 1.08
.param te = 25p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvt vt 0 {vt}

* clock pin, 100 MHz, rising at 5 ns, 50 ps edges through 50 ohm
Vclk clksrc 0 PULSE(0 {vdd} {5n - te} {2 * te} {2 * te} {5n - 2 * te} 10n)
Rclk clksrc clkin 50
Xclk clkin ck ckb vdd vss clkgen
* track-and-hold clock gates and top wires, estimate
Cthck  ck  0 35f
Cthckb ckb 0 55f

* bank bit k: the bank's own output stage on vt, fed through 200 ohm
.subckt bankbit out rail k=1 wn=1u wp=1u
.param oa = {0.80n - (k - 1) * 40p}
.param ob = {oa - 20p}
.param ho = {-0.25n + (k - 1) * 30p}
Vu src 0 PWL(0 {vt*(0<k)}
+ {16.5n-te} {vt*(0<k)} {16.5n+te} {vt*(15<k)}
+ {26.5n-te} {vt*(15<k)} {26.5n+te} {vt*(7<k)}
+ {36.5n-te} {vt*(7<k)} {36.5n+te} {vt*(8<k)}
+ {46.5n-te} {vt*(8<k)} {46.5n+te} {vt*(1<k)}
+ {56.5n-te} {vt*(1<k)} {56.5n+te} {vt*(14<k)}
+ {66.5n-te} {vt*(14<k)} {66.5n+te} {vt*(6<k)}
+ {76.5n-te} {vt*(6<k)} {76.5n+te} {vt*(9<k)}
+ {86.5n-te} {vt*(9<k)} {86.5n+te} {vt*(2<k)}
+ {96.5n-te} {vt*(2<k)} {96.5n+te} {vt*(13<k)}
+ {106.5n-te} {vt*(13<k)} {106.5n+te} {vt*(5<k)}
+ {116.5n-te} {vt*(5<k)} {116.5n+te} {vt*(10<k)}
+ {126.5n-te} {vt*(10<k)} {126.5n+te} {vt*(3<k)}
+ {136.5n-te} {vt*(3<k)} {136.5n+te} {vt*(12<k)}
+ {146.5n-te} {vt*(12<k)} {146.5n+te} {vt*(4<k)}
+ {156.5n-te} {vt*(4<k)} {156.5n+te} {vt*(11<k)}
+ {166.5n-te} {vt*(11<k)} {166.5n+te} {vt}
+ {176.5n-te} {vt} {176.5n+te} 0
+ {186.5n-te} 0 {186.5n+te} {vt}
+ {205n-oa-te} {vt} {205n-oa+te} 0
+ {215n-oa-te} 0 {215n-oa+te} {vt}
+ {225n-ob-te} {vt} {225n-ob+te} 0
+ {235n-ob-te} 0 {235n-ob+te} {vt}
+ {237n-te} {vt} {237n+te} 0
+ {245n+ho-te} 0 {245n+ho+te} {vt}
+ {255n+ho-te} {vt} {255n+ho+te} 0)
Ru src in 200
XMN out in 0 0 sg13_lv_nmos w={wn} l=0.35u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMP out in rail rail sg13_lv_pmos w={wp} l=0.35u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
* bank to row wire, estimate
Cw out 0 3f
.ends bankbit

* widths of the bank's second stages, as in netlist/tiq_bank.spice
* tests/test_bench_copies.py fails when the bank is resized and these are not.
Xs1  t1  vt bankbit k=1  wn=0.90u wp=0.15u
Xs2  t2  vt bankbit k=2  wn=1.49u wp=0.27u
Xs3  t3  vt bankbit k=3  wn=0.60u wp=0.22u
Xs4  t4  vt bankbit k=4  wn=0.29u wp=0.15u
Xs5  t5  vt bankbit k=5  wn=0.52u wp=0.59u
Xs6  t6  vt bankbit k=6  wn=0.82u wp=1.73u
Xs7  t7  vt bankbit k=7  wn=0.49u wp=1.53u
Xs8  t8  vt bankbit k=8  wn=0.34u wp=1.64u
Xs9  t9  vt bankbit k=9  wn=0.44u wp=2.61u
Xs10 t10 vt bankbit k=10 wn=0.32u wp=1.90u
Xs11 t11 vt bankbit k=11 wn=0.17u wp=1.02u
Xs12 t12 vt bankbit k=12 wn=0.15u wp=0.90u
Xs13 t13 vt bankbit k=13 wn=0.15u wp=0.90u
Xs14 t14 vt bankbit k=14 wn=0.15u wp=0.90u
Xs15 t15 vt bankbit k=15 wn=0.15u wp=0.90u

* row and encoder
Xrow t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
+ ck ckb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 d0 d1 d2 d3 t8out
+ vdd vss ff_row
Xenc q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 b0 b1 b2 b3
+ vdd vss encoder

* output loads, one cell input each
Xl0 y0 d0 vdd vss sg13g2_inv_1
Xl1 y1 d1 vdd vss sg13g2_inv_1
Xl2 y2 d2 vdd vss sg13g2_inv_1
Xl3 y3 d3 vdd vss sg13g2_inv_1
Xl8 y8 t8out vdd vss sg13g2_inv_1

* floating slave outputs at the operating point, code 0
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
+ v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
.option method=gear

.save v(vdd) v(vt) v(ck) v(d0) v(d1) v(d2) v(d3) v(t8out)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15)
.tran 20p 262n

.control
let codes = vector(18)
compose codes values 0 15 7 8 1 14 6 9 2 13 5 10 3 12 4 11 0 15
let code_errors = 0
let level_errors = 0
let setup_worst = 0
let hold_worst = -1
let cq_worst = 0
let case = 1
while case le 2
  if case eq 2
    alterparam vt = 1.32
    reset
  end
  run
  let vmid = v(vdd)[0] / 2
  let vlow = v(vdd)[0] * 0.2
  let vhigh = v(vdd)[0] * 0.8
  let vdat = v(vt)[0] / 2
  let vtv = v(vt)[0]

  * codes, code m read 4 ns after edge m + 2
  let m = 0
  while m le 16
    let ts = 29n + m * 10n
    meas tran x0 find v(d0) at=$&ts > /dev/null
    meas tran x1 find v(d1) at=$&ts > /dev/null
    meas tran x2 find v(d2) at=$&ts > /dev/null
    meas tran x3 find v(d3) at=$&ts > /dev/null
    meas tran x8 find v(t8out) at=$&ts > /dev/null
    let got = (x0 gt vmid) + 2 * (x1 gt vmid) + 4 * (x2 gt vmid) + 8 * (x3 gt vmid)
    let want = codes[m]
    let want8 = codes[m + 1] ge 8
    if (got ne want) | ((x8 gt vmid) ne want8)
      let code_errors = code_errors + 1
      echo "wrong code at rail $&vtv cycle $&m read $&got expected $&want"
    end
    let mid = ((x0 gt vlow) & (x0 lt vhigh)) | ((x1 gt vlow) & (x1 lt vhigh))
    let mid = mid | ((x2 gt vlow) & (x2 lt vhigh)) | ((x3 gt vlow) & (x3 lt vhigh))
    if mid
      let level_errors = level_errors + 1
    end
    let m = m + 1
  end

  * reference clock-to-q, rising on edge 18, falling on edge 19
  let cqr = vector(16) * 0
  let cqf = vector(16) * 0
  let n = 18
  while n le 19
    let nr = n + 1
    meas tran tck when v(ck)=$&vmid rise=$&nr > /dev/null
    let tc = tck + 0
    let tlo = tc - 0.05n
    let thi = tc + 3n
    let k = 1
    while k le 15
      meas tran tq when v(q$&k)=$&vmid cross=1 from=$&tlo to=$&thi > /dev/null
      if n eq 18
        let cqr[k] = tq - tc
      else
        let cqf[k] = tq - tc
      end
      let k = k + 1
    end
    let n = n + 1
  end

  * setup on edges 20 to 23, hold on edges 24 and 25
  let fail_setup = -1
  let fail_hold = -1
  let off_setup = vector(60) * 0
  let pass_setup = vector(60) * 0
  let off_hold = vector(30) * 0
  let pass_hold = vector(30) * 0
  let n = 20
  while n le 25
    let nr = n + 1
    meas tran tck when v(ck)=$&vmid rise=$&nr > /dev/null
    let tc = tck + 0
    let expect = (n % 2) eq 0
    * The fifteenth stage's 0.15 um NMOS takes over 3 ns to pull its output
    * to mid-rail at some crossings, so data is looked for up to 5 ns late.
    let tlo = tc - 1.5n
    let thi = tc + 5n
    let tpre = tc - 0.05n
    let tpost = tc + 4n
    let k = 1
    while k le 15
      meas tran td when v(t$&k)=$&vdat cross=1 from=$&tlo to=$&thi > /dev/null
      meas tran qa find v(q$&k) at=$&tpost > /dev/null
      meas tran qb find v(q$&k) at=$&tpre > /dev/null
      let tdv = td + 0
      let after = (qa gt vmid) eq expect
      let before = (qb gt vmid) ne expect
      let good = after & before
      if good
        meas tran tq when v(q$&k)=$&vmid cross=1 from=$&tpre to=$&tpost > /dev/null
        if expect
          let nominal = cqr[k]
        else
          let nominal = cqf[k]
        end
        let good = (tq - tc) le (1.1 * nominal)
      end
      echo "sample rail $&vtv edge $&n bit $&k data $&tdv clock $&tc pass $&good valid $&before"
      * a sample whose flip-flop missed the edge before is no test
      if before eq 0
        let good = -1
      end
      if n le 23
        let offset = tc - tdv
        let idx = k - 1 + 15 * (n - 20)
        let off_setup[idx] = offset
        let pass_setup[idx] = good
        if (good eq 0) & (offset gt fail_setup)
          let fail_setup = offset
        end
      else
        let offset = tdv - tc
        let idx = k - 1 + 15 * (n - 24)
        let off_hold[idx] = offset
        let pass_hold[idx] = good
        if (good eq 0) & (offset gt fail_hold)
          let fail_hold = offset
        end
      end
      let k = k + 1
    end
    let n = n + 1
  end

  * smallest passing offset above the largest failing one
  let setup = 1
  let i = 0
  while i lt 60
    if (pass_setup[i] eq 1) & (off_setup[i] gt fail_setup) & (off_setup[i] lt setup)
      let setup = off_setup[i]
    end
    let i = i + 1
  end
  let hold = 1
  let i = 0
  while i lt 30
    if (pass_hold[i] eq 1) & (off_hold[i] gt fail_hold) & (off_hold[i] lt hold)
      let hold = off_hold[i]
    end
    let i = i + 1
  end
  let cqmax = vecmax(cqr[1,15])
  if vecmax(cqf[1,15]) gt cqmax
    let cqmax = vecmax(cqf[1,15])
  end
  echo "rail $&vtv setup $&setup largest failing $&fail_setup hold $&hold largest failing $&fail_hold clock-to-q $&cqmax"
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
echo "code_errors = $&code_errors"
echo "level_errors = $&level_errors"
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
echo "clk_to_q_ns = $&clk_to_q_ns"
quit
.endc
.end
