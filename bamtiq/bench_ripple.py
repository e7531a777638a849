# ----------------------------------------------------------------------------
# bench_ripple.py : mid-scale shift from vddio ripple
# ----------------------------------------------------------------------------
"""Command bench ripple.

The trim code comes from the search's rule on the transistor LDO and bank.
A transient with 100 mVpp at 100 kHz on vddio gives the rail ripple, with the
bank's input at vref so that it draws its mid-scale current. The bank alone,
on a rail source at the regulated value and 10 mV either side, gives the
LSB and the slope of T8 against the rail. The shift is that slope times the
peak rail ripple about its mean.
"""
import os
import sys

import numpy

from bamtiq import measure, search, spice

RIPPLE_VPP = 0.1
RIPPLE_HZ = 100e3
SETTLE = 20e-6
STOP = 40e-6
RAIL_STEP = 0.01


def ripple_deck(header, netlist, code):
    vddio = "{vddio}"
    source = f"vddio vddio 0 sin({vddio} {RIPPLE_VPP / 2:g} {RIPPLE_HZ:g} 0)"
    deck = search.rail_deck(header, netlist, code, f".tran 20n {STOP:g}",
                            ["v(vtiq)", "v(vddio)"])
    return deck.replace("vddio vddio 0 {vddio}", source, 1)


def bank_deck(header, netlist, rail):
    outputs = " ".join(f"t{k}" for k in range(1, search.LEVELS + 1))
    return f"""* bank alone on a rail of {rail:.4f} V
{header}
{netlist}
vrail vtiq 0 {rail:.6f}
vin_source vin_source 0 {{vref}}
rin vin_source in {search.SOURCE_OHMS}
xbank in {outputs} vtiq 0 tiq_bank
.save v(in) {' '.join(f'v(t{k})' for k in range(1, search.LEVELS + 1))}
.dc vin_source {search.SWEEP_START} {search.SWEEP_STOP} 0.0005
.end
"""


def bank_levels(header, netlist, folder, rail, name):
    raw, _ = spice.run(bank_deck(header, netlist, rail), folder, name)
    data = spice.read_raw(raw)
    inputs = numpy.real(data["v(in)"])
    return numpy.array([measure.rising_crossing(inputs, numpy.real(data[f"v(t{k})"]), 0.5 * rail)
                        for k in range(1, search.LEVELS + 1)])


def main():
    header, netlist, folder = search.signoff_inputs()
    log = lambda text: print(text, file=sys.stderr)
    code = search.trim_search(header, netlist, folder, log=log)
    _, rail = search.read_middle(header, netlist, folder, code)

    levels = bank_levels(header, netlist, folder, rail, "bank_mid")
    lower = bank_levels(header, netlist, folder, rail - RAIL_STEP, "bank_low")
    upper = bank_levels(header, netlist, folder, rail + RAIL_STEP, "bank_high")
    lsb = measure.linearity(levels)["lsb"]
    slope = (upper[7] - lower[7]) / (2 * RAIL_STEP)

    raw, _ = spice.run(ripple_deck(header, netlist, code), folder, "ripple")
    data = spice.read_raw(raw)
    time = numpy.real(data["time"])
    rail_wave = numpy.real(data["v(vtiq)"])
    supply = numpy.real(data["v(vddio)"])
    window = time >= SETTLE
    supply_swing = supply[window].max() - supply[window].min()
    if abs(supply_swing - RIPPLE_VPP) > 0.1 * RIPPLE_VPP:
        raise SystemExit(f"vddio swings {supply_swing:.4f} V, not {RIPPLE_VPP} V")
    ripple_peak = measure.ripple_shift(time, rail_wave, SETTLE, 1.0, 1.0)

    print(f"trim_code = {code}")
    print(f"t8_rail_slope = {slope:.4f}")
    print(f"vtiq_ripple_mv = {1e3 * ripple_peak:.4f}")
    print(f"ripple_gain = {2 * ripple_peak / RIPPLE_VPP:.4f}")
    print(f"mid_shift_lsb = {measure.ripple_shift(time, rail_wave, SETTLE, slope, lsb):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
