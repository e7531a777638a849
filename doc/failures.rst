..
   ----------------------------------------------------------------------------
   failures.rst : design failures met and their fixes
   ----------------------------------------------------------------------------

=======================
Bamtiq design failures
=======================

1 Track-and-hold
================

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
converges at once.

2 TIQ bank
==========

2.1 End comparator slow at ss_cold
----------------------------------

Comparator 15 needs a PMOS 600 times stronger than its NMOS, so its first
stage drives the 90 um PMOS gate of the identical second stage from a
minimum NMOS. In the resolution check at ss_cold it did not resolve 0.5 LSB
of overdrive within 10 ns, and comparators 1 and 8 took 4 to 5.7 ns against
the 4.0 ns budget. No fix is in place yet. The bank keeps one L for every
device, so the ratio cannot move to L.

2.2 Encoder bits between levels in the DC sweep
-----------------------------------------------

The DC sweep of bank and encoder has no latch, so at an input within about
a millivolt of a transition a comparator output can sit at mid-rail and
leave an encoder bit between levels. Two of 30 mismatch samples failed on
this. The measurement now drops a run of such points when it spans at most
3 mV and has decided points on both sides, and refuses any wider run.
