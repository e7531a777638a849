* ----------------------------------------------------------------------------
* clkgen.spice : complementary clock buffer, matched paths
* ----------------------------------------------------------------------------
* ck passes two inverters and ckb a pass gate and one inverter. The pass gate
* stands in for the first inverter's delay, and a cross-coupled pair pulls the
* two middle nodes together.
.subckt clkgen clkin ck ckb vdd vss

* first stage
XMP1 ckn  clkin vdd  vdd sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u $ 2:1 for equal edges, drives the aligner and a driver
XMN1 ckn  clkin vss  vss sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u $ half the PMOS
XMN2 ckp  vdd   clkin vss sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u $ pass gate as strong as the first inverter
XMP2 ckp  vss   clkin vdd sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u $ pass gate as strong as the first inverter

* edge alignment
XMP3 ckp  ckn   vdd  vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, pulls edges together without fighting
XMN3 ckp  ckn   vss  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, pulls edges together without fighting
XMP4 ckn  ckp   vdd  vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, pulls edges together without fighting
XMN4 ckn  ckp   vss  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, pulls edges together without fighting

* drivers, about 150 fF a line
XMP5 ck   ckn   vdd  vdd sg13_lv_pmos w=12.00u l=0.13u ng=1 ad=4.080p as=4.080p pd=24.68u ps=24.68u $ about 150 fF under 80 ps edges at ss_cold
XMN5 ck   ckn   vss  vss sg13_lv_nmos w=6.00u l=0.13u ng=1 ad=2.040p as=2.040p pd=12.68u ps=12.68u $ half the PMOS
XMP6 ckb  ckp   vdd  vdd sg13_lv_pmos w=12.00u l=0.13u ng=1 ad=4.080p as=4.080p pd=24.68u ps=24.68u $ same driver as ck
XMN6 ckb  ckp   vss  vss sg13_lv_nmos w=6.00u l=0.13u ng=1 ad=2.040p as=2.040p pd=12.68u ps=12.68u $ same driver as ck

* wire estimates
Cckn ckn vss 2f
Cckp ckp vss 2f
.ends clkgen
