* ----------------------------------------------------------------------------
* encoder.spice : bubble-corrected mux-tree thermometer encoder
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Units
* ----------------------------------------------------------------------------

* mirror majority, inverted output, a = q(k-1), b = q(k+1), c = q(k)
* In each series pair the device beside the rail takes the bit that
* switches last in a thermometer, so a stack node is never left floating
* while the gate above it swings. With a next to y in the NMOS pair, its
* fall kicked the node 0.32 V below vss at ss_cold.
.subckt enc_majb a b c y vdd vss
XMN1 y   b   na  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, 2.5 ns budget per stage
XMN2 na  a   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a falls last, beside vss
XMN3 y   c   nc  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, light input
XMN4 nc  a   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, parallel pair
XMN5 nc  b   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, parallel pair
XMP1 pa  b   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ b rises last, beside vdd
XMP2 y   a   pa  vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ two in series, near the NMOS pull-down
XMP3 pc  a   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ parallel pair, as XMP1
XMP4 pc  b   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ parallel pair, as XMP1
XMP5 y   c   pc  vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ light input, as XMP2
Cy y vss 1.5f
.ends enc_majb

* end gates, MAJ3 with one input tied
.subckt enc_nor2 a b y vdd vss
XMN1 y   a   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, parallel
XMN2 y   b   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, parallel
XMP1 pa  b   vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ q2 rises last, beside vdd
XMP2 y   a   pa  vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series, wider
Cy y vss 1.5f
.ends enc_nor2

.subckt enc_nand2 a b y vdd vss
XMN1 y   b   na  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, two in series
XMN2 na  a   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ q14 falls last, beside vss
XMP1 y   a   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ as the MAJ3 pull-up
XMP2 y   b   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ as the MAJ3 pull-up
Cy y vss 1.5f
.ends enc_nand2

.subckt enc_inv a y vdd vss
XMN1 y   a   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, drives one select pair
XMP1 y   a   vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u $ balances the minimum NMOS
Cy y vss 1.5f
.ends enc_inv

* 2:1 transmission-gate mux, y = s ? i1 : i0
.subckt enc_mux i1 i0 s sb y vdd vss
XMN1 y   s   i1  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, three in series still settle in ns
XMP1 y   sb  i1  vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, three in series still settle in ns
XMN0 y   sb  i0  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, three in series still settle in ns
XMP0 y   s   i0  vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, three in series still settle in ns
Cy y vss 1f
.ends enc_mux

* ----------------------------------------------------------------------------
* Encoder
* ----------------------------------------------------------------------------
.subckt encoder q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 b0 b1 b2 b3
+ vdd vss

* bubble correction, mb_k = not MAJ(q_k-1, q_k+1, q_k)
* q0 = 1 and q16 = 0 reduce the end gates to NOR2 and NAND2
Xm1  q1  q2            mb1  vdd vss enc_nor2
Xm2  q1  q3  q2        mb2  vdd vss enc_majb
Xm3  q2  q4  q3        mb3  vdd vss enc_majb
Xm4  q3  q5  q4        mb4  vdd vss enc_majb
Xm5  q4  q6  q5        mb5  vdd vss enc_majb
Xm6  q5  q7  q6        mb6  vdd vss enc_majb
Xm7  q6  q8  q7        mb7  vdd vss enc_majb
Xm8  q7  q9  q8        mb8  vdd vss enc_majb
Xm9  q8  q10 q9        mb9  vdd vss enc_majb
Xm10 q9  q11 q10       mb10 vdd vss enc_majb
Xm11 q10 q12 q11       mb11 vdd vss enc_majb
Xm12 q11 q13 q12       mb12 vdd vss enc_majb
Xm13 q12 q14 q13       mb13 vdd vss enc_majb
Xm14 q13 q15 q14       mb14 vdd vss enc_majb
Xm15 q14 q15           mb15 vdd vss enc_nand2

* true selects
Xs2  mb2  m2  vdd vss enc_inv
Xs4  mb4  m4  vdd vss enc_inv
Xs6  mb6  m6  vdd vss enc_inv
Xs10 mb10 m10 vdd vss enc_inv
Xs12 mb12 m12 vdd vss enc_inv
Xs14 mb14 m14 vdd vss enc_inv

* b3, also the top select
Xs8  mb8  b3  vdd vss enc_inv

* b2
Xu2  mb12 mb4  b3  mb8  b2n vdd vss enc_mux
Xr2  b2n  b2   vdd vss enc_inv

* b1
Xu1l mb6  mb2  m4  mb4  u1l vdd vss enc_mux
Xu1h mb14 mb10 m12 mb12 u1h vdd vss enc_mux
Xu1  u1h  u1l  b3  mb8  b1n vdd vss enc_mux
Xr1  b1n  b1   vdd vss enc_inv

* b0
Xv1  mb3  mb1  m2  mb2  v1  vdd vss enc_mux
Xv2  mb7  mb5  m6  mb6  v2  vdd vss enc_mux
Xv3  mb11 mb9  m10 mb10 v3  vdd vss enc_mux
Xv4  mb15 mb13 m14 mb14 v4  vdd vss enc_mux
Xw0l v2   v1   m4  mb4  w0l vdd vss enc_mux
Xw0h v4   v3   m12 mb12 w0h vdd vss enc_mux
Xu0  w0h  w0l  b3  mb8  b0n vdd vss enc_mux
Xr0  b0n  b0   vdd vss enc_inv

* wire estimates
* top select spans the whole tree
Cb3 b3  vss 5f
Cm8 mb8 vss 5f
.ends encoder
