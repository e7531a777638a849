# ----------------------------------------------------------------------------
# bench_resolution.py : comparator resolution time at half an LSB
# ----------------------------------------------------------------------------
"""Command bench bank_resolution.

The trim search and a DC sweep of the LDO and bank give every comparator's
own transition. A transient then steps the bank input from 0.5 LSB below
each transition to 0.5 LSB above it and back, through the track-and-hold's
switch resistance onto the hold capacitor, with the flip-flop row on the
outputs. Each step is timed to the output's resolved level, 80% of the rail
rising and 20% falling.
"""
import os
import sys

import numpy

from bamtiq import measure, search, spice
from bamtiq.measure import MeasurementError

SEGMENT = 15e-9
EDGE = 0.1e-9
SWITCH_OHMS = 100
RESOLVED_HIGH = 0.8
RESOLVED_LOW = 0.2
DC_STEP = 0.0005


def transition_deck(header, netlist, code):
    outputs = [f"v(t{k})" for k in range(1, search.LEVELS + 1)]
    sweep = f".dc vin_source {search.SWEEP_START} {search.SWEEP_STOP} {DC_STEP}"
    return search.rail_deck(header, netlist, code, sweep, ["v(in)", "v(vtiq)"] + outputs,
                            options="rshunt=1e10")


def own_transitions(header, netlist, folder, code):
    """Each comparator's transition (V) and the mean rail (V) at one trim code."""
    raw, _ = spice.run(transition_deck(header, netlist, code), folder, "transitions")
    data = spice.read_raw(raw)
    inputs = numpy.real(data["v(in)"])
    rail = float(numpy.mean(numpy.real(data["v(vtiq)"])))
    levels = numpy.array([measure.rising_crossing(inputs, numpy.real(data[f"v(t{k})"]), 0.5 * rail)
                          for k in range(1, search.LEVELS + 1)])
    return levels, rail


def step_wave(levels, lsb):
    """PWL points and, for every step, (comparator, start time, rising)."""
    points = [(0.0, levels[0] - 0.5 * lsb)]
    steps = []
    now = 0.0
    for index, level in enumerate(levels):
        below = level - 0.5 * lsb
        above = level + 0.5 * lsb
        for value, rising in ((below, None), (above, True), (below, False)):
            now += SEGMENT
            points.append((now, points[-1][1]))
            points.append((now + EDGE, value))
            if rising is not None:
                steps.append((index, now, rising))
    points.append((now + 2 * SEGMENT, points[-1][1]))
    return points, steps, now + 2 * SEGMENT


def step_deck(header, netlist, code, points, stop):
    outputs = " ".join(f"t{k}" for k in range(1, search.LEVELS + 1))
    captured = " ".join(f"q{k}" for k in range(1, search.LEVELS + 1))
    wave = " ".join(f"{t:.5g} {v:.6f}" for t, v in points)
    saves = ["v(in)", "v(vtiq)"] + [f"v(t{k})" for k in range(1, search.LEVELS + 1)]
    # The flip-flop row stays transparent (ck low), so every output sees the
    # master's input gates and nothing is captured.
    return f"""* bank resolution at trim {code}
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddio vddio 0 {{vddio}}
vref_source vref_source 0 {{vref}}
rref vref_source vref {search.SOURCE_OHMS}
vin_source vin_source 0 pwl({wave})
rswitch vin_source in {SWITCH_OHMS}
xhold in 0 cap_cmim w=25.8u l=25.8u
{search.trim_sources(code)}
xldo vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio 0 ldo
xbank in {outputs} vtiq 0 tiq_bank
xrow {outputs} 0 0 0 0 0 vdd {captured} d0 d1 d2 d3 q8out vdd 0 ff_row
{chr(10).join(f"cw{k} t{k} 0 3f" for k in range(1, search.LEVELS + 1))}
.option method=gear itl1=500 itl2=200
.save {' '.join(saves)}
.tran 50p {stop:g}
.end
"""


def main():
    header, netlist, folder = search.signoff_inputs()
    log = lambda text: print(text, file=sys.stderr)
    code = search.trim_search(header, netlist, folder, log=log)
    levels, rail = own_transitions(header, netlist, folder, code)
    lsb = measure.linearity(levels)["lsb"]
    points, steps, stop = step_wave(levels, lsb)

    raw, _ = spice.run(step_deck(header, netlist, code, points, stop), folder, "steps")
    data = spice.read_raw(raw)
    time = numpy.real(data["time"])
    rail_wave = numpy.real(data["v(vtiq)"])
    times = numpy.zeros((search.LEVELS, 2))
    for index, start, rising in steps:
        wave = numpy.real(data[f"v(t{index + 1})"])
        window = (time >= start) & (time <= start + SEGMENT)
        level = (RESOLVED_HIGH if rising else RESOLVED_LOW) * float(numpy.mean(rail_wave[window]))
        times[index, 0 if rising else 1] = measure.resolution_time(
            time, wave, start, start + SEGMENT, level, rising)
    for index in range(search.LEVELS):
        log(f"comparator {index + 1:2d} at {levels[index]:.4f} V: rise {1e9 * times[index, 0]:.3f} ns, "
            f"fall {1e9 * times[index, 1]:.3f} ns")
    worst, value = measure.worst_index(times.max(axis=1))
    print(f"trim_code = {code}")
    print(f"lsb_mv = {1e3 * lsb:.3f}")
    print(f"worst_comparator = {worst + 1}")
    print(f"resolution_ns = {1e9 * value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, spice.SimulationError) as failure:
        print(f"bank_resolution: {failure}", file=sys.stderr)
        sys.exit(1)
