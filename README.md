# Bamtiq

Bamtiq is a 4-bit, 100 MS/s flash ADC macro for the IHP SG13G2 process. Its
15 comparators are threshold inverter quantizers (TIQ): each is a pair of
cascaded sg13_lv inverters whose switching point is set by the ratio of its
transistor widths, so the converter has no resistor ladder. The bank runs on
its own rail, regulated by an LDO from the 3.0 to 3.6 V I/O supply and
trimmed in 32 steps so that the mid-scale transition lands on the system's
0.600 V reference. The input passes an hv clamp, an hv mux that selects the
signal or the reference, and a bootstrapped track-and-hold. A row of C2MOS
flip-flops captures the thermometer code, and a bubble-corrected mux tree
encodes it.

## 1 Block diagram

The signal path and the rail are shown below.

```
 vin --[hv clamp]--+
                   +--[hv mux]--[bootstrapped lv switch]--+-- TIQ bank x15 --> C2MOS row --> MAJ3 --> mux tree --> C2MOS x4 --> d[3:0]
 vref -------------+   sel_ref          ck, ckb           |        |                 |
   |                                                1 pF cap_cmim  vtiq              +--> t8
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
bank, which bamtiq/size_bank.py generates.

| Block | File |
|---|---|
| Clamp, mux and track-and-hold | netlist/th.spice |
| TIQ bank (generated) | netlist/tiq_bank.spice |
| LDO with tap tree and vtiq_ok | netlist/ldo.spice |
| Flip-flop row | netlist/ff_row.spice |
| Encoder | netlist/encoder.spice |
| Clock buffer | netlist/clkgen.spice |
| Top, instances only | netlist/bamtiq.spice |

## 4 Results

All figures below come from the schematic, with junction areas and estimated
wire loads, simulated by `signoff sim` one bench at one corner at a time.
bank_dc at ss_cold ran on the tree of commit 029f6c5, and every other bench
on that of commit 08cad7c. The two differ only in a 10 Gohm shunt on every
node of the DC sweep, which bank_dc and whole use for the bank's
transitions. The layout is not drawn yet, and no figure comes from an
extracted netlist or from a model. Mismatch rows ran 30 fixed seeds at each
corner. `signoff run` draws those samples at tt only, so the mismatch
figures at ss_cold and ff_hot come from `signoff sim` alone. Corners are tt
(1.20 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C) and ff_hot (1.32 V,
3.6 V, 85 C).

The `signoff run` of commit fb10ae6 in CI, on a clean clone, repeated the
figures of the first two tables to the digits shown, for every nominal run
and for the mismatch samples at tt. It took 14.7 minutes on eight cores.

The table below gives the specification's rows for the transistors.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.070 | 0.037 | 0.094 | bank_dc |
| inl | at most 0.5 LSB | 0.253 | 0.020 | 0.299 | bank_dc |
| full_scale | at least 0.35 Vpp | 0.538 | 0.399 | 0.658 | bank_dc |
| missing_codes, 30 samples | 0 codes | 0 | 0 | 0 | bank_dc |
| monotonic, 30 samples | 0 steps | 0 | 0 | 0 | bank_dc |
| dnl_mismatch, 30 samples, stretch | at most 0.5 LSB | 0.529, missed | 0.745, missed | 0.420 | bank_dc |
| conversion_tt | at most 1 LSB | 1 | | | whole |
| conversion | at most 1 LSB | 1 | 2, missed | 1 | whole |
| power | at most 4 mW | 1.55 | | | whole |
| ripple | at most 0.25 LSB | 0.055 | 0.085 | 0.039 | ripple |
| ldo_phase_margin, 0 to 1 mA | at least 45 deg | 78.9 | 76.1 | 72.4 | ldo_loop |
| ldo_startup | at most 5 us | 1.02 | 1.25 | 0.56 | ldo_startup |

The project adds the rows in the next table to the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| held_input | at most 1 LSB | 0.553 | 0.593 | 0.569 | whole |
| codes_seen | 16 codes | 16 | 16 | 16 | whole |
| whole_lv_stress | at most 1.65 V | 1.505 | 1.467 | 1.618 | whole |
| whole_hv_stress | at most 3.3 V | 3.038 | 3.034 | 2.945 | whole |
| overrange_lv_stress | at most 1.65 V | 1.563 | 1.591 | 1.582 | overrange |
| overrange_hv_stress | at most 3.3 V | 3.117 | 3.102 | 3.046 | overrange |
| meta_capture | 0 LSB | 0 | 0 | 0 | ff_meta |
| meta_resolved | 0 levels | 0 | 0 | 0 | ff_meta |

Other figures printed by the same runs are in the next table.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Trim code chosen by the search | 16 | 16 | 13 | whole |
| Codes off by one LSB, of 256 | 41 | 68 | 30 | whole |
| Peak vtiq disturbance, mV | 4.8 | 2.9 | 5.7 | whole |
| Power, mW | 1.55 | 0.98 | 2.64 | whole |
| LDO crossover at 0 mA, MHz | 1.18 | 1.04 | 1.46 | ldo_loop |
| LDO gain margin, worst load, dB | 16.0 | 11.6 | 16.7 | ldo_loop |
| Rail peak at start-up, V | 1.45 | 1.40 | 1.46 | ldo_startup |
| Held voltage with vin at vddio, V | 1.474 | 1.454 | 1.469 | overrange |
| Wall time of whole, minutes | 7.5 | 14.4 | 7.6 | whole |

The conversion row misses at ss_cold, where the upper comparators lag the
held voltage by up to two samples (doc/failures.rst, section 2.1). It is
listed in signoff/pending. The stretch row dnl_mismatch misses in 1 of 30
samples at tt and in 5 of 30 at ss_cold. It gates nothing, and the area
of the middle comparators that it needs comes with the drawn bank.

The worst lv stress in whole, 1.618 V at ff_hot, is on the lower NMOS of
the regeneration stack of a thermometer flip-flop, whose inner node is
lifted above vdd by the clock edges while both devices of the stack are
off. A run of the same circuit with the default DC iteration limits put
the worst lv device elsewhere, at 1.548 V, so this figure depends on the
state in which the run starts. The wall times of whole were taken while
other simulations shared the machine. A slice of whole at ss_cold with 16
conversions (220 ns) took 85 s of transient on the tree of commit e2bbc2d.
Scaled to 256 conversions that is about 17 minutes, against the 14.4
minutes that the full run at ss_cold took in all.

The whole bench takes its trim code from a search of the transistor LDO and
bank by the search's rule, since the model and the search logic are not
built yet.

The mux of the input path is NMOS only, where the plan has a transmission
gate. The clamp keeps the mux input below about 1.5 V, so an NMOS passes
the range, and a PMOS leg would have put the 3 V select rail across its
gate oxide (doc/failures.rst, section 1.3).

## 5 Use

The project needs the `signoff` command, ngspice with the kit's compiled
models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the packages
in requirements.txt. The raw files of ngspice are read with spicelib from
PyPI.

Set up and run the whole sign-off, as CI does:

    bash .ci/run

Run the tests of the measurement code:

    make test

`make` builds the bank netlist into build/bank/ and its sizing report into
build/bank/report.txt. `make bank-sweep` reruns the sweep of L. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in signoff/pending.

## 6 Documents

doc/design_review.rst holds the design review findings and their cover, and
doc/failures.rst the design failures met with their causes and fixes.
