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
     - 1 while the LDO regulates (section 7)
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
     - 1 once a search has passed its check and the rail has settled
   * - cal_fail
     - logic
     - out
     - vdd
     - 1 once a search has failed its check, until a later search passes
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

Every figure of this section was printed by ``signoff``, one bench at one
corner, on the commit named in the run column. Commits 873bfac, 0c3d070
and 7f41a36 are each one ``signoff run`` of signoff/bamtiq.toml on a clean
clone, and
commit 8443f3f is ``make model-params`` and the logic bench on the model's
parameters of that run. The model's parameters of commits 0c3d070 and
7f41a36 come from ``make model-params`` on the blocks of each commit. Commit cb325c0 is
``signoff sim`` of ff_meta at the three corners, after its copy of the
bank's eighth output stage was brought up to the sized bank. The source column
says whether a figure comes from the extracted bank with the other blocks
as schematics that carry junction areas and estimated wire loads
(extracted), from schematics alone, from the real-number model with
parameters from block runs of the extracted bank, the LDO and the
track-and-hold at the same corner (model), or from the routed search logic
(routed). LSB figures use each corner's own LSB.

4.1 Static transfer
-------------------

The bank's DC transfer, read through the LDO and encoder at the trim code
that the search's DC rule finds, gives the figures below. The mismatch rows
run 30 fixed-seed samples at each corner.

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
     - bank_dc, 873bfac
   * - DNL after calibration
     - at most 0.5
     - 0.152
     - 0.040
     - 0.239
     - LSB
     - extracted
     - bank_dc, 873bfac
   * - INL after calibration, endpoint fit
     - at most 0.5
     - 0.194
     - 0.040
     - 0.267
     - LSB
     - extracted
     - bank_dc, 873bfac
   * - Missing codes, 30 mismatch samples
     - 0
     - 0
     - 0
     - 0
     - codes
     - extracted
     - bank_dc, 873bfac
   * - Non-monotonic steps, 30 mismatch samples
     - 0
     - 0
     - 0
     - 0
     - steps
     - extracted
     - bank_dc, 873bfac
   * - Worst DNL in 30 mismatch samples (stretch)
     - at most 0.5
     - 0.649
     - 0.718
     - 0.551
     - LSB
     - extracted
     - bank_dc, 873bfac

4.2 Conversion
--------------

The whole macro converts 256 samples of a full-scale 2 MHz sine at 100 MS/s
from the hand-over of the mux, at the trim code that the model's search
chose at that corner. The conversion error is each code against the code of
the bank's own transitions at the held voltage. The figures are given in
the next table.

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
   * - Conversion error at 2 MHz, 256 samples
     - at most 1
     - 1
     - 1
     - 1
     - LSB
     - extracted
     - whole, 873bfac
   * - Held input against source
     - at most 1
     - 0.318
     - 0.437
     - 0.282
     - LSB
     - extracted
     - whole, 873bfac
   * - Codes seen
     - 16
     - 16
     - 16
     - 16
     - codes
     - extracted
     - whole, 873bfac
   * - Codes off by one LSB, of 256
     -
     - 16
     - 18
     - 17
     -
     - extracted
     - whole, 873bfac
   * - Trim code from the model's search
     -
     - 17
     - 17
     - 13
     -
     - model
     - whole, 873bfac
   * - Peak rail disturbance while converting
     -
     - 16.6
     - 9.2
     - 19.2
     - mV
     - extracted
     - whole, 873bfac
   * - Comparator resolution, one LSB step (project row)
     - at most 4.0
     - 5.91
     - 9.21
     - 4.49
     - ns
     - extracted
     - bank_resolution, 873bfac
   * - Metastable t8 captured, off by more than 0 LSB
     - 0
     - 0
     - 0
     - 0
     - LSB
     - schematic
     - ff_meta, cb325c0
   * - Metastable t8 levels not resolved
     - 0
     - 0
     - 0
     - 0
     - levels
     - schematic
     - ff_meta, cb325c0

The comparators' resolution row is the project's own, and comparator 15
alone misses it at every corner (section 11).

4.3 Rail
--------

The LDO's figures with the extracted bank on its rail are given in the
next table.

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
   * - Mid-scale shift, 100 mVpp at 100 kHz on vddio
     - at most 0.25
     - 0.053
     - 0.083
     - 0.037
     - LSB
     - extracted
     - ripple, 873bfac
   * - Phase margin, trim 16, bank input at vref, 0 to 1 mA added load
     - at least 45
     - 82.1
     - 73.7
     - 77.4
     - deg
     - extracted
     - ldo_loop, 873bfac
   * - Crossover at 0 mA
     -
     - 1.46
     - 1.32
     - 1.74
     - MHz
     - extracted
     - ldo_loop, 873bfac
   * - Gain margin, worst load
     -
     - 15.3
     - 11.1
     - 15.8
     - dB
     - extracted
     - ldo_loop, 873bfac
   * - Start-up, vddio at 90% to rail within 1%
     - at most 5
     - 0.78
     - 0.86
     - 0.71
     - us
     - extracted
     - ldo_startup, 873bfac
   * - Rail peak at start-up
     -
     - 1.44
     - 1.40
     - 1.46
     - V
     - extracted
     - ldo_startup, 873bfac
   * - Rail time constant, 8-code step
     -
     - 162
     - 189
     - 136
     - ns
     - extracted
     - model, 8443f3f

The margin is lower with the bank's input at the ends of its range, where
the bank draws least.

4.4 Calibration and dynamic figures
-----------------------------------

The model runs the search logic from power-up and converts a full-scale
sine just below Nyquist. Its figures are given in the next table.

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
   * - Calibration error after the search
     - at most 0.5
     - 0.013
     - 0.073
     - 0.063
     - LSB
     - model
     - model, 7f41a36
   * - Start-up, vddio passing 3.0 V to ready
     - at most 20
     - 16.61
     - 16.91
     - 16.20
     - us
     - model
     - model, 7f41a36
   * - Model against transistors, 15 transitions
     - at most 0.25
     - 0.018
     - 0.024
     - 0.017
     - LSB
     - model
     - model, 7f41a36
   * - SNDR, full scale at 49.78 MHz (stretch)
     - at least 24
     - 24.89
     - 22.04
     - 25.49
     - dB
     - model
     - model, 7f41a36
   * - Track time constant with the bank
     -
     - 0.65
     - 0.79
     - 0.62
     - ns
     - schematic
     - model, 7f41a36

4.5 Search logic
----------------

The search logic's figures are given in the next table. The logic bench
runs the RTL against the model at each corner's parameters in one run, and
the flow bench times the kit's slow and fast Liberty corners itself.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 10 12 18

   * - Parameter
     - Limit
     - Figure
     - Unit
     - Source
     - Run
   * - Failed checks of the logic bench at the three corners' parameters
     - 0
     - 0
     - checks
     - model
     - logic, 7f41a36
   * - Unknown outputs after reset
     - 0
     - 0
     - outputs
     - RTL
     - logic, 7f41a36
   * - Router DRC markers
     - 0
     - 0
     - markers
     - routed
     - flow, 7f41a36
   * - Setup slack at 100 MHz, slow and fast Liberty, 5% derate
     - at least 0
     - 3.499
     - ns
     - routed
     - flow, 7f41a36
   * - Hold slack, slow and fast Liberty, 5% derate
     - at least 0
     - 0.107
     - ns
     - routed
     - flow, 7f41a36

4.6 Device stress and junctions
-------------------------------

The stress rows take the worst of Vgs, Vgd, Vgb and Vds of every device.
The forward-bias rows take the worst forward voltage of every MOS junction
and of the isolated well. whole reads them from the hand-over on, and
overrange with vin at 0, at vddio and alternating between them every
sample. The figures are given in the next table.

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
   * - lv device stress while converting
     - at most 1.65
     - 1.396
     - 1.433
     - 1.562
     - V
     - extracted
     - whole, 7f41a36
   * - hv device stress while converting
     - at most 3.3
     - 2.839
     - 2.780
     - 3.078
     - V
     - extracted
     - whole, 7f41a36
   * - Junction forward bias while converting (project row)
     - at most 0.3
     - 0.195
     - 0.324
     - 0.242
     - V
     - extracted
     - whole, 7f41a36
   * - lv device stress, vin at 0 and vddio
     - at most 1.65
     - 1.444
     - 1.392
     - 1.564
     - V
     - extracted
     - overrange, 7f41a36
   * - hv device stress, vin at 0 and vddio
     - at most 3.3
     - 2.842
     - 2.774
     - 3.062
     - V
     - extracted
     - overrange, 7f41a36
   * - Junction forward bias, vin at 0 and vddio
     - at most 0.3
     - 0.204
     - 0.188
     - 0.244
     - V
     - extracted
     - overrange, 7f41a36
   * - lv device stress at power-up, both supply orders
     - at most 1.65
     - 1.413
     - 1.273
     - 1.576
     - V
     - extracted
     - powerup, 7f41a36
   * - hv device stress at power-up, both supply orders
     - at most 3.3
     - 3.060
     - 2.890
     - 3.153
     - V
     - extracted
     - powerup, 7f41a36
   * - Junction forward bias at power-up (project row)
     - at most 0.3
     - 0.212
     - 0.268
     - 0.256
     - V
     - extracted
     - powerup, 7f41a36
   * - Rail peak at power-up
     -
     - 1.230
     - 1.220
     - 1.234
     - V
     - extracted
     - powerup, 7f41a36

At ss, -40 C and vddio 3.6 V, overrange gives 1.458 and 1.604 V on lv
devices with vdd at 1.08 and 1.32 V, 3.037 V on hv devices and 0.188 and
0.234 V of forward bias (extracted bank, signoff run of commit 7f41a36).
The 1.604 V is on
xbup, whose well follows boott down at the start of hold against the
junctions of xpgoff, which now sits in that well (doc/failures.rst,
sections 1.15 and 1.18). The power-up bench at the same corner gives 1.382
and 1.581 V on lv devices, 3.203 and 3.206 V on hv devices and 0.249 and
0.268 V of forward bias, and a rail peak of 1.223 and 1.219 V, in the same
run. The forward bias of whole at ss_cold, 0.324 V, is on a stack node of
the encoder and misses the project's 0.3 V row (section 11).

4.7 Near Nyquist
----------------

The whole macro converts 256 samples of a full-scale sine of 127 cycles,
49.61 MHz, at 100 MS/s, at the trim code of the model's search and with
the bank's own DC transitions at that code. The record starts 16
conversions after the hand-over of the mux. An ideal quantizer at the
same transitions, applied to the held voltage at the read instant and to
the source at the sampling edge, shows what the track-and-hold and the
bank each cost. The held voltage's gain and delay come from a sine fit to
the source, and the residual is the held voltage against its own best-fit
sine. th_track steps the input path and bank from 0.15 to 1.05 V, and
th_aperture reads the switch at 64 sampling edges of a 48.4 MHz sine from
0.3 to 0.9 V. The nyquist figures at tt and ff_hot come from ``signoff
sim`` of nyquist on commit bb76654 at reltol 1e-4. At ss_cold the bench
stopped at the isolated well's diode with gear at reltol 3e-4 on commit
6bcce4e, whose input path is that of commit bb76654, and its run on commit
c58bcd3, which falls back to trap, ran through with trap at reltol 3e-4.
th_track ran on commit bb76654 and th_aperture on commit 6bcce4e. The figures are given in the
next table.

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
   * - SNDR of the codes
     - at least 24
     - 24.13
     - 22.59
     - 24.82
     - dB
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - SFDR of the codes
     -
     - 32.85
     - 28.48
     - 36.11
     - dB
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - ENOB of the codes
     -
     - 3.716
     - 3.460
     - 3.831
     - bits
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - SNDR, ideal quantizer on the held voltage
     -
     - 25.03
     - 24.90
     - 24.96
     - dB
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - SNDR, ideal quantizer on the source
     -
     - 25.54
     - 25.64
     - 25.33
     - dB
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Held gain against the source
     -
     - 0.9674
     - 0.9591
     - 0.9702
     -
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Held delay against the source
     -
     - 528.4
     - 527.1
     - 526.3
     - ps
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Residual after gain, offset and delay, peak
     - at most 0.5
     - 0.330
     - 0.336
     - 0.314
     - LSB
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Held error against the source, raw
     -
     - 1.415
     - 1.411
     - 1.417
     - LSB
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Hold node second harmonic
     - at most -40
     - -33.6
     - -32.2
     - -34.5
     - dBc
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Hold node third harmonic
     - at most -40
     - -38.2
     - -37.9
     - -39.1
     - dBc
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Codes seen
     - 16
     - 16
     - 15
     - 16
     - codes
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Codes off the held voltage's ideal code, of 256
     -
     - 23
     - 41
     - 16
     -
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Peak rail disturbance
     - at most 6
     - 8.35
     - 7.72
     - 8.65
     - mV
     - extracted
     - nyquist, bb76654 and c58bcd3
   * - Track time constant, 0.15 to 1.05 V
     - at most 0.8
     - 0.776
     - 0.662
     - 0.762
     - ns
     - extracted
     - th_track, bb76654
   * - Opening of the switch after the sampling edge
     -
     - 147.5
     - 221.4
     - 121.2
     - ps
     - extracted
     - th_aperture, 6bcce4e
   * - Spread of that opening over 0.3 to 0.9 V
     - at most 40
     - 8.7
     - 27.8
     - 3.2
     - ps
     - extracted
     - th_aperture, 6bcce4e
   * - Switch gate-source voltage, lowest
     -
     - 1.037
     - 0.938
     - 1.128
     - V
     - extracted
     - th_aperture, 6bcce4e
   * - Spread of that voltage over 0.3 to 0.9 V
     - at most 0.08
     - 0.040
     - 0.034
     - 0.045
     - V
     - extracted
     - th_aperture, 6bcce4e

The rows with a limit are the project's own. The hold node's harmonics,
the rail disturbance and the rows that miss at a corner stand in
signoff/pending (section 11). The track-and-hold alone, with a linear 1 pF
load in place of the bank, gives a second harmonic of about -46 dBc on a
scratch deck of the input path (doc/failures.rst, section 1.31). The rest
comes from the bank's first stages in the hold phase.

With the power of section 6 and the ENOB near Nyquist above, the Walden
figure of merit P / (2^ENOB x fs), with vddio's power counted, is given in
the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Power, mW
     - ENOB near Nyquist
     - FoM, pJ per step
     - Run
   * - tt
     - 2.00
     - 3.716
     - 1.52
     - section 6 and nyquist
   * - ss_cold
     - 1.23
     - 3.460
     - 1.12
     - section 6 and nyquist
   * - ff_hot
     - 3.28
     - 3.831
     - 2.30
     - section 6 and nyquist

5 Mid-scale transition before and after trim
=============================================

Before the search the rail sits at code 16, and the mid-scale transition
T8, referred to the input through the track-and-hold's pedestal, lies away
from vref by the amounts in the next table. The search then moves the rail
by up to 16 codes of about 7.7 mV each, which moves T8 by about 3.7 mV a
code. The error after trim is model.cal_error_lsb. Every figure of the
table comes from the model bench, whose parameters come from block runs of
the extracted bank, the LDO and the track-and-hold at that corner (model,
``make model-params`` of commit 8443f3f at the sign-off corners, and
crossings/crossings.toml on commit 032e4f2 at the skewed corners, before
the rail run held each code 1.5 us).

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 10 16 12

   * - Corner
     - T8 - vref at code 16, mV
     - T8 - vref at code 16, LSB
     - Trim code
     - Error after trim, LSB
     - Run
   * - tt
     - -4.6
     - -0.14
     - 17
     - 0.015
     - 8443f3f
   * - ss_cold
     - -6.3
     - -0.26
     - 17
     - 0.089
     - 8443f3f
   * - ff_hot
     - 10.3
     - 0.24
     - 13
     - 0.058
     - 8443f3f
   * - sf, -40 C
     - 18.8
     - 0.66
     - 11
     - 0.073
     - 032e4f2
   * - sf, 85 C
     - 31.8
     - 0.82
     - 8
     - 0.052
     - 032e4f2
   * - fs, -40 C
     - -32.0
     - -1.13
     - 23
     - 0.111
     - 032e4f2
   * - fs, 85 C
     - -21.8
     - -0.57
     - 21
     - 0.030
     - 032e4f2

The skewed corners move T8 most, because a TIQ's switching point follows
the ratio of its NMOS and PMOS strengths. The widest spread, 64 mV from fs
at -40 C to sf at 85 C, stays within the trim range, and the chosen codes
stay at least 8 codes from either end.

Mismatch moves T8 as well. bank_dc reads T8 of the bank alone, without the
track-and-hold, against vref at code 16 in each of its 30 mismatch samples
at each corner. The spread is given in the next table (extracted, signoff
run of commit 873bfac).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 20

   * - Corner
     - Nominal, mV
     - Least, mV
     - Greatest, mV
     - Mean, mV
     - Standard deviation, mV
   * - tt
     - -8.8
     - -19.1
     - 3.3
     - -9.4
     - 5.7
   * - ss_cold
     - -8.9
     - -19.0
     - 3.0
     - -9.6
     - 5.7
   * - ff_hot
     - 4.7
     - -7.2
     - 17.1
     - 3.3
     - 6.0

The greatest distance from vref over the samples, 19.1 mV, is about 5
codes of trim, so every sample lies well inside the trim range. The error
after trim in the mismatch samples is not simulated, since the model takes
the nominal bank's transitions.

6 Power
=======

whole reads the mean power from vdd and vddio over its 256 conversions at
100 MS/s. The specification sets its limit, 4 mW, at tt. The figures and
their split between the supplies are given in the next table (extracted,
signoff run of commit 873bfac, split from the same run's supply currents).

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 16 18

   * - Corner
     - Total, mW
     - From vddio, mW
     - From vdd, mW
     - vddio current, mA
   * - tt
     - 2.00
     - 1.92
     - 0.08
     - 0.58
   * - ss_cold
     - 1.23
     - 1.17
     - 0.06
     - 0.39
   * - ff_hot
     - 3.28
     - 3.18
     - 0.10
     - 0.88

Most of the power is the bank's static current, which the LDO draws from
vddio. A TIQ conducts through both its devices while its input lies near
its switching point, and the held input always lies among the 15 first
stages' switching points. The vddio share also holds the bias of the LDO
and of the input path. The clock buffer, flip-flop row and encoder draw
the vdd share. The search logic is not included.

7 Start-up and calibration
==========================

7.1 Regulation flag
-------------------

vtiq_ok means that the LDO regulates. It is the AND of two conditions. A
comparator sets the first while a divider of vddio stands above the
filtered vref, with hysteresis from a switched divider resistor. A replica
of the pass device's source-gate voltage sets the second while the pass
device carries no more than regulation ever needs, so it clears in
dropout and while the loop slews at start-up. Both must hold for about
1.7 us before vtiq_ok rises, and either one failing clears it at once.
With vddio first, the hold-off runs out while vdd is absent, so vtiq_ok
rises as soon as vdd arrives, before the rail has settled at the reset
code. The search's start wait covers that settling. The hold-off
outlasts the rail's overshoot of about 0.24 V after a vddio ramp of
1 us. The flag's comparisons run in the vdd domain. While vdd ramps with
vddio absent, vtiq_ok can follow vdd for a time, so it must not be read
as a sign that vddio is present.

The next table gives the flag's trips and the rail while it is high. The
slow ramp is ldo_ramp, vddio rising from 0 in 200 us and falling at the
same slope, with 100 mVpp of 100 kHz ripple on it. The fast ramp is
ldo_startup, vddio rising in 1 us. Both hold the trim at 16 and the
bank's input at vref (extracted bank, signoff run of commit 0c3d070).

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 7 24

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Run
   * - vddio at which vtiq_ok rises, slow ramp
     - at most 2.85
     - 2.645
     - 2.561
     - 2.703
     - V
     - ldo_ramp
   * - vddio at which vtiq_ok falls, slow ramp
     -
     - 2.389
     - 2.331
     - 2.464
     - V
     - ldo_ramp
   * - Edges of vtiq_ok over the slow ramp
     - at most 2
     - 2
     - 2
     - 2
     - edges
     - ldo_ramp
   * - Rail's worst distance while vtiq_ok is high, slow ramp
     - at most 1
     - 0.470
     - 0.520
     - 0.483
     - %
     - ldo_ramp
   * - Rail's worst distance while vtiq_ok is high, fast ramp
     - at most 1
     - 0.070
     - 0.109
     - 0.055
     - %
     - ldo_startup
   * - vtiq_ok after the fast ramp's start
     -
     - 2.50
     - 2.60
     - 2.25
     - us
     - ldo_startup

The replica clears the flag above about 3.3, 2.7 and 3.9 mA of added
load on the rail at tt, ss_cold and ff_hot and sets it again below about
2.3, 1.9 and 2.6 mA (DC sweeps of an added load on the LDO of commit
c6569b3, schematic, scratch decks that are not benches of the project). The flag
stays high through 100 mVpp of 100 kHz ripple on vddio at 3.0 V and
through the search's code steps (ldo_ramp and the model's rail run). The
flag draws 1.6 to 4.3 uA from vddio and 4 to 12 uA from vdd (operating
points of the same scratch decks, schematic).

7.2 Search
----------

The search logic runs on clk. Reset holds trim at 16 and sel_ref at 1, so
the mux passes vref to the track-and-hold and the bank compares the held
reference with T8. cal and vtiq_ok pass two-flop synchronisers, and t8 is
registered once more inside the logic. Once the synchronised vtiq_ok is
high, the search waits 2.56 us and then decides the five trim bits from
the MSB. Each bit is set, the rail settles, and t8 is counted over 8
samples. The bit is kept when at least 4 of them read 1, since t8 = 1
means that vref lies above T8 and the rail must rise.

The search then checks its result. It counts t8 in the same way one code
below the chosen code c and two codes above it, at most 31. The check
passes when t8 reads 1 below and 0 above, so the trip lies within the
bracket. A code of 0 or 31 fails at once. The bracket lies a code away
from either trip next to c, so the comparator's noise cannot decide it.
On a pass the logic returns trim to c, clears sel_ref and raises ready
once the rail has recovered. On a failure it raises cal_fail, leaves
trim at c and sel_ref at 1 and keeps ready low. cal_fail stays high until
reset or a later search that passes. A stuck t8, a vref beyond the trim
range and a rail that never reaches its codes all end in cal_fail.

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
     - 256
     - 2.56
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
   * - Check, at c - 1 and at c + 2, 160 cycles and 8 samples each
     - 336
     - 3.36
     - c - 1, c + 2
     - 1
     - 0
   * - Recovery after the hand-over
     - 128
     - 1.28
     - c
     - 0
     - 0
   * - Converting
     -
     -
     - c
     - 0
     - 1

A search therefore ends about 14.0 us after vtiq_ok rises. In the model
bench vddio ramps up in 1 us with reset released at the start of the
ramp, and ready rises 16.61, 16.91 and 16.20 us after vddio
passes 3.0 V at tt, ss_cold and ff_hot (model, signoff run of commit
7f41a36), against the specification's 20 us. At ss_cold vddio's final
value is 3.0 V, reached at the end of the ramp. The start wait is shorter
than the 5.12 us of earlier versions, since vtiq_ok now rises only after
its own hold-off with the rail within about 1 mV of its final value when
vdd is up before vddio.

7.3 Supply order and slow ramps
-------------------------------

Either supply may come first. vddio must take at least 1 us to rise from
0 V to its final value, the ramp for which the stress rows of section 4.6
and the flag's hold-off are shown. A faster ramp overshoots the rail
further. With vdd first, vtiq_ok stays low and the logic waits in its
first phase until vddio has passed the flag's trip and the hold-off has
run. With vddio and vref first, the LDO regulates from vddio alone, the
flag is low while vdd is absent, and the logic starts once vdd, rst_n and
then vtiq_ok are up. With vref absent the rail stays near 0 V until vref
arrives. On a slow vddio ramp the flag rises only near 2.6 V, with the
rail regulated, so the search never runs on a rail that follows vddio.
The logic bench runs the search against the model at each corner's
parameters on vddio ramps of 1 us, 200 us and 2 ms, and each ends with
ready high, cal_fail low and the mid-scale transition within 0.5 LSB of
vref (logic, signoff run of commit 7f41a36).

A fall of vtiq_ok while converting, for example when vddio dips below the
flag's falling trip, clears ready at once and holds the search until the
flag is back, after which the search reruns from the start. The logic
bench dips vddio to 1.5 V for 20 us and checks that the rerun ends within
the calibration row. A rising edge of cal also restarts the search. The
code is found at the temperature and supplies of the search, so cal must
be raised again after a large change of temperature.

The powerup bench ramps vdd and vddio in 1 us in both orders, 3 us apart,
with vin at 0 and at vddio, and reads every junction and device of the
input path, clock buffer, LDO and bank over the run. Its figures are
given in section 4.6. The currents that each supply draws while the
other is absent are given in the next table (powerup, settled values,
extracted bank, signoff run of commit 7f41a36). The vdd current with vddio absent includes
the clock buffer at 100 MHz, and the vddio current with vdd absent is
mostly the LDO and the bank, which keep running.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Condition
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - From vdd, vddio at 0 V, clock running
     - 57.0
     - 47.8
     - 69.9
     - uA
   * - From vddio, vdd at 0 V
     - 630
     - 325
     - 1131
     - uA

The input path's clamp bias starts with vddio. After a vddio ramp of 1 us,
a 1.05 V input reaches the clamp's output within 5% after 3.84, 2.17 and
1.30 us at ss_cold, tt and ff_hot (th_startup, schematic, on the input
path of commit 128c050), so the input passes well before ready rises.

8 Noise
=======

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. The comparator noise is therefore an estimate. The model
bench biases the bank's input at T8 on a rail source, runs .noise, and
divides the integrated output noise at t8 by the DC gain from the input.
The estimate is 69.8, 55.6 and 86.0 uV rms at tt, ss_cold and ff_hot
(model, make model-params of commit 8443f3f), about 0.2% of an LSB. The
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

10 Curves
=========

The curves below are drawn by ``make plots``, which runs bank_dc,
ldo_loop, ldo_startup and model at tt through ``signoff sim`` and plots
their output with bamtiq/plots.py. They come from commit 6bcce4e, except
the frequency plot, whose runs the text beside it names.

The bank's DC transfer at the trim code of the search is shown below
(extracted bank, LDO and encoder as schematics).

.. image:: plots/bank_transfer.png

Its DNL and INL after calibration are shown below (extracted).

.. image:: plots/bank_linearity.png

The LDO's loop gain and phase with the bank on the rail are shown below
(extracted bank, LDO as a schematic).

.. image:: plots/ldo_loop.png

The rail's start-up after a vddio ramp is shown below (extracted bank,
LDO as a schematic).

.. image:: plots/ldo_startup.png

The model's output spectrum for a full-scale sine just below 50 MHz is
shown below (model).

.. image:: plots/model_spectrum.png

SNDR, SFDR and ENOB against input frequency at tt are shown below. The
points come from the transistor bench nyquist, extracted bank, gear at
reltol 1e-4. Those at 12.1 and 24.6 MHz ran from plots/frequency.toml on
commit 707ac7e, whose input path differs from the final one only in the
bootstrap's leakers (doc/failures.rst, section 1.30), and the one at
49.6 MHz is the run of section 4.7 at tt on commit bb76654. That point
passed the 60 minutes that plots/frequency.toml then gave a run, on a
loaded machine. The lines come from the model on the same sine at 4096
samples (model, ``make plots`` on commit 6bcce4e).

.. image:: plots/nyquist_frequency.png

The drawn bank, 17 slices at a pitch of 12.38 um, is shown below
(``make layout-png``).

.. image:: ../layout/tiq_bank.png

11 Rows not met and limitations
===============================

The rows in the next table are not met. Each stands in signoff/pending
with its figure and reason, and each row of the specification or the
project also with its attempts and the analysis that shows it out of
reach. The project rows and block goals are the project's own. The
specification's rows are all met except the two stretch rows, which gate
nothing. The figures come from the runs of section 4 and, for the block
goals, from doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 44

   * - Row
     - Limit
     - Best figure
     - Reason
   * - bank_resolution (project row)
     - at most 4.0 ns
     - 4.49 ns at ff_hot, 9.21 ns at ss_cold
     - Comparator 15's PMOS works below threshold at the top of the range. Comparators 1 to 14 resolve within 4.9 ns at ss_cold, and conversion is met at every corner.
   * - whole_forward_bias (project row)
     - at most 0.3 V
     - 0.196 V at tt, 0.324 V at ss_cold
     - A stack node of an encoder gate is kicked past vdd when both inputs of a series pair switch together. The kit's own two-input gates reach 0.42 V in the same case.
   * - dnl_mismatch (stretch)
     - at most 0.5 LSB
     - 0.551 LSB at ff_hot, 0.718 LSB at ss_cold
     - Misses in 2, 1 and 2 of 30 samples at tt, ss_cold and ff_hot. Adjacent transitions differ by about 4 mV rms, and 0.5 LSB at ss_cold is about 3 standard deviations. A bank sized for 2.0 mV met the row but slowed comparator 15 past 10 ns at tt.
   * - sndr_nyquist (stretch)
     - at least 24 dB
     - 25.46 dB at ff_hot, 21.74 dB at ss_cold
     - Comparator 15 needs more than the 4.65 ns from the sampling edge to the capture at ss_cold for overdrives below about 1.2 LSB.
   * - nyquist_hold_h2 and nyquist_hold_h3 (project rows)
     - at most -40 dBc
     - -34.5 dBc at ff_hot, -32.2 dBc at ss_cold (second harmonic)
     - The bank's first stages kick the held node as they settle in the hold phase, and the bank's input capacitance falls above T15. The track-and-hold alone with a linear load gives about -46 dBc (doc/failures.rst, section 1.31).
   * - nyquist_sndr and nyquist_codes_seen (project rows)
     - at least 24 dB, 16 codes
     - 22.59 dB and 15 codes at ss_cold
     - Comparator 15 resolves one LSB in 9.2 ns at ss_cold, beyond the hold phase, and the hold node's distortion takes the rest.
   * - nyquist_vtiq_disturbance (project row) and vtiq_disturbance (block goal)
     - at most 6 mV
     - 8.35 mV at tt near Nyquist, 9.2 mV at ss_cold and 19.2 mV at ff_hot at 2 MHz
     - The bank's current swings with the input. conversion is met at every corner.
   * - th_hold_kick (block goal)
     - at most 2.5 mV
     - 0.04 mV at ff_hot, 2.59 mV at ss_cold
     - Comparator 14 settling pulls the held node in the still case against which the steps are read (crossings, commit bb76654).
   * - th_track_hot (block goal at crossings)
     - at most 0.8 ns
     - 0.762 ns at ff_hot, 0.899 ns at ff_hot_supplies_low
     - The clamp at 1.05 V and the top comparators' capacitance near their transitions slow the top steps at three hot crossings. The sign-off corners and every cold crossing meet it (crossings, commit bb76654).
   * - boosted_node_leaks (design review W3)
     - no resistor body on a boosted node
     - two rhigh leakers remain
     - MOS leakers that conduct only while vdd is absent left the bottom plate's well forward-biased by 0.32 V at tt in a power-up with vddio first, and were not kept (doc/failures.rst, section 1.30).
   * - th_held_error (block goal)
     - at most 2.5 mV
     - 12.3 mV at ss_cold_vddio_high, at every crossing above it (crossings, commit bb76654)
     - The switch's charge and the pedestal cancellation leave 6 to 12 mV that varies with the level. held_input is met at every corner.
   * - ff_row_setup (block goal)
     - at most 0.3 ns
     - 0.352 ns at ss_cold, 0.430 ns at ss_cold_vdd_high
     - The worst figures come with the bank's output stages on a 1.08 V rail. meta_capture and meta_resolved are met, and so is conversion.


The following limitations apply to the figures of this datasheet.

* Only the TIQ bank is drawn and extracted. The other blocks are
  schematics with junction areas and estimated wire loads.
* The comparator noise is an estimate from .noise, and the model draws it.
  ngspice's transient runs are noiseless.
* The calibration, start-up and spectrum figures come from the model. The
  model agrees with the extracted bank within model.agreement_lsb at the
  chosen trim code.
* The search takes 1403 cycles with its check, where the architecture
  counts 1490 without one (Bamtiq architecture, section 3.5), since the
  MSB's trial code is the reset code and needs no settling wait, and
  vtiq_ok's own hold-off allows a start wait of 2.56 us.
* The stress rows of whole are read from the hand-over to the sine on.
  The powerup bench covers the power-up of the input path, clock buffer,
  LDO and bank in both supply orders, without the flip-flop row and
  encoder.
* A vddio fall of 1 us with the rail charged is not covered by a bench.
  Scratch runs showed the rail falling 8 to 19% before vtiq_ok fell, and
  the pass device's drain junction on vtiq forward-biased by up to 0.74 V
  while vddio fell below the rail. signoff/pending lists it as
  vddio_fast_fall.
