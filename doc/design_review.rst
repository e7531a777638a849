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
     - ldo_loop at 0, 0.1 and 1 mA, ripple and ldo_startup. The model
       bench fits the rail's settling after 8-code steps at each corner,
       and the logic bench runs the search's waits against it (rows
       calibration, startup and search_bench).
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
     - The detector is in the LDO. The logic bench raises vdd and rst_n
       10 us before vddio, and lets vddio reach 90% during the MSB's wait,
       at each corner's parameters (row search_bench).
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
     - Sizing report (make bank), and the model bench at sf and fs at
       -40 and 85 C, whose calibration error is at most 0.105 LSB
       (doc/crossings.rst, section 8).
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

3 Findings of the review of the first cut
=========================================

The first cut (commit ff7656a, schematic) was read block by block and its
benches were run at crossings that the three sign-off corners do not
reach. The table below gives each finding as the project met it, its
severity, the fix and the bench and row that cover it. Figures in the
right-hand column come from the schematic of the input path with the
extracted bank, from the signoff sim runs named there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss, -40 C and vddio 3.6 V the select rail, held down by four hv
       PMOS diode drops, sat at 3.32 V and the clamp bias at 2.47 V. The
       mux saw 3.40 V gate to bulk and, with vin at vddio, the switch saw
       1.75 V gate to source.
     - High
     - A small regulator sets the select rail to 4.4 times vref and the
       clamp level to 2.1 times vref from one divider, so neither follows
       vddio or a threshold stack.
     - overrange rows overrange_lv_stress_io_high and
       overrange_hv_stress_io_high at ss, -40 C, vddio 3.6 V, vdd 1.08 and
       1.32 V: 1.533 V and 3.034 V (commit 98640bd).
   * - D2
     - The switch's isolated p-well floated through most of track, and the
       kit's isolbox was missing. The switch saw 1.66 V gate to bulk.
     - High
     - The well is driven by phase, and the kit's isolbox (10 by 12 um,
       86 fF) has its ring on vddio, above the clamped input.
     - overrange and whole stress rows, which include the switch's gate to
       bulk, and the forward-bias rows, which include the isolbox.
   * - D3
     - The stress figures could not see forward-biased junctions. bootb fell
       to -0.46 V and forward-biased four n+ junctions beside the bank.
     - Low
     - bamtiq/stress.py also reports the worst forward voltage of every MOS
       junction and of the isolbox, with tests in tests/test_stress.py.
     - Rows overrange_forward_bias, overrange_forward_bias_io_high and
       whole_forward_bias, at most 0.3 V. overrange gives at most 0.270 V
       (commit 98640bd).
   * - D4
     - In whole at ss_cold comparators 13 to 15 lagged the held voltage by
       up to two samples. conversion was 2 LSB, with 68 of 256 codes off by
       one.
     - High
     - The second stage of each comparator is a smaller restoring inverter,
       T8 is centred on a 1.23 V rail, and L comes from a sweep that times
       every comparator at ss_cold (doc/failures.rst, section 2.1).
     - Project row bank_resolution (4.0 ns), which comparator 15 misses at
       every corner and which stands in signoff/pending, and the rows
       conversion_tt and conversion, met at every corner.
   * - D5
     - The mux was NMOS only, where the specification names a transmission
       gate.
     - Medium
     - hv PMOS legs join both mux NMOS. Their wells sit on a divider tap
       0.4 V above the clamp level, held by 1 pF.
     - overrange and whole hv stress rows.
   * - D6
     - Three block benches included the standard cells by an absolute kit
       path. overrange ran the bank on an ideal rail with no load. The T/H
       pedestal took about 0.6 LSB of held_input.
     - Low
     - The standard cells come through the configuration's include from
       $PDK_ROOT. overrange takes the rail from the LDO and loads the bank
       with the flip-flop row and clock buffer. A small capacitor driven in
       antiphase cancels about half of the switch's channel charge.
     - overrange, and the whole row held_input.

4 Findings of the work on the model and the input path
======================================================

The model bench, the hold and start-up benches of the track-and-hold and
the whole bench at ss_cold found the faults below. None changes the
architecture. The table gives each finding as the project met it, its
severity, the fix and the bench and row that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - At ss_cold the switch stayed on for 2 to 3.5 ns after the sampling
       edge, and a step of the source in the hold phase moved the held
       node by up to 297 mV.
     - High
     - A 55 fF capacitor lifts passg at the sampling edge, and the gate
       cascode is twice as wide (doc/failures.rst, section 1.9).
     - th_hold at the sign-off corners, block goal th_hold_kick, which
       stands in signoff/pending at 2.95 mV at ss_cold against 2.5 mV.
   * - D8
     - After a vddio ramp the clamp gate took 22 us to pass the input at
       tt and more than 30 us at ss_cold, while ready rises after about
       14 us.
     - High
     - The clamp replica carries 4 uA, and a matched sink returns its
       current from the divider tap (doc/failures.rst, section 1.12).
     - th_startup at the sign-off corners, block goal th_clamp_startup of
       10 us.
   * - D9
     - Stack nodes of the flip-flops and of the encoder's gates were
       kicked 0.32 to 0.40 V past a rail at ss_cold, past the project's
       0.3 V forward-bias row.
     - Low
     - Each flip-flop stage is a static inverter and a transmission gate.
       The encoder's gates keep their series pairs, with the bit that
       switches last beside the rail (doc/failures.rst, sections 4.4 and
       4.5).
     - ff_junction, and whole_forward_bias, which stands in
       signoff/pending at ss_cold.
   * - D10
     - ngspice fell back without a message to a transient operating point
       when Newton failed, and whole once started with the select circuit
       or the clamp gate in a wrong state.
     - Medium
     - whole seeds its operating point from the input path, holds the
       input path's nodes at the seed for the operating point, and fails
       unless the select and the clamp gate start where they belong
       (doc/failures.rst, sections 1.8 and 1.11). th_track does the same
       (section 1.10).
     - whole at every corner, th_track at the crossings.

5 Findings of the review of the built specification
===================================================

A review of power-up, calibration and supply states found the faults
below on the built macro. The table gives each finding with its failing
case, its severity, the fix and the bench and row that cover it. The
figures of the failing cases are those of the review, on the blocks as
they were before the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With vdd up and vddio ramping in 200 us, vtiq_ok rose at vddio
       0.86 to 0.99 V, while the rail still followed vddio. The search
       ran on an unregulated rail, ended at trim 31 with ready high, and
       left T8 1.45 to 1.83 LSB from vref.
     - High
     - vtiq_ok is the regulation flag of the LDO. A vddio comparator
       against vref with hysteresis and a replica of the pass device's
       source-gate voltage must both hold for about 1.6 us before it
       rises, and either failing clears it at once. The model takes its
       trips, band and hold-off from a fast and a slow block run, and the
       search starts 2.56 us after the synchronised flag.
     - ldo_ramp rows rail_after_ok, ok_rise_vddio and ok_edges and the
       ldo_startup row rail_after_ok_fast at every corner, the last with
       the planted fault holdoff_cap_slipped. The logic bench's cases of 1 us, 200 us and 2 ms ramps and
       of a vddio dip, in search_bench. startup and calibration.
   * - P2
     - With vddio up before vdd, the isolbox ring on vddio coupled the
       switch's isolated p-well up to 1.27 V, and the switch's junctions
       were forward-biased by up to 0.80 V.
     - High
     - A 500 kohm rhigh leaker, xwleak, holds the well at vss while vdd is
       absent and draws at most 2.6 uA from track in the track phase. The
       well of the bootstrap PMOS pair takes the higher of vdd and boott
       until the bootstrap capacitor is charged (doc/failures.rst, section
       1.14).
     - powerup rows powerup_forward_bias at every corner and at ss_cold
       with vddio 3.6 V.
   * - P3
     - With vdd up and vddio absent, xpgoff's p+ terminals on vdd sat up
       to 0.83 V above its well on nwt, and drew up to 9.3 uA from vdd.
     - Medium
     - xpgoff's well is bootw, the bootstrap pair's well, which stands at
       the higher of vdd and boott and never below vdd once vdd is up. A
       1 Mohm rhigh carries bootw up a vdd ramp, and another holds the
       switch gate on the bottom plate while vdd is absent
       (doc/failures.rst, sections 1.15, 1.20 and 1.21).
     - powerup, in its case of vdd up with vddio at 0.
   * - P4
     - A stuck t8 or a vref beyond the trim range ended the search at an
       end code with ready high and no other sign.
     - Medium
     - After the last step the logic counts t8 one code below the chosen
       code and two above it. A new output, cal_fail, rises when t8 does
       not read 1 below and 0 above, or the code is 0 or 31, and ready
       stays low until a later search passes.
     - The logic bench's cases of t8 stuck at 0 and at 1, of vref beyond
       each end of the trim range and of vref on a trip, in search_bench.
       cal_fail in search_reset and in the flow rows.
   * - P5
     - At ss_cold with vddio 3.6 V, the clamp saw 3.58 V and its replica
       3.43 V during a 1 us power-up, and the select rail overshot to
       3.19 V.
     - Low
     - 4.1 pF of the clamp gate's 7.4 pF go to vddio, so vgc starts at
       about half of vddio, and the clamp and its replica stay under
       2.9 V. The select rail still peaks near 3.2 V at ss_cold with vddio
       3.6 V, within the hv limit (doc/failures.rst, section 1.16).
     - powerup rows powerup_hv_stress at every corner and at ss_cold with
       vddio 3.6 V.
   * - P6
     - Datasheet sections 4.3 and 7 claimed more than the circuit does on
       vddio's rise time, supply order, recalibration and the phase
       margin's conditions.
     - Low
     - Statements narrowed or withdrawn in place.
     - None. The circuit is unchanged.

6 Findings near Nyquist
=======================

The review of the built specification and the review of the power-up
changes raised the findings below on the track-and-hold, and the
near-Nyquist bench of the whole macro and short benches of the input path
traced each to its devices. The table gives each finding with its failing
case as the review gave it, its severity, the fix and the bench and row
that cover it. doc/failures.rst, sections 1.23 to 1.31, holds the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - whole's hold node at ss_cold tracked with a time constant of 1.5
       to 2 ns against the plan's 0.8 ns, and th_track's step from 0.90
       to 1.05 V did not settle within its track phase at ss and -40 C.
     - Medium
     - The hand-over to the signal charged selhb's 1.5 pF from the select
       rail, which fell from 2.66 to 1.89 V and took 1.3 us to return,
       and the mux's NMOS lost that drive. The capacitor now sits between
       selhb and the select rail. The bottom plate of the bootstrap
       capacitor lagged track by up to 166 mV through an hv device with
       its body on vss. It now follows through an lv device in an
       isolated well of its own, and passg follows it through another.
     - th_track row th_track_tau at every corner, and th_track at the
       crossings (doc/crossings.rst).
   * - W3
     - The 1 Mohm rhigh leakers on the switch gate and the bootstrap well
       carried about 35 fF each to the substrate and took up to 0.25 V
       of the switch's drive at ss_cold.
     - Medium
     - Not fixed. Small MOS leakers that conduct only while vdd is
       absent, or only while the switch gate is low, were tried in place
       of the two rhigh leakers, and left the bottom plate's well
       forward-biased by 0.32 V at tt in a power-up with vddio first
       (doc/failures.rst, section 1.30). The rhigh leakers stay. The
       switch's drive over the range is held by a row of its own.
     - signoff/pending, boosted_node_leaks. th_aperture row
       th_drive_spread at every corner.
   * - W4
     - Near Nyquist the held voltage reached only 0.11 LSB above T15 at
       ss_cold where the source reached 1.00 LSB, and the hold node
       carried a second harmonic of -30 to -32 dBc.
     - Medium
     - The switch opened up to 125 ps earlier at the top of the range
       than at the bottom, since the gate pull-down's cascode took passg,
       which starts each hold phase at the input level. The cascode's
       gate is now vdd. With a linear 1 pF load in place of the bank the
       hold node's second harmonic is then -46.5 dBc at tt and ss_cold.
       The rest comes from the bank in the hold phase. Its input
       capacitance falls from about 1.5 to 0.77 pF above T15 at ss_cold,
       and the first stages of comparators 13 to 15, the widest of the
       bank, kick the held node as they settle. That part is left to the
       bank's first stages.
     - nyquist rows nyquist_residual, nyquist_hold_h2 and nyquist_hold_h3
       at every corner, the last two in signoff/pending. th_aperture row
       th_aperture_spread at every corner, with the planted fault
       cascode_gate_on_passg.
