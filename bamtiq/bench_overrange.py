# ----------------------------------------------------------------------------
# bench_overrange.py : device stress with the input at the rails
# ----------------------------------------------------------------------------
"""Command bench overrange.

The track-and-hold drives the bank while vin sits at 0, sits at vddio,
alternates between 0 and vddio from one sample to the next, and alternates
between 0.15 and 1.05 V. The bank runs on the LDO at a fixed trim code and
drives the flip-flop row and encoder, clocked by the clock buffer as in the
macro. Every kit device of the track-and-hold and bank is checked over the
whole run, and the highest held and switch-input voltages are printed.
"""
import re
import sys

import numpy

from bamtiq import measure, search, spice, stress
from bamtiq.measure import MeasurementError

PERIOD = 10e-9
EDGE = 50e-12
INPUT_EDGE = 0.2e-9
HOLD_DELAY = 4.5e-9
TRIM_CODE = 16
START = "0.6"
SETTLE = 2
RAIL_GUESS = 1.2
OPTIONS = ".option reltol=1e-3 rshunt=1e12"
LEVELS = 15
OUTPUTS = ("d0", "d1", "d2", "d3", "t8", "vtiq_ok")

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
    input steps in the middle of the hold phase before it. The run starts in
    track with vin at mid-range for SETTLE samples, since the operating point
    leaves the bootstrap capacitor at an arbitrary charge.
    """
    levels = [START] * SETTLE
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


def operating_point(text):
    """Node voltages, in file order, from the .ic lines that ngspice's wrnodev writes."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            value = float(match.group(2))
            if not numpy.isfinite(value):
                raise MeasurementError(f"operating point of {match.group(1)} is not finite")
            values[match.group(1)] = value
        elif line.strip() and not line.startswith("*"):
            raise MeasurementError(f"unread line in the operating point file: {line}")
    if not values:
        raise MeasurementError("the operating point file holds no node")
    return values


def nodesets(text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes."""
    return "\n".join(f".nodeset {node}={value:.6g}" for node, value in operating_point(text).items())


def deck(header, netlist, wave, analysis, parts=("th", "ldo", "row"), extra=""):
    outputs = " ".join(f"t{k}" for k in range(1, LEVELS + 1))
    captured = " ".join(f"q{k}" for k in range(1, LEVELS + 1))
    loads = "\n".join(f"cload_{pin} {pin} 0 5f" for pin in OUTPUTS)
    wires = "\n".join(f"cwire_t{k} t{k} 0 3f" for k in range(1, LEVELS + 1))
    dut = "xdut vin vref sel_ref ck ckb hold vdd vddio 0 th"
    rail = "xrail vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio 0 ldo"
    row = (f"xcapture {outputs} b0 b1 b2 b3 ck ckb {captured} d0 d1 d2 d3 t8 vdd 0 ff_row\n"
           f"xencode {captured} b0 b1 b2 b3 vdd 0 encoder\n{loads}")
    return f"""* track-and-hold and bank with the input at the rails
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddio vddio 0 {{vddio}}
vref_source vref_source 0 {{vref}}
rref vref_source vref {search.SOURCE_OHMS}
vin_source vin_source 0 pwl({wave})
rin vin_source vin {search.SOURCE_OHMS}
vsel_source sel_source 0 0
rsel sel_source sel_ref 200
vclk_source clk_source 0 pulse({{vdd}} 0 {PERIOD:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
rclk clk_source clk 50
{search.trim_sources(TRIM_CODE)}
xclock clk ck ckb vdd 0 clkgen
{dut if "th" in parts else f"rhold vin hold {search.SOURCE_OHMS}"}
{rail if "ldo" in parts else f"vtiq_source vtiq 0 {RAIL_GUESS}"}
xbank hold {outputs} vtiq 0 tiq_bank
{row if "row" in parts else ""}
chold hold 0 20f
cvtiq vtiq 0 50f
cck ck 0 20f
cckb ckb 0 20f
{wires}
.option method=gear itl1=500 itl2=200
{extra}
{analysis}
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
    for cell in ("th", "tiq_bank", "ldo", "ff_row", "encoder", "clkgen"):
        if cell not in table:
            raise SystemExit(f"the netlist holds no subcircuit {cell}")
    devices = list(stress.flatten(table, "th", "xdut.", {
        "vin": "vin", "vref": "vref", "sel_ref": "sel_ref", "ck": "ck", "ckb": "ckb",
        "hold": "hold", "vdd": "vdd", "vddio": "vddio", "vss": "0"}))
    devices += list(stress.flatten(table, "tiq_bank", "xbank.", dict(
        zip(table["tiq_bank"][0], ["hold"] + [f"t{k}" for k in range(1, LEVELS + 1)] + ["vtiq", "0"]))))
    saves = {f"v({node})" for *_, nodes in devices for node in nodes if node != "0"}
    saves |= {"v(ck)", "v(hold)", "v(xdut.track)", "v(vin_source)"}

    # The operating point of the loaded blocks failed at some corners from all
    # nodes at 0 V, and at ss_cold at reltol 1e-4 even from a converged one.
    # The track-and-hold on an ideal bank rail and the LDO on its own each
    # converge. Their nodes seed the loaded blocks at reltol 1e-3, which the
    # whole bench uses too, and those nodes seed the run. Every step puts
    # 1 Tohm from each node to ground (1.5 pA at 1.5 V), without which the
    # seeded operating point still failed at ss_cold.
    seeds = ""
    steps = (("op_th", ("th",)), ("op_ldo", ("ldo",)), ("op_all", ("th", "ldo", "row")))
    for name, parts in steps:
        analysis = f".control\nop\nwrnodev {name}.ic\n.endc"
        spice.run(deck(header, netlist, wave, analysis, parts, extra=f"{seeds}\n{OPTIONS}"),
                  folder, name, timeout=900)
        try:
            found = nodesets((folder / f"{name}.ic").read_text())
        except OSError as failure:
            raise MeasurementError(f"the operating point file cannot be read: {failure}") from None
        seeds = found if name == "op_all" else f"{seeds}\n{found}"
    seeds += f"\n{OPTIONS}"
    analysis = f".save {' '.join(sorted(saves))}\n.tran 20p {stop:g}"
    raw, _ = spice.run(deck(header, netlist, wave, analysis, extra=seeds), folder, "overrange", timeout=900)
    data = windowed(spice.read_raw(raw), windows[0][1], stop)

    # worst stress and forward bias, all cases and each case
    worst = stress.worst(devices, data)
    forward = stress.forward(devices, data)
    for name, start, end in windows:
        part = windowed(data, start, end)
        stressed = stress.worst(devices, part)
        biased = stress.forward(devices, part)
        print(f"{name}: lv {stressed['lv'][0]:.3f} V ({stressed['lv'][1]}), "
              f"hv {stressed['hv'][0]:.3f} V ({stressed['hv'][1]}), "
              f"forward {biased[0]:.3f} V ({biased[1]})", file=sys.stderr)

    # held voltage with vin at vddio
    vdd = float(numpy.max(numpy.real(data["v(vdd)"])))
    name, start, end = windows[1]
    rail = windowed(data, start, end)
    held = held_levels(numpy.real(rail["time"]), numpy.real(rail["v(ck)"]),
                       numpy.real(rail["v(hold)"]), 0.5 * vdd, HOLD_DELAY)

    print(f"lv_stress_v = {worst['lv'][0]:.4f}")
    print(f"hv_stress_v = {worst['hv'][0]:.4f}")
    print(f"forward_bias_v = {forward[0]:.4f}")
    print(f"held_max_v = {float(numpy.max(held)):.4f}")
    print(f"track_max_v = {float(numpy.max(numpy.real(data['v(xdut.track)']))):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, spice.SimulationError) as failure:
        print(f"overrange: {failure}", file=sys.stderr)
        sys.exit(1)
