LDO loop gain
* ----------------------------------------------------------------------------
* ldo_loop.sp : LDO loop gain with the bank and an added load
* ----------------------------------------------------------------------------
.param iload=0

* supplies and inputs
vdd   vdd   0 {vdd}
vio   vddio 0 {vddio}
vrs   vrs   0 {vref}
rref  vrs   vref 100

* trim bits through 100 ohm, trim 16 unless a corner sets trim_code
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

* The core is the regulator with its feedback tap (select) and follower gate
* (sense) apart, so that the loop opens at a gate. L closes the loop at DC
* and C injects the test signal.
xdut  vref t0 t1 t2 t3 t4 vtiq ok vdd vddio 0 select sense ldo_core
lbreak select sense 1e6
cbreak sense  inj   1
vinj   inj    0     dc 0 ac 1

* select also carries what sense holds in the closed loop, its wire load
* and the follower gate, measured at about 7 fF
cgate  select 0     7f

* loads: bank with its input at vref, logic input, added load
rbin   vrs   bin   100
xbank  bin b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 vtiq 0 tiq_bank
iload  vtiq  0     {iload}
cok    ok    0     5f

* The closed regulator beside it, loaded alike, brings in the cell and shows
* the rail that the opened core must reproduce.
xclosed vref t0 t1 t2 t3 t4 vtiqc okc vdd vddio 0 ldo
rbinc   vrs   binc  100
xbankc  binc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vtiqc 0 tiq_bank
iloadc  vtiqc 0     {iload}
cokc    okc   0     5f

.ac dec 40 10 1e9
.save v(select) v(sense) v(vtiq) v(vtiqc)
.control
op
let vtiq_v = v(vtiq)
let vtiq_closed_v = v(vtiqc)
print vtiq_v vtiq_closed_v
run
let loop = -v(select)/v(sense)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let freq = real(frequency)
let last = length(freq) - 1

* unity gain, log-linear between the two points around it
let k = 1
while k < last
  if loopdb[k] < 0
    break
  end
  let k = k + 1
end
let share = loopdb[k-1]/(loopdb[k-1] - loopdb[k])
let ugf_hz = 10^(log10(freq[k-1]) + share*(log10(freq[k]) - log10(freq[k-1])))
let phase_ugf = loopph[k-1] + share*(loopph[k] - loopph[k-1])

* phase crossing of -180 degrees
let k = 1
while k < last
  if loopph[k] < -180
    break
  end
  let k = k + 1
end
let share = (loopph[k-1] + 180)/(loopph[k-1] - loopph[k])
let gain180 = loopdb[k-1] + share*(loopdb[k] - loopdb[k-1])

let phase_margin_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz/1e6
let gain_margin_db = -gain180
print phase_margin_deg ugf_mhz gain_margin_db

* loop gain and phase for the datasheet plot
wrdata ldo_loop.csv loopdb loopph
.endc
.end
