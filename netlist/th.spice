* ----------------------------------------------------------------------------
* th.spice : input clamp, reference mux and bootstrapped track-and-hold
* ----------------------------------------------------------------------------

.subckt th vin vref sel_ref ck ckb hold vdd vddio vss

* ----------------------------------------------------------------------------
* Clamp gate bias
* ----------------------------------------------------------------------------
* vgc = vlow + Vgs of a clamp replica, so the clamp stops near vlow at every
* corner. The rppd share of vlow rises with vddio while the lv diodes fall
* with process and heat, and the two cancel to within about 15 mV.
xrb1   vddio vgc vss   rppd w=0.5u l=60u b=4                   $ 300 um, about 10 uA
xdrep  vgc vgc vlow vss sg13_hv_nmos w=4u l=0.45u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ clamp replica, 1/80 of its W
xrb2   vlow bias1 vss  rppd w=0.5u l=40u b=0                   $ vddio share of vlow
xdb1   bias1 bias1 bias2 vss sg13_lv_nmos w=4u l=1u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdb2   bias2 bias2 bias3 vss sg13_lv_nmos w=4u l=1u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdb3   bias3 bias3 vss vss sg13_lv_nmos w=4u l=1u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u
* The clamp's gate and source capacitance kick vgc at every vin edge.
xcgc   vgc vss cap_cmim w=50u l=50u                            $ 3.75 pF, holds vgc through vin edges
cw_vgc vgc vss 5f                                              $ wire estimate
cw_vlo vlow vss 2f                                             $ wire estimate

* ----------------------------------------------------------------------------
* Input clamp
* ----------------------------------------------------------------------------
xclamp vin vgc clamped vss sg13_hv_nmos w=320u l=0.45u ng=16
+      ad=60.8p as=66.8p pd=326u ps=367u                       $ 25 to 45 ohm at 1.05 V
* Bleed sets the clamp's current with vin at the rail, so its source cannot
* creep above vlow on leakage alone.
xbleed clamped vss vss rppd w=0.5u l=100u b=9                  $ about 500 kohm, 3 uA at 1.5 V
cw_cl  clamped vss 10f                                         $ wire estimate

* ----------------------------------------------------------------------------
* Select rail
* ----------------------------------------------------------------------------
* Shunt stack from vddio. At vddio 3.0 V the stack is off and the rail
* follows vddio, at 3.6 V it holds the rail near 3.1 V.
xrsr   vddio srail vss rppd w=0.5u l=50u b=1                   $ 100 um, shunt current below 10 uA
xds1   srail srail srs1 vss sg13_hv_nmos w=8u l=0.45u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u
xds2   srs1 srs1 srs2 vss sg13_hv_nmos w=8u l=0.45u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u
xds3   srs2 srs2 srs3 vss sg13_hv_nmos w=8u l=0.45u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u
xds4   srs3 srs3 srs4 vss sg13_hv_nmos w=8u l=0.45u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u
xds5   srs4 srs4 vss vss sg13_lv_nmos w=8u l=0.5u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u
xcsr   srail vss cap_cmim w=30u l=30u                          $ 1.35 pF, supplies the shifter edges
cw_sr  srail vss 5f                                            $ wire estimate

* ----------------------------------------------------------------------------
* Level shifter and select drivers
* ----------------------------------------------------------------------------
xinvn  selb_lv sel_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp  selb_lv sel_ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Cascode gates sit at vlow, so the lv pull-downs see under 1 V.
xlsn1  lsx1 sel_ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlsc1  lsout1 vlow lsx1 vss sg13_hv_nmos w=4u l=0.45u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlsn2  lsx2 selb_lv vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlsc2  lsout2 vlow lsx2 vss sg13_hv_nmos w=4u l=0.45u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlsp1  lsout1 lsout2 srail srail sg13_hv_pmos w=0.5u l=1u ng=1
+      ad=0.17p as=0.17p pd=1.68u ps=1.68u                     $ weak, pull-downs must win at ss_cold
xlsp2  lsout2 lsout1 srail srail sg13_hv_pmos w=0.5u l=1u ng=1
+      ad=0.17p as=0.17p pd=1.68u ps=1.68u
cw_ls1 lsout1 vss 2f                                           $ wire estimate
cw_ls2 lsout2 vss 2f                                           $ wire estimate
* selh is high while sel_ref is 1, selhb while it is 0
xdrn1  selh lsout1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdrp1  selh lsout1 srail srail sg13_hv_pmos w=6u l=0.4u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u
xdrn2  selhb lsout2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdrp2  selhb lsout2 srail srail sg13_hv_pmos w=6u l=0.4u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u
cw_sh  selh vss 10f                                            $ wire estimate, to both TGs
cw_shb selhb vss 10f                                           $ wire estimate, to both TGs

* ----------------------------------------------------------------------------
* Reference mux
* ----------------------------------------------------------------------------
* The NMOS carries the whole range. The PMOS, with its well on the select
* rail, conducts only above about 1.3 V.
xmuxn  clamped selhb track vss sg13_hv_nmos w=100u l=0.45u ng=10
+      ad=19p as=22p pd=104u ps=124u                           $ 25 to 35 ohm at 1.05 V
xmuxp  clamped selh track srail sg13_hv_pmos w=20u l=0.4u ng=2
+      ad=3.8p as=6.8p pd=20.8u ps=41.4u
xrefn  vref selh track vss sg13_hv_nmos w=100u l=0.45u ng=10
+      ad=19p as=22p pd=104u ps=124u                           $ same as the signal side
xrefp  vref selhb track srail sg13_hv_pmos w=20u l=0.4u ng=2
+      ad=3.8p as=6.8p pd=20.8u ps=41.4u
cw_trk track vss 20f                                           $ wire estimate, mux to switch

* ----------------------------------------------------------------------------
* Track switch and bulk selector
* ----------------------------------------------------------------------------
* The switch sits in an isolated p-well (pwell) held at the lower of its two
* terminals, so the boosted gate never leads its bulk by more than vdd.
xsw    track gate hold pwell sg13_lv_nmos w=20u l=0.13u ng=4
+      ad=3.8p as=5.3p pd=21.5u ps=32.1u                       $ 40 to 60 ohm at Vgs = vdd
xbs1   pwell hold track pwell sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbs2   pwell track hold pwell sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_pw  pwell vss 10f                                           $ well-to-deep-well estimate
cw_hld hold vss 20f                                            $ wire estimate, to the bank

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------
xchold hold vss cap_cmim w=25.8u l=25.8u                       $ 1 pF

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------
xcboot boott bootb cap_cmim w=16u l=16u                        $ 385 fF, about 5x the gate load
cw_bt  boott vss 3f                                            $ wire estimate
cw_bb  bootb vss 3f                                            $ wire estimate
cw_g   gate vss 5f                                             $ wire estimate
cw_gp  passg vss 2f                                            $ wire estimate

* recharge in hold
xbdn   bootb ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbup   boott gate vdd boott sg13_lv_pmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u

* boost path in track
xpass  gate passg boott boott sg13_lv_pmos w=4u l=0.13u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpgck  passg ck bootb vss sg13_lv_nmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpgg   passg gate bootb vss sg13_hv_nmos w=1u l=0.45u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpgup  passg gate boott boott sg13_lv_pmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The bottom plate follows track through a deliberately weak device, so the
* gate first rises only to about vdd and then climbs no faster than hold
* can follow. A fast boost put over 2 V from gate to hold at ff_hot.
xbin   track gate bootb vss sg13_hv_nmos w=1u l=0.45u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ boost ramp, about 0.3 ns

* gate pull-down, cascoded since the gate reaches 2.8 V
xgcas  gate vdd gatex vss sg13_hv_nmos w=6u l=0.45u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u
xgdn   gatex ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u
cw_gx  gatex vss 2f                                            $ wire estimate

.ends th
