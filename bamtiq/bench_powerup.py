# ----------------------------------------------------------------------------
# bench_powerup.py : junctions and stress in every supply order
# ----------------------------------------------------------------------------
"""Command bench powerup.

The input path, clock buffer, LDO and bank are wired as the top level wires
them, with the LDO at trim code 16 and the flip-flop row and encoder left
out. Each case is its own ngspice run from every node at 0 V. Either supply
comes first and the other follows 3 us later, each over 1 us, with vin at 0
or ramped with vddio. A further case holds vdd at 0 V and reads the settled
current of vddio. The settled current of vdd with vddio absent is read from
the first case before vddio starts, since until then that case is the state
of vddio off.
"""
import concurrent.futures
import re
import sys
import time

import numpy

from bamtiq import model, search, spice, stress
from bamtiq.measure import MeasurementError

PERIOD = 10e-9
EDGE = 50e-12
RAMP = 1e-6
LATER = 3e-6
TRIM_CODE = 16
WORKERS = 2
# Settled current: the mean of the last window against the window before.
WINDOW = 0.5e-6
SETTLE_SHARE = 0.05
SETTLE_FLOOR = 0.05e-6
# Every node of a kit device starts from .ic at 0 V. Without it the
# operating point with every supply at 0 V left nodes with no DC path, the
# isolated well among them, at up to -1.1 V within the current tolerance,
# and uic started the kit's MOS models from inconsistent charges that
# kicked nodes to -1.7 V.
OPTIONS = ".option method=trap reltol=1e-3 itl1=500 itl2=200"
START_LIMIT = 0.01

# The clock runs only where a case needs it. The first case starts it as
# vdd settles and holds the state of vddio off until vddio starts. The
# second repeats the first until vddio starts, so its clock starts CLOCK_LEAD
# before vddio, long enough for the bootstrap to reach its cycle. Steps are
# at most MAX_STEP where no clock edge sets them. At 10 ns one step of the
# vdd ramp at ss_cold put the isolated well at -1.05 V for 40 ns, where a
# run at 1 ns steps kept it within 0.03 V of vss.
CLOCK_LEAD = 0.5e-6
MAX_STEP = 2e-9

# name, vdd start, vddio start (None: held at 0 V), vin ramps with vddio,
# stop, clock start (None: once vdd is up), end of the window of vdd's
# settled current (None: the stop), longest first for the two workers
CASES = [
    ("vdd_first_vin_low", 0.0, LATER, False, 6.5e-6, None, LATER),
    ("vdd_first_vin_rail", 0.0, LATER, True, 6.5e-6, LATER - CLOCK_LEAD, None),
    ("vddio_first_vin_rail", LATER, 0.0, True, 6e-6, None, None),
    ("vddio_first_vin_low", LATER, 0.0, False, 6e-6, None, None),
    ("vdd_off", None, 0.0, True, 10e-6, None, None),
]
TOP_PORTS = {"vin": "vin", "vref": "vref", "clk": "clk", "sel_ref": "sel_ref",
             "vdd": "vdd", "vddio": "vddio", "vss": "0"}


def ramp(start, level):
    """PWL of a supply that rises from 0 over RAMP at start, or stays at 0."""
    if start is None:
        return "0"
    if start == 0:
        return f"pwl(0 0 {RAMP:.4g} {level})"
    return f"pwl(0 0 {start:.4g} 0 {start + RAMP:.4g} {level})"


def option(case, index):
    """Field index of a case, None where the case is shorter."""
    return case[index] if len(case) > index else None


def stimulus(case):
    """Source lines of one case: supplies, reference, input, clock and trim."""
    name, vdd_start, vddio_start, vin_rail = case[:4]
    io_ramp = ramp(vddio_start, "{vddio}")
    lines = [
        f"vdd vdd 0 {ramp(vdd_start, '{vdd}')}",
        f"vddio vddio 0 {io_ramp}",
        f"vref_source vref_source 0 {ramp(vddio_start, '{vref}')}",
        f"rref vref_source vref {search.SOURCE_OHMS}",
        f"vin_source vin_source 0 {io_ramp if vin_rail else '0'}",
        f"rin vin_source vin {search.SOURCE_OHMS}",
        "vsel_source sel_source 0 0",
        "rsel sel_source sel_ref 200",
    ]
    # The clock starts once vdd is up, and the trim bits follow vdd.
    if vdd_start is None:
        lines.append("vclk_source clk_source 0 0")
    else:
        begin = option(case, 5)
        if begin is None:
            begin = vdd_start + RAMP
        if begin < vdd_start + RAMP:
            raise MeasurementError(f"{name} starts its clock before vdd is up")
        lines.append(f"vclk_source clk_source 0 pulse(0 {{vdd}} {begin:.4g} {EDGE:g} {EDGE:g} "
                     f"{PERIOD / 2 - EDGE:g} {PERIOD:g})")
    lines.append("rclk clk_source clk 50")
    for bit in range(search.BITS):
        if (TRIM_CODE >> bit) & 1:
            lines.append(f"etrim{bit} trim{bit}_source 0 vdd 0 1")
        else:
            lines.append(f"vtrim{bit} trim{bit}_source 0 0")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 200")
    return "\n".join(lines)


def top_level():
    """The blocks as the top level wires them, flip-flop row and encoder out."""
    outputs = " ".join(f"t{k}" for k in range(1, search.LEVELS + 1))
    wires = "\n".join(f"ct{k} t{k} 0 3f" for k in range(1, search.LEVELS + 1))
    return f"""xclock clk ck ckb vdd 0 clkgen
xinput vin vref sel_ref ck ckb hold vdd vddio 0 th
xrail vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio 0 ldo
xbank hold {outputs} vtiq 0 tiq_bank
chold hold 0 20f
cvtiq vtiq 0 50f
cck ck 0 20f
cckb ckb 0 20f
cok vtiq_ok 0 5f
{wires}"""


def deck(header, netlist, case, saves):
    start = "\n".join(f".ic {name}=0" for name in sorted(saves) if name.startswith("v("))
    return f"""* power-up case {case[0]}
{header}
{netlist}
{stimulus(case)}
{top_level()}
{OPTIONS}
{start}
.save {' '.join(sorted(saves))}
.tran 1n {case[4]:g} 0 {MAX_STEP:g}
.end
"""


def devices_of(netlist):
    """Every kit MOS and well of the four blocks, named as in the deck."""
    table = stress.subcircuits(netlist)
    for cell in ("th", "tiq_bank", "ldo", "clkgen"):
        if cell not in table:
            raise SystemExit(f"the netlist holds no subcircuit {cell}")
    bank = dict(zip(table["tiq_bank"][0],
                    ["hold"] + [f"t{k}" for k in range(1, search.LEVELS + 1)] + ["vtiq", "0"]))
    found = list(stress.flatten(table, "clkgen", "xclock.", dict(zip(
        table["clkgen"][0], ["clk", "ck", "ckb", "vdd", "0"]))))
    found += list(stress.flatten(table, "th", "xinput.", dict(zip(
        table["th"][0], ["vin", "vref", "sel_ref", "ck", "ckb", "hold", "vdd", "vddio", "0"]))))
    found += list(stress.flatten(table, "ldo", "xrail.", dict(zip(
        table["ldo"][0], ["vref", "trim0", "trim1", "trim2", "trim3", "trim4",
                          "vtiq", "vtiq_ok", "vdd", "vddio", "0"]))))
    found += list(stress.flatten(table, "tiq_bank", "xbank.", bank))
    return found


def check_operating_point(log):
    """A failed operating point must not pass as the start of a run."""
    if re.search(r"transient op", log, re.IGNORECASE):
        raise MeasurementError("the operating point failed and ngspice fell back to a transient one")


def check_start(data):
    """Every saved node must start within START_LIMIT of 0 V."""
    worst = ("", 0.0)
    for name, wave in data.items():
        if not name.startswith("v("):
            continue
        first = float(numpy.real(wave[0]))
        if not numpy.isfinite(first):
            raise MeasurementError(f"{name} starts at a value that is not finite")
        if abs(first) > abs(worst[1]):
            worst = (name, first)
    if not worst[0] and not any(name.startswith("v(") for name in data):
        raise MeasurementError("the run holds no node voltage")
    if abs(worst[1]) > START_LIMIT:
        raise MeasurementError(f"{worst[0]} starts at {worst[1]:.3f} V, not at 0 V")


def settled_current(time_axis, current, stop=None):
    """Mean current drawn from a source over the WINDOW up to stop, in amperes.

    stop defaults to the end of the run. ngspice gives a source's current
    into its positive terminal, so a supply that delivers reads negative.
    The mean of the window before must agree within SETTLE_SHARE or
    SETTLE_FLOOR.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if current.shape != time_axis.shape:
        raise MeasurementError("time and current differ in length")
    if not numpy.all(numpy.isfinite(current)):
        raise MeasurementError("the current holds a value that is not finite")
    if stop is None:
        stop = time_axis[-1]
    elif not time_axis[0] < stop <= time_axis[-1]:
        raise MeasurementError(f"the window end {stop:g} s lies outside the run")
    if stop - time_axis[0] < 2 * WINDOW:
        raise MeasurementError("the run is shorter than two settling windows")
    means = []
    for begin in (stop - 2 * WINDOW, stop - WINDOW):
        keep = (time_axis >= begin) & (time_axis <= begin + WINDOW)
        if numpy.count_nonzero(keep) < 2:
            raise MeasurementError("fewer than two points in a settling window")
        means.append(-numpy.trapezoid(current[keep], time_axis[keep]) / (time_axis[keep][-1] - time_axis[keep][0]))
    if abs(means[1] - means[0]) > max(SETTLE_SHARE * abs(means[1]), SETTLE_FLOOR):
        raise MeasurementError(f"the current has not settled: {1e6 * means[0]:.3f} then "
                               f"{1e6 * means[1]:.3f} uA")
    return float(means[1])


def worst_case(results, key):
    """(value, device, case) of the largest figure key over the cases."""
    best = None
    for case, figures in results.items():
        value, device = figures[key]
        if best is None or value > best[0]:
            best = (value, device, case)
    if best is None:
        raise MeasurementError("no case ran")
    return best


def run_case(header, netlist, folder, case, saves):
    name = case[0]
    raw, log = spice.run(deck(header, netlist, case, saves), folder / name, name)
    check_operating_point(log)
    return raw


def figures_of(raw, devices, case):
    data = spice.read_raw(raw)
    if "time" not in data:
        raise MeasurementError(f"{case[0]} holds no time vector")
    if numpy.real(data["time"])[-1] < 0.999 * case[4]:
        raise MeasurementError(f"{case[0]} ended early")
    check_start(data)
    stressed = stress.worst(devices, data)
    figures = {"lv": stressed["lv"], "hv": stressed["hv"], "forward": stress.forward(devices, data),
               "vtiq": (float(numpy.max(numpy.real(data["v(vtiq)"]))), "vtiq")}
    figures.update(supply_currents(case, numpy.real(data["time"]), numpy.real(data["i(vdd)"]),
                                   numpy.real(data["i(vddio)"])))
    return figures


def supply_currents(case, time_axis, vdd_current, vddio_current):
    """Settled current of each supply while the other is absent."""
    found = {}
    if case[2] is None:
        found["idd"] = settled_current(time_axis, vdd_current)
    elif option(case, 6) is not None:
        if case[2] < option(case, 6):
            raise MeasurementError(f"{case[0]} reads vdd's current after vddio starts")
        found["idd"] = settled_current(time_axis, vdd_current, option(case, 6))
    if case[1] is None:
        found["iddio"] = settled_current(time_axis, vddio_current)
    return found


def main():
    header, netlist, folder = search.signoff_inputs()
    model.header_value(header, "vdd")
    devices = devices_of(netlist)
    saves = {f"v({node})" for *_, nodes in devices for node in nodes if node != "0"}
    saves |= {"v(vtiq)", "i(vdd)", "i(vddio)"}

    started = time.monotonic()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {case[0]: pool.submit(run_case, header, netlist, folder, case, saves) for case in CASES}
        for case in CASES:
            results[case[0]] = figures_of(runs[case[0]].result(), devices, case)
            figures = results[case[0]]
            print(f"{case[0]}: lv {figures['lv'][0]:.3f} V ({figures['lv'][1]}), "
                  f"hv {figures['hv'][0]:.3f} V ({figures['hv'][1]}), "
                  f"forward {figures['forward'][0]:.3f} V ({figures['forward'][1]}), "
                  f"vtiq peak {figures['vtiq'][0]:.3f} V", file=sys.stderr)

    for key, label in (("forward", "forward bias"), ("lv", "lv stress"), ("hv", "hv stress"),
                       ("vtiq", "rail peak")):
        value, device, case = worst_case(results, key)
        print(f"worst {label}: {value:.3f} V, {device} in {case}", file=sys.stderr)
    idd = [figures["idd"] for figures in results.values() if "idd" in figures]
    iddio = [figures["iddio"] for figures in results.values() if "iddio" in figures]
    if len(idd) != 1 or len(iddio) != 1:
        raise MeasurementError("one case with each supply absent is needed")
    print(f"wall time {time.monotonic() - started:.0f} s", file=sys.stderr)

    print(f"forward_bias_v = {worst_case(results, 'forward')[0]:.4f}")
    print(f"lv_stress_v = {worst_case(results, 'lv')[0]:.4f}")
    print(f"hv_stress_v = {worst_case(results, 'hv')[0]:.4f}")
    print(f"vtiq_peak_v = {worst_case(results, 'vtiq')[0]:.4f}")
    print(f"idd_vddio_off_ua = {1e6 * idd[0]:.4f}")
    print(f"iddio_vdd_off_ua = {1e6 * iddio[0]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, spice.SimulationError) as failure:
        print(f"powerup: {failure}", file=sys.stderr)
        sys.exit(1)
