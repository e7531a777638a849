# Bamtiq

Bamtiq is a 4-bit, 100 MS/s flash ADC macro for the IHP SG13G2 process. Its
15 comparators are threshold inverter quantizers (TIQ). Each is a pair of
cascaded sg13_lv inverters, and the ratio of the first inverter's widths
sets its switching point, so the converter has no resistor ladder. The bank
runs on its own rail, which an LDO regulates from the 3.0 to 3.6 V I/O
supply. A successive-approximation search in the companion logic block sets
the LDO's 5-bit tap at power-up, so that the mid-scale transition lands on
the system's 0.600 V reference. The search starts once the LDO's
regulation flag vtiq_ok has held, checks its result around the chosen
code, and raises ready only when the check passes, or cal_fail when it
does not. The input passes an hv clamp, an hv
transmission-gate mux that selects the signal or the reference, and a
bootstrapped track-and-hold. A row of flip-flops captures the thermometer
code, and a bubble-corrected mux tree encodes it. The bank is drawn by
script, and every bench simulates its extraction.

doc/datasheet.rst is the datasheet. It gives the pins, operating
conditions, every figure with its run, the mid-scale spread before and
after trim, power, the start-up sequence, the noise estimate, the area and
the main curves.

## 1 Block diagram

The signal path, the rail and the search logic are shown below.

```
vin --[hv clamp]--+
                  +--[hv TG mux]--[bootstrapped lv switch]--+-- TIQ bank x15 --> FF row --> MAJ3 --> mux tree --> FF x4 --> d[3:0]
vref -------------+   sel_ref          ck, ckb              |         |            |
  |                                                  1 pF cap_cmim   vtiq          +--> t8 ----+
  +--> RC filter --> LDO (followers, 5T OTA, hv PMOS pass, Miller cap, rppd string, tap tree)  |
                     ^ trim[4:0]     ^ vddio --> vtiq, vtiq_ok --------------------------------+--> search logic --> trim, sel_ref, ready, cal_fail
clk --> clock buffer --> ck, ckb                                                 rst_n, cal ---+
```

## 2 Results

The first table below gives every row of the specification and the
project rows of the rail, start-up and power-up benches at the three
sign-off corners, tt (typical, 1.20 V, 3.3 V, 27 C), ss_cold (slow,
1.08 V, 3.0 V, -40 C) and ff_hot (fast, 1.32 V, 3.6 V, 85 C). The figures
were printed by `signoff run signoff/bamtiq.toml` on a clean clone of
commit 7f41a36,
with 30 mismatch samples where the row says so. The model's rows use the
parameters that `make model-params` wrote from the blocks of that commit.
The source column says whether a figure comes from the extracted bank
with the other blocks as schematics that carry junction areas and
estimated wire loads (extracted), from the real-number model with
parameters from block runs at the same corner (model), or from the routed
search logic (routed).

| Row | Limit | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| dnl | at most 0.5 | 0.152 | 0.040 | 0.239 | LSB | extracted |
| inl | at most 0.5 | 0.194 | 0.040 | 0.267 | LSB | extracted |
| full_scale | at least 0.35 | 0.547 | 0.400 | 0.673 | V | extracted |
| missing_codes, 30 samples | 0 | 0 | 0 | 0 | codes | extracted |
| monotonic, 30 samples | 0 | 0 | 0 | 0 | steps | extracted |
| dnl_mismatch, 30 samples, stretch | at most 0.5 | 0.474 | 0.559 | 0.485 | LSB | extracted |
| conversion_tt | at most 1 | 1 | | | LSB | extracted |
| conversion | at most 1 | 1 | 1 | 1 | LSB | extracted |
| power | at most 4 | 2.03 | | | mW | extracted |
| ripple | at most 0.25 | 0.053 | 0.083 | 0.037 | LSB | extracted |
| ldo_phase_margin, trim 16, bank input at vref, 0 to 1 mA added load | at least 45 | 82.0 | 73.6 | 77.4 | deg | extracted |
| ldo_startup | at most 5 | 0.78 | 0.86 | 0.69 | us | extracted |
| calibration | at most 0.5 | 0.013 | 0.073 | 0.063 | LSB | model |
| startup, from vddio passing 3.0 V | at most 20 | 16.61 | 16.91 | 16.20 | us | model |
| model_agreement | at most 0.25 | 0.018 | 0.024 | 0.017 | LSB | model |
| sndr_nyquist, stretch | at least 24 | 24.89 | 22.04 | 25.49 | dB | model |
| search_bench | 0 | 0 | | | checks | model |
| search_reset | 0 | 0 | | | outputs | RTL |
| flow_violations | 0 | 0 | | | markers | routed |
| setup_slack | at least 0 | 3.499 | | | ns | routed |
| hold_slack | at least 0 | 0.107 | | | ns | routed |
| rail_after_ok, 200 us ramp (project) | at most 1 | 0.470 | 0.520 | 0.483 | % | extracted |
| rail_after_ok_fast, 1 us ramp (project) | at most 1 | 0.070 | 0.109 | 0.055 | % | extracted |
| ok_rise_vddio (project) | at most 2.85 | 2.645 | 2.561 | 2.703 | V | extracted |
| ok_edges (project) | at most 2 | 2 | 2 | 2 | edges | extracted |
| powerup_forward_bias (project) | at most 0.3 | 0.212 | 0.268 | 0.256 | V | extracted |
| powerup_lv_stress (project) | at most 1.65 | 1.413 | 1.273 | 1.576 | V | extracted |
| powerup_hv_stress (project) | at most 3.3 | 3.060 | 2.890 | 3.153 | V | extracted |

Rows marked stretch gate nothing. The rows flow_violations, setup_slack
and hold_slack are given once, since the flow bench times the kit's slow
and fast Liberty corners itself, and the rows search_bench and
search_reset run the logic against the model at each corner's parameters
in one run. The startup row is counted from vddio passing 3.0 V on the
model bench's 1 us ramp. Counted from reset release at the start of the
ramp, ready rises 0.9 to 1.0 us later. The power-up rows at ss_cold with
vddio 3.6 V give 0.249 and 0.268 V of forward bias, 1.382 and 1.581 V of
lv stress and 3.203 and 3.206 V of hv stress with vdd at 1.08 and 1.32 V.
The overrange rows at the same corner give 1.458 and 1.604 V of lv stress,
3.037 V of hv stress and 0.188 and 0.234 V of forward bias. These figures
come from the same run, with the extracted bank.

In that run every row of the specification is met, except the two
stretch rows. The project rows that miss are bank_resolution on
comparator 15 and whole_forward_bias at ss_cold on a stack node of the
encoder, and since then the near-Nyquist rows of the second table that
the bank's first stages and comparator 15 hold back. Block goals miss as
well, among them the rhigh leakers that still sit on the bootstrap's
boosted nodes. Each stands in signoff/pending with its best figure, and
doc/datasheet.rst, section 11, lists them.

The track-and-hold changed after commit 7f41a36 for its behaviour near
Nyquist (doc/failures.rst, sections 1.23 to 1.29), so the rows of the
first table that involve the input path describe the earlier circuit
until the next full sign-off run. The rows added with that work are given
in the second table, each from `signoff sim` of its bench on the commit
named. nyquist ran on commit bb76654 at tt and ff_hot, at reltol 1e-4, and
on commit c58bcd3 at ss_cold, whose input path is that of bb76654.
th_track ran on commit bb76654 and th_aperture on commit 6bcce4e. Every
figure of the second table is extracted in the sense above.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| nyquist_sndr (project) | at least 24 | 24.13 | 22.59 | 24.82 | dB |
| nyquist_residual (project) | at most 0.5 | 0.330 | 0.336 | 0.314 | LSB |
| nyquist_hold_h2 (project) | at most -40 | -33.6 | -32.2 | -34.5 | dBc |
| nyquist_hold_h3 (project) | at most -40 | -38.2 | -37.9 | -39.1 | dBc |
| nyquist_codes_seen (project) | 16 | 16 | 15 | 16 | codes |
| nyquist_vtiq_disturbance (project) | at most 6 | 8.35 | 7.72 | 8.65 | mV |
| th_track_tau (project) | at most 0.8 | 0.776 | 0.662 | 0.762 | ns |
| th_aperture_spread (project) | at most 40 | 8.7 | 27.8 | 3.2 | ps |
| th_drive_spread (project) | at most 0.08 | 0.040 | 0.034 | 0.045 | V |

The power-up rows on the input path of commit bb76654 give 0.211, 0.268
and 0.253 V of forward bias, 1.457, 1.346 and 1.629 V of lv stress and
3.109, 2.920 and 3.210 V of hv stress at tt, ss_cold and ff_hot, and at
ss_cold with vddio 3.6 V at most 0.253 V, 1.621 V and 3.275 V. The
overrange rows at ss_cold give at most 0.265 V, 1.629 V and 3.037 V, with
vddio 3.6 V included (`signoff sim` of powerup and overrange on that
input path). The near-Nyquist rows that miss stand in signoff/pending
with the track-and-hold's part and the bank's part apart.

## 3 Blocks

Each block is one hand-written SPICE file on the kit's devices, except the
bank, which bamtiq/size_bank.py generates and layout/tiq_bank.py draws. The
files are listed below.

| Block | File |
|---|---|
| Clamp, mux and track-and-hold, with the switch and the bootstrap's bottom plate in isolated wells | netlist/th.spice |
| TIQ bank (generated) | netlist/tiq_bank.spice |
| TIQ bank layout (generated) | layout/tiq_bank.py, layout/tiq_bank.png |
| LDO with tap tree and regulation flag vtiq_ok | netlist/ldo.spice |
| Flip-flop row | netlist/ff_row.spice |
| Encoder | netlist/encoder.spice |
| Clock buffer | netlist/clkgen.spice |
| Top, instances only | netlist/bamtiq.spice |
| Search logic | rtl/bamtiq_cal.sv |
| Real-number model (parameters generated) | model/bamtiq_model.sv, model/params/ |
| OpenROAD flow settings of the search logic | flow/ |

## 4 Use

The project needs the `signoff` command, which is the project's sign-off.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending. The
project also needs ngspice with the kit's compiled models, Icarus Verilog
(iverilog and vvp), Yosys, OpenROAD and the kit's OpenROAD-flow-scripts
under `$FLOW_HOME`, KLayout's Python module, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 and the packages in requirements.txt. The raw
files of ngspice are read with spicelib from PyPI.

Set up and run the whole sign-off, as CI does:

    bash .ci/run

Run the tests of the measurement, layout and bench code:

    make test

Rerun the model bench at the three corners and refresh the committed
model parameters:

    make model-params

Make the datasheet's curves from runs at tt:

    make plots

Run the near-Nyquist bench at tt at 12.1, 24.6 and 49.6 MHz and plot it
against the model's curve from `make plots` (an hour or more a point on a
loaded machine):

    make plots-frequency

`make` builds the bank netlist into build/bank/, its sizing report into
build/bank/report.txt and the bank's GDS into build/layout/. `make
bank-sweep` reruns the sweep of L, `make layout-rules` runs the project's
own rule script on the drawn bank, and `make crossings` runs the block
benches at the crossings of the specification's ranges.

## 5 Documents

doc/datasheet.rst is the datasheet, doc/design_review.rst holds the design
review findings and their cover, doc/failures.rst the design failures met
with their causes and fixes, and doc/crossings.rst the figures at the
crossings.
