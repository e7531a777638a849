* ----------------------------------------------------------------------------
* th.spice : input clamp, reference mux and bootstrapped track-and-hold
* ----------------------------------------------------------------------------

.subckt th vin vref sel_ref ck ckb hold vdd vddio vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xrbias vddio nbias vss rhigh w=0.5u l=50u b=7                  $ about 1.2 Mohm, 2 uA at tt
xmbn   nbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ diode, long L for mirror accuracy
xmtail tail nbias vss vss sg13_hv_nmos w=2u l=2u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ amplifier tail, 1x
xmpn   pbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ 1x into the PMOS diode
xmpd   pbias pbias vddio vddio sg13_hv_pmos w=2u l=2u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ PMOS diode
cw_nb  nbias vss 5f                                            $ wire estimate
cw_pb  pbias vss 5f                                            $ wire estimate
cw_tl  tail vss 3f                                             $ wire estimate

* ----------------------------------------------------------------------------
* Select rail regulator
* ----------------------------------------------------------------------------
* srail = vref x 4.4 and vlow = vref x 2.1, from one divider whose foot is
* held at vref. Neither follows vddio or a threshold stack, so no hv gate on
* srail sees more than about 2.8 V at any corner or vddio.
xmsr   vrs pbias vddio vddio sg13_hv_pmos w=2u l=2u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ follower current, 1x
xmsf   fbs pbias vddio vddio sg13_hv_pmos w=2u l=2u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ follower current, 1x
xmfr   vss vref vrs vrs sg13_hv_pmos w=10u l=1u ng=1
+      ad=3.4p as=3.4p pd=20.68u ps=20.68u                     $ level shift of vref, about 0.75 V
xmff   vss fb fbs fbs sg13_hv_pmos w=10u l=1u ng=1
+      ad=3.4p as=3.4p pd=20.68u ps=20.68u                     $ matches xmfr
* Pair steering into a mirror of the pass device. The pass gate is a diode
* node and no node of the loop is left at high impedance, so the operating
* point converges beside the LDO at ss_cold, where a two-stage amplifier's
* did not. The rail capacitor sets the one dominant pole.
xma1   sgate vrs tail vss sg13_hv_nmos w=4u l=1u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ vref side, its current is mirrored
xma2   vddio fbs tail vss sg13_hv_nmos w=4u l=1u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ feedback side
xmsg   sgate sgate vddio vddio sg13_hv_pmos w=2u l=1u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ mirror input
xmpass srail sgate vddio vddio sg13_hv_pmos w=20u l=1u ng=2
+      ad=3.6p as=7.2p pd=21.4u ps=42.7u                       $ 10x, pair balanced at 10 uA into the divider
* divider, about 10 uA
xrdt   srail nwt vss rhigh w=1u l=24u b=2                      $ 106 kohm, srail to the PMOS well tap
xrdw   nwt vlow vss rhigh w=1u l=31u                           $ 44 kohm, well tap 0.4 V over vlow
xrdm   vlow fb vss rhigh w=1u l=23u b=1                        $ 66 kohm, vlow = 2.1 x vref
xrdb   fb vss vss rhigh w=1u l=42u                             $ 60 kohm, 10 uA
xcsr   srail vss cap_cmim w=52u l=52u                          $ 4 pF, absorbs the select drivers' charge
xcnw   nwt vss cap_cmim w=26u l=26u                            $ 1 pF, holds the mux PMOS wells
xcvl   vlow vss cap_cmim w=18u l=18u                           $ 0.5 pF, holds the clamp level and cascodes
cw_vrs vrs vss 3f                                              $ wire estimate
cw_fbs fbs vss 3f                                              $ wire estimate
cw_fb  fb vss 3f                                               $ wire estimate
cw_sg  sgate vss 3f                                            $ wire estimate
cw_sr  srail vss 5f                                            $ wire estimate
cw_nwt nwt vss 5f                                              $ wire estimate
cw_vlo vlow vss 3f                                             $ wire estimate
* Initial guess only. From all nodes at zero, the operating point of the
* rail loop needed gmin stepping, which failed in the decks with the LDO.
* Without the clamp gate's guess the model's track-and-hold run failed at
* ss_cold once the replica drew 4 uA.
.nodeset v(srail)=2.65 v(sgate)=2.5 v(fb)=0.6 v(vlow)=1.3 v(vgc)=2.1

* ----------------------------------------------------------------------------
* Clamp gate bias
* ----------------------------------------------------------------------------
* vgc = vlow + Vgs of a replica run near the clamp's own current density
* with vin at the rail, so the clamp stops near vlow at every corner.
* The replica's current also charges xcgc at power-up. At 0.5 uA vgc was
* still at 0.60 V 14 us into a vddio ramp at ss_cold, when the search ends,
* and the clamp held the input near ground.
xmrep  vgc pbias vddio vddio sg13_hv_pmos w=4u l=2u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ 2x xmpd, 4 uA, charges xcgc in 5 us
xdrep  vgc vgc vlow vss sg13_hv_nmos w=64u l=0.45u ng=8
+      ad=10.9p as=13.6p pd=66.7u ps=83.4u                     $ clamp replica, 1/5 of its W at 8x the current
* The replica's current would lift the divider tap, so a matched sink
* returns it.
xmsink vlow nbias vss vss sg13_hv_nmos w=4u l=2u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ 2x xmbn, as xmrep
* The clamp's gate and source capacitance kick vgc at every vin edge, so
* vgc carries 7.4 pF. With all of it to vss, xmrep charged it at 0.54 V/us
* at ss_cold, xclamp and xmrep saw 3.6 V while vddio rose, and xmsink
* alone pulled vlow down until vgc arrived, lifting srail to 3.2 V. Part
* to vddio lifts vgc by about half of a vddio ramp, below its final value
* at every corner, and the clamp's drain to source stays under 2.9 V.
xcgc   vgc vss cap_cmim w=47u l=47u                            $ 3.3 pF, holds vgc through vin edges
xcgio  vgc vddio cap_cmim w=52u l=52u                          $ 4.1 pF, vgc follows half a vddio ramp
cw_vgc vgc vss 5f                                              $ wire estimate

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
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u                     $ drives the ref NMOS and signal PMOS
xdrp1  selh lsout1 srail srail sg13_hv_pmos w=6u l=0.4u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u                     $ drives the ref NMOS and signal PMOS
xdrn2  selhb lsout2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u                     $ drives the signal NMOS and ref PMOS
xdrp2  selhb lsout2 srail srail sg13_hv_pmos w=6u l=0.4u ng=1
+      ad=2.04p as=2.04p pd=12.7u ps=12.7u                     $ charges 1.5 pF in a few ns
cw_sh  selh vss 10f                                            $ wire estimate, to the mux
cw_shb selhb vss 10f                                           $ wire estimate, to the mux
* The signal NMOS's channel lifts selhb at every input step. Its capacitor
* sits on srail, so the hand-over to the signal, which charges selhb, takes
* no charge from srail. To vss it took 2.2 nC/V of srail's 5.5 pF and
* srail fell from 2.66 to 1.89 V at ss_cold and took 1.3 us to return.
xcshb  selhb srail cap_cmim w=32u l=32u                        $ 1.5 pF
xcsh   selh vss cap_cmim w=32u l=32u                           $ 1.5 pF, as selhb for the signal PMOS

* ----------------------------------------------------------------------------
* Reference mux
* ----------------------------------------------------------------------------
* Transmission gates. The PMOS wells sit on nwt, above the clamped input and
* the reference, with less body effect than on srail.
xmuxn  clamped selhb track vss sg13_hv_nmos w=100u l=0.45u ng=10
+      ad=19p as=22p pd=104u ps=124u                           $ 25 to 35 ohm at 1.05 V
xmuxp  clamped selh track nwt sg13_hv_pmos w=100u l=0.45u ng=10
+      ad=19p as=22p pd=104u ps=124u                           $ lowers Ron at the top of the range
xrefn  vref selh track vss sg13_hv_nmos w=100u l=0.45u ng=10
+      ad=19p as=22p pd=104u ps=124u                           $ same as the signal side
xrefp  vref selhb track nwt sg13_hv_pmos w=100u l=0.45u ng=10
+      ad=19p as=22p pd=104u ps=124u                           $ same as the signal side
cw_trk track vss 20f                                           $ wire estimate, mux to switch

* ----------------------------------------------------------------------------
* Track switch and its well
* ----------------------------------------------------------------------------
* The switch sits in an isolated p-well (pwell). In track the well follows
* track through xwt, so the boosted gate leads its bulk by vdd. In hold the
* well is pulled to vss once the gate is down, so no junction of the well
* is forward-biased while track moves.
xsw    track gate hold pwell sg13_lv_nmos w=20u l=0.13u ng=4
+      ad=5.3p as=3.8p pd=32.1u ps=21.5u                       $ 40 to 60 ohm, hold on the inner strips
xwt    track gate pwell pwell sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ well to track in track
xwd    pwell gatelow vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ well to vss once the gate is down
xiso   pwell vddio vss isolbox w=10u l=12u                     $ 86 fF, ring on vddio above the input
* With vdd absent xwt and xwd are off, and the ring coupled the well up to
* 1.3 V while vddio rose, forward-biasing xsw into hold and track. In
* track the leaker draws 2.6 uA at most through xwt, in hold none.
xwleak pwell vss vss rhigh w=0.5u l=44u b=3                    $ about 500 kohm, well to vss without vdd
cw_pw  pwell vss 5f                                            $ wire estimate
cw_hld hold vss 20f                                            $ wire estimate, to the bank

* ----------------------------------------------------------------------------
* Hold capacitor and charge cancellation
* ----------------------------------------------------------------------------
xchold hold vss cap_cmim w=25.8u l=25.8u                       $ 1 pF
* lowd rises after the switch is off and returns about half its channel
* charge to hold.
xcinj  lowd hold cap_cmim w=3u l=3u                            $ 14 fF, half the channel charge over vdd

* ----------------------------------------------------------------------------
* Gate-low detector
* ----------------------------------------------------------------------------
* gatelow is high in hold once the switch gate is below about 0.6 V, and
* stays high at the start of track until the gate has first charged. It
* holds bootb at vss while the gate charges and pulls the well down only
* after the switch is off.
xglp   gatelow ck vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ weak, trips near the hv threshold
xgln   gatelow gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ senses the boosted gate
* The rising gate kicks gatelow through xgln before it pulls it down.
xcgl   gatelow vss cap_cmim w=2.2u l=2.2u                      $ 7 fF, keeps gatelow within 0.2 V of vdd
xglk   gatelow ck vss vss sg13_lv_nmos w=0.15u l=4u ng=1
+      ad=0.051p as=0.051p pd=0.98u ps=0.98u                   $ leak in track, sets gatelow with the gate low
xlb1n  lowb gatelow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+      ad=0.17p as=0.17p pd=1.68u ps=1.68u                     $ buffer, minimum
xlb1p  lowb gatelow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ buffer, minimum
xlb2n  lowd lowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+      ad=0.17p as=0.17p pd=1.68u ps=1.68u                     $ drives xcinj
xlb2p  lowd lowb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ drives xcinj
* With vdd absent the hold node's steps reach lowd through xcinj, and
* lowd stood 0.31 V above vdd before vdd rose. The leak holds it near vss
* then and costs 1.3 uA at most while lowd is high.
xldlk  lowd vss vss rhigh w=0.5u l=46u b=7                     $ about 1 Mohm, lowd to vss without vdd
cw_gl  gatelow vss 3f                                          $ wire estimate
cw_lb  lowb vss 1f                                             $ wire estimate
cw_ld  lowd vss 2f                                             $ wire estimate

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------
xcboot boott bootb cap_cmim w=25.8u l=25.8u                    $ 1 pF, 12x the gate load, 0.1 V lost to it
cw_bt  boott vss 3f                                            $ wire estimate
cw_bb  bootb vss 3f                                            $ wire estimate
cw_g   gate vss 5f                                             $ wire estimate
cw_gp  passg vss 2f                                            $ wire estimate

* recharge in hold
xbdn   bootb gatelow vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ resets bootb, holds it while the boost starts
xbup   boott gate vdd bootw sg13_lv_pmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ recharges boott in hold

* Well of xbup and xpass. On boott, vdd led boott by up to 0.72 V at
* power-up until xbup conducted, since pulling bootb down dragged the
* uncharged capacitor's top plate with it. Once the capacitor holds vdd,
* xbwc ties the well to boott in both phases, so normal operation sees the
* same body bias as before. While it is uncharged, xbwv and xbwt take the
* higher of vdd and boott, and the capacitor carries the well through
* their dead zone of one threshold.
xbwc   bootw bootb boott bootw sg13_lv_pmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ well to boott once the capacitor is charged
xbwv   bootw boott vdd bootw sg13_lv_pmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ well to vdd while boott is below it
xbwt   bootw vdd boott bootw sg13_lv_pmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ well to boott while it is above vdd
* A second 55 fF to vdd held the well 0.3 V above boott as boott fell into
* hold, and xbup saw 1.78 V from gate to well at ss_cold with vddio 3.6 V
* and vdd 1.32 V. Widening xbwc instead broke the operating point there.
xcbwt  bootw boott cap_cmim w=6u l=6u                          $ 55 fF, well follows the boost and its fall
* Below an lv threshold no device of the well conducts, and at ss_cold a
* 1 us vdd ramp led the well by 0.37 V while the capacitor to boott held
* it back. The resistor carries the well up the ramp and costs about
* 1 uA from boott in track.
xbwr   bootw vdd vss rhigh w=0.5u l=46u b=7                    $ about 1 Mohm, well follows a vdd ramp
cw_bw  bootw vss 3f                                            $ wire estimate

* boost path in track
xpass  gate passg boott bootw sg13_lv_pmos w=4u l=0.13u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ boott to gate, 8x gate load
xpgck  passg ck bootb vss sg13_hv_nmos w=3u l=0.45u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u                     $ starts the boost
* passg follows bootb in track through an lv device in bootb's well, with
* the Vgs of the switch. As an hv device on vss its body effect left passg
* 0.58 V behind bootb at the start of track with the input at the rail,
* and xpass saw 1.74 V from boott to passg at ss_cold with vdd 1.32 V and
* vddio 3.6 V once bootb no longer lagged track.
xpgg   passg gate bootb bootb sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ holds passg at bootb in track
* Lifts passg at the sampling edge so that the gate pull-down does not
* drain the bootstrap capacitor through xpass. Its well is bootw, the
* higher of vdd and boott, which stands above passg in both phases and
* sits on vdd through hold, so xpgoff works without body bias there.
xpgoff passg ck vdd bootw sg13_hv_pmos w=16u l=0.4u ng=2
+      ad=2.72p as=5.44p pd=17.4u ps=34.8u                     $ holds passg at vdd through hold
* With 1.08 V of drive and its well then on nwt, 0.6 V above its source,
* xpgoff alone lifted passg in 3 ns at ss_cold. A capacitor from kick lifts
* it within the clock edge, and kick falls before the boost lifts bootb, so
* passg follows bootb.
xkp    kick ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u                     $ fast rise at the sampling edge
xkn    kick ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u                     $ half of xkp, falls before the boost
xckp   kick passg cap_cmim w=6u l=6u                           $ 55 fF, lifts passg about 0.6 V
cw_kk  kick vss 2f                                             $ wire estimate
* With vdd absent nothing drives the gate, and the clamp's output coupled
* it 0.27 V above the bootstrap well while vddio rose. The leak holds it
* on the bottom plate then, and in track draws vdd over 1 Mohm from the
* top plate to the bottom, the same at every input level.
xgrb   gate bootb vss rhigh w=0.5u l=46u b=7                   $ about 1 Mohm, gate to bootb without vdd
* The bottom plate follows track through an lv device in an isolated well
* of its own, tied to bootb, so it keeps the switch's Vgs without body
* effect. As an hv device on vss it lagged track by 166 mV near Nyquist at
* ss_cold with the input near 0.79 V, and the switch's drive fell from 0.96
* to 0.79 V over the range. In the switch's well its bootb junction was
* forward-biased by 0.82 V at each sampling edge, since boott's recharge
* through xbup drags bootb down before xwd pulls the well. The well's ring
* sits on boott, a capacitor's charge above bootb. On vddio it coupled
* bootb up while vddio rose with vdd absent, and on bootw it held the well
* up as boott fell into hold, each costing xbup its margin.
xbin   track gate bootb bootb sg13_lv_nmos w=3u l=0.13u ng=1
+      ad=1.02p as=1.02p pd=6.68u ps=6.68u                     $ bottom plate within 3 mV of track
xisob  bootb boott vss isolbox w=6u l=6u                       $ bootb's own well, for xbin and xpgg
cw_bbw bootb vss 2f                                            $ wire estimate, well tie

* Gate pull-down, cascoded since the gate reaches 2.8 V. The cascode gate
* sits on vdd, so the ckb edge alone sets the sampling instant. With it on
* passg, which starts each hold phase at the input level, the switch
* opened 125 ps earlier at the top of the range than at the bottom at
* ss_cold, and near Nyquist that alone gave -39 dBc of second harmonic.
xgcas  gate vdd gatex vss sg13_hv_nmos w=12u l=0.45u ng=2
+      ad=2.16p as=4.32p pd=13.4u ps=26.7u                     $ cascode, 2x for 0.3 ns turn-off at ss_cold
xgdn   gatex ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+      ad=1.36p as=1.36p pd=8.68u ps=8.68u                     $ gate pull-down, sets the sampling edge
xgkp   gatex ckb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+      ad=0.17p as=0.17p pd=1.68u ps=1.68u                     $ holds gatex at vdd in track
cw_gx  gatex vss 2f                                            $ wire estimate

.ends th
