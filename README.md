# Bamtiq

Bamtiq is a 4-bit, 100 MS/s flash ADC macro for the IHP SG13G2 process. Its
15 comparators are threshold inverter quantizers (TIQ): each is a pair of
cascaded sg13_lv inverters whose switching point is set by the ratio of its
first inverter's transistor widths, so the converter has no resistor ladder.
The second inverter of each comparator is a smaller restoring stage. The
bank runs on its own rail, regulated by an LDO from the 3.0 to 3.6 V I/O
supply and trimmed in 32 steps so that the mid-scale transition lands on the
system's 0.600 V reference. The input passes an hv clamp, an hv
transmission-gate mux that selects the signal or the reference, and a
bootstrapped track-and-hold. A row of flip-flops, each stage a static
inverter and a transmission gate, captures the thermometer code, and a
bubble-corrected mux tree encodes it. The bank is
drawn by script, and every bench simulates its extraction.

## 1 Block diagram

The signal path and the rail are shown below.

```
 vin --[hv clamp]--+
                   +--[hv TG mux]--[bootstrapped lv switch]--+-- TIQ bank x15 --> FF row --> MAJ3 --> mux tree --> FF x4 --> d[3:0]
 vref -------------+   sel_ref          ck, ckb              |        |              |
   |                                                   1 pF cap_cmim  vtiq           +--> t8
   +--> RC filter --> LDO (followers, 5T OTA, hv PMOS pass, Miller cap, rppd string, tap tree) --> vtiq, vtiq_ok
                       ^ trim[4:0]     ^ vddio
 clk --> clock buffer --> ck, ckb
```

## 2 Pins

The macro, netlist/bamtiq.spice, has the pins in the table below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | in | 0.15 to 1.05 V, 0 to vddio tolerated | signal input |
| vref | in | 0.600 V | reference |
| clk | in | vdd | 100 MHz, 50% duty, track while high |
| sel_ref | in | vdd | 1 selects vref at the mux |
| trim0 to trim4 | in | vdd | LDO tap, 0 gives 1.08 V and 31 gives 1.32 V |
| d0 to d3 | out | vdd | output code, valid after the second rising edge |
| t8 | out | vdd | registered mid-scale comparator |
| vtiq_ok | out | vdd | 1 while the bank rail is above about 0.9 V |
| vdd, vddio, vss | supply | 1.08 to 1.32 V, 3.0 to 3.6 V, 0 V | digital supply, I/O supply, ground |

## 3 Blocks

Each block is one hand-written SPICE file on the kit's devices, except the
bank, which bamtiq/size_bank.py generates and layout/tiq_bank.py draws.

| Block | File |
|---|---|
| Clamp, mux and track-and-hold | netlist/th.spice |
| TIQ bank (generated) | netlist/tiq_bank.spice |
| TIQ bank layout (generated) | layout/tiq_bank.py, layout/tiq_bank.png |
| LDO with tap tree and vtiq_ok | netlist/ldo.spice |
| Flip-flop row | netlist/ff_row.spice |
| Encoder | netlist/encoder.spice |
| Clock buffer | netlist/clkgen.spice |
| Top, instances only | netlist/bamtiq.spice |
| Search logic | rtl/bamtiq_cal.sv |
| Real-number model (parameters generated) | model/bamtiq_model.sv, model/params/ |

The drawn bank is a unit array of 17 slices at a pitch of 12.38 um, the 15
comparators in threshold order and a tied-off dummy at each end. It measures
210.46 by 26.21 um, 5516 um2, with 150 fF of extracted wiring (signoff run
of signoff/tiq_bank.toml, commit 866171d). It has zero DRC errors in the
kit's KLayout deck and matches its schematic in LVS. layout/rules.py
measures LU.b and the spacing beside wide lines on it, and finds the worst
N+ area 3.37 um from a substrate tie (make layout-rules, commit fe75625).

The search logic is synthesisable SystemVerilog. flow/ holds its settings
for the kit's OpenROAD-flow-scripts, and rtl/bench/ its reset test and its
self-checking bench around the real-number model.

## 4 Results

### 4.1 Corners

The sign-off corners are given in the table below.

| Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| MOS models | tt | ss | ff | |
| Resistors and capacitors | typical | wcs | bcs | |
| vdd | 1.20 | 1.08 | 1.32 | V |
| vddio | 3.3 | 3.0 | 3.6 | V |
| Temperature | 27 | -40 | 85 | C |

### 4.2 Specification rows

Every figure below was printed by `signoff sim`, one bench at one corner at
a time. Wherever the bank is involved the figure comes from its C-only
extraction, with the other blocks as schematics that carry junction areas
and estimated wire loads. No figure comes from a model. The run column
names the commit of the tree that was simulated.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Bench | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| dnl | at most 0.5 | 0.152 | 0.040 | 0.239 | LSB | bank_dc | extracted bank | 017f32f |
| inl | at most 0.5 | 0.194 | 0.040 | 0.267 | LSB | bank_dc | extracted bank | 017f32f |
| full_scale | at least 0.35 | 0.547 | 0.400 | 0.673 | V | bank_dc | extracted bank | 017f32f |
| missing_codes, 30 samples | 0 | 0 | 0 | 0 | codes | bank_dc | extracted bank | 017f32f |
| monotonic, 30 samples | 0 | 0 | 0 | 0 | steps | bank_dc | extracted bank | 017f32f |
| dnl_mismatch, 30 samples, stretch | at most 0.5 | 0.649 | 0.718 | 0.551 | LSB | bank_dc | extracted bank | 017f32f |
| conversion_tt | at most 1 | 1 | | | LSB | whole | extracted bank | 03915ae |
| conversion | at most 1 | 1 | 1 | 1 | LSB | whole | extracted bank | 03915ae |
| power | at most 4 | 2.01 | | | mW | whole | extracted bank | 03915ae |
| ripple | at most 0.25 | 0.053 | 0.083 | 0.037 | LSB | ripple | extracted bank | 769afd5 |
| ldo_phase_margin, 0 to 1 mA | at least 45 | 82.1 | 73.7 | 77.4 | deg | ldo_loop | extracted bank | 769afd5 |
| ldo_startup | at most 5 | 0.78 | 0.86 | 0.71 | us | ldo_startup | extracted bank | 769afd5 |
| flow_violations | 0 | 0 | | | markers | flow | routed search logic | 9903c9b |
| setup_slack, slow and fast Liberty | at least 0 | 3.477 | | | ns | flow | routed search logic | 9903c9b |
| hold_slack, slow and fast Liberty | at least 0 | 0.107 | | | ns | flow | routed search logic | 9903c9b |

The stretch row dnl_mismatch misses in 2 of 30 samples at tt, 1 of 30 at
ss_cold and 2 of 30 at ff_hot, and gates nothing.

The flow rows hold at tt alone, since the flow bench times the kit's slow
and fast Liberty corners itself. The worst setup slack, 3.477 ns at the slow
corner, is on the 5 ns bound of the asynchronous inputs, and paths timed on
clk keep at least 6.33 ns. The worst hold slack, 0.107 ns, is at the fast
corner. The rows search_bench and search_reset stand in
signoff/pending until the model's parameter files are committed. With
provisional parameters typed from the model's contract, the logic bench
found 0 failed checks of 52 at each corner and 0 unknown outputs (signoff
sim of commit 9903c9b, outside CI).

### 4.3 Project rows

The project adds the rows in the next table to the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Bench | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| bank_resolution | at most 4.0 | 5.88 | 9.17 | 4.46 | ns | bank_resolution | extracted bank | 866171d |
| held_input | at most 1 | 0.310 | 0.293 | 0.292 | LSB | whole | extracted bank | 03915ae |
| whole_lv_stress | at most 1.65 | 1.498 | 1.472 | 1.574 | V | whole | extracted bank | 03915ae |
| whole_hv_stress | at most 3.3 | 2.771 | 2.686 | 3.073 | V | whole | extracted bank | 03915ae |
| whole_forward_bias | at most 0.3 | 0.301 | 0.402 | 0.252 | V | whole | extracted bank | 03915ae |
| overrange_lv_stress | at most 1.65 | 1.453 | 1.384 | 1.589 | V | overrange | extracted bank | 98640bd |
| overrange_hv_stress | at most 3.3 | 2.789 | 2.709 | 3.057 | V | overrange | extracted bank | 98640bd |
| overrange_forward_bias | at most 0.3 | 0.238 | 0.241 | 0.254 | V | overrange | extracted bank | 98640bd |
| codes_seen | 16 | 16 | 16 | 16 | codes | whole | extracted bank | 03915ae |
| meta_capture | 0 | 0 | 0 | 0 | LSB | ff_meta | schematic | 769afd5 |
| meta_resolved | 0 | 0 | 0 | 0 | levels | ff_meta | schematic | 769afd5 |

At ss, -40 C and vddio 3.6 V, overrange gives 1.424 and 1.533 V on lv
devices, 3.034 V on hv devices and 0.270 V of forward bias with vdd at
1.08 and 1.32 V (rows overrange_lv_stress_io_high,
overrange_hv_stress_io_high and overrange_forward_bias_io_high, commit
98640bd). whole_forward_bias missed at tt and ss_cold on the inner nodes of
the thermometer flip-flops' clocked stacks. Each stage of the row is now a
static inverter and a transmission gate, with no floating node
(doc/failures.rst, section 4.4). whole at tt then gives 0.202 V, on a
junction of the input path, and its other figures at tt move by at most
0.01 in the table's units, with lv stress down to 1.402 V (commit
4a9eee3). The row stays in signoff/pending until whole has run at ss_cold
and ff_hot on that tree. The stress rows of whole are taken from the
hand-over to the sine on.

bank_resolution misses at every corner on comparator 15 alone, whose PMOS
works below threshold at the top of the range (doc/failures.rst, section
2.5). Comparators 1 to 14 resolve within 4.9 ns at ss_cold, and the
conversion row is met at every corner. The row stands in signoff/pending
with its three attempts.

### 4.4 Other figures

Other figures printed by the same runs are in the next table.

| Figure | tt | ss_cold | ff_hot | Unit | Bench | Run |
|---|---|---|---|---|---|---|
| Trim code chosen by the search | 18 | 18 | 14 | | whole | 03915ae |
| Codes off by one LSB, of 256 | 13 | 18 | 14 | | whole | 03915ae |
| Peak vtiq disturbance | 17.2 | 12.0 | 19.8 | mV | whole | 03915ae |
| Power | 2.01 | 1.24 | 3.30 | mW | whole | 03915ae |
| LDO crossover at 0 mA | 1.46 | 1.32 | 1.74 | MHz | ldo_loop | 769afd5 |
| LDO gain margin, worst load | 15.3 | 11.1 | 15.8 | dB | ldo_loop | 769afd5 |
| Rail peak at start-up | 1.44 | 1.40 | 1.46 | V | ldo_startup | 769afd5 |

### 4.5 Model

The model bench (bamtiq/model.py) fits the real-number model
model/bamtiq_model.sv to block runs at each corner, runs it with the search
logic from power-up in Icarus, and converts a 49.78 MHz full-scale sine at
the code found. The block runs are the extracted bank on a rail source at
1.08, 1.20 and 1.32 V, one transient of the LDO and bank through the vddio
ramp, two 8-code steps and all 32 codes, the track-and-hold with the bank,
the comparators' resolution at 0.25 to 2 LSB of overdrive, and .noise of
the bank at its mid-scale trip point. The noise is an estimate. Its figures
are given in the table below.

| Row or figure | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| calibration | at most 0.5 | 0.0077 | 0.1304 | 0.0406 | LSB |
| startup | at most 20 | 13.945 | 14.095 | 13.815 | us |
| model_agreement | at most 0.25 | 0.019 | 0.029 | 0.018 | LSB |
| sndr_nyquist, stretch | at least 24 | 24.89 | 21.93 | 25.45 | dB |
| Trim code found by the model's search | | 17 | 17 | 13 | |
| Rail time constant, 8-code step | | 162 | 189 | 136 | ns |
| Track time constant with the bank | | 0.57 | 0.66 | 0.56 | ns |
| Input-referred noise, estimate | | 70 | 56 | 86 | uV rms |

Every figure comes from `make model-params` on commit 330ab55, which also
wrote model/params/CORNER/bamtiq_params.svh. One corner takes about two
minutes of one core. sndr_nyquist misses at ss_cold because comparator 15
needs 5.23 ns to resolve one LSB there, beyond the 4.65 ns from the sampling
edge to the capture less setup. With comparator 15 given comparator 14's
resolution the same run gives 24.83 dB.

### 4.6 Sign-off run

`bash .ci/run` on a clean clone of commit fe75625 ended SIGNOFF OPEN for
signoff/bamtiq.toml, with every failing item in signoff/pending, and SIGNOFF
PASS for signoff/tiq_bank.toml. Its spec group, with 30 mismatch samples at
each of the three corners, took 25 minutes on eight cores, and the whole
script about 33 minutes, most of it set by whole at ss_cold and the
mismatch samples of bank_dc.

### 4.7 Crossings

Each block's shortest bench also ran once, outside CI, at eleven crossings
of the specification's ranges that the three corners do not reach
(crossings/crossings.toml, `make crossings`). doc/crossings.rst gives every
figure with its run. The LDO, flip-flop row, encoder and clock buffer meet
their rows at every crossing. The extracted bank meets dnl, inl, full_scale
and missing_codes at every crossing, and bank_resolution misses at all
eleven, from 4.24 to 9.70 ns, on comparator 15. th_track failed its
operating point at the four crossings at ss and -40 C and misses its
held-error goal at the other seven.

th_hold steps and slews the source in the hold phase and runs at the three
sign-off corners from the same file, outside CI. With the switch's turn-off
fix (doc/failures.rst, section 1.9) it gives 0.21 mV at tt, 0.13 mV at
ff_hot and 2.92 mV at ss_cold against the 2.5 mV goal, commit d377cae.
At ss_cold the source itself moves the held node by at most 0.47 mV, and
the rest comes from comparator 14 settling in the reference case.

## 5 Use

The project needs the `signoff` command, ngspice with the kit's compiled
models, Icarus Verilog (iverilog and vvp), KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 and the packages in requirements.txt. The raw files of ngspice
are read with spicelib from PyPI. The search logic needs Icarus Verilog and
the kit's OpenROAD-flow-scripts under `$FLOW_HOME`.

Set up and run the whole sign-off, as CI does:

    bash .ci/run

Run the tests of the measurement and layout code:

    make test

Rerun the model bench at the three corners and refresh the committed
model parameters:

    make model-params

`make` builds the bank netlist into build/bank/, its sizing report into
build/bank/report.txt and the bank's GDS into build/layout/. `make
bank-sweep` reruns the sweep of L, `make layout-rules` runs the project's
own rule script on the drawn bank, and `make crossings` runs the block
benches at the crossings. Only a `signoff run` whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending.

## 6 Documents

doc/design_review.rst holds the design review findings and their cover,
doc/failures.rst the design failures met with their causes and fixes, and
doc/crossings.rst the figures at the crossings.
