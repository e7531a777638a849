* ----------------------------------------------------------------------------
* th.spice : input clamp, reference mux and bootstrapped track-and-hold
* ----------------------------------------------------------------------------

.subckt th vin vref sel_ref ck ckb hold vdd vddio vss

* ----------------------------------------------------------------------------
* Clamp gate bias
* ----------------------------------------------------------------------------
* vgc = vlow + Vgs of a clamp replica, so the clamp stops near vlow at every
* corner. vlow spans about 0.2 V over the corners, highest at ss_cold,
* which keeps the clamp open at 1.05 V there.
xrb1   vddio vgc vss   rppd w=0.5u l=60u b=4                   $ 300 um, about 10 uA
xdrep  vgc vgc vlow vss sg13_hv_nmos w=4u l=0.45u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ clamp replica, 1/80 of its W
xrb2   vlow bias1 vss  rppd w=0.5u l=30u b=0                   $ vddio share of vlow
xdb1   bias1 bias1 bias2 vss sg13_lv_nmos w=4u l=1u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ bias diode
xdb2   bias2 bias2 bias3 vss sg13_lv_nmos w=4u l=1u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ bias diode
xdb3   bias3 bias3 vss vss sg13_lv_nmos w=4u l=1u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ bias diode
* The clamp's gate and source capacitance kick vgc at every vin edge.
xcgc   vgc vss cap_cmim w=70u l=70u                            $ 7.4 pF, holds vgc through vin edges
cw_vgc vgc vss 5f                                              $ wire estimate
cw_vlo vlow vss 2f                                             $ wire estimate

* ----------------------------------------------------------------------------
* Input clamp
* ----------------------------------------------------------------------------
xclamp vin vgc clamped vss sg13_hv_nmos w=320u l=0.45u ng=16
+      ad=60.8p as=66.8p pd=326u ps=367u                       $ 25 to 50 ohm at 1.05 V, tt and ff
* Bleed sets the clamp's current with vin at the rail, so its source cannot
* creep above vlow on leakage alone.
xbleed clamped vss vss rppd w=0.5u l=100u b=9                  $ about 500 kohm, 3 uA at 1.5 V
cw_cl  clamped vss 10f                                         $ wire estimate

* ----------------------------------------------------------------------------
* Select rail
* ----------------------------------------------------------------------------
* Shunt stack of four hv PMOS diodes from vddio. The rail sits near 2.8 V
* at tt and ff_hot, and follows vddio less the resistor's drop at ss_cold.
xrsr   vddio srail vss rppd w=0.5u l=50u b=1                   $ 100 um, shunt current below 10 uA
xds1   srs1 srs1 srail srail sg13_hv_pmos w=8u l=0.45u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u                     $ own well, so no body effect
xds2   srs2 srs2 srs1 srs1 sg13_hv_pmos w=8u l=0.45u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u                     $ same as xds1
xds3   srs3 srs3 srs2 srs2 sg13_hv_pmos w=8u l=0.45u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u                     $ same as xds1
xds4   vss vss srs3 srs3 sg13_hv_pmos w=8u l=0.45u ng=1
+      ad=2.72p as=2.72p pd=16.7u ps=16.7u                     $ same as xds1
xcsr   srail vss cap_cmim w=52u l=52u                          $ 4 pF, charges selhb's decoupling
cw_sr  srail vss 5f                                            $ wire estimate

* ----------------------------------------------------------------------------
* Level shifter and select drivers
* ----------------------------------------------------------------------------
xinvn  selb_lv sel_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ select inverter, minimum
xinvp  selb_lv sel_ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ select inverter, 2x for balance
* Cascode gates sit at vlow, so the lv pull-downs see under 1 V.
xlsn1  lsx1 sel_ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ pull-down wins over xlsp at ss_cold
xlsc1  lsout1 vlow lsx1 vss sg13_hv_nmos w=4u l=0.45u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ cascode, keeps xlsn1 under 1 V
xlsn2  lsx2 selb_lv vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ as xlsn1
xlsc2  lsout2 vlow lsx2 vss sg13_hv_nmos w=4u l=0.45u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ as xlsc1
xlsp1  lsout1 lsout2 srail srail sg13_hv_pmos w=0.5u l=1u ng=1
+      ad=0.17p as=0.17p pd=1.68u ps=1.68u                     $ weak, pull-downs must win at ss_cold
xlsp2  lsout2 lsout1 srail srail sg13_hv_pmos w=0.5u l=1u ng=1
+      ad=0.17p as=0.17p pd=1.68u ps=1.68u                     $ as xlsp1
cw_ls1 lsout1 vss 2f                                           $ wire estimate
cw_ls2 lsout2 vss 2f                                           $ wire estimate
* selh is high while sel_ref is 1, selhb while it is 0
xdrn1  selh lsout1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u                     $ drives the ref gate
xdrp1  selh lsout1 srail srail sg13_hv_pmos w=6u l=0.4u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u                     $ drives the ref gate
xdrn2  selhb lsout2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u                     $ drives the signal gate
xdrp2  selhb lsout2 srail srail sg13_hv_pmos w=6u l=0.4u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u                     $ charges 1.5 pF in a few ns
cw_sh  selh vss 10f                                            $ wire estimate, to the mux
cw_shb selhb vss 10f                                           $ wire estimate, to the mux
* The signal NMOS's channel lifts selhb at every input step. Without this
* capacitor the gate rose above 4 V with vin stepping to the vddio rail.
xcshb  selhb vss cap_cmim w=32u l=32u                          $ 1.5 pF

* ----------------------------------------------------------------------------
* Reference mux
* ----------------------------------------------------------------------------
* NMOS only, since the clamp keeps the input under 1.5 V and a PMOS leg
* would put the select rail across its gate oxide.
xmuxn  clamped selhb track vss sg13_hv_nmos w=100u l=0.45u ng=10
+      ad=19p as=22p pd=104u ps=124u                           $ 25 to 35 ohm at 1.05 V
xrefn  vref selh track vss sg13_hv_nmos w=100u l=0.45u ng=10
+      ad=19p as=22p pd=104u ps=124u                           $ same as the signal side
cw_trk track vss 20f                                           $ wire estimate, mux to switch

* ----------------------------------------------------------------------------
* Track switch and bulk selector
* ----------------------------------------------------------------------------
* The switch sits in an isolated p-well (pwell) held at the lower of its two
* terminals, so the boosted gate never leads its bulk by more than vdd.
xsw    track gate hold pwell sg13_lv_nmos w=20u l=0.13u ng=4
+      ad=3.8p as=5.3p pd=21.5u ps=32.1u                       $ 40 to 60 ohm at Vgs = vdd
xbs1   pwell hold track pwell sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ bulk selector, small
xbs2   pwell track hold pwell sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ bulk selector, small
cw_pw  pwell vss 10f                                           $ well-to-deep-well estimate
cw_hld hold vss 20f                                            $ wire estimate, to the bank

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------
xchold hold vss cap_cmim w=25.8u l=25.8u                       $ 1 pF

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------
xcboot boott bootb cap_cmim w=20u l=20u                        $ 600 fF, about 8x the gate load
cw_bt  boott vss 3f                                            $ wire estimate
cw_bb  bootb vss 3f                                            $ wire estimate
cw_g   gate vss 5f                                             $ wire estimate
cw_gp  passg vss 2f                                            $ wire estimate

* recharge in hold
xbdn   bootb ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ resets bootb in hold
xbup   boott gate vdd boott sg13_lv_pmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ recharges boott in hold

* boost path in track
xpass  gate passg boott boott sg13_lv_pmos w=4u l=0.13u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ boott to gate, 8x gate load
* bootb dips about 0.45 V below vss while the gate charges, so the two
* devices between ck and passg are hv.
xpgck  passg ck bootb vss sg13_hv_nmos w=3u l=0.45u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u                     $ starts the boost
xpgg   passg gate bootb vss sg13_hv_nmos w=1u l=0.45u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ holds passg at bootb in track
* Lifts passg at the sampling edge so that the gate pull-down does not
* drain the bootstrap capacitor through xpass.
xpgoff passg ck vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u                     $ turns xpass off first
* The bottom plate follows track through an hv device of modest width, so
* the gate climbs no faster than hold can follow. At 1 um the boost took
* 5 ns at ss_cold and 1.05 V was never reached.
xbin   track gate bootb vss sg13_hv_nmos w=6u l=0.45u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u                     $ boost ramp, about 1 ns at ss_cold

* gate pull-down, cascoded since the gate reaches 2.8 V
xgcas  gate vdd gatex vss sg13_hv_nmos w=6u l=0.45u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u                     $ cascode, gate reaches 2.8 V
xgdn   gatex ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ gate pull-down, sets the sampling edge
cw_gx  gatex vss 2f                                            $ wire estimate

.ends th
