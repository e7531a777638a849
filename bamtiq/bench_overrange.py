# ----------------------------------------------------------------------------
# bench_overrange.py : device stress with the input at the rails
# ----------------------------------------------------------------------------
"""Command bench overrange.

The track-and-hold drives the bank while vin sits at 0, sits at vddio,
alternates between 0 and vddio from one sample to the next, and alternates
between 0.15 and 1.05 V. Every kit MOS of both blocks is checked over the
whole run, and the highest held and switch-input voltages are printed.
"""
import sys

import numpy

from bamtiq import measure, search, spice, stress
from bamtiq.measure import MeasurementError

PERIOD = 10e-9
EDGE = 50e-12
INPUT_EDGE = 0.2e-9
HOLD_DELAY = 4.5e-9
BANK_RAIL = 1.2
LEVELS = 15

# case name, samples, input per sample ("io" is vddio)
CASES = [
    ("low", 4, ["0"]),
    ("rail", 4, ["io"]),
    ("alternate_rail", 8, ["0", "io"]),
    ("alternate_range", 6, ["0.15", "1.05"]),
]


def input_wave():
    """PWL of vin, the time window of each case, and the sample count.

    Sample n tracks from (n + 0.5) PERIOD and is taken at (n + 1) PERIOD. The
    input steps in the middle of the hold phase before it.
    """
    levels = []
    windows = []
    for name, count, pattern in CASES:
        first = len(levels)
        levels += [pattern[index % len(pattern)] for index in range(count)]
        windows.append((name, (first + 0.25) * PERIOD, (len(levels) + 0.5) * PERIOD))
    values = ["{vddio}" if level == "io" else level for level in levels]
    points = [f"0 {values[0]}"]
    for sample in range(1, len(values)):
        step = (sample + 0.25) * PERIOD
        points.append(f"{step:.4g} {values[sample - 1]}")
        points.append(f"{step + INPUT_EDGE:.4g} {values[sample]}")
    return " ".join(points), windows, len(values)


def deck(header, netlist, wave, stop, saves):
    outputs = " ".join(f"t{k}" for k in range(1, LEVELS + 1))
    return f"""* track-and-hold and bank with the input at the rails
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddio vddio 0 {{vddio}}
vtiq vtiq 0 {BANK_RAIL}
vref_source vref_source 0 {{vref}}
rref vref_source vref {search.SOURCE_OHMS}
vin_source vin_source 0 pwl({wave})
rin vin_source vin {search.SOURCE_OHMS}
vsel_source sel_source 0 0
rsel sel_source sel_ref 200
vck_source ck_source 0 pulse(0 {{vdd}} {PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
rck ck_source ck 50
vckb_source ckb_source 0 pulse({{vdd}} 0 {PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
rckb ckb_source ckb 50
xdut vin vref sel_ref ck ckb hold vdd vddio 0 th
xbank hold {outputs} vtiq 0 tiq_bank
.option method=gear
.save {' '.join(sorted(saves))}
.tran 20p {stop:g}
.end
"""


def windowed(data, start, stop):
    """Every trace cut to start <= time <= stop."""
    if "time" not in data:
        raise MeasurementError("the run holds no time vector")
    time = numpy.real(data["time"])
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 2:
        raise MeasurementError(f"fewer than two points between {start:g} and {stop:g} s")
    return {name: wave[keep] for name, wave in data.items()}


def held_levels(time, clock, hold, threshold, delay):
    """Hold voltage a fixed delay after every falling clock edge."""
    time = numpy.asarray(time, dtype=float)
    hold = numpy.asarray(hold, dtype=float)
    if hold.shape != time.shape:
        raise MeasurementError("time and hold differ in length")
    if not numpy.all(numpy.isfinite(hold)):
        raise MeasurementError("hold holds a value that is not finite")
    edges = measure.edge_times(time, clock, threshold, falling=True)
    edges = edges[edges + delay <= time[-1]]
    if edges.size == 0:
        raise MeasurementError("no falling clock edge with a full hold phase after it")
    return numpy.interp(edges + delay, time, hold)


def main():
    header, netlist, folder = search.signoff_inputs()
    wave, windows, samples = input_wave()
    stop = (samples + 0.5) * PERIOD + HOLD_DELAY

    # devices of both blocks
    table = stress.subcircuits(netlist)
    for cell in ("th", "tiq_bank"):
        if cell not in table:
            raise SystemExit(f"the netlist holds no subcircuit {cell}")
    devices = list(stress.flatten(table, "th", "xdut.", {
        "vin": "vin", "vref": "vref", "sel_ref": "sel_ref", "ck": "ck", "ckb": "ckb",
        "hold": "hold", "vdd": "vdd", "vddio": "vddio", "vss": "0"}))
    devices += list(stress.flatten(table, "tiq_bank", "xbank.", dict(
        zip(table["tiq_bank"][0], ["hold"] + [f"t{k}" for k in range(1, LEVELS + 1)] + ["vtiq", "0"]))))
    saves = {f"v({node})" for *_, nodes in devices for node in nodes if node != "0"}
    saves |= {"v(ck)", "v(hold)", "v(xdut.track)", "v(vin_source)"}

    raw, _ = spice.run(deck(header, netlist, wave, stop, saves), folder, "overrange", timeout=900)
    data = spice.read_raw(raw)

    # worst stress, whole run and each case
    worst = stress.worst(devices, data)
    for name, start, end in windows:
        part = stress.worst(devices, windowed(data, start, end))
        print(f"{name}: lv {part['lv'][0]:.3f} V ({part['lv'][1]}), "
              f"hv {part['hv'][0]:.3f} V ({part['hv'][1]})", file=sys.stderr)

    # held voltage with vin at vddio
    vdd = float(numpy.max(numpy.real(data["v(vdd)"])))
    name, start, end = windows[1]
    rail = windowed(data, start, end)
    held = held_levels(numpy.real(rail["time"]), numpy.real(rail["v(ck)"]),
                       numpy.real(rail["v(hold)"]), 0.5 * vdd, HOLD_DELAY)

    print(f"lv_stress_v = {worst['lv'][0]:.4f}")
    print(f"hv_stress_v = {worst['hv'][0]:.4f}")
    print(f"held_max_v = {float(numpy.max(held)):.4f}")
    print(f"track_max_v = {float(numpy.max(numpy.real(data['v(xdut.track)']))):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, spice.SimulationError) as failure:
        print(f"overrange: {failure}", file=sys.stderr)
        sys.exit(1)
