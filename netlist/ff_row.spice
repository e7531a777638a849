* ----------------------------------------------------------------------------
* ff_row.spice : flip-flop row, thermometer and code
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Thermometer flip-flop
* ----------------------------------------------------------------------------
* The master's clocked feedback closes at the rising edge, so a bank output
* left between levels regenerates to a full level before the encoder is read.
* q is dynamic while ck is low. Its load is gates only, held for 5 ns.
* Each clocked stage is a static inverter and a transmission gate. A stack
* node between two off devices floated and was kicked up to 0.4 V past a
* rail by the clock and data edges, so every stage's inner node is driven.
.subckt ff_tiq d ck ckb q vdd vss

* master input, inverter and gate open while ck low
XMP1 w1  d   vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u $ setup 0.3 ns at ss_cold, bank load about 3 fF
XMN1 w1  d   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ setup 0.3 ns at ss_cold, bank load about 3 fF
XMP2 x   ck  w1  vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u $ as XMP1, in series
XMN2 x   ckb w1  vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XMN1, in series

* master regeneration loop, gate open while ck high
XMP3 y   x   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ minimum load on x
XMN3 y   x   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum load on x
XMP4 w2  y   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ regenerates x within 1 ns
XMN4 w2  y   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ regenerates x within 1 ns
XMP5 x   ckb w2  vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ as XMP4, in series
XMN5 x   ck  w2  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMN4, in series

* slave, gate open while ck high
* sized for three MAJ3 inputs, about 8 fF
XMP6 w3  x   vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives three MAJ3 inputs
XMN6 w3  x   vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives three MAJ3 inputs
XMP7 q   ckb w3  vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XMP6, in series
XMN7 q   ck  w3  vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XMN6, in series

* wire estimates
Cx x vss 1f
Cy y vss 1f
Cw1 w1 vss 0.5f
Cw2 w2 vss 0.5f
Cw3 w3 vss 0.5f
.ends ff_tiq

* ----------------------------------------------------------------------------
* Code flip-flop
* ----------------------------------------------------------------------------
* Static slave with a keeper while ck low, so d holds its level at the pin.
* Inverters and transmission gates as in ff_tiq, with no floating node.
.subckt ff_code d ck ckb q vdd vss

* master input, inverter and gate open while ck low
XMP1 w1  d   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ same input stage as the row
XMN1 w1  d   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same input stage as the row
XMP2 x   ck  w1  vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ same input stage as the row
XMN2 x   ckb w1  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same input stage as the row
XMP3 y   x   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ minimum load on x
XMN3 y   x   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum load on x

* slave, gate open while ck high
XMP4 w2  y   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ drives the output inverter only
XMN4 w2  y   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the output inverter only
XMP5 z   ckb w2  vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ as XMP4, in series
XMN5 z   ck  w2  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMN4, in series

* output driver, one inv_1 and wire
XMP6 q   z   vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u $ one cell input and wire
XMN6 q   z   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one cell input and wire

* slave keeper, gate open while ck low
XMP7 w3  q   vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.075p as=0.075p pd=1.12u ps=1.12u $ weak keeper, overdriven by the slave
XMN7 w3  q   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overdriven by the slave
XMP8 z   ck  w3  vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.075p as=0.075p pd=1.12u ps=1.12u $ weak keeper, overdriven by the slave
XMN8 z   ckb w3  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overdriven by the slave

* wire estimates
Cx x vss 1f
Cy y vss 1f
Cz z vss 1f
Cw1 w1 vss 0.5f
Cw2 w2 vss 0.5f
Cw3 w3 vss 0.5f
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
