..
   ----------------------------------------------------------------------------
   failures.rst : design failures met and their fixes
   ----------------------------------------------------------------------------

=======================
Bamtiq design failures
=======================

Every figure in these notes comes from the blocks' schematics, with the
bank's C-only extraction wherever a bench simulates the bank, as the
sign-off configuration does, or from the model where a note says so. Each
section names
the benches that showed the failure and the commit that brought the fix.
Runs made while a block was designed, before that commit, name no commit
of their own.

1 Track-and-hold
================

Benches th_track, th_hold, th_startup, overrange and whole. Fixes 1.1 to 1.5 and the first
part of 1.6 came with commit d947b53, the rest of 1.6 with commit 08cad7c.

1.1 Bootstrap capacitor drained at every sampling edge
------------------------------------------------------

The boost PMOS's gate was pulled up only through a PMOS gated by the switch
gate, so the boost PMOS stayed on while the cascoded pull-down fought it. The
gate sat at 0.3 V through hold, the capacitor lost 0.5 V, and the held
voltage drooped by 2 to 5 mV. An hv PMOS from vdd to the boost gate, driven
by ck, now turns the boost PMOS off before the gate is pulled down.

1.2 Boost too slow at ss_cold
-----------------------------

The 1 um hv device that lifts the bottom plate had about 0.1 V of overdrive
at ss_cold, so the switch gate was still rising at the end of track and a
1.05 V input was held at 1.005 V. It is now 6 um wide. The gate still leads
the hold node by less than 1.65 V at ff_hot.

1.3 Mux gate above 4 V
----------------------

With vin stepping to vddio, the channel of the mux NMOS lifted its gate to
4.1 V and pumped the select rail to 3.5 V. The hv NMOS shunt that should
clamp the rail did not conduct, because body effect raised its turn-on to
about 3.6 V. A 1.5 pF capacitor now holds the off-side select line, the rail
is clamped by four hv PMOS diodes in their own wells, and the mux PMOS legs
were removed because the rail appeared across their gate oxide.

1.4 Boost never started
-----------------------

After the device that starts the boost became hv, a remaining lv PMOS gated
by the switch gate out-pulled it, so the boost gate stayed high through
track. That PMOS was redundant once the vdd pull-up of 1.1 existed, and was
removed.

1.5 lv devices at 1.77 V
------------------------

At the start of the boost the bottom plate dips about 0.45 V below vss,
which put 1.77 V across two lv devices at ff_hot. Both are now hv devices.

1.6 Operating point of the whole macro failed
---------------------------------------------

The whole-circuit transient started with the clock low, in hold. The hold
node then has no DC path, and the operating point failed through gmin and
source stepping. The bench now starts the clock high, in track, which
converges at once at tt and ff_hot. At ss_cold the operating point still
failed, with ngspice naming the vref node. The bias and rail nodes at -40 C
need more Newton iterations than the default limits allow, as in the rail
decks of the search. With itl1 at 500 and itl2 at 200 the operating point
converges through dynamic gmin stepping.

1.7 Operating point failed with the isolated well in place
----------------------------------------------------------

Once the switch's isolated p-well gained the kit's isolbox, the whole
circuit's operating point failed at ss_cold through gmin and source
stepping, with ngspice naming the isolbox's ring-to-substrate diode, and
the overrange bench failed at ss_cold the same way. A single raised shunt
of 1 Tohm let tt through but not ss_cold. whole now solves a separate
operating point in gear with 1 Gohm from every node and seeds its transient
with those nodes, which keeps 1 Tohm. overrange seeds its run from the
track-and-hold and the LDO solved apart. The fixes came with commits
57d42da and 03915ae. th_track's own operating point is the subject of
1.10.

1.8 Operating point in a second state of the select circuit
-----------------------------------------------------------

Bench whole. With the trim code from the model's search (17 at ss_cold),
the whole macro's operating point in gear with 1 Gohm shunts converged at
ss_cold with the select rail at 1.67 V and the mux's select low under
sel_ref high, and at tt it failed through gmin and source stepping. The
transient recovered from the wrong state about 2 us after the hand-over,
so the run printed 17.9 LSB of held error and 5 codes. The input path,
clock buffer and bank on a rail source are now solved first, their nodes
seed the macro's operating point with 100 Mohm shunts, and the bench
fails if the select does not sit within 80% of its rail. All three
corners then started in the right state (commit a408251).

1.9 Switch still on in the hold phase at ss_cold
------------------------------------------------

In the model bench's track-and-hold run, a 0.3 V rising step of the source
2.5 ns into a hold phase moved the held node by 111 mV at ss_cold. The
bench th_hold, which steps and slews the source early, midway and late in
the hold phase, found up to 297 mV at ss_cold and 27 mV at tt. The switch
itself conducted. Its gate stayed at about 1.4 V for 2 to 3.5 ns after the
sampling edge at ss_cold, and for 0.9 ns at tt. The gate pull-down waits
for passg through its cascode, and passg was lifted by xpgoff alone, an hv
PMOS with 1.08 V of drive and its well 0.6 V above its source, while xpgg
held passg down at bootb for as long as the gate was high. A falling step
kept the switch off and moved the held node little, which hid the fault.

A 55 fF capacitor now lifts passg at the sampling edge, driven from a node
that an inverter on ck pulls up fast and down at half that strength.
xpgg is longer, and the gate cascode is twice as wide. At ss_cold the gate
comes within 0.4 V of the track node 0.4 ns after the edge with the input
at 0.45 V and above, 0.53 ns after it at 0.30 V and 1.11 ns after it at
0.15 V, where the switch's source is lowest (waveform of th_track at
ss_cold, commit cc177db).

Steps 1 to 9 ran in a copy of the th_hold deck at ss_cold with the
devices changed, and steps 0 and 10 in th_hold itself. The figure is the
worst change of the held node from 0.4 ns after the sampling edge to the
end of the hold phase. It includes the switch's charge and the
cancellation step, 4 to 7 mV in all, wherever these land after 0.4 ns. The
last column says whether every case gave nearly the same change, that is
whether the source still reached the held node. The attempts and their
figures are given in the table below.

=====  ========================================================  =======  ========
Step   Change                                                    Worst    Same in
                                                                 change   every
                                                                 (mV)     case
=====  ========================================================  =======  ========
0      As drawn before                                           297      no
1      xpgoff 24 um                                              153      no
2      Step 1 and xpgg 0.5 by 2 um                               157      no
3      Step 2 and 24 fF from ckb to passg                        25.0     no
4      xpgg 0.5 by 2 um and 24 fF from ckb to passg              34.6     no
5      xpgg 0.5 by 2 um, 55 fF from ckb, cascode 12 um           5.9      yes
6      As step 5 with 96 fF, cascode 18 um, xgdn 8 um            8.1      yes
7      Step 6 with xpgg as drawn                                 7.9      yes
8      Step 5 with the capacitor driven from a slow inverter     4.4      yes
9      Step 8 with xpgg as drawn                                 7.6      no
10     Step 9 with xpgg at L 1 um and a faster inverter          6.7      yes
=====  ========================================================  =======  ========

Steps 5 to 7 pulled the gate or gatex 0.16 to 0.29 V below vss at the
start of track, as passg fell with ckb. In step 8 passg lagged bootb
through track, and overrange found 1.88 V from boott to passg on xpass at
ss, vdd 1.32 V and vddio 3.6 V. In step 9 xpgg held passg near 0.8 V at
the sampling edge with the input at 0.15 V, and the gate took 2.8 ns to
fall. Step 10 is the fix.

With step 10, commit d377cae, overrange at ss_cold gives 1.453 V on lv
devices, 2.700 V on hv devices and 0.169 V of forward bias. At ss, -40 C
and vddio 3.6 V it gives 1.519 and 1.647 V on lv devices with vdd at 1.08
and 1.32 V, 3.034 V on hv devices and at most 0.250 V of forward bias. The
1.647 V is on xpass from boott to passg during the boost with the input at
the rail, since passg lags bootb by up to 0.43 V through the longer xpgg,
and leaves 3 mV to the specification's 1.65 V. The model bench at ss_cold
reads -0.02 mV for the rising step that moved the held node by 111 mV, a
calibration error of 0.0893 LSB and sndr_nyquist of 21.77 dB, still short
on comparator 15.

At tt and ff_hot with vddio at 3.6 V, overrange then gave 1.685 and
1.689 V on xpass, past the 1.65 V limit, since passg lagged bootb through
xpgg during the boost (the th.spice of commit 6cbbf47). xpgg is now 2 um
wide at L 1 um. At tt with vddio at 3.6 V overrange gives 1.566 V on lv
devices, and th_hold at ss_cold gives 2.95 mV against 2.92 mV with xpgg
1 um wide (scratch copies of that tree with xpgg 1.5 and 2 um wide, which
gave 1.614 and 1.566 V and 2.93 and 2.95 mV).

1.10 Operating point of th_track at ss and -40 C
------------------------------------------------

Bench th_track. Its run starts in a hold phase, in which the held node has
no DC path but the leakage of the off switch and the bank's gates. At ss
and -40 C Newton, gmin and source stepping all failed at the four
crossings, and the transient fallback, where it finished, left the clamp
gate below vlow. With the held node alone set by .ic to vref for the
operating point, the value that the first track phase gives it, the
operating point converged at all four. The bench now does that, guesses
the bias, select, clamp and bootstrap nodes at their values at ss and
-40 C, allows 500 Newton iterations as th_hold does, and refuses a run
whose select rail or clamp gate does not start where a solved operating
point puts them. It converges without gmin or source stepping at the
eleven crossings and the three sign-off corners (commit cc177db).

1.11 Transient fallback in whole at ss_cold
-------------------------------------------

Bench whole. After the switch's turn-off fix of 1.9, the transient of
whole at ss_cold started with the clamp gate at 1.07 V, 0.16 V below vlow,
where the seed operating point had put it at 2.10 V. The clamp held the
input at 0.39 V, and the run printed 18.5 LSB of held error and 4 codes.
With nodesets alone Newton found no solution, and ngspice fell back
without a message to a transient operating point, which leaves the clamp
gate's 7.4 pF only partly charged through its 0.5 uA. The nodes of the
input path are now held at the seed's values with .ic for the operating
point, the rest is seeded with .nodeset, and the bench fails unless the
clamp gate starts at least 0.3 V above vlow. The operating point then
converges without gmin or source stepping (fix with commit 55de9ad).

1.12 Clamp gate slow at power-up
--------------------------------

Bench th_startup, which ramps vddio, vref and the input from 0 in 1 us
and vdd in 0.5 us, and reads the clamp's output with a 1.05 V input. The clamp gate's 7.4 pF charged through the
replica's 0.5 uA alone. At tt the input reached the clamp's output within
5% only 22.3 us after the ramp began, and at ss_cold the clamp gate was at
1.33 V and the clamp's output at 0.60 V after 30 us. The search raises
ready about 14 us after the ramp, so the first conversions after ready
would have been clipped (the th.spice of commit 55de9ad). No bench had
run the input path from power-up, since whole and overrange start from a
solved operating point. The replica now carries 4 uA, eight times the
current through eight times the width, so the clamp level is unchanged,
and a matched NMOS sink returns the replica's current from the divider
tap. th_startup now gives 7.2, 3.8 and 2.2 us at ss_cold, tt and ff_hot
against a 10 us goal (commit 26d1b1a).

1.13 Power-up bench started from a false operating point
---------------------------------------------------------

Bench powerup. With every supply at 0 V, nodes with no DC path, the
isolated well and track among them, settled at up to -1.1 V within the
current tolerance, and a 1 Tohm shunt did not change that. Starting with
uic instead let the kit's MOS models kick nodes to -1.7 V. Every node of a
kit device now starts from .ic at 0 V, and the bench fails unless every
saved node starts within 10 mV of 0 V. A repeated point at 0 s in the
supply ramps had stopped one run on a too small step and was removed
(commit 9e2b01d).

1.14 Bootstrap top plate below vdd at power-up
----------------------------------------------

Bench powerup. As vdd rises, boott and bootb first rise together. Then
gatelow turns xbdn on, which pulls bootb down and drags boott with it.
xbup, whose well is boott, conducts only past its threshold, so vdd ends
0.31 to 0.53 V above boott at tt and up to 0.72 V at ss_cold with vddio
3.6 V, worst with vddio first (commit 9e2b01d). The well of xbup and xpass is
now its own node, bootw. While the capacitor is uncharged two PMOS take
the higher of vdd and boott, and two 55 fF capacitors carry the well
through their dead zone of one threshold. Once the capacitor holds vdd, a
third PMOS ties the well to boott, so normal operation sees the body bias
of before. The worst forward bias of the pair fell to 0.26 V at ss_cold
with vddio 3.6 V (commit 89614dc).

1.15 Well switch of xpgoff charged through its junction
-------------------------------------------------------

Bench powerup. xpgoff's well takes vdd through xpgwd while nwt is absent
and nwt through xpgwn once nwt is up. nwt and vdd differ by less than an
hv threshold, so while nwt rose the well charged through xpgwn's junction
and was forward-biased by 0.36 to 0.48 V. lv devices cannot take nwt,
which reaches 1.82 V. Four other well switches were tried. Switching with
lv devices between vdd and vlow left the well floating in normal
operation with 0.27 to 0.31 V of forward bias. A vddio detector on
xpgwn's gate switched too early and gave 0.60 V. Without xcpgw, edge kicks
pulled the well 0.31 V below vlow at tt (commit 60ffc04). An hv NMOS from
nwt with its gate on the select rail, which has no junction on nwt,
replaced the PMOS, and xpgoff was doubled, since with its well at nwt the
body bias left passg near 0.8 V in hold at ss_cold (commits 89614dc and
51dc5f8). The NMOS hands the well to nwt before nwt has passed vdd, and
the kick of passg at the sampling edge then forward-biases xpgoff by
0.32 V at tt, 0.33 V at ff_hot and 0.37 V at ss_cold with vddio 3.6 V and
vdd 1.32 V, during vddio's ramp with vdd first (signoff run of commit
5c3bf52). xpgoff's well is now bootw, the well of the bootstrap pair,
which stands at the higher of vdd and boott. It is above passg in both
phases and sits on vdd through hold, so xpgoff works without body bias
there. pgwell and its switches are gone, and xpgoff keeps its 16 um. In
scratch runs of the power-up cases on the signoff decks of tt and
ss_cold, the worst at tt fell to 0.27 V on xbup, and ss_cold stayed at
0.375 V on xbup for the reason of section 1.20. With the fixes of
sections 1.20 to 1.22 (commit e8701f7) the bench gives 0.212, 0.268 and
0.256 V at tt, ss_cold and ff_hot, and 0.249 and 0.268 V at ss_cold with
vddio 3.6 V and vdd 1.08 and 1.32 V (signoff run of commit 7f41a36). The
well's new junctions to vdd and passg hold it back as boott falls into
hold, and overrange's xbup at ss_cold with vddio 3.6 V and vdd 1.32 V rose
from 1.542 to 1.604 V in the same run, within the 1.65 V row.

1.16 Select rail overshoot at power-up
--------------------------------------

Bench powerup. At ss_cold with vddio 3.6 V the select rail rose to 3.19 V
against its 2.64 V design, because xmsink pulls 4 uA out of vlow before the
clamp replica delivers its current, and the loop lifts srail. A sink gated
by vgc did not help, because it conducts from vgc at about 1.1 V on
(commit 60ffc04). A sink that followed the replica's own current
brought the peak to 2.79 V, but the faster select rail lifted the clamp
to 3.42 V with vddio first and the input at the rail, and let the NMOS
well switch pull pgwell 0.5 V below vdd. It was not kept. The peak of
3.21 V stays within the hv limit.

1.17 Trim inverters and lowd above an absent vdd
------------------------------------------------

Bench powerup. With vdd at 0 and vddio rising, the tap tree's gates
coupled the LDO's trim complements 0.39 V above vdd at ss_cold, and the
hold node's steps lifted lowd 0.31 V above vdd through xcinj. A 1 Mohm
rhigh to vss on each of those outputs holds them near vss while vdd is
absent. The trim complements then stay 0.10 V above vdd at most
(commits c90e785 and 51dc5f8).

1.18 Bootstrap well behind boott in overrange
---------------------------------------------

Bench overrange at ss, -40 C, vddio 3.6 V and vdd 1.32 V, in the signoff
run of commit 0c3d070. With the input at the rail, boott falls from about
2.5 V to 1.6 V at the start of hold. The bootstrap pair's well, held
through a 1 um PMOS and 110 fF of capacitors, stayed at 1.85 V while the
gate was already at 0.07 V, and xbup saw 1.78 V from gate to well, where
overrange had given 1.55 V with the well on boott. That row had been met
and failed the run. With the well's PMOS 4, 8 and 16 um wide the same
deck gave 1.68, 1.64 and 1.60 V, but at 16 um the operating point of
overrange failed at ss_cold, and the model's track-and-hold run stopped
on a too small step there (signoff run of commit b173fbb), and at 8 um the
operating point still failed at ss_cold with vddio 3.6 V and vdd 1.08 V.
The PMOS stays 1 um wide, and the 55 fF from the well to vdd, which held
it back, was removed. The same deck then gives 1.542 V, and the power-up
bench's deck of that corner gives 1.539 V of lv stress and 0.401 V of
forward bias on xbup (bench commands on those decks, extracted bank,
commit 0991105). signoff sim of overrange at ss_cold on commit 0991105
then met every row, with 1.492 and 1.542 V at vddio 3.6 V.

1.19 Select rail in its second state in whole's seed
----------------------------------------------------

Bench whole at ss_cold, in the signoff run of commit 5c3bf52. The input
path's own operating point, which seeds the macro's since 1.8, settled
with the select rail at 1.68 V, vlow at 0.78 V and the select low under
sel_ref high, and the bench stopped on its select check. The th.spice
nodeset of the select rail did not reach the instance's nodes. The seed
now starts the select rail, the level shifter and the select at their
states under sel_ref high, and the same deck then settles with the select
rail at 2.68 V and the select on it (commit 84a483e).

1.20 Bootstrap well behind a vdd ramp
------------------------------------

Bench powerup at ss_cold, in every case with a vdd ramp. Below an lv
threshold no device of bootw conducts, and its 55 fF to boott, which the
uncharged bootstrap capacitor holds near vss, held the well back. Half way
up vdd's 1 us ramp vdd led the well by 0.375 V, also with vddio at 3.6 V.
Until section 1.18 a 55 fF capacitor to vdd had balanced it, with 0.279 V
at ss_cold (commit 32c4b3d). A 1 Mohm rhigh from the well to vdd, xbwr,
now carries the well up the ramp. In track it draws boott less vdd,
about the input level, over 1 Mohm, at most about 1.3 uA, which lowers
the boosted gate by at most about 6 mV by the end of track. In scratch
runs of the five cases on the ss_cold deck the worst fell to 0.27 V
(commit e8701f7).

1.21 Switch gate afloat while vdd is absent
-------------------------------------------

Bench powerup at ss_cold with vddio 3.6 V and vdd 1.08 V, vddio first
with the input at the rail. Once xbwr held the bootstrap well at the
absent vdd, the switch gate, which nothing drives then, was coupled up by
the clamp's output as vddio rose and stood 0.27 V above the well on
xpass. A 1 Mohm rhigh from the gate to the bottom plate, xgrb, holds it
there while vdd is absent. In track it draws vdd over 1 Mohm from the top
plate to the bottom plate, the same at every input level. The same case
then gave 0.25 V, on xbup, and the case of vdd at 0 gave 0.22 V on the
mux PMOS (scratch runs on that corner's deck, commit e8701f7).

1.22 Power-up bench misled by a long step
-----------------------------------------

Bench powerup at ss_cold with vddio 3.6 V and vdd 1.08 V, vddio first
with the input at 0. With steps of up to 10 ns where no clock edge sets
them, one step of vdd's ramp put the isolated well at -1.05 V for 40 ns,
which read as 1.05 V of forward bias on xwd. The same deck at steps of
1 ns kept the well within 0.03 V of vss. The bench's longest step is now
2 ns (commit e8701f7).

1.23 Sampling instant set by the input level
--------------------------------------------

A scratch deck of the input path and the schematic bank on a 1.2 V rail,
sampling a 48.4 MHz sine, the forerunner of th_aperture. The cascode of
the gate pull-down took passg as its gate, and passg starts each hold
phase at the input level, so the pull-down began earlier at the top of
the range. At ss_cold the switch opened 375 ps after the sampling edge at
the bottom of the range and 250 ps after it at the top, and at tt 263 and
176 ps. With a linear 1 pF load in place of the bank the held voltage
carried a second harmonic of -39 dBc. The cascode's gate is now vdd, so
the ckb edge alone sets the instant. The spread fell to 17 ps and the
second harmonic with the same load to -46.6 dBc at ss_cold and -46.5 dBc
at tt. th_aperture's row th_aperture_spread covers it, with the planted
fault cascode_gate_on_passg (commit a25568d).

1.24 Bottom plate behind track at the top of the range
------------------------------------------------------

The same deck. The hv device that lifts the bottom plate had its body on
vss, and its threshold rose with the input. At ss_cold bootb lagged track
by up to 166 mV with the input near 0.79 V, and the switch's gate-source
voltage 0.3 ns before the sampling edge fell from 0.96 V at 0.42 V to
0.79 V at 0.79 V. An lv device with the switch's gate-source voltage keeps
bootb within 3 mV of track, and the drive between 0.942 and 0.963 V.
th_aperture's row th_drive_spread covers it (commit a25568d).

1.25 Bottom-plate junction forward-biased at each sampling edge
---------------------------------------------------------------

The first lv bottom-plate device sat in the switch's isolated well. At each
sampling edge xbup recharges boott to vdd and drags bootb down with it
before xwd pulls the well to vss. powerup read 0.82 V of forward bias on
xbin's bootb junction at ss_cold, and 0.90 V with vddio 3.6 V. xbin now
sits in an isolated well of its own, tied to bootb (commit a25568d).

1.26 passg behind bootb at the start of track
---------------------------------------------

Once bootb no longer lagged track, the hv device that holds passg at bootb
in track, with its body on vss, left passg 0.58 V behind bootb at the start
of track with the input at the rail. xpass saw 1.74 V from boott to passg
in powerup at ss_cold with vdd 1.32 V and vddio 3.6 V. xpgg is now an lv
device in bootb's well, and the same case gives 1.62 V (commit a25568d).

1.27 Ring of bootb's well
-------------------------

With the ring of bootb's well on vddio, the ring coupled bootb up while
vddio rose with vdd absent, and powerup read up to 0.38 V of forward bias
on xbup at ss_cold. With the ring on bootw, its capacitance held the well
up as boott fell into hold, and overrange read 1.648 V from xbup's gate to
its well at ss_cold with vdd 1.32 V and vddio 3.6 V, 2 mV inside the limit.
The ring now sits on boott, which stands a capacitor's charge above bootb,
and the same cases give 0.253 V and 1.629 V (commit bb76654).

1.28 Select rail fell at the hand-over to the signal
----------------------------------------------------

selhb's 1.5 pF went to vss, so the hand-over to the signal, which charges
selhb to the select rail, took its charge from srail's 4 pF. srail fell
from 2.66 to 1.89 V at ss_cold and took 1.3 us to return, and from 2.71 to
1.95 V at tt, while the mux's NMOS lost the same drive. th_track starts its
steps 40 ns after its hand-over, and read the mux at 207 ohm with the input
at 1.05 V and a track time constant of 1.19 ns at 0.90 V at ss_cold. Its
1.05 V step did not settle, which is the void run of th_track_ss_cold. The
slow track of whole at ss_cold in the design review's W1 came from the
same sag. The capacitor now sits between selhb and srail, so the charge of
the hand-over circulates inside the driver. th_track then reads the mux at
33 ohm and a time constant of at most 0.72 ns at ss_cold (commit a25568d).
A mux NMOS of 200 um with 3 pF on selhb, tried first, took srail down to
1.5 V and was not kept.

1.29 Select rail in its second state in the near-Nyquist seed
-------------------------------------------------------------

Bench nyquist at ss_cold on commit a25568d. The input path's operating
point, with 1e8 ohm shunts, left the select at 0.001 V on a 1.673 V rail
under sel_ref high, the state of section 1.19, and the bench refused the
run. The same deck settled there with 1e9 ohm shunts and correctly with
1e10 ohm, and with 1e7 ohm it put the select high on a 1.59 V rail. The
seed now tries 1e8, 1e10 and 1e9 ohm in turn until the select stands high
on a rail of at least 2.2 V, which whole uses too (commit bb76654).

1.30 Leakers on the boosted nodes, tried and not kept
-----------------------------------------------------

The 1 Mohm rhigh leakers xgrb, from the switch gate to bootb, and xbwr,
from the bootstrap well to vdd, each carry about 35 fF to the substrate
and take part of the switch's drive in track (design review, W3). Small
MOS devices replaced them in commits 707ac7e and 2e56e25. An hv NMOS on a
sensed vdd-off signal held the gate, and later bootb too, at vss while vdd
was absent. A weak lv PMOS gated by the switch gate carried the well up a
vdd ramp, and the well's capacitor met boott through a switch gated by
bootb. In scratch runs of powerup at ss_cold on the input path of commit
3c5e11b, the capacitor tied to boott dragged the well 0.38 V below a 1 us
vdd ramp before it was switched. On the input path of commit bb76654, with
bootb in a well of its own, powerup read 0.355 V of forward bias on
xbin's junction to track at tt with vddio first and the input low, and
0.321 V with bootb held as well, since bootb floated in the gap between
the vdd-off signal's fall and the first clock edges. The model's block run
of the track-and-hold also lost its operating point at ss_cold with the
extra devices. The rhigh leakers stay, and signoff/pending lists the item
as boosted_node_leaks.

1.31 Hold node's second harmonic near Nyquist
---------------------------------------------

Bench nyquist on commit bb76654 read the hold node's second harmonic at
-33.6 dBc at tt and -34.5 dBc at ff_hot, against the plan's -40 dBc. The
scratch deck of section 1.23 at 48.4 MHz gives -46.5, -46.6 and -44.0 dBc
at tt, ss_cold and ff_hot with a linear 1 pF load in place of the bank,
and -34.3, -32.5 and -37.1 dBc with the schematic bank. With the bank, the
held voltage at the switch's opening carries about -38 dBc, and the rest
arrives in the hold phase. The first stages of comparators 13 to 15, whose
PMOS devices are 22, 47 and 114 um wide, settle through the hold phase
near Nyquist, and their gate-drain charge pulls the held node toward
their transitions. The bank's input capacitance, 1.2 to 1.5 pF over the
range at 10 MHz, falls to 0.77 pF above T15 at ss_cold and to 0.65 pF at
tt, so each charge moves the top of the range further. A larger hold
capacitor would cost the track time constant, which stands within 3 to
18% of its 0.8 ns at the sign-off corners. The rows nyquist_hold_h2 and
nyquist_hold_h3 stay in signoff/pending for a change of the bank's first
stages.

2 TIQ bank
==========

The sizing report of make bank, and benches whole and bank_dc. The
whole figures of 2.1 come from commit 08cad7c at ss_cold, and its
comparator-15 figures from a scratch deck at ss_cold that was not kept.
The fix of 2.2 came with commit 2ea3e9d and that of 2.3 with commit
029f6c5. The figures of 2.6 come from a signoff run of a scratch tree,
commit 149c758 with a 2.0 mV sizing target, which was not kept.

2.1 End comparators slow at ss_cold
-----------------------------------

In the first cut every comparator was two identical inverters. Comparator
15 needed a PMOS 600 times wider than its NMOS, so its first stage drove
the 90 um PMOS gate of its own copy from a minimum NMOS. In whole at
ss_cold the upper comparators lagged the held voltage by one to two
samples, and the worst code was 2 LSB from the bank's DC code, with 68 of
256 codes off by one (commit 08cad7c). In bank_resolution at ss_cold on
that bank, comparators 14 and 15 did not reach a resolved level within
15 ns and comparators 6 to 13 took 4.5 to 11.2 ns (schematic, tree of
commit 1b974b5 with the bench added).

The second inverter is now a restoring stage a quarter of the first
stage's weak width, with its ratio clipped to 6, so it loads the first
stage with a few fF. T8 is sized to sit on vref at tt on a 1.23 V rail
rather than 1.20 V, which gives the top comparators' PMOS about 30 mV
more source-gate voltage at every corner and leaves at least 26 mV of T8
inside the trim range at the kit's sf and fs corners. L is chosen by a
sweep that also times every comparator at ss_cold. The fix came with
commits 3ff11a5 and 866171d. In whole at ss_cold on the extracted bank the
worst code is now 1 LSB from the bank's DC code, with 17 of 256 codes off
by one (commit 866171d).

2.2 Encoder bits between levels in the DC sweep
------------------------------------------------

The DC sweep of bank and encoder has no latch, so at an input within about
a millivolt of a transition a comparator output can sit at mid-rail and
leave an encoder bit between levels. Two of 30 mismatch samples failed on
this. The measurement now drops a run of such points when it spans at most
3 mV and has decided points on both sides, and refuses any wider run.

2.3 DC sweep stalled at ss_cold
-------------------------------

In 10 of 30 mismatch samples at ss_cold, the DC sweep of LDO, bank and
encoder failed at one point between 0.62 and 0.64 V, through gmin and
source stepping. Raising the iteration limit to 1000 cleared all but one.
The sweep now adds 10 Gohm from every node to ground (ngspice's rshunt),
which moved the rail by 0.2 mV. Every transition of the sample that was run
both ways stayed on the same 1 mV step of the sweep. In the nominal run at
ss_cold the DNL moved from 0.043 to 0.037 LSB.

2.4 Wire estimates refused by LVS
---------------------------------

The generated bank netlist carried a 2 fF capacitor on each stage node as
an estimate of its wire. LVS refuses ideal elements in a schematic, so the
first match of the drawn bank failed on c1x to c15x. bamtiq/size_bank.py
no longer writes the estimates, and every bench now simulates the bank's
extraction, which gives comparator 15's stage node 14.8 fF of wiring and
the middle comparators about 4 fF (commit 866171d). The fix came with
commit b7bc757.

2.5 Top comparator's resolution bound by its PMOS below threshold
-----------------------------------------------------------------

At the top of the range the PMOS of comparator 15 has about 0.44 V of
source-gate voltage at ss_cold and works below threshold. Its current
density at the trip is at most 0.09 uA per um of width over the L sweep
from 0.13 to 2 um, and its own drain and overlap capacitance grows with
the same width. A wider comparator therefore resolves no faster, and a
smaller or differently clipped second stage moved the time by less than
15% in scratch runs at ss_cold, which were not kept. The sizing report gives 6.1 ns at ss_cold
for L 0.35 um with the schematic's wire estimates, and bank_resolution on
the extracted bank gives 9.2 ns with the flip-flop input and 14.8 fF of
extracted wiring on the stage node (commit 866171d). Comparators 1 to 13
resolve within 3.3 ns there. Only more headroom on the rail would speed
comparator 15 further, and the trim range with its mismatch budget bounds
the rail. The row stays in the pending list with its three attempts.

2.6 Bank sized for 2 mV slowed comparator 15
--------------------------------------------

dnl_mismatch misses in one or two of 30 samples at each corner with
sigma(Vm) at most 2.81 mV. With every first stage sized for 2.0 mV the
row was met, at most 0.443 LSB in 90 samples. The bank then drew 0.41 mA
rather than 0.24 mA at tt, and the sizing put the rail for T8 = vref at
1.209 V rather than 1.218 V. The search chose code 16 rather than 18 at
tt, so comparator 15's PMOS, which works below threshold, lost about
16 mV of source-gate voltage. bank_resolution went from 5.91 to 10.07 ns
at tt and found no resolved output within 15 ns at ss_cold, and
overrange's operating point failed at ss_cold. The 2.8 mV bank stays, and
dnl_mismatch stays a stretch miss in the pending list with three attempts.

3 LDO
=====

Benches ldo_dc, ldo_loop, ldo_startup and ldo_ramp. The fixes of 3.1 to
3.4 came with commit d2aa3a4, the others with the commits that they name.

3.1 Rail ran away with vddio up first
-------------------------------------

The PMOS of the tap tree had their wells on vdd. With vddio up and vdd
still at 0 V, the string's taps forward-biased those wells, the loop lost
its feedback and the rail rose to 2.34 V. The wells now sit on vtiq, the
node that the tap tree switches within.

3.2 Loop failed its operating point at ff_hot, code 13
------------------------------------------------------

With the zero resistor between the OTA output and the Miller capacitor,
the DC solution at ff_hot, code 13, settled on a false state at the Miller
node. The resistor now sits on the rail side of the capacitor, where it
sets the same zero and the OTA output has a DC path.

3.3 Crossover too low at ss_cold
--------------------------------

The first cut crossed over at 0.645 MHz at ss_cold, below the 0.7 MHz goal.
Wider tap-tree gates (2 um), a 7 um OTA tail and a 12 kohm zero resistor
raised it to 1.04 MHz.

3.4 vtiq_ok tripped too high
----------------------------

The detector's threshold sat above the lowest rail at ss_cold. Its input
device was shortened from 4.6 um to 3.5 um, which moved the trip to about
0.9 V.

3.5 Regulation flag tripped high
-------------------------------

The first cut of the regulation flag's vddio comparator tripped at
2.82 V, where 2.5 V was the aim. Its lv keeper sank 1.05 uA against a
1.8 uA reference and unbalanced the pull-up of ln. An hv keeper of
0.3 by 20 um, 0.2 uA, and a diode on the other drain, so that both drains
sit at one voltage, moved the trip to 2.59 V at tt (ldo_ramp, commit
6f04209).

3.6 Regulation flag's hysteresis small
--------------------------------------

The falling trip lay only 80 mV below the rising one. The hysteresis
switch's gate was driven from ln, whose low level of 0.36 V left it half
on. Driven from the buffered level, the switch gives 200 mV of hysteresis
(commit 6f04209).

3.7 Regulation flag rose on the start-up overshoot
--------------------------------------------------

On a 1 us vddio ramp the first cut raised vtiq_ok with the rail at
1.40 V, 16% above its final value. The Miller-loaded pass gate lags
vddio, so the pass device kept a normal source-gate voltage while the
rail overshot, and the replica read a normal current. A flag on the
pass device's turn-on did not help either. Both conditions must now hold
for about 2 us before vtiq_ok rises, and on the 1 us ramp it rises with
the rail within 0.11% of its final value at every corner (commit
1bbb3e4).

3.8 Hold-off capacitor against a well
-------------------------------------

When vdd fell, the charged 4.4 pF hold-off capacitor forward-biased the
drain junction of its charging PMOS by 0.44 V at ff_hot and 0.48 V at
ss_cold, and 0.315 V remained at ss_cold with vdd at 0. The node now sits
low while the flag is set, a sink from nbias discharges it and an NMOS
clamps it to vdd. The worst forward bias while vdd falls in 1 us is then
0.276 V at ss_cold (scratch runs of both supply orders through stress.py,
commit f9241e4).

3.9 Stack node of the regulation flag's NOR
--------------------------------------------

Bench powerup. The node between the NOR's two PMOS floats while both are
off, and in the power-up with vdd first a falling input kicked it to
-0.69 V at ff_hot, 1.69 V under the other PMOS's gate, past the lv limit.
20 fF from the node to vdd hold it, and the worst lv stress at ff_hot fell
to 1.585 V (bench command on the powerup deck of ff_hot of commit
32c4b3d, extracted bank, with the capacitor added).

4 Flip-flop row and encoder
===========================

Bench ff_row. The fixes of 4.1 and 4.2 came with commit a602ecc.

4.1 Thermometer master slow at ss_cold
--------------------------------------

The master stage of the first thermometer flip-flop needed 0.40 to 0.47 ns
of setup at ss_cold. Its clocked input stacks were doubled in width, which
brought it to 0.341 ns. The 0.3 ns goal is still missed.

4.2 Floating C2MOS outputs at the operating point
-------------------------------------------------

With ck low, the slave of each code flip-flop is off and its output had no
DC path, so the operating point and the held code wandered. The slave now
has a weak keeper that closes while ck is low.

4.3 Row bench missed late data at two crossings
------------------------------------------------

Bench ff_row at the crossings ss_cold_vdd_high and ff_hot_supplies_low of
crossings/crossings.toml. The bench looked for each data crossing up to
3 ns after the clock edge. In the hold test of edge 24, its copy of the
first cut's fifteenth output stage, a 0.15 um NMOS against a 90 um PMOS,
reached mid-rail 4.4 ns after its input stepped at ss, -40 C, with a
1.08 V rail under a 1.32 V vdd, and 3.1 ns after at ff, 85 C, with a
1.08 V vdd. The measure found nothing and the run was void. The window now
reaches 5 ns. A crossing found within 3 ns is the same with the wider
window, since the measure takes the first crossing after the window opens.
The row captured every code in both runs. The fix came with commit
c36d823.

4.4 Floating stack nodes kicked past the rails
----------------------------------------------

Benches whole and ff_junction. In the first cut each clocked stage of both
flip-flops was a C2MOS stack, with a data device and a clocked device in
series on each side. The node between them floated whenever both were
off. The clock edges, through the clocked device's overlap capacitance,
and the bank's edges, through the data device's, then drove it past a
rail. In whole the worst junction was forward-biased by 0.402 V at
ss_cold and 0.301 V at tt, on the feedback stacks of comparators 8 and 4
(commit 03915ae). ff_junction drives the row from copies of the bank's
output stages on rails of 1.08 and 1.32 V, and gave 0.346 V at ss_cold on
the input stack of comparator 13 (the first cut's row in the bench of
commit 9d7cd05).

The two inner nodes of each stage are now one node, so every stage is a
static inverter followed by a transmission gate, with the same devices and
sizes. The inner node is always driven. With that change alone
ff_junction gave 0.221 V at ss_cold. With a 0.5 fF wire estimate on each
joined node it gives 0.200 V at ss_cold, 0.131 V at tt and 0.082 V at
ff_hot, each on the input inverter of comparator 1, whose output stage
steps fastest. In whole at tt the worst junction of the macro is now one
of the input path's, at 0.202 V (commit 4a9eee3). The row's setup at ss_cold in ff_row is
0.342 ns, against 0.341 ns for the first cut in the same bench, and
meta_capture and meta_resolved are met at all three corners. whole at
ss_cold on that tree was void, since its seeded operating point left the
select rail of the input path in a second DC state, and whole at ff_hot
was not run. The fix came with commit 4a9eee3.

4.5 Stack nodes of the encoder's gates
--------------------------------------

Benches whole, bank_dc, overrange and ff_junction. With the flip-flop row
fixed as in 4.4, whole at ss_cold found 0.320 V of forward bias on the
stack node of an encoder majority gate (commit a408251). A first fix built
the majority and end gates from transmission-gate muxes and inverters, so
that no series pair was left (commit 5762bb3). Its encoder bench met every
code, but the DC sweep of LDO, bank and encoder in whole and bank_dc
stalled at tt at 0.427 V, where the same sweep without the encoder took
6.5 s, and the operating point of overrange failed at ss_cold. The
muxes' selects come from the bank's outputs, which sit between the rails at
some points of a DC sweep, and then no device drives the mux output.

The gates are static CMOS again. In each series pair the device beside the
rail now takes the thermometer bit that switches last, so that in a
gradual code change the pair's node is held while the gate above it
swings (commit 55de9ad). whole at ss_cold then gave 0.324 V, at a
junction of the PMOS pair's node in the majority gate of bit 3. A code
jump switches both inputs of a pair together, and no order helps then.
The kit's own sg13g2_nand2_1 and sg13g2_nor2_1 drive their stack nodes
0.423 and 0.428 V past the rails at ss_cold when both inputs switch
together (bench stack_kick of crossings/crossings.toml, 0.356 and 0.362 V
at tt). The row stands in signoff/pending.

4.6 Row benches driven by an earlier bank's stages
--------------------------------------------------

ff_row and ff_meta are plain decks with typed copies of the bank's output
stages. The copies kept the widths of the bank before commit 866171d, at
L 0.5 um, after the bank was resized at L 0.35 um, and ff_junction copied
the same list. Stage 1's NMOS was 3.20 um in the copy and 0.90 um in the
bank. With the present stages ff_row's setup
at ss_cold went from 0.342 to 0.352 ns. The crossings ss_cold_vdd_high
and fs_hot gave 0.240 and 0.278 ns with the first cut's row and the old
copies, and miss the 0.3 ns goal at 0.430 and 0.378 ns with the present
row and stages. ff_junction's worst row junction went from 0.200 to
0.181 V at ss_cold and from 0.131 to 0.114 V at tt. ff_meta gave the same
figures (schematic, commit cb325c0). ff_junction now reads the stages from
netlist/tiq_bank.spice, and tests/test_bench_copies.py fails when the two
decks' copies differ from it. The fix came with commit cb325c0.

5 Model and search logic
========================

Benches model and logic. The notes 5.1 to 5.4 came with the model bench
(commit 330ab55) and the logic bench (commit 813e99d), the others with the
commits that they name.

5.1 Rail against trim code stalled in DC
----------------------------------------

Operating points of the LDO and bank took 2.3 s a code, and a DC sweep
that stepped the trim bits did gmin stepping at every point. With 3000
iterations it ran past 10 minutes. The OTA works in weak inversion, and
Newton's method does not converge from the previous code's solution. One
transient now steps through the 32 codes, each held 1 us and read over its
last 0.1 us, and agrees with the operating points within 64 uV.

5.2 Pedestal read while the source stepped
------------------------------------------

The first cut read the held value in a hold phase in which the next
level's step arrived. At ss_cold a rising step kicked the held node by
+111 mV, which gave a pedestal slope of -0.377 V/V and moved the trim code
from 17 to 24. Each level is now read only in a hold phase in which the
source stays still. The kick itself was a fault of the track-and-hold
(section 1.9).

5.3 Resolution runs too long
----------------------------

Four overdrives with the flip-flop row and a 50 ps step limit took over 6
minutes at tt. The runs now load each comparator with the row's 3 fF of
input in place of the row and use a 1 ns step limit, which times every
comparator within 1% of the 50 ps runs, in 25 s.

5.4 String ternary in Icarus
----------------------------

In Icarus with -g2012, a conditional operator that chose between a string
literal and $sformatf, or between two string concatenations, failed to
compile, and where it compiled it failed at run time with a net argument
error. The logic bench uses if and else instead, and its driver treats any
such message from the simulator as a failed run.

5.5 Search on an unregulated rail
--------------------------------

Bench logic. The model raised vtiq_ok once its rail passed ok_level, as the
LDO's first detector did. On a 200 us vddio ramp the search then ran at
vddio about 1.46 V and ended at trim 31, 1.45 LSB from vref, as the
design review's P1 found on the transistors. The model's vtiq_ok now
follows the LDO's regulation flag (a level flag with hysteresis, a loop
flag and the hold-off), and on the same ramp the logic bench checks that
the rail is within 1 mV of code 16's value at the search's first count
(commits 40a76b9 and 79f0e13).

5.6 False cal_fail near a trip
------------------------------

Bench logic, case trip_noise. The first check counted t8 at the chosen
code c and at c + 1. Where vref lies within a noise sigma of either
trip, one of those counts reads noise, and at ff_hot a good part ended
with cal_fail. The check now counts one code below c and two above it, a
code away from either trip, so the noise cannot decide it, and the case
must end with ready (commit 79f0e13).

5.7 Slow rail run stopped on a too small step
---------------------------------------------

Bench model with the planted fault rail_step_slipped, at ss_cold. The
slow-ramp block run stopped with a too small time step at node vref at
173.8 us, where vtiq_ok rose, and the fault was not caught, since a crash
is no catch. The same deck ran through with steps of at most 50 ns, with
trap integration or with a 1 Tohm shunt. The run now takes steps of at
most 50 ns, and the fault's calibration error is 1.09 LSB at ss_cold
(commit 4d20ef3).
