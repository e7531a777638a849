Encoder codes, bubbles and settling
* ----------------------------------------------------------------------------
* encoder.sp : all codes, single bubbles, settling time
* ----------------------------------------------------------------------------
* Operating points check the 16 thermometer codes and every single bubble
* that lies at least two places from the transition, where the corrected code
* is the thermometer code itself. A bubble next to the transition reads as
* the neighbouring code and is left out. A transient then steps through the
* slowest changes and times the last output to settle within 10% of vdd.

.param te = 25p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* flip-flop outputs through 200 ohm
Vq1 s1 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {30n-te} 0 {30n+te} {vdd} {80n-te} {vdd} {80n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq2 s2 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {30n-te} 0 {30n+te} {vdd} {80n-te} {vdd} {80n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq3 s3 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {30n-te} 0 {30n+te} {vdd} {80n-te} {vdd} {80n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq4 s4 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {30n-te} 0 {30n+te} {vdd} {80n-te} {vdd} {80n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq5 s5 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {30n-te} 0 {30n+te} {vdd} {80n-te} {vdd} {80n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq6 s6 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {30n-te} 0 {30n+te} {vdd} {80n-te} {vdd} {80n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq7 s7 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {30n-te} 0 {30n+te} {vdd} {80n-te} {vdd} {80n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq8 s8 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {30n-te} 0 {30n+te} {vdd} {40n-te} {vdd} {40n+te} 0 {50n-te} 0 {50n+te} {vdd} {70n-te} {vdd} {70n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq9 s9 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {60n-te} 0 {60n+te} {vdd} {70n-te} {vdd} {70n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq10 s10 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {60n-te} 0 {60n+te} {vdd} {70n-te} {vdd} {70n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq11 s11 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {60n-te} 0 {60n+te} {vdd} {70n-te} {vdd} {70n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq12 s12 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {60n-te} 0 {60n+te} {vdd} {70n-te} {vdd} {70n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq13 s13 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {60n-te} 0 {60n+te} {vdd} {70n-te} {vdd} {70n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq14 s14 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {60n-te} 0 {60n+te} {vdd} {70n-te} {vdd} {70n+te} 0 {90n-te} 0 {90n+te} {vdd})
Vq15 s15 0 PWL(0 0 {10n-te} 0 {10n+te} {vdd} {20n-te} {vdd} {20n+te} 0 {60n-te} 0 {60n+te} {vdd} {70n-te} {vdd} {70n+te} 0 {90n-te} 0 {90n+te} {vdd})
* operating-point levels, zero in the transient
Vb1 p1 s1 0
Vb2 p2 s2 0
Vb3 p3 s3 0
Vb4 p4 s4 0
Vb5 p5 s5 0
Vb6 p6 s6 0
Vb7 p7 s7 0
Vb8 p8 s8 0
Vb9 p9 s9 0
Vb10 p10 s10 0
Vb11 p11 s11 0
Vb12 p12 s12 0
Vb13 p13 s13 0
Vb14 p14 s14 0
Vb15 p15 s15 0
Rq1 p1 q1 200
Rq2 p2 q2 200
Rq3 p3 q3 200
Rq4 p4 q4 200
Rq5 p5 q5 200
Rq6 p6 q6 200
Rq7 p7 q7 200
Rq8 p8 q8 200
Rq9 p9 q9 200
Rq10 p10 q10 200
Rq11 p11 q11 200
Rq12 p12 q12 200
Rq13 p13 q13 200
Rq14 p14 q14 200
Rq15 p15 q15 200

Xenc q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 b0 b1 b2 b3
+ vdd vss encoder

* code flip-flop data gates, as in the row
XMPL0 xl0 b0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ input device of the code flip-flop
XMNL0 xl0 b0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ input device of the code flip-flop
XMPL1 xl1 b1 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ input device of the code flip-flop
XMNL1 xl1 b1 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ input device of the code flip-flop
XMPL2 xl2 b2 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ input device of the code flip-flop
XMNL2 xl2 b2 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ input device of the code flip-flop
XMPL3 xl3 b3 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ input device of the code flip-flop
XMNL3 xl3 b3 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ input device of the code flip-flop

* encoder to row wire, estimate
Cb0 b0 0 3f
Cb1 b1 0 3f
Cb2 b2 0 3f
Cb3 b3 0 3f

.save v(vdd) v(b0) v(b1) v(b2) v(b3)

.control
* loop variables live in the constant plot, so later plots see them
let settle = 0
let errors = 0
let cases = 0
let k = 0
let j = 0
let i = 0
let bit = 0
let lvl = 0
let got = 0

* codes and bubbles at operating points, levels at vdd
op
let vdc = v(vdd)
set vlevel = "$&vdc"
while k le 15
  let j = 0
  while j le 15
    if (j le k - 2) | (j eq 0) | (j ge k + 3)
      let i = 1
      while i le 15
        let bit = i le k
        if i eq j
          let bit = 1 - bit
        end
        let lvl = bit * $vlevel
        alter vb$&i dc = $&lvl
        let i = i + 1
      end
      op
      let got = (v(b0) gt $vlevel / 2) + 2 * (v(b1) gt $vlevel / 2) + 4 * (v(b2) gt $vlevel / 2) + 8 * (v(b3) gt $vlevel / 2)
      if got ne k
        let errors = errors + 1
        echo "wrong code $&k bubble $&j read $&got"
      end
      let cases = cases + 1
    end
    let j = j + 1
  end
  let k = k + 1
end

* transient levels from the PWL sources alone
let i = 1
while i le 15
  alter vb$&i dc = 0
  let i = i + 1
end

* settling, ten codes at 10 ns steps
tran 20p 100n
let vdv = v(vdd)[0]
let codes = vector(10)
compose codes values 0 15 0 8 7 8 15 7 0 15
let n = 1
while n le 9
  let t0 = n * 10n
  let t1 = t0 + 9.5n
  let old = codes[n - 1]
  let new = codes[n]
  let i = 0
  while i le 3
    let bo = floor(old / 2 ^ i) % 2
    let bn = floor(new / 2 ^ i) % 2
    if bo ne bn
      if bn
        let lvl = 0.9 * vdv
        meas tran ts when v(b$&i)=$&lvl rise=last from=$&t0 to=$&t1 > /dev/null
      else
        let lvl = 0.1 * vdv
        meas tran ts when v(b$&i)=$&lvl fall=last from=$&t0 to=$&t1 > /dev/null
      end
      if (ts - t0) gt settle
        let settle = ts - t0
      end
    end
    meas tran bf find v(b$&i) at=$&t1 > /dev/null
    if (bf gt 0.5 * vdv) ne bn
      echo "wrong level at step $&n bit $&i"
      let settle = 1
    end
    let i = i + 1
  end
  let n = n + 1
end

let settle_ns = settle * 1e9
echo "encoder_cases = $&cases"
echo "encoder_errors = $&errors"
echo "settle_ns = $&settle_ns"
quit
.endc
.end
