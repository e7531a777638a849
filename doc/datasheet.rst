..
   ----------------------------------------------------------------------------
   datasheet.rst : Bamtiq 4-bit flash ADC datasheet
   ----------------------------------------------------------------------------

==========================================
Bamtiq 4-bit 100 MS/s flash ADC datasheet
==========================================

1 Description
=============

Bamtiq is a 4-bit, 100 MS/s flash ADC macro for IHP SG13G2. Its 15
comparators are threshold inverter quantizers (TIQ). Each comparator is a
pair of cascaded sg13_lv inverters, and the ratio of the first inverter's
widths sets its switching point, so the converter has no resistor ladder.
The bank runs on its own rail, vtiq, which an LDO regulates from the 3.0 to
3.6 V I/O supply. A successive-approximation search in the companion logic
block sets the LDO's 5-bit tap at power-up and whenever cal rises, so that
the mid-scale transition lands on the 0.600 V reference.

The input passes an hv NMOS clamp, an hv transmission-gate mux that selects
the signal or the reference, and a bootstrapped lv track-and-hold with a
1 pF hold capacitor. A row of flip-flops captures the thermometer code at
the rising clock edge. Each of their stages is a static inverter and a
transmission gate, and each master has a clocked regeneration loop.
Three-input majority gates remove single bubbles, and a transmission-gate
mux tree encodes the code into four registered bits.

The blocks and their connections are shown below.

.. code-block:: text

    vin --[hv clamp]--+
                      +--[hv TG mux]--[bootstrapped lv switch]--+-- TIQ bank x15 --> FF row --> MAJ3 --> mux tree --> FF x4 --> d[3:0]
    vref -------------+   sel_ref          ck, ckb              |         |            |
      |                                                  1 pF cap_cmim   vtiq          +--> t8 ----+
      +--> RC filter --> LDO (followers, 5T OTA, hv PMOS pass, Miller cap, rppd string, tap tree)  |
                         ^ trim[4:0]     ^ vddio --> vtiq, vtiq_ok --------------------------------+--> search logic --> trim, sel_ref, ready
    clk --> clock buffer --> ck, ckb                                                 rst_n, cal ---+

2 Pins
======

The macro (netlist/bamtiq.spice) and the search logic (rtl/bamtiq_cal.sv)
have the pins listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 28 40

   * - Pin
     - Block
     - Direction
     - Level
     - Function
   * - vin
     - macro
     - in
     - 0.15 to 1.05 V, 0 to vddio tolerated
     - Signal input
   * - vref
     - macro
     - in
     - 0.600 V
     - Reference, sampled during calibration
   * - clk
     - both
     - in
     - vdd
     - 100 MHz, 50% duty, track while high, sample at the falling edge
   * - sel_ref
     - macro
     - in
     - vdd
     - 1 selects vref at the mux
   * - trim[4:0]
     - macro
     - in
     - vdd
     - LDO tap, 0 gives about 1.08 V and 31 about 1.32 V
   * - d[3:0]
     - macro
     - out
     - vdd
     - Output code, valid after the second rising edge
   * - t8
     - macro
     - out
     - vdd
     - Registered mid-scale comparator
   * - vtiq_ok
     - macro
     - out
     - vdd
     - 1 while vtiq is above about 0.9 V
   * - rst_n
     - logic
     - in
     - vdd
     - Asynchronous reset, active low
   * - cal
     - logic
     - in
     - vdd
     - A rising edge reruns the search
   * - ready
     - logic
     - out
     - vdd
     - 1 once a search has ended and the rail has settled
   * - vdd, vddio, vss
     - both
     - supply
     - 1.08 to 1.32 V, 3.0 to 3.6 V, 0 V
     - Digital supply, I/O supply, ground

3 Operating conditions
======================

The macro is specified over the supply and temperature ranges below. Every
figure of section 4 is given at the three sign-off corners of the next
table, which combine the ends of these ranges with the kit's process
corners.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 10

   * - Condition
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - MOS models
     - tt
     - ss
     - ff
     -
   * - Resistors and capacitors
     - typical
     - wcs
     - bcs
     -
   * - vdd
     - 1.20
     - 1.08
     - 1.32
     - V
   * - vddio
     - 3.3
     - 3.0
     - 3.6
     - V
   * - Temperature
     - 27
     - -40
     - 85
     - C
   * - vref
     - 0.600
     - 0.600
     - 0.600
     - V
   * - Clock
     - 100
     - 100
     - 100
     - MHz

The benches drive vin and vref through 100 ohm and the clock through 50 ohm
with 50 ps edges, and load every digital output with an sg13g2_inv_1.

4 Electrical characteristics
============================

4.1 Static and dynamic figures
------------------------------

The figures below were printed by ``signoff sim``, one bench at one corner
at a time, on the commit named in the run column. The source column says
whether a figure comes from the extracted bank with the other blocks as
schematics (extracted), from schematics alone, or from the real-number
model with parameters from block runs of the extracted bank at the same
corner (model). LSB figures use each corner's own LSB.

.. list-table::
   :header-rows: 1
   :widths: 26 12 9 9 9 7 11 17

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
     - Run
   * - Full scale
     - at least 0.35
     - 0.547
     - 0.400
     - 0.673
     - V
     - extracted
     - bank_dc, 017f32f
   * - DNL after calibration
     - at most 0.5
     - 0.152
     - 0.040
     - 0.239
     - LSB
     - extracted
     - bank_dc, 017f32f
   * - INL after calibration, endpoint fit
     - at most 0.5
     - 0.194
     - 0.040
     - 0.267
     - LSB
     - extracted
     - bank_dc, 017f32f
   * - Missing codes, 30 mismatch samples
     - 0
     - 0
     - 0
     - 0
     - codes
     - extracted
     - bank_dc, 017f32f
   * - Non-monotonic steps, 30 mismatch samples
     - 0
     - 0
     - 0
     - 0
     - steps
     - extracted
     - bank_dc, 017f32f
   * - Worst DNL in 30 mismatch samples (stretch)
     - at most 0.5
     - 0.649
     - 0.718
     - 0.551
     - LSB
     - extracted
     - bank_dc, 017f32f

5 Mid-scale transition before and after trim
=============================================

Before the search the rail sits at code 16, and the mid-scale transition
T8, referred to the input through the track-and-hold's pedestal, lies away
from vref by the amounts in the next table. The search then moves the rail
by up to 16 codes of about 7.7 mV each, which moves T8 by about 3.7 mV a
code. The error after trim is model.cal_error_lsb. Every figure comes from
the model bench, whose parameters come from block runs of the extracted
bank, the LDO and the track-and-hold at that corner (model, commit
a408251, the skewed corners from crossings/crossings.toml).

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 14 18

   * - Corner
     - T8 - vref at code 16, mV
     - T8 - vref at code 16, LSB
     - Trim code
     - Error after trim, LSB
   * - tt
     - -4.4
     - -0.13
     - 17
     - 0.008
   * - ss_cold
     - -7.3
     - -0.30
     - 17
     - 0.130
   * - ff_hot
     - 11.1
     - 0.26
     - 13
     - 0.041
   * - sf, -40 C
     - 19.0
     - 0.67
     - 11
     - 0.068
   * - sf, 85 C
     - 32.1
     - 0.83
     - 8
     - 0.044
   * - fs, -40 C
     - -31.9
     - -1.13
     - 23
     - 0.105
   * - fs, 85 C
     - -21.5
     - -0.56
     - 21
     - 0.019

The skewed corners move T8 most, because a TIQ's switching point follows
the ratio of its NMOS and PMOS strengths. The widest spread, 64 mV from fs
at -40 C to sf at 85 C, stays within the trim range, and the chosen codes
stay at least 8 codes from either end.

7 Start-up and calibration
==========================

The search logic runs on clk. Reset holds trim at 16 and sel_ref at 1, so
the mux passes vref to the track-and-hold and the bank compares the held
reference with T8. cal and vtiq_ok pass two-flop synchronisers, and t8 is
registered once more inside the logic. Once the synchronised vtiq_ok is
high, the search waits for the rail and then decides the five trim bits
from the MSB. Each bit is set, the rail settles, and t8 is counted over 8
samples. The bit is kept when at least 4 of them read 1, since t8 = 1 means
that vref lies above T8 and the rail must rise. After the LSB the logic
clears sel_ref and raises ready once the rail has recovered from the
change of the bank's input.

The phases of one search are given in the next table, in cycles of the
100 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 32 10 10 16 10 10

   * - Phase
     - Cycles
     - Time, us
     - trim
     - sel_ref
     - ready
   * - Synchronise vtiq_ok
     - 3
     - 0.03
     - 16
     - 1
     - 0
   * - Start wait, rail settles at code 16
     - 512
     - 5.12
     - 16
     - 1
     - 0
   * - MSB, count 8 samples of t8
     - 8
     - 0.08
     - 16
     - 1
     - 0
   * - Bits 3 to 0, 160 cycles of settling and 8 samples each
     - 672
     - 6.72
     - trial code
     - 1
     - 0
   * - Recovery after the hand-over
     - 128
     - 1.28
     - final code
     - 0
     - 0
   * - Converting
     -
     -
     - final code
     - 0
     - 1

A search therefore ends about 13.2 us after vtiq_ok rises. In the model
bench vddio ramps up with reset released at the start of the ramp, and
ready rises 13.95, 14.10 and 13.82 us after reset release at tt, ss_cold
and ff_hot (model, make model-params of commit 330ab55), against the
specification's 20 us.

A rising edge of cal restarts the search from reset's state, and ready is
low until it ends. A fall of vtiq_ok, for example when vddio collapses,
clears ready at once and holds the search until the rail is back. With vdd
and rst_n up before vddio the logic waits in its first phase, so it never
reports ready on a dead rail. The logic bench checks these sequences and
the trim code at both ends of its range (logic.failures 0, section 4.2).

8 Noise
=======

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. The comparator noise is therefore an estimate. The model
bench biases the bank's input at T8 on a rail source, runs .noise, and
divides the integrated output noise at t8 by the DC gain from the input.
The estimate is 69.8, 55.6 and 86.0 uV rms at tt, ss_cold and ff_hot
(model, make model-params of commit 330ab55), about 0.2% of an LSB. The
model draws this noise for every comparator decision from seeded random
numbers, so that the search's 8 samples a step have something to average.
The hold capacitor's kT/C noise, about 64 uV rms for 1 pF at 300 K, is not
included in the estimate.

9 Area
======

Only the TIQ bank is drawn. Its area is measured on the layout, and the
other blocks' areas are estimated from their device sizes, as the next
table shows.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Item
     - Area, um2
     - Basis
   * - TIQ bank, 17 slices
     - 5,516
     - measured, 210.46 by 26.21 um (signoff/tiq_bank.toml, commit 866171d)
   * - Rail capacitor, 1 nF of lv NMOS gate
     - 80,000
     - estimated, four devices of 2000 by 10 um of gate
   * - cap_cmim capacitors of the LDO and input path
     - 21,300
     - estimated, plate area, placed above the rail capacitor
   * - Pass device and other LDO devices
     - 3,000
     - estimated, 1600 um of hv PMOS in 80 fingers with its well
   * - rppd and rhigh resistors
     - 3,600
     - estimated, three times the resistor bodies
   * - Flip-flop row, encoder, clock buffer and switch
     - 1,500
     - estimated from device sizes
   * - Search logic
     - 10,800
     - estimated, 3,767 um2 of sg13g2_stdcell cells from synthesis at 35% utilisation (flow bench, commit 9903c9b)

The macro without the search logic is estimated at about 0.1 mm2, most of
it the rail capacitor. The cap_cmim plates are assumed to lie above the
MOS capacitor, since cap_cmim is built between Metal5 and TopMetal1.
