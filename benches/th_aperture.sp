Track-and-hold sampling instant and switch drive near Nyquist
* ----------------------------------------------------------------------------
* th_aperture.sp : sampling instant and switch drive over the input range
* ----------------------------------------------------------------------------

* A sine of 31 cycles in 64 samples, 48.4 MHz, swings 0.3 to 0.9 V, the
* full scale at every corner but the outer 40 mV at ff_hot. A sampling
* instant or a gate drive that follows the input level is distortion at
* this frequency, so both are read at each of 64 sampling edges.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vio   vddio 0 {vddio}
vtq   vtiq  0 1.2

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* reference and signal through 100 ohm
vrs   vrs  0 {vref}
rref  vrs  vref 100
vins  vins 0 sin(0.6 0.3 48.4375meg 0)
rin   vins vin 100

* select through 200 ohm, vref until 22.5 ns
vsels sels 0 pwl(0 {vdd} 22.5n {vdd} 22.6n 0)
rsel  sels sel 200

* clock 100 MHz through 50 ohm, track while ck is high
vcks  cks  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rck   cks  ck 50
vckbs ckbs 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rckb  ckbs ckb 50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut vin vref sel ck ckb hold vdd vddio 0 th
xbank hold t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtiq 0 tiq_bank

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Operating point as in th_track.sp: hold at vref, guesses near ss and -40 C.
.ic v(hold)={vref}
* bias and select rail
.nodeset v(xdut.nbias)=0.82 v(xdut.tail)=0.55 v(xdut.pbias)={vddio-1.02}
.nodeset v(xdut.vrs)=1.41 v(xdut.fbs)=1.39 v(xdut.fb)=0.58 v(xdut.nwt)=1.64
.nodeset v(xdut.sgate)={vddio-0.87} v(xdut.srail)=2.61 v(xdut.vlow)=1.24
* select latch, vref selected
.nodeset v(xdut.selb_lv)=0 v(xdut.lsx1)=0 v(xdut.lsout1)=0 v(xdut.lsx2)=0.8
.nodeset v(xdut.lsout2)=2.61 v(xdut.selh)=2.61 v(xdut.selhb)=0
* clamp gate and clamped input
.nodeset v(xdut.vgc)=2.12 v(xdut.clamped)=0.6
* bootstrap and switch, held off
.nodeset v(xdut.gate)=0 v(xdut.gatex)=0 v(xdut.pwell)=0 v(xdut.bootb)=0
.nodeset v(xdut.lowb)=0 v(xdut.boott)={vdd} v(xdut.passg)={vdd} v(xdut.kick)={vdd}
.nodeset v(xdut.gatelow)={vdd} v(xdut.lowd)={vdd}

.option method=gear reltol=1e-4 itl1=500 itl2=200
.tran 20p 706n
.save v(vdd) v(ck) v(vins) v(xdut.gate) v(xdut.track) v(xdut.selh) v(xdut.srail)
+     v(xdut.vgc) v(xdut.vlow)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
run

* A failed operating point becomes a transient one without notice, so the
* run is refused unless the select rail and clamp gate start where a
* solved operating point puts them.
let select_ratio = v(xdut.selh)[0]/v(xdut.srail)[0]
let clamp_lift = v(xdut.vgc)[0] - v(xdut.vlow)[0]
if select_ratio < 0.8 | clamp_lift < 0.3
  echo "operating point refused: selh/srail $&select_ratio, vgc-vlow $&clamp_lift V"
  quit 1
end

* The switch opens where its gate passes 0.45 V above track, near its
* threshold at every corner. Drive is read 0.3 ns before each edge.
let half_vdd = v(vdd)[0]/2
let switch_drive = v(xdut.gate) - v(xdut.track)
let opening = vector(64)*0
let drive = vector(64)*0
let level = vector(64)*0
let k = 0
while k < 64
  let t_early = 69.5e-9 + k*10e-9
  let t_late = 70.5e-9 + k*10e-9
  meas tran t_edge when v(ck)=$&half_vdd fall=1 from=$&t_early to=$&t_late
  let t_stop = t_edge + 1.5e-9
  meas tran t_open when switch_drive=0.45 fall=1 from=$&t_edge to=$&t_stop
  let t_drive = t_edge - 0.3e-9
  meas tran v_drive find switch_drive at=$&t_drive
  meas tran v_level find v(xdut.track) at=$&t_drive
  let opening[k] = t_open - t_edge
  let drive[k] = v_drive
  let level[k] = v_level
  let k = k + 1
end

let level_low_v = vecmin(level)
let level_high_v = vecmax(level)
let aperture_ps = 1e12*mean(opening)
let aperture_spread_ps = 1e12*(vecmax(opening) - vecmin(opening))
let drive_min_v = vecmin(drive)
let drive_spread_v = vecmax(drive) - vecmin(drive)
print level_low_v level_high_v
print aperture_ps aperture_spread_ps drive_min_v drive_spread_v
.endc
.end
