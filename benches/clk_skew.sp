Clock buffer skew
* ----------------------------------------------------------------------------
* clk_skew.sp : clock buffer skew and slew under full load
* ----------------------------------------------------------------------------

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock pin, 100 MHz, 50 ps edges through 50 ohm
Vclk clksrc 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
Rclk clksrc clkin 50

Xclk clkin ck ckb vdd vss clkgen

* track-and-hold clock gates, 50 fF estimate split by gate width
Cthck  ck  0 15f
Cthckb ckb 0 35f
* top-level clock wires, estimate
Cwck  ck  0 20f
Cwckb ckb 0 20f

* flip-flop row, inputs held low by the bank
Vlow low 0 0
Rt1  low t1  5k
Rt2  low t2  5k
Rt3  low t3  5k
Rt4  low t4  5k
Rt5  low t5  5k
Rt6  low t6  5k
Rt7  low t7  5k
Rt8  low t8  5k
Rt9  low t9  5k
Rt10 low t10 5k
Rt11 low t11 5k
Rt12 low t12 5k
Rt13 low t13 5k
Rt14 low t14 5k
Rt15 low t15 5k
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

.save v(vdd) v(clkin) v(ck) v(ckb)
.tran 10p 24n

.control
run
let vmid = v(vdd)[0] / 2
let vlo  = v(vdd)[0] * 0.1
let vhi  = v(vdd)[0] * 0.9

* second period
meas tran ck_rise  when v(ck)=$&vmid  rise=2 > /dev/null
meas tran ckb_fall when v(ckb)=$&vmid fall=2 > /dev/null
meas tran ck_fall  when v(ck)=$&vmid  fall=2 > /dev/null
meas tran ckb_rise when v(ckb)=$&vmid rise=2 > /dev/null
meas tran in_rise  when v(clkin)=$&vmid rise=2 > /dev/null
meas tran ck_tr  trig v(ck)  val=$&vlo rise=2 targ v(ck)  val=$&vhi rise=2 > /dev/null
meas tran ck_tf  trig v(ck)  val=$&vhi fall=2 targ v(ck)  val=$&vlo fall=2 > /dev/null
meas tran ckb_tr trig v(ckb) val=$&vlo rise=2 targ v(ckb) val=$&vhi rise=2 > /dev/null
meas tran ckb_tf trig v(ckb) val=$&vhi fall=2 targ v(ckb) val=$&vlo fall=2 > /dev/null

* worst of two, max(a, b) = (a + b + |a - b|) / 2
let skew_a = abs(ck_rise - ckb_fall)
let skew_b = abs(ck_fall - ckb_rise)
let clk_skew_ps = 1e12 * (skew_a + skew_b + abs(skew_a - skew_b)) / 2
let ck_slew_ps  = 1e12 * (ck_tr + ck_tf + abs(ck_tr - ck_tf)) / 2
let ckb_slew_ps = 1e12 * (ckb_tr + ckb_tf + abs(ckb_tr - ckb_tf)) / 2
let ck_delay_ps = 1e12 * (ck_rise - in_rise)
echo "clk_skew_ps = $&clk_skew_ps"
echo "ck_slew_ps = $&ck_slew_ps"
echo "ckb_slew_ps = $&ckb_slew_ps"
echo "ck_delay_ps = $&ck_delay_ps"
quit
.endc
.end
