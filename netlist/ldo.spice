* ----------------------------------------------------------------------------
* ldo.spice : bank rail regulator with 5-bit tap trim
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Transmission-gate 2:1 mux
* ----------------------------------------------------------------------------
* Gates swing on vdd. The PMOS wells sit on vtiq rather than vdd, so that with
* vdd down no tap forward-biases a well diode and the string still closes
* the loop near mid-code.
.subckt ldo_mux2 in0 in1 out sel selb well vss
* in0 path, on while sel is low
xn0 in0 selb out vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u puts the tree pole near 18 MHz at ss_cold
xp0 in0 sel  out well sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same W, both sides weakly on near 0.6 V
* in1 path, on while sel is high
xn1 in1 sel  out vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xn0
xp1 in1 selb out well sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xp0
.ends ldo_mux2

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------
.subckt ldo_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static trim and flag, small
xp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS for a mid-rail trip
.ends ldo_inv

* ----------------------------------------------------------------------------
* Trim inverter
* ----------------------------------------------------------------------------
* With vdd absent the output floats, and the tap tree's gates lifted it
* 0.39 V above vdd while vtiq rose. The leak holds it near vss then and
* costs its inverter 1.3 uA at most while the output is high.
.subckt ldo_trim_inv a y vdd vss
xinv a y vdd vss ldo_inv
xleak y vss vss rhigh w=0.5u l=46u b=7 $ about 1 Mohm, output to vss without vdd
cw_y y vss 2f $ wire estimate, leak to the inverter
.ends ldo_trim_inv

* ----------------------------------------------------------------------------
* Two-input NOR
* ----------------------------------------------------------------------------
.subckt ldo_nor2 a b y vdd vss
xna y  a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as ldo_inv
xnb y  b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xna
xpa ya a vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, twice ldo_inv's PMOS
xpb y  b ya  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpa
* The stack node floats while both PMOS are off, and at power-up a falling
* input kicked it to -0.69 V, 1.69 V under the other gate, at ff_hot.
xcya  ya vdd cap_cmim w=3.6u l=3.6u $ 20 fF, ten times the gate's share of the node
cw_ya ya vss 1f
.ends ldo_nor2

* ----------------------------------------------------------------------------
* Regulation flag: vddio level and pass gate drive
* ----------------------------------------------------------------------------
* vtiq_ok is high once vddio has stood above a divider trip on vref_f, and
* the pass device, read by a replica of its source-gate voltage, has
* carried no more than the bank's load needs, for about 2 us. The
* comparisons meet in the vdd domain, and every current comes from nbias,
* so with vddio down the flag stays low.
.subckt ldo_ok vddio vdd vss nbias drive vref_f vtiq_ok

* vddio divider, trips 2.59 V rising and 2.39 V falling at tt (DC)
xrdt vddio div vss rhigh w=0.5u l=475u  $ 1.4 Mohm, 1.8 uA at 3.3 V
xrdb div   dh  vss rhigh w=0.5u l=150u  $ ratio 0.240 with xrdh shorted
xrdh dh    vss vss rhigh w=0.5u l=17.7u $ ratio 0.261 once the flag is high
xmdh dh    lvn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shorts xrdh while vddio is low, the hysteresis

* reference current, from nbias into the vdd domain
xmrn pref  nbias vss vss sg13_hv_nmos w=1u    l=2u  ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u $ half of xmb, about 2.4 uA
xmrp pref  pref  vdd vdd sg13_lv_pmos w=2u    l=2u  ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u $ diode, long L for mirror accuracy
xmrk pref  vdd   vss vss sg13_hv_nmos w=0.3u  l=20u ng=1 ad=0.10p  as=0.10p  pd=1.28u ps=1.28u $ keeper, 0.2 uA, holds ln and lp up with vddio down

* level comparator, drains in the vdd domain
xmlt ltail nbias  vss   vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of xmrn
xmla ln    div    ltail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, long L for offset
xmlb lm    vref_f ltail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmla
xmld lm    lm     vdd   vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds xmlb's drain near ln's trip, for equal drain voltages
xmlp ln    pref   vdd   vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of xmrp, half the tail, trips at div = vref_f

* pass gate replica
* A copy of the pass device's source-gate voltage reads its current. In
* regulation the pass carries at most about 2 mA, bank, sink and 1.5 mA of
* added load. While the loop slews or the pass sits in dropout the gate is
* pulled low and the replica carries many times more.
xmrr rd    drive vddio vddio sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1/800 of xmpass, same L
xmrd rd    rd    vss   vss   sg13_hv_nmos w=2u l=2u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode, holds xmrr's drain-source under 3.3 V
xmrm lp    rd    vss   vss   sg13_hv_nmos w=2u l=2u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of xmrd into the vdd domain
xmlu lp    pref  vdd   vdd   sg13_lv_pmos w=3u l=2u   ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.5 x reference, set below 2.3 mA of added load at tt, 1.9 mA at ss_cold
xmlh hx    pref  vdd   vdd   sg13_lv_pmos w=1u l=2u   ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 x more while set, cleared above 3.3 mA at tt, 2.7 mA at ss_cold
xmls lp    lpb   hx    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch, on while the flag is set

* flag logic, vdd domain
xil0 ln  lvl      vdd vss ldo_inv
xil1 lvl lvn      vdd vss ldo_inv
xilp lp  lpb      vdd vss ldo_inv
xnor lvn lpb both vdd vss ldo_nor2

* hold-off
* Both conditions must hold for about 2 us before the flag rises. On a 1 us
* vddio ramp the rail overshoots its goal by up to 0.24 V with the pass
* still conducting, since the Miller-loaded gate lags vddio, and the
* replica then reads a normal current. Either condition failing clears the
* flag at once. ld sits low while the flag is set, so that xcd holds no
* charge when vdd goes down from normal operation.
xmdu ld  nbias vss vss sg13_hv_nmos w=0.5u l=2u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of xmb, about 1.2 uA out of xcd
xmdr ld  both  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ recharges xcd to vdd while a condition fails
xmdc ld  ld    vdd vss sg13_lv_nmos w=8u   l=0.13u ng=2 ad=1.36p as=2.72p pd=9.36u ps=10.72u $ returns xcd's charge to vdd as vdd falls, off while ld <= vdd
xcd  ld  vss   cap_cmim w=54u l=54u                                                             $ 4.4 pF, 2 us to the inverter's trip
xio0 ld  ok0      vdd vss ldo_inv
xio1 ok0 ok1      vdd vss ldo_inv
xio2 ok1 vtiq_ok  vdd vss ldo_inv

* wire loads (estimates)
cw_div   div   vss 3f
cw_dh    dh    vss 2f
cw_pref  pref  vss 3f
cw_ltail ltail vss 2f
cw_ln    ln    vss 3f
cw_lm    lm    vss 2f
cw_rd    rd    vss 3f
cw_lp    lp    vss 3f
cw_hx    hx    vss 1f
cw_lpb   lpb   vss 2f
cw_lvl   lvl   vss 1f
cw_lvn   lvn   vss 3f
cw_both  both  vss 2f
cw_ld    ld    vss 3f
cw_ok0   ok0   vss 2f
cw_ok1   ok1   vss 2f
.ends ldo_ok

* ----------------------------------------------------------------------------
* Regulator core, feedback tap (select) and follower gate (sense) apart
* ----------------------------------------------------------------------------
.subckt ldo_core vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio vss
+ select sense

* bias
xrb0 vddio nb1   vss rppd w=0.5u l=248u                                                   $ 4 x 129 kohm, 4.7 uA at tt
xrb1 nb1   nb2   vss rppd w=0.5u l=248u                                                   $ as xrb0
xrb2 nb2   nb3   vss rppd w=0.5u l=248u                                                   $ as xrb0
xrb3 nb3   nbias vss rppd w=0.5u l=248u                                                   $ as xrb0
xmb  nbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ diode, long L for mirror accuracy

* mirrors
xmtail tail  nbias vss   vss   sg13_hv_nmos w=7u   l=2u ng=1  ad=2.38p as=2.38p pd=14.68u ps=14.68u $ 3.5x, 17 uA tail, gm for 0.7 MHz at ss_hot
xmsink vtiq  nbias vss   vss   sg13_hv_nmos w=120u l=2u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u $ 60x, 0.29 mA floor on the pass current at tt
xmpn   pbias nbias vss   vss   sg13_hv_nmos w=1u   l=2u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ half, 2.7 uA into the PMOS diode
xmpd   pbias pbias vddio vddio sg13_hv_pmos w=2u   l=2u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ PMOS diode for the follower sources

* reference filter, 0.5 us
xrf0 vref   vrf1   vss rppd w=0.5u l=243u                                                 $ 2 x 126 kohm
xrf1 vrf1   vref_f vss rppd w=0.5u l=243u                                                 $ as xrf0
xcf  vref_f vss    cap_cmim w=36.5u l=36.5u                                               $ 2 pF, with 252 kohm gives 0.5 us

* level-shift followers, bulk tied to source
xmsr inr pbias  vddio vddio sg13_hv_pmos w=2u  l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ copy of xmpd, 2.7 uA
xmst int pbias  vddio vddio sg13_hv_pmos w=2u  l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ copy of xmpd, 2.7 uA
xmfr vss vref_f inr   inr   sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u   $ weak inversion, shift about 0.75 V
xmft vss sense  int   int   sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u   $ matches xmfr, offset trimmed by the search

* error amplifier
* The pair and the mirror are both scaled 8:1, so the pull-up on the pass gate
* can reach eight times the tap side's share of the tail.
xm1  drive inr  tail  vss   sg13_hv_nmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ 8 x xm2, weak inversion for gm
xm2  mir   int  tail  vss   sg13_hv_nmos w=4u  l=1u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u  $ tap side, 1/9 of the tail
xmmd mir   mir  vddio vddio sg13_hv_pmos w=1u  l=1u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ mirror input, small for a fast mirror pole
xmmo drive mir  vddio vddio sg13_hv_pmos w=8u  l=1u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ 8 x xmmd, pass gate pull-up

* pass device
xmpass vtiq drive vddio vddio sg13_hv_pmos w=1600u l=0.5u ng=80 ad=304p as=310p pd=1630u ps=1671u $ weak inversion at the 0.3 mA floor, 1.5 mA within 0.9 V Vsg

* Miller compensation, 12 pF with 12 kohm
* The resistor sits on the rail side, so the node between holds a defined DC
* level and the operating point converges at every trim code.
xcc0 drive  miller cap_cmim w=51.6u l=51.6u                                              $ 4 pF, 3 in all, about 1 MHz crossover at light load
xcc1 drive  miller cap_cmim w=51.6u l=51.6u                                              $ as xcc0
xcc2 drive  miller cap_cmim w=51.6u l=51.6u                                              $ as xcc0
xrz  miller vtiq   vss rppd w=1u l=46.3u                                                 $ zero near 1.1 MHz, best margin at 0 to 1 mA

* rail capacitor, 1 nF of lv gate
xcr0 vss vtiq vss vss sg13_lv_nmos w=2000u l=10u ng=200 ad=380p as=383p pd=2076u ps=2097u $ 0.25 nF, 4 in all, long L as no speed is needed
xcr1 vss vtiq vss vss sg13_lv_nmos w=2000u l=10u ng=200 ad=380p as=383p pd=2076u ps=2097u $ as xcr0
xcr2 vss vtiq vss vss sg13_lv_nmos w=2000u l=10u ng=200 ad=380p as=383p pd=2076u ps=2097u $ as xcr0
xcr3 vss vtiq vss vss sg13_lv_nmos w=2000u l=10u ng=200 ad=380p as=383p pd=2076u ps=2097u $ as xcr0

* feedback string, about 60 kohm, tap k at vref / vtiq(k)
xrtop  vtiq   tap0   vss rppd w=1u l=102.910u $ vtiq down to alpha 0.556
xrs0   tap0   tap1   vss rppd w=2u l=1.560u   $ step k sized for equal rail steps
xrs1   tap1   tap2   vss rppd w=2u l=1.535u   $ step
xrs2   tap2   tap3   vss rppd w=2u l=1.510u   $ step
xrs3   tap3   tap4   vss rppd w=2u l=1.485u   $ step
xrs4   tap4   tap5   vss rppd w=2u l=1.460u   $ step
xrs5   tap5   tap6   vss rppd w=2u l=1.435u   $ step
xrs6   tap6   tap7   vss rppd w=2u l=1.415u   $ step
xrs7   tap7   tap8   vss rppd w=2u l=1.390u   $ step
xrs8   tap8   tap9   vss rppd w=2u l=1.370u   $ step
xrs9   tap9   tap10  vss rppd w=2u l=1.345u   $ step
xrs10  tap10  tap11  vss rppd w=2u l=1.325u   $ step
xrs11  tap11  tap12  vss rppd w=2u l=1.305u   $ step
xrs12  tap12  tap13  vss rppd w=2u l=1.285u   $ step
xrs13  tap13  tap14  vss rppd w=2u l=1.265u   $ step
xrs14  tap14  tap15  vss rppd w=2u l=1.245u   $ step
xrs15  tap15  tap16  vss rppd w=2u l=1.225u   $ step
xrs16  tap16  tap17  vss rppd w=2u l=1.205u   $ step
xrs17  tap17  tap18  vss rppd w=2u l=1.185u   $ step
xrs18  tap18  tap19  vss rppd w=2u l=1.165u   $ step
xrs19  tap19  tap20  vss rppd w=2u l=1.150u   $ step
xrs20  tap20  tap21  vss rppd w=2u l=1.130u   $ step
xrs21  tap21  tap22  vss rppd w=2u l=1.115u   $ step
xrs22  tap22  tap23  vss rppd w=2u l=1.095u   $ step
xrs23  tap23  tap24  vss rppd w=2u l=1.080u   $ step
xrs24  tap24  tap25  vss rppd w=2u l=1.065u   $ step
xrs25  tap25  tap26  vss rppd w=2u l=1.050u   $ step
xrs26  tap26  tap27  vss rppd w=2u l=1.030u   $ step
xrs27  tap27  tap28  vss rppd w=2u l=1.015u   $ step
xrs28  tap28  tap29  vss rppd w=2u l=1.000u   $ step
xrs29  tap29  tap30  vss rppd w=2u l=0.985u   $ step
xrs30  tap30  tap31  vss rppd w=2u l=0.970u   $ step
xrbot  tap31  vss    vss rppd w=1u l=105.255u $ alpha 0.455 at tap31

* trim complements
xib0 trim0 trimb0 vdd vss ldo_trim_inv
xib1 trim1 trimb1 vdd vss ldo_trim_inv
xib2 trim2 trimb2 vdd vss ldo_trim_inv
xib3 trim3 trimb3 vdd vss ldo_trim_inv
xib4 trim4 trimb4 vdd vss ldo_trim_inv

* tap select tree, trim0 at the leaves
xm1_0  tap0   tap1   l1_0   trim0 trimb0 vtiq vss ldo_mux2
xm1_1  tap2   tap3   l1_1   trim0 trimb0 vtiq vss ldo_mux2
xm1_2  tap4   tap5   l1_2   trim0 trimb0 vtiq vss ldo_mux2
xm1_3  tap6   tap7   l1_3   trim0 trimb0 vtiq vss ldo_mux2
xm1_4  tap8   tap9   l1_4   trim0 trimb0 vtiq vss ldo_mux2
xm1_5  tap10  tap11  l1_5   trim0 trimb0 vtiq vss ldo_mux2
xm1_6  tap12  tap13  l1_6   trim0 trimb0 vtiq vss ldo_mux2
xm1_7  tap14  tap15  l1_7   trim0 trimb0 vtiq vss ldo_mux2
xm1_8  tap16  tap17  l1_8   trim0 trimb0 vtiq vss ldo_mux2
xm1_9  tap18  tap19  l1_9   trim0 trimb0 vtiq vss ldo_mux2
xm1_10 tap20  tap21  l1_10  trim0 trimb0 vtiq vss ldo_mux2
xm1_11 tap22  tap23  l1_11  trim0 trimb0 vtiq vss ldo_mux2
xm1_12 tap24  tap25  l1_12  trim0 trimb0 vtiq vss ldo_mux2
xm1_13 tap26  tap27  l1_13  trim0 trimb0 vtiq vss ldo_mux2
xm1_14 tap28  tap29  l1_14  trim0 trimb0 vtiq vss ldo_mux2
xm1_15 tap30  tap31  l1_15  trim0 trimb0 vtiq vss ldo_mux2
xm2_0  l1_0   l1_1   l2_0   trim1 trimb1 vtiq vss ldo_mux2
xm2_1  l1_2   l1_3   l2_1   trim1 trimb1 vtiq vss ldo_mux2
xm2_2  l1_4   l1_5   l2_2   trim1 trimb1 vtiq vss ldo_mux2
xm2_3  l1_6   l1_7   l2_3   trim1 trimb1 vtiq vss ldo_mux2
xm2_4  l1_8   l1_9   l2_4   trim1 trimb1 vtiq vss ldo_mux2
xm2_5  l1_10  l1_11  l2_5   trim1 trimb1 vtiq vss ldo_mux2
xm2_6  l1_12  l1_13  l2_6   trim1 trimb1 vtiq vss ldo_mux2
xm2_7  l1_14  l1_15  l2_7   trim1 trimb1 vtiq vss ldo_mux2
xm3_0  l2_0   l2_1   l3_0   trim2 trimb2 vtiq vss ldo_mux2
xm3_1  l2_2   l2_3   l3_1   trim2 trimb2 vtiq vss ldo_mux2
xm3_2  l2_4   l2_5   l3_2   trim2 trimb2 vtiq vss ldo_mux2
xm3_3  l2_6   l2_7   l3_3   trim2 trimb2 vtiq vss ldo_mux2
xm4_0  l3_0   l3_1   l4_0   trim3 trimb3 vtiq vss ldo_mux2
xm4_1  l3_2   l3_3   l4_1   trim3 trimb3 vtiq vss ldo_mux2
xm5_0  l4_0   l4_1   select trim4 trimb4 vtiq vss ldo_mux2

* regulation flag
xok vddio vdd vss nbias drive vref_f vtiq_ok ldo_ok

* wire loads (estimates)
cw_nbias nbias  vss 10f
cw_pbias pbias  vss 5f
cw_tail  tail   vss 3f
cw_vreff vref_f vss 5f
cw_inr   inr    vss 5f
cw_int   int    vss 5f
cw_mir   mir    vss 3f
cw_drive drive  vss 30f
cw_mill  miller vss 10f
cw_vtiq  vtiq   vss 100f
cw_sel   select vss 5f
cw_sense sense  vss 5f
ct0  tap0   vss 2f
ct1  tap1   vss 2f
ct2  tap2   vss 2f
ct3  tap3   vss 2f
ct4  tap4   vss 2f
ct5  tap5   vss 2f
ct6  tap6   vss 2f
ct7  tap7   vss 2f
ct8  tap8   vss 2f
ct9  tap9   vss 2f
ct10 tap10  vss 2f
ct11 tap11  vss 2f
ct12 tap12  vss 2f
ct13 tap13  vss 2f
ct14 tap14  vss 2f
ct15 tap15  vss 2f
ct16 tap16  vss 2f
ct17 tap17  vss 2f
ct18 tap18  vss 2f
ct19 tap19  vss 2f
ct20 tap20  vss 2f
ct21 tap21  vss 2f
ct22 tap22  vss 2f
ct23 tap23  vss 2f
ct24 tap24  vss 2f
ct25 tap25  vss 2f
ct26 tap26  vss 2f
ct27 tap27  vss 2f
ct28 tap28  vss 2f
ct29 tap29  vss 2f
ct30 tap30  vss 2f
ct31 tap31  vss 2f
cl1_0  l1_0   vss 2f
cl1_1  l1_1   vss 2f
cl1_2  l1_2   vss 2f
cl1_3  l1_3   vss 2f
cl1_4  l1_4   vss 2f
cl1_5  l1_5   vss 2f
cl1_6  l1_6   vss 2f
cl1_7  l1_7   vss 2f
cl1_8  l1_8   vss 2f
cl1_9  l1_9   vss 2f
cl1_10 l1_10  vss 2f
cl1_11 l1_11  vss 2f
cl1_12 l1_12  vss 2f
cl1_13 l1_13  vss 2f
cl1_14 l1_14  vss 2f
cl1_15 l1_15  vss 2f
cl2_0  l2_0   vss 3f
cl2_1  l2_1   vss 3f
cl2_2  l2_2   vss 3f
cl2_3  l2_3   vss 3f
cl2_4  l2_4   vss 3f
cl2_5  l2_5   vss 3f
cl2_6  l2_6   vss 3f
cl2_7  l2_7   vss 3f
cl3_0  l3_0   vss 4f
cl3_1  l3_1   vss 4f
cl3_2  l3_2   vss 4f
cl3_3  l3_3   vss 4f
cl4_0  l4_0   vss 5f
cl4_1  l4_1   vss 5f
.ends ldo_core

* ----------------------------------------------------------------------------
* Regulator, feedback tap to follower gate
* ----------------------------------------------------------------------------
.subckt ldo vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio vss
xcore vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio vss feedback feedback ldo_core
.ends ldo
