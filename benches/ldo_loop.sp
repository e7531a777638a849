LDO loop gain
* ----------------------------------------------------------------------------
* ldo_loop.sp : LDO loop gain at trim 16 with an added load
* ----------------------------------------------------------------------------
.param iload=0

* supplies and inputs
vdd   vdd   0 {vdd}
vio   vddio 0 {vddio}
vrs   vrs   0 {vref}
rref  vrs   vref 100
vhi   hi    0 {vdd}
rt4   hi    t4   100
rt0   0     t0   100

* The core is the regulator with its feedback tap (select) and follower
* gate (sense) apart, so that the loop opens there. The closed regulator
* beside it runs from the same supplies and shows the operating point that
* the opened core must reproduce.
xdut    vref t0 t0 t0 t0 t4 vtiq  ok  vdd vddio 0 select sense ldo_core
xclosed vref t0 t0 t0 t0 t4 vtiqc okc vdd vddio 0 ldo

* loop break: L closes DC, C injects AC
lbreak select sense 1e6
cbreak sense  inj   1
vinj   inj    0     dc 0 ac 1
* select keeps the follower gate as its load (estimate)
cgate  select 0     27f

* loads
iload  vtiq  0 {iload}
iloadc vtiqc 0 {iload}
cok    ok    0 5f
cokc   okc   0 5f

.ac dec 40 10 1e9
.save v(select) v(sense) v(vtiq) v(vtiqc)
.control
op
print v(vtiq) v(vtiqc) > /dev/null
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
.endc
.end
