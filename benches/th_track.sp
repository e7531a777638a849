Track-and-hold tracking, held error and reference select
* ----------------------------------------------------------------------------
* th_track.sp : track-and-hold Ron, time constant and held error
* ----------------------------------------------------------------------------

* Seven input levels from 0.15 to 1.05 V, three clock cycles each. The
* level steps in the hold phase, so the first cycle gives the time
* constant. The second sinks 200 uA from hold late in track for Ron, and
* the third gives the held error. The run opens with two cycles on vref.

* supplies and bank rail
vdd   vdd   0 {vdd}
vio   vddio 0 {vddio}
vtq   vtiq  0 1.2

* reference and signal through 100 ohm
vrs   vrs  0 {vref}
rref  vrs  vref 100
vins  vins 0 pwl(0 1.05 22.5n 1.05 22.7n 0.15 62.5n 0.15 62.7n 0.30
+                92.5n 0.30 92.7n 0.45 122.5n 0.45 122.7n 0.60
+                152.5n 0.60 152.7n 0.75 182.5n 0.75 182.7n 0.90
+                212.5n 0.90 212.7n 1.05)
rin   vins vin 100

* select through 200 ohm, vref until 22.5 ns
vsels sels 0 pwl(0 {vdd} 22.5n {vdd} 22.6n 0)
rsel  sels sel 200

* clock 100 MHz through 50 ohm, track while ck is high
vcks  cks  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rck   cks  ck 50
vckbs ckbs 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rckb  ckbs ckb 50

* Ron probe, 200 uA late in the second cycle of each level
itest hold 0 pulse(0 200u 46.5n 100p 100p 2.8n 30n)

xdut vin vref sel ck ckb hold vdd vddio 0 th
xbank hold t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtiq 0 tiq_bank

* Operating point. The run starts in a hold phase, in which hold has no DC
* path but the leakage of the off switch and the bank's gates. At ss and
* -40 C that leaves Newton, gmin and source stepping without a solution,
* and the transient fallback left the clamp gate below vlow. hold is
* therefore set to vref for the operating point alone, the value that the
* first track phase gives it. The guesses are near the values at ss and
* -40 C, where the solution is hardest to find.
.ic v(hold)={vref}
* bias and select rail
.nodeset v(xdut.nbias)=0.82 v(xdut.tail)=0.55 v(xdut.pbias)={vddio-1.02}
.nodeset v(xdut.vrs)=1.41 v(xdut.fbs)=1.39 v(xdut.fb)=0.58 v(xdut.nwt)=1.64
.nodeset v(xdut.sgate)={vddio-0.87} v(xdut.srail)=2.61 v(xdut.vlow)=1.24
* select latch, vref selected
.nodeset v(xdut.selb_lv)=0 v(xdut.lsx1)=0 v(xdut.lsout1)=0 v(xdut.lsx2)=0.8
.nodeset v(xdut.lsout2)=2.61 v(xdut.selh)=2.61 v(xdut.selhb)=0
* clamp gate and clamped input
.nodeset v(xdut.vgc)=2.12 v(xdut.clamped)=1.05
* bootstrap and switch, held off
.nodeset v(xdut.gate)=0 v(xdut.gatex)=0 v(xdut.pwell)=0 v(xdut.bootb)=0
.nodeset v(xdut.lowb)=0 v(xdut.boott)={vdd} v(xdut.passg)={vdd} v(xdut.kick)={vdd}
.nodeset v(xdut.gatelow)={vdd} v(xdut.lowd)={vdd}

.option method=gear reltol=1e-4 itl1=500 itl2=200
.tran 20p 245n
.save v(hold) v(vins) v(vrs) v(vin) v(xdut.clamped) v(xdut.track)
+     v(xdut.selh) v(xdut.srail) v(xdut.vgc) v(xdut.vlow)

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

* Ron at the end of the probe pulse
let ron_switch = vector(7)*0
let ron_path = vector(7)*0
let ron_clamp = vector(7)*0
let ron_mux = vector(7)*0
let tau = vector(7)*0
let held_error = vector(14)*0
let k = 0
while k < 7
  let t_ron = 49.2e-9 + k*30e-9
  meas tran v_in find v(vin) at=$&t_ron
  meas tran v_cl find v(xdut.clamped) at=$&t_ron
  meas tran v_tr find v(xdut.track) at=$&t_ron
  meas tran v_ho find v(hold) at=$&t_ron
  let ron_switch[k] = (v_tr - v_ho)/200e-6
  let ron_path[k] = (v_in - v_ho)/200e-6
  let ron_clamp[k] = (v_in - v_cl)/200e-6
  let ron_mux[k] = (v_cl - v_tr)/200e-6

* time constant from the 36.8 % and 5 % points of the step
  if k > 0
    let t_start = 35e-9 + k*30e-9
    let t_stop = 40e-9 + k*30e-9
    let level = 0.15 + 0.15*k
    let high = level - 0.368*0.15
    let low = level - 0.05*0.15
    meas tran t_high when v(hold)=$&high rise=1 from=$&t_start to=$&t_stop
    meas tran t_low when v(hold)=$&low rise=1 from=$&t_start to=$&t_stop
    let tau[k] = (t_low - t_high)/1.996
  end

* held error after the third cycle, against the source at the edge
  let t_edge = 60.03e-9 + k*30e-9
  let t_early = t_edge + 0.5e-9
  let t_late = t_edge + 4.5e-9
  meas tran v_src find v(vins) at=$&t_edge
  meas tran h_early find v(hold) at=$&t_early
  meas tran h_late find v(hold) at=$&t_late
  let held_error[2*k] = abs(h_early - v_src)
  let held_error[2*k+1] = abs(h_late - v_src)
  let k = k + 1
end

* vref passed while vin sits at 1.05 V
meas tran h_ref find v(hold) at=24.53n
meas tran v_ref find v(vrs) at=24.53n
let ref_error_mv = 1e3*abs(h_ref - v_ref)

let ron_switch_ohm = vecmax(ron_switch)
let ron_path_ohm = vecmax(ron_path)
let ron_clamp_ohm = vecmax(ron_clamp)
let ron_mux_ohm = vecmax(ron_mux)
let track_tau_ns = 1e9*vecmax(tau)
let held_error_mv = 1e3*vecmax(held_error)
print ron_switch_ohm ron_path_ohm ron_clamp_ohm ron_mux_ohm
print track_tau_ns held_error_mv ref_error_mv
.endc
.end
