* ----------------------------------------------------------------------------
* ff_row.spice : C2MOS flip-flop row, thermometer and code
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Thermometer flip-flop
* ----------------------------------------------------------------------------
* The master's clocked feedback closes at the rising edge, so a bank output
* left between levels regenerates to a full level before the encoder is read.
* q is dynamic while ck is low. Its load is gates only, held for 5 ns.
.subckt ff_tiq d ck ckb q vdd vss

* master input, transparent while ck low
XMP1 mp1 d   vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u $ setup 0.3 ns at ss_cold, bank load about 3 fF
XMP2 x   ck  mp1 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u $ as XMP1, stacked
XMN2 x   ckb mn1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ setup 0.3 ns at ss_cold, bank load about 3 fF
XMN1 mn1 d   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XMN2, stacked

* master regeneration loop, closed while ck high
XMP3 y   x   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ minimum load on x
XMN3 y   x   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum load on x
XMP4 fp  y   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ regenerates x within 1 ns
XMP5 x   ckb fp  vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ as XMP4, stacked
XMN5 x   ck  fn  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ regenerates x within 1 ns
XMN4 fn  y   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMN5, stacked

* slave, transparent while ck high
* sized for three MAJ3 inputs, about 8 fF
XMP6 sp  x   vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives three MAJ3 inputs
XMP7 q   ckb sp  vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XMP6, stacked
XMN7 q   ck  sn  vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives three MAJ3 inputs
XMN6 sn  x   vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XMN7, stacked

* wire estimates
Cx x vss 1f
Cy y vss 1f
.ends ff_tiq

* ----------------------------------------------------------------------------
* Code flip-flop
* ----------------------------------------------------------------------------
* Static slave with a keeper while ck low, so d holds its level at the pin.
.subckt ff_code d ck ckb q vdd vss

* master input, transparent while ck low
XMP1 mp1 d   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ same input stage as the row
XMP2 x   ck  mp1 vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ same input stage as the row
XMN2 x   ckb mn1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same input stage as the row
XMN1 mn1 d   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same input stage as the row
XMP3 y   x   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ minimum load on x
XMN3 y   x   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum load on x

* slave, transparent while ck high
XMP4 sp  y   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ drives the output inverter only
XMP5 z   ckb sp  vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ as XMP4, stacked
XMN5 z   ck  sn  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the output inverter only
XMN4 sn  y   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMN5, stacked

* output driver, one inv_1 and wire
XMP6 q   z   vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u $ one cell input and wire
XMN6 q   z   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one cell input and wire

* slave keeper, closed while ck low
XMP7 kp  q   vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.075p as=0.075p pd=1.12u ps=1.12u $ weak keeper, overdriven by the slave
XMP8 z   ck  kp  vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.075p as=0.075p pd=1.12u ps=1.12u $ weak keeper, overdriven by the slave
XMN8 z   ckb kn  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overdriven by the slave
XMN7 kn  q   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overdriven by the slave

* wire estimates
Cx x vss 1f
Cy y vss 1f
Cz z vss 1f
.ends ff_code

* ----------------------------------------------------------------------------
* Row
* ----------------------------------------------------------------------------
.subckt ff_row t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
+ ck ckb q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 d0 d1 d2 d3 t8out
+ vdd vss

* thermometer
Xt1  t1  ck ckb q1  vdd vss ff_tiq
Xt2  t2  ck ckb q2  vdd vss ff_tiq
Xt3  t3  ck ckb q3  vdd vss ff_tiq
Xt4  t4  ck ckb q4  vdd vss ff_tiq
Xt5  t5  ck ckb q5  vdd vss ff_tiq
Xt6  t6  ck ckb q6  vdd vss ff_tiq
Xt7  t7  ck ckb q7  vdd vss ff_tiq
Xt8  t8  ck ckb q8  vdd vss ff_tiq
Xt9  t9  ck ckb q9  vdd vss ff_tiq
Xt10 t10 ck ckb q10 vdd vss ff_tiq
Xt11 t11 ck ckb q11 vdd vss ff_tiq
Xt12 t12 ck ckb q12 vdd vss ff_tiq
Xt13 t13 ck ckb q13 vdd vss ff_tiq
Xt14 t14 ck ckb q14 vdd vss ff_tiq
Xt15 t15 ck ckb q15 vdd vss ff_tiq

* code
Xd0 b0 ck ckb d0 vdd vss ff_code
Xd1 b1 ck ckb d1 vdd vss ff_code
Xd2 b2 ck ckb d2 vdd vss ff_code
Xd3 b3 ck ckb d3 vdd vss ff_code

* t8 pin buffer, one cell input and the search logic
XMP1 t8b  q8  vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ small, loads q8 lightly
XMN1 t8b  q8  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, loads q8 lightly
XMP2 t8out t8b vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u $ one cell input and the logic's wire
XMN2 t8out t8b vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one cell input and the logic's wire

* wire estimates
* clock spine along the row
Cck  ck  vss 20f
Cckb ckb vss 20f
* thermometer to encoder
Cq1  q1  vss 3f
Cq2  q2  vss 3f
Cq3  q3  vss 3f
Cq4  q4  vss 3f
Cq5  q5  vss 3f
Cq6  q6  vss 3f
Cq7  q7  vss 3f
Cq8  q8  vss 3f
Cq9  q9  vss 3f
Cq10 q10 vss 3f
Cq11 q11 vss 3f
Cq12 q12 vss 3f
Cq13 q13 vss 3f
Cq14 q14 vss 3f
Cq15 q15 vss 3f
Ct8b t8b vss 1f
.ends ff_row
