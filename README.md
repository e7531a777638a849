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

RESULTS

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
