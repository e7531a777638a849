Extracted TIQ bank alone, DC transfer
* ----------------------------------------------------------------------------
* bank_alone.sp : transitions and DNL of the bank on a fixed rail
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* rail fixed at the trim's mid code, not at the corner's vdd
vsupply supply 0 1.2
rsupply supply vtiq 100

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vsource source 0 0.6
rsource source in 100

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xbank in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtiq 0 tiq_bank

.save v(in) v(vtiq) i(vsupply) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
dc vsource 0.1 1.1 0.2m

* transitions where each output crosses half the source rail
let levels = vector(15)
let transitions_found = 0
let k = 1
while k <= 15
  * A failed meas keeps its old value, so each starts from an impossible level.
  let level = -1
  meas dc level find v(in) when v(t$&k)=0.6 rise=1
  let levels[k-1] = level
  if level > 0
    let transitions_found = transitions_found + 1
  end
  let k = k + 1
end
let supply_peak_ua = 1e6*maximum(-i(vsupply))
let rail_low_v = minimum(v(vtiq))

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* endpoint fit over the 15 transitions
let lsb = (levels[14] - levels[0])/14
let widths = levels[1,14] - levels[0,13]
let dnl_lsb = maximum(abs(widths/lsb - 1))
let index = vector(15)
let inl_lsb = maximum(abs((levels - levels[0] - index*lsb)/lsb))
let full_scale_vpp = 16*lsb
let first_level_v = levels[0]
let last_level_v = levels[14]
print transitions_found dnl_lsb inl_lsb full_scale_vpp first_level_v last_level_v supply_peak_ua rail_low_v
.endc
.end
