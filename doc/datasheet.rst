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
1 pF hold capacitor. A row of C2MOS flip-flops captures the thermometer
code at the rising clock edge, three-input majority gates remove single
bubbles, and a transmission-gate mux tree encodes the code into four
registered bits.

The blocks and their connections are shown below.

.. code-block:: text

    vin --[hv clamp]--+
                      +--[hv TG mux]--[bootstrapped lv switch]--+-- TIQ bank x15 --> C2MOS row --> MAJ3 --> mux tree --> C2MOS x4 --> d[3:0]
    vref -------------+   sel_ref          ck, ckb              |        |                 |
      |                                                   1 pF cap_cmim  vtiq              +--> t8 ---------+
      +--> RC filter --> LDO (followers, 5T OTA, hv PMOS pass, Miller cap, rppd string, tap tree)          |
                          ^ trim[4:0]     ^ vddio                       --> vtiq, vtiq_ok ----------------+--> search logic --> trim, sel_ref, ready
    clk --> clock buffer --> ck, ckb                                                   rst_n, cal --------+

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
