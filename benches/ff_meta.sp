Flip-flop row metastability at mid-scale
* ----------------------------------------------------------------------------
* ff_meta.sp : t8 held near its trip point, worst code
* ----------------------------------------------------------------------------
* t1 to t7 are high, t9 to t15 low, and t8 comes from a copy of the bank's
* eighth output stage whose input steps once a cycle. A DC sweep with ck low
* finds the input at which the master's x equals y. Pass 1 steps t8 by about
* 1 mV over 21 cycles around it. Passes 2 and 3 each span the step in which
* the captured bit changed with 21 levels, 20 times finer. Each level is
* captured at one rising edge and its code read after the next.

* With ck low the thermometer outputs are dynamic and have no DC path, so
* the DC search of the trip failed through gmin stepping. 10 Gohm on every
* node defines them and moves a held 8 fF node by under 1 mV in 5 ns.
.option itl1=500 itl2=200 rshunt=1e10

.param uc = 0.6
.param du = 1m
.param te = 25p

* supplies, bank rail at vdd
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvt vt 0 {vdd}

* clock pin, 100 MHz, rising at 5 ns, 50 ps edges through 50 ohm
Vclk clksrc 0 PULSE(0 {vdd} {5n - te} {2 * te} {2 * te} {5n - 2 * te} 10n)
Rclk clksrc clkin 50
Xclk clkin ck ckb vdd vss clkgen
* track-and-hold clock gates and top wires, estimate
Cthck  ck  0 35f
Cthckb ckb 0 55f

* settled bank outputs through 200 ohm
Rt1  vt t1  200
Rt2  vt t2  200
Rt3  vt t3  200
Rt4  vt t4  200
Rt5  vt t5  200
Rt6  vt t6  200
Rt7  vt t7  200
Rt9  0  t9  200
Rt10 0  t10 200
Rt11 0  t11 200
Rt12 0  t12 200
Rt13 0  t13 200
Rt14 0  t14 200
Rt15 0  t15 200

* t8, staircase of 21 levels, one a cycle, changed 2 ns after the edge
Vu src 0 PWL(0 {uc - 10 * du}
+ {17n-te} {uc - 10 * du} {17n+te} {uc - 9 * du}
+ {27n-te} {uc - 9 * du} {27n+te} {uc - 8 * du}
+ {37n-te} {uc - 8 * du} {37n+te} {uc - 7 * du}
+ {47n-te} {uc - 7 * du} {47n+te} {uc - 6 * du}
+ {57n-te} {uc - 6 * du} {57n+te} {uc - 5 * du}
+ {67n-te} {uc - 5 * du} {67n+te} {uc - 4 * du}
+ {77n-te} {uc - 4 * du} {77n+te} {uc - 3 * du}
+ {87n-te} {uc - 3 * du} {87n+te} {uc - 2 * du}
+ {97n-te} {uc - 2 * du} {97n+te} {uc - 1 * du}
+ {107n-te} {uc - 1 * du} {107n+te} {uc}
+ {117n-te} {uc} {117n+te} {uc + 1 * du}
+ {127n-te} {uc + 1 * du} {127n+te} {uc + 2 * du}
+ {137n-te} {uc + 2 * du} {137n+te} {uc + 3 * du}
+ {147n-te} {uc + 3 * du} {147n+te} {uc + 4 * du}
+ {157n-te} {uc + 4 * du} {157n+te} {uc + 5 * du}
+ {167n-te} {uc + 5 * du} {167n+te} {uc + 6 * du}
+ {177n-te} {uc + 6 * du} {177n+te} {uc + 7 * du}
+ {187n-te} {uc + 7 * du} {187n+te} {uc + 8 * du}
+ {197n-te} {uc + 8 * du} {197n+te} {uc + 9 * du}
+ {207n-te} {uc + 9 * du} {207n+te} {uc + 10 * du})
Ru src u 200
* copy of the bank's eighth output stage, as in netlist/tiq_bank.spice
XMN8 t8 u 0  0  sg13_lv_nmos w=0.34u l=0.35u ng=1 ad=1.156e-13 as=1.156e-13 pd=1.36e-06 ps=1.36e-06
XMP8 t8 u vt vt sg13_lv_pmos w=1.64u l=0.35u ng=1 ad=5.576e-13 as=5.576e-13 pd=3.96e-06 ps=3.96e-06
* bank to row wire, estimate
Cw8 t8 0 3f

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

.save v(vdd) v(ck) v(u) v(t8) v(q8) v(b0) v(b1) v(b2) v(b3)
+ v(d0) v(d1) v(d2) v(d3) v(xrow.xt8.x) v(xrow.xt8.y)
.tran 20p 230n

.control
* loop variables live in the constant plot, so later plots see them
let worst = 0
let unresolved = 0
let levels = 0
let q8margin = 1
let pass = 1
let ucv = 0
let duv = 0
let ua = 0
let ub = 0

* trip estimate from DC, ck low, coarse then fine
dc vu 0 1.32 4m
let dxy = v(xrow.xt8.x) - v(xrow.xt8.y)
meas dc utrip when dxy=0 > /dev/null
let ucv = utrip + 0
let ua = ucv - 8m
let ub = ucv + 8m
dc vu $&ua $&ub 0.05m
let dxy = v(xrow.xt8.x) - v(xrow.xt8.y)
meas dc utrip when dxy=0 > /dev/null
let ua = utrip - 2m
let ub = utrip + 2m
meas dc t8a find v(t8) at=$&ua > /dev/null
meas dc t8b find v(t8) at=$&ub > /dev/null
meas dc t8trip find v(t8) at=$&utrip > /dev/null
let gain = abs(t8b - t8a) / 4m
let ucv = utrip + 0
let duv = 1m / gain
echo "DC trip input $&utrip t8 $&t8trip stage gain $&gain"

while pass le 3
  alterparam uc = $&ucv
  alterparam du = $&duv
  reset
  tran 20p 230n
  let vmid = v(vdd)[0] / 2
  let bit_prev = -1
  let flip = -1
  let m = 0
  while m le 20
    let tcap = 15n + m * 10n - 20p
    let tres = 24.5n + m * 10n
    let tread = 29n + m * 10n
    meas tran lvl find v(t8) at=$&tcap > /dev/null
    meas tran q8r find v(q8) at=$&tres > /dev/null
    meas tran x0 find v(d0) at=$&tread > /dev/null
    meas tran x1 find v(d1) at=$&tread > /dev/null
    meas tran x2 find v(d2) at=$&tread > /dev/null
    meas tran x3 find v(d3) at=$&tread > /dev/null
    let code = (x0 gt vmid) + 2 * (x1 gt vmid) + 4 * (x2 gt vmid) + 8 * (x3 gt vmid)
    let err = 0
    if code lt 7
      let err = 7 - code
    end
    if code gt 8
      let err = code - 8
    end
    if err gt worst
      let worst = err
    end
    let margin = q8r / v(vdd)[0]
    if margin gt 0.5
      let margin = 1 - margin
    end
    if margin lt q8margin
      let q8margin = margin
    end
    if margin gt 0.1
      let unresolved = unresolved + 1
    end
    let levels = levels + 1
    let bit = q8r gt vmid
    if (bit_prev ge 0) & (bit ne bit_prev) & (flip lt 0)
      let flip = m
    end
    let bit_prev = bit
    let m = m + 1
  end
  echo "pass $&pass centre $&ucv step $&duv bit changes at level $&flip"
  if flip ge 0
    * next pass spans the step that changed the bit
    let ucv = ucv + (flip - 10.5) * duv
    let duv = duv / 20
  else
    * no change seen: widen instead
    let duv = duv * 5
  end
  let pass = pass + 1
end

echo "meta_levels = $&levels"
echo "meta_unresolved = $&unresolved"
echo "meta_q8_margin = $&q8margin"
echo "worst_meta_code_error = $&worst"
quit
.endc
.end
