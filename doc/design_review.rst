..
   ----------------------------------------------------------------------------
   design_review.rst : design review findings and their cover
   ----------------------------------------------------------------------------

=====================
Bamtiq design review
=====================

1 Findings of the first review
==============================

The plan was reviewed against the specification before design work began.
The figures in its failing cases are estimates worked from the plan, not
simulation results.
Each finding below gives the case that fails, its severity, the fix taken
and the bench and row that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bank sized at tt for 0.40 Vpp shrinks to about 0.25 Vpp at ss_cold,
       because the search holds the rail while Vtn + abs(Vtp) rises.
     - High
     - The sizing script solves the widths at ss_cold at the rail that the
       search settles on there, and checks all transitions at three corners.
       The input path covers 0.15 to 1.05 V.
     - bank_dc rows dnl, inl and full_scale at every corner, and the sizing
       report (make bank).
   * - R2
     - With only the string's current in the pass device, the LDO crosses
       over near 190 kHz. Ripple, start-up and tap settling all miss.
     - High
     - A 0.3 mA sink on the rail, mirrored from the bias, and Miller
       compensation for a crossover of at least 0.7 MHz.
     - ldo_loop at 0, 0.1 and 1 mA, ripple and ldo_startup. The search's
       waits against settling wait for the model (pending).
   * - R3
     - The bank's current peaks at mid-scale and moves the rail by more than
       an LSB at 4 MHz.
     - High
     - The sizing script flattens the peak current of the comparators. The
       rail capacitor is 1 nF of lv gate. whole starts at the hand-over from
       vref to the sine.
     - whole rows conversion_tt and conversion, with vtiq_disturbance_mv
       printed.
   * - R4
     - With vdd up before vddio the search runs on a dead rail and reports
       ready.
     - High
     - The macro drives vtiq_ok, high once the rail passes about 0.9 V.
     - The detector is in the LDO. The logic bench case waits for the logic
       (pending).
   * - R5
     - A shifter on vddio puts 3.6 V across an hv gate, and an hv pull-down
       cannot flip at ss_cold.
     - Medium
     - The tap tree uses lv gates on vdd. The only shifter, for the mux, has
       lv pull-downs under hv cascodes on a select rail clamped near 3 V.
     - Rows whole_hv_stress and overrange_hv_stress, and the tap tree at
       ss_cold in bank_dc.
   * - R6
     - vin at the vddio rail reaches the thin-oxide switch and bank.
     - Medium
     - An hv NMOS clamp biased from vddio passes at most about 1.5 V. The
       switch's gate pull-down is cascoded.
     - overrange rows overrange_lv_stress and overrange_hv_stress.
   * - R7
     - sigma(Vm) of 4 mV fails the DNL stretch row in about a third of the
       samples.
     - Low
     - Budget of 3 mV with more area on the middle comparators. The present
       bank reaches 5.1 mV (six seeds, sizing report of make bank, schematic,
       commit 029f6c5), so the fix is not done yet.
     - bank_dc row dnl_mismatch (stretch, 30 samples).
   * - R8
     - The resolution time at ss_cold and the run time of whole were not
       shown.
     - Risk
     - A 4.0 ns resolution budget, and a timed 200 ns slice of whole before
       the full run.
     - whole at ss_cold and the run times in the README.

2 Cases of the second review
============================

A second reading of the plan raised four cases. Each was checked by the
shortest run that shows it. The table below gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - whole compares each code with the bank's transitions at the held
       voltage, so a T/H that clips or stays on vref still passes.
     - Holds for the plan. whole now also compares the held voltage with the
       source at every sampling edge, and counts the codes seen.
     - Project rows held_input (at most 1 LSB) and codes_seen (all 16).
   * - 2
     - At the rising clock edge a boosted gate can lead a held 0.2 V by
       about 2.1 V when the input jumps to 1.0 V.
     - Holds for the plan. The boost is staged through a 6 um hv device
       that lets the gate climb only as fast as the hold node follows, and
       the devices that see the bottom plate's dip are hv. With vin
       alternating between 0 and vddio every sample, the worst lv device
       sees 1.591 V and the worst hv device 3.117 V over the three corners
       (overrange, schematic, commit 08cad7c).
     - overrange with vin alternating between 0 and vddio every sample, rows
       overrange_lv_stress and overrange_hv_stress.
   * - 3
     - With slow NMOS and fast PMOS, T8 moves beyond the trim range once the
       mismatch budget is added.
     - Does not hold for this bank. The sizing report runs sf and fs at -40,
       27 and 85 C. T8 at code 16 moves from 0.567 to 0.635 V, and the rail
       that puts T8 on vref leaves at least 31 mV of T8 inside the trim
       range, beyond the 20 mV budget (sizing report of make bank,
       schematic, commit 029f6c5).
     - Sizing report (make bank). Calibration at sf and fs waits for the
       model (pending).
   * - 4
     - A thermometer bit left between levels at the rising edge can make the
       encoder read 0 or 15 at mid-scale.
     - Holds for a plain C2MOS row. Each thermometer flip-flop has clocked
       cross-coupled feedback on its master, closed from the rising edge.
       The input of a copy of comparator 8's output stage was stepped across
       the trip in steps as fine as 0.07 to 5 uV. At each corner all 63
       levels gave code 7 or 8, and every q8 reached a rail (ff_meta,
       schematic, commit 08cad7c).
     - ff_meta, project rows meta_capture and meta_resolved.
