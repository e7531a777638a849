# ----------------------------------------------------------------------------
# size_bank.py : TIQ bank sizing over corners
# ----------------------------------------------------------------------------
"""Sizes the TIQ bank and writes netlist/tiq_bank.spice.

    python3 -m bamtiq.size_bank [--bits 4] [--out netlist/tiq_bank.spice]
"""
import argparse
import concurrent.futures
import math
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from bamtiq import corners, devices, measure, spice

VREF = 0.600
RAIL_CODE16 = 1.20
# T8 is sized to sit on vref at tt on a rail above code 16. The top
# comparators' PMOS then gain source-gate voltage, so comparator 15 needs
# about half the ratio at ss_cold that a 1.20 V centre would ask, while the
# rail for T8 = vref at the skewed corners stays inside the trim range.
RAIL_CENTRE = 1.23
RAIL_LOW = 1.08
RAIL_HIGH = 1.32
# 3 sigma of mismatch, LDO offset and pedestal on T8
T8_BUDGET = 0.020
GRID_UM = 0.01
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5)
# Chosen by the sweep (make bank-sweep): linearity and range at three
# corners, sigma(Vm), resolution at ss_cold, then the range ratio.
CHOSEN_LENGTH_UM = 0.35
FULL_SCALE_TARGET = 0.40
STEP_FRACTION = 0.1
PEAK_CURRENT_UA = 12.0
SIGMA_TARGET = 0.0028
MISMATCH_COPIES = 24
# The second stage is a smaller inverter whose ratio is clipped to this
# range, so it loads the first stage with a few fF even where the first
# stage's ratio runs to several hundred.
SECOND_RATIO_MAX = 6.0
SECOND_SCALE = 4.0
# A first stage at least twice the minimum keeps the second stage's gate
# below a third of the load on the top comparators' first stage.
FIRST_WEAK_MIN_UM = 0.30
WIRE_FF = 2.0
OUTPUT_LOAD_FF = 6.0
# analysis range, wider than the input range so every rail point crosses
SWEEP_START = 0.05
SWEEP_STOP = 1.25
SWEEP_STEP = 0.0005


@dataclass
class Comparator:
    index: int
    target: float
    wn: float = 1.0
    wp: float = 1.0
    wn2: float = 1.0
    wp2: float = 1.0

    @property
    def ratio(self):
        return self.wp / self.wn

    @property
    def weak(self):
        return min(self.wn, self.wp)


@dataclass
class Bank:
    length: float
    comparators: list = field(default_factory=list)


def on_grid(width):
    return max(devices.WIDTH_MIN_UM, round(width / GRID_UM) * GRID_UM)


def widths_for(ratio, weak):
    """Widths of a given ratio wp/wn, the weaker device weak um wide."""
    if ratio >= 1:
        return on_grid(weak), on_grid(weak * ratio)
    return on_grid(weak / ratio), on_grid(weak)


def set_second_stage(comparator):
    ratio = min(max(comparator.ratio, 1 / SECOND_RATIO_MAX), SECOND_RATIO_MAX)
    weak = max(devices.WIDTH_MIN_UM, comparator.weak / SECOND_SCALE)
    comparator.wn2, comparator.wp2 = widths_for(ratio, weak)


def set_first_stage(comparator, ratio, weak):
    comparator.wn, comparator.wp = widths_for(ratio, weak)
    set_second_stage(comparator)


# ----------------------------------------------------------------------------
# Self-biased inverters: one operating point gives many switching points
# ----------------------------------------------------------------------------

def switching_points(corner, length, pairs, folder, mismatch_seed=None):
    """Vm (V) and crowbar current at Vm (A) of inverters given as (wn, wp, rail)."""
    lines = ["* self-biased inverters", corners.header(corner, mismatch=mismatch_seed is not None)]
    if mismatch_seed is not None:
        lines.append(f".option seed={mismatch_seed}")
    for number, (wn, wp, rail) in enumerate(pairs):
        lines.append(f"vr{number} r{number} 0 {rail:.6f}")
        lines.append(devices.mos(f"n{number}", "nmos", f"o{number}", f"o{number}", "0", "0", wn, length))
        lines.append(devices.mos(f"p{number}", "pmos", f"o{number}", f"o{number}", f"r{number}", f"r{number}", wp, length))
    lines += [".op", ".end"]
    raw, _ = spice.run("\n".join(lines) + "\n", folder, "switching")
    data = spice.read_raw(raw)
    vm = numpy.array([numpy.real(data[f"v(o{n})"][0]) for n in range(len(pairs))])
    current = numpy.array([-numpy.real(data[f"i(vr{n})"][0]) for n in range(len(pairs))])
    return vm, current


def ratio_table(corner, length, rail, folder, base=0.6):
    ratios = numpy.geomspace(0.02, 2000, 141)
    pairs = []
    for ratio in ratios:
        if ratio >= 1:
            pairs.append((base, base * ratio, rail))
        else:
            pairs.append((base / ratio, base, rail))
    vm, current = switching_points(corner, length, pairs, folder)
    return ratios, vm, current


def ratio_for(ratios, vm, target):
    order = numpy.argsort(vm)
    return float(numpy.exp(numpy.interp(target, vm[order], numpy.log(ratios[order]))))


# ----------------------------------------------------------------------------
# Comparator pairs: DC sweep of the input, one rail or several
# ----------------------------------------------------------------------------

RAIL_POINTS = numpy.linspace(RAIL_LOW, RAIL_HIGH, 13)


def bank_lines(bank, wire=True):
    """Both stages of every comparator, each first stage on its own ammeter."""
    lines = []
    for c in bank.comparators:
        k = c.index
        lines.append(f"va{k} vtiq r{k} 0")
        lines.append(devices.mos(f"n{k}a", "nmos", f"x{k}", "in", "0", "0", c.wn, bank.length))
        lines.append(devices.mos(f"p{k}a", "pmos", f"x{k}", "in", f"r{k}", f"r{k}", c.wp, bank.length))
        lines.append(devices.mos(f"n{k}b", "nmos", f"t{k}", f"x{k}", "0", "0", c.wn2, bank.length))
        lines.append(devices.mos(f"p{k}b", "pmos", f"t{k}", f"x{k}", "vtiq", "vtiq", c.wp2, bank.length))
        if wire:
            lines.append(f"cx{k} x{k} 0 {WIRE_FF:g}f")
            lines.append(f"cl{k} t{k} 0 {OUTPUT_LOAD_FF:g}f")
    return lines


def pair_sweep(bank, corner, rails, folder, seed=None):
    """Transitions [rail, comparator] (V) and first-stage currents [rail, comparator, input] (A)."""
    rails = numpy.atleast_1d(rails)
    lines = ["* comparator pairs", corners.header(corner, mismatch=seed is not None)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += ["vin in 0 0.6", f"vrail vtiq 0 {rails[0]:.6f}"] + bank_lines(bank, wire=False)
    count = len(bank.comparators)
    names = [c.index for c in bank.comparators]
    saves = [f"v(t{k})" for k in names] + [f"i(va{k})" for k in names]
    lines.append(".save v(in) v(vtiq) " + " ".join(saves))
    sweep = f".dc vin {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}"
    if rails.size > 1:
        step = (rails[-1] - rails[0]) / (rails.size - 1)
        sweep += f" vrail {rails[0]:.6f} {rails[-1] + 0.1 * step:.6f} {step:.6f}"
    lines += [sweep, ".end"]
    raw, _ = spice.run("\n".join(lines) + "\n", folder, "pairs")
    data = spice.read_raw(raw)
    inputs = numpy.real(data["v(in)"])
    points = inputs.size // rails.size
    if points * rails.size != inputs.size or points < 100:
        raise spice.SimulationError(f"pair sweep holds {inputs.size} points for {rails.size} rails")
    steps = numpy.real(data["v(vtiq)"]).reshape(rails.size, points)[:, 0]
    if not numpy.allclose(steps, rails, atol=1e-6):
        raise spice.SimulationError("pair sweep rails differ from those asked for")
    inputs = inputs.reshape(rails.size, points)
    levels = numpy.zeros((rails.size, count))
    currents = numpy.zeros((rails.size, count, points))
    for k, name in enumerate(names):
        out = numpy.real(data[f"v(t{name})"]).reshape(rails.size, points)
        amps = numpy.real(data[f"i(va{name})"]).reshape(rails.size, points)
        for r, rail in enumerate(rails):
            levels[r, k] = measure.rising_crossing(inputs[r], out[r], 0.5 * rail)
            currents[r, k] = amps[r]
    return levels, currents, inputs[0]


# ----------------------------------------------------------------------------
# Bank evaluation at a corner
# ----------------------------------------------------------------------------

def settle_rail(table, middle):
    """Continuous rail at which the middle comparator sits on vref."""
    column = table[:, middle]
    if column[0] > VREF:
        return RAIL_LOW, False
    if column[-1] < VREF:
        return RAIL_HIGH, False
    return float(numpy.interp(VREF, column, RAIL_POINTS)), True


def evaluate(bank, corner, folder, seed=None):
    table, currents, inputs = pair_sweep(bank, corner, RAIL_POINTS, folder, seed)
    middle = len(bank.comparators) // 2
    rail, inside = settle_rail(table, middle)
    levels = numpy.array([numpy.interp(rail, RAIL_POINTS, table[:, k]) for k in range(table.shape[1])])
    total = currents.sum(axis=1)
    near = int(numpy.argmin(numpy.abs(RAIL_POINTS - rail)))
    window = (inputs >= levels[0] - 0.05) & (inputs <= levels[-1] + 0.05)
    slope = numpy.gradient(table[:, middle], RAIL_POINTS)
    result = measure.linearity(levels)
    result.update(rail=rail, rail_inside=inside, levels=levels,
                  rail_slope=float(numpy.interp(rail, RAIL_POINTS, slope)),
                  mean_current=float(total[near][window].mean()),
                  current_swing=float(total[near][window].max() - total[near][window].min()))
    return result


# ----------------------------------------------------------------------------
# Resolution: one LSB steps across every transition, bank on a fixed rail
# ----------------------------------------------------------------------------

SEGMENT = 12e-9
EDGE = 0.1e-9


def resolution(bank, corner, rail, levels, folder):
    """Worst of rise and fall time (s) to 80% and 20% of the rail, per comparator."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    points = [(0.0, levels[0] - 0.5 * lsb)]
    steps = []
    now = 0.0
    for index, level in enumerate(levels):
        for value, rising in ((level - 0.5 * lsb, None), (level + 0.5 * lsb, True),
                              (level - 0.5 * lsb, False)):
            now += SEGMENT
            points.append((now, points[-1][1]))
            points.append((now + EDGE, value))
            if rising is not None:
                steps.append((index, now, rising))
    stop = now + SEGMENT
    wave = " ".join(f"{t:.5g} {v:.6f}" for t, v in points)
    count = len(bank.comparators)
    lines = ["* bank resolution", corners.header(corner),
             f"vrail vtiq 0 {rail:.6f}", f"vsource source 0 pwl({wave})",
             "rswitch source in 100", "chold in 0 1p"] + bank_lines(bank)
    lines.append(".save " + " ".join(f"v(t{c.index})" for c in bank.comparators))
    lines += [".option method=gear", f".tran 50p {stop:g}", ".end"]
    raw, _ = spice.run("\n".join(lines) + "\n", folder, "resolution")
    data = spice.read_raw(raw)
    time = numpy.real(data["time"])
    times = numpy.full(count, SEGMENT)
    worst = numpy.zeros(count)
    for index, start, rising in steps:
        wave = numpy.real(data[f"v(t{bank.comparators[index].index})"])
        level = (0.8 if rising else 0.2) * rail
        try:
            taken = measure.resolution_time(time, wave, start, start + SEGMENT, level, rising)
        except measure.MeasurementError:
            taken = SEGMENT
        worst[index] = max(worst[index], taken)
    return numpy.minimum(worst, times)


# ----------------------------------------------------------------------------
# Mismatch: many copies of each first stage in one operating point
# ----------------------------------------------------------------------------

def sigma_vm(bank, corner, rail, folder, copies=MISMATCH_COPIES):
    pairs = [(c.wn, c.wp, rail) for c in bank.comparators for _ in range(copies)]
    vm, _ = switching_points(corner, bank.length, pairs, folder, mismatch_seed=1)
    return numpy.std(vm.reshape(len(bank.comparators), copies), axis=1, ddof=1)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def solve_ratios(bank, corner, rail, folder, rounds=4):
    """Move each comparator's ratio until its transition meets its target at this corner."""
    for _ in range(rounds):
        levels, _, _ = pair_sweep(bank, corner, rail, folder)
        for comparator, level in zip(bank.comparators, levels[0]):
            error = level - comparator.target
            set_first_stage(comparator, comparator.ratio * math.exp(-error / 0.04), comparator.weak)
    levels, currents, inputs = pair_sweep(bank, corner, rail, folder)
    return levels[0]


def grid_floor(bank, corner, rail, lsb, folder):
    """Weak-device width below which one grid step moves Vm by more than a tenth LSB."""
    pairs = []
    for c in bank.comparators:
        pairs.append((c.wn, c.wp, rail))
        if c.ratio >= 1:
            pairs.append((c.wn + GRID_UM, c.wp, rail))
        else:
            pairs.append((c.wn, c.wp + GRID_UM, rail))
    vm, _ = switching_points(corner, bank.length, pairs, folder)
    floors = []
    for number, c in enumerate(bank.comparators):
        step = abs(vm[2 * number + 1] - vm[2 * number])
        floors.append(c.weak * step / (STEP_FRACTION * lsb))
    return numpy.array(floors)


def size(length, bits, folder, report):
    table = corners.corner_table()
    typical, slow = table["tt"], table["ss_cold"]
    count = 2 ** bits - 1
    middle = count // 2

    # mid-scale ratio at tt on the code 16 rail
    ratios, vm, _ = ratio_table(typical, length, RAIL_CENTRE, folder)
    bank = Bank(length)
    lsb = FULL_SCALE_TARGET / 2 ** bits
    for index in range(count):
        bank.comparators.append(Comparator(index + 1, VREF + (index - middle) * lsb))
    centre = bank.comparators[middle]
    set_first_stage(centre, ratio_for(ratios, vm, VREF), 0.6)
    for _ in range(3):
        level, _ = switching_points(typical, length, [(centre.wn, centre.wp, RAIL_CENTRE)], folder)
        set_first_stage(centre, centre.ratio * math.exp(-(level[0] - VREF) / 0.04), centre.weak)

    # rail at ss_cold, then every target there
    column, _ = switching_points(slow, length, [(centre.wn, centre.wp, rail) for rail in RAIL_POINTS], folder)
    slow_rail = float(numpy.interp(VREF, column, RAIL_POINTS))
    ratios, vm, _ = ratio_table(slow, length, slow_rail, folder)
    for c in bank.comparators:
        if c is not centre:
            set_first_stage(c, ratio_for(ratios, vm, c.target), 0.6)
    levels = solve_ratios(bank, slow, slow_rail, folder)
    centre_level = levels[middle]
    for c in bank.comparators:
        c.target = centre_level + (c.index - 1 - middle) * lsb

    # current, grid and mismatch floors on the weak width
    # A wider comparator resolves no faster: its current and its own drain
    # capacitance grow together. Resolution is therefore reported, not sized.
    floors = {c.index: FIRST_WEAK_MIN_UM for c in bank.comparators}
    for _ in range(3):
        pairs = [(c.wn, c.wp, RAIL_CENTRE) for c in bank.comparators]
        _, peaks = switching_points(typical, length, pairs, folder)
        grid = grid_floor(bank, slow, slow_rail, lsb, folder)
        sigma = sigma_vm(bank, typical, RAIL_CENTRE, folder)
        for c, peak, step, spread in zip(bank.comparators, peaks, grid, sigma):
            current = c.weak * PEAK_CURRENT_UA * 1e-6 / peak
            matched = c.weak * (spread / SIGMA_TARGET) ** 2 if spread > SIGMA_TARGET else 0
            floors[c.index] = max(floors[c.index], current, step, matched)
            set_first_stage(c, c.ratio, floors[c.index])
        levels = solve_ratios(bank, slow, slow_rail, folder, rounds=3)
    times = resolution(bank, slow, slow_rail, levels, folder)
    report.append(f"L {length:.2f} um: worst resolution at ss_cold {1e9 * times.max():.2f} ns "
                  f"(comparator {int(numpy.argmax(times)) + 1}), sigma(Vm) at most "
                  f"{1e3 * sigma.max():.2f} mV before the last round")
    report.append(f"L {length:.2f} um: ss_cold rail for T{middle + 1} = vref is {slow_rail:.4f} V")
    return bank, times


# ----------------------------------------------------------------------------
# Checks over corners
# ----------------------------------------------------------------------------

def check(bank, folder, report):
    table = corners.corner_table()
    results = {}
    for name in ("tt", "ss_cold", "ff_hot"):
        result = evaluate(bank, table[name], folder)
        result["resolution"] = resolution(bank, table[name], result["rail"], result["levels"], folder)
        results[name] = result
        report.append(
            f"{name:8s} rail {result['rail']:.4f} V  full scale {result['full_scale']:.4f} Vpp  "
            f"DNL {result['dnl']:.3f}  INL {result['inl']:.3f} LSB  "
            f"T8 slope {result['rail_slope']:.3f}  bank current {1e3 * result['mean_current']:.3f} mA "
            f"mean, {1e3 * result['current_swing']:.3f} mA swing  "
            f"resolution {1e9 * result['resolution'].max():.2f} ns")
    return results


def skewed(bank, folder, report):
    """T8 at the code 16 rail for the kit's skewed MOS corners, against tt.

    The rail that puts T8 on vref must leave room inside the trim range for
    the mismatch, offset and pedestal budget on T8 as well.
    """
    table = corners.corner_table()
    middle = len(bank.comparators) // 2
    levels = {}
    cases = [("tt", 27)] + [(p, t) for p in ("sf", "fs") for t in (-40, 27, 85)]
    for process, temp in cases:
        corner = dict(table["tt"], process=process, temp=temp)
        result = evaluate(bank, corner, folder)
        code16, _, _ = pair_sweep(bank, corner, RAIL_CODE16, folder)
        levels[(process, temp)] = code16[0][middle]
        room = min(result["rail"] - RAIL_LOW, RAIL_HIGH - result["rail"]) * result["rail_slope"]
        enough = result["rail_inside"] and room >= T8_BUDGET
        report.append(f"{process} at {temp:3d} C: T8 at code 16 {code16[0][middle]:.4f} V, rail for "
                      f"T8 = vref {result['rail']:.4f} V, room {1e3 * room:.1f} mV "
                      f"of T8 (budget {1e3 * T8_BUDGET:.0f} mV met: {enough}), "
                      f"DNL {result['dnl']:.3f} LSB, full scale {result['full_scale']:.4f} Vpp")
    return levels


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def netlist(bank, results):
    count = len(bank.comparators)
    outputs = " ".join(f"t{k}" for k in range(1, count + 1))
    slow = results["ss_cold"]["levels"]
    typical = results["tt"]["levels"]
    lines = [
        "* ----------------------------------------------------------------------------",
        "* tiq_bank.spice : TIQ comparator bank",
        "* ----------------------------------------------------------------------------",
        "* Generated by bamtiq/size_bank.py (make bank). Do not edit by hand.",
        f"* One length for every device, {bank.length:.2f} um. The second inverter of",
        "* each comparator is a smaller restoring stage, so the first stage sets",
        "* the transition and drives only a few fF. Wire loads come from the",
        "* extraction of the drawn bank (layout/tiq_bank.py).",
        "",
        f".subckt tiq_bank in {outputs} vtiq vss",
    ]
    for c, level_slow, level_typical in zip(bank.comparators, slow, typical):
        k = c.index
        first = f"x{k}"
        lines.append("")
        lines.append(f"* comparator {k}, {level_slow:.3f} V at ss_cold, {level_typical:.3f} V at tt")
        lines.append(devices.mos(f"n{k}a", "nmos", first, "in", "vss", "vss", c.wn, bank.length, "ratio sets the transition"))
        lines.append(devices.mos(f"p{k}a", "pmos", first, "in", "vtiq", "vtiq", c.wp, bank.length, "ratio sets the transition"))
        lines.append(devices.mos(f"n{k}b", "nmos", f"t{k}", first, "vss", "vss", c.wn2, bank.length, "restoring stage"))
        lines.append(devices.mos(f"p{k}b", "pmos", f"t{k}", first, "vtiq", "vtiq", c.wp2, bank.length, "restoring stage"))
    lines += ["", ".ends tiq_bank", ""]
    return "\n".join(lines)


def candidate(length, bits):
    """Size and check one L in its own folder; returns its report lines too."""
    report = []
    with tempfile.TemporaryDirectory(prefix="size_bank_") as folder:
        try:
            bank, _ = size(length, bits, folder, report)
            results = check(bank, folder, report)
            spreads = sigma_vm(bank, corners.corner_table()["tt"], RAIL_CENTRE, folder)
        except (measure.MeasurementError, spice.SimulationError) as failure:
            report.append(f"L {length:.2f} um: sizing failed, {failure}")
            return (True, True, math.inf, math.inf), length, None, report, None
    sigma = float(spreads.max())
    ratio = results["ss_cold"]["full_scale"] / results["tt"]["full_scale"]
    worst = max(max(r["dnl"], r["inl"]) for r in results.values())
    slowest = float(results["ss_cold"]["resolution"].max())
    report.append(f"L {length:.2f} um: range ratio ss_cold/tt {ratio:.3f}, worst DNL/INL "
                  f"{worst:.3f} LSB, sigma(Vm) at most {1e3 * sigma:.2f} mV "
                  f"({MISMATCH_COPIES} copies), resolution at ss_cold {1e9 * slowest:.2f} ns")
    key = (worst > 0.3 or results["ss_cold"]["full_scale"] < 0.38, sigma > 3e-3,
           round(slowest * 1e10), abs(1 - ratio))
    return key, length, bank, report, (results, spreads)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=4)
    parser.add_argument("--length", type=float, default=CHOSEN_LENGTH_UM)
    parser.add_argument("--sweep", action="store_true", help="rerun the L sweep")
    parser.add_argument("--jobs", type=int, default=1, help="lengths sized at once in the sweep")
    parser.add_argument("--out", default=str(corners.ROOT / "build" / "bank" / "tiq_bank.spice"))
    parser.add_argument("--report", default=str(corners.ROOT / "build" / "bank" / "report.txt"))
    arguments = parser.parse_args(argv)
    lengths = LENGTHS_UM if arguments.sweep else [arguments.length]
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        candidates = list(pool.map(candidate, lengths, [arguments.bits] * len(lengths)))
    report = [line for *_, lines, _ in candidates for line in lines]
    # ranked by linearity and range, mismatch, resolution at ss_cold, then range ratio
    candidates.sort(key=lambda item: item[0])
    _, length, bank, _, checked = candidates[0]
    if bank is None:
        print("\n".join(report))
        raise SystemExit("no length could be sized")
    report.append(f"chosen L {length:.2f} um")
    report.append("final bank:")
    # The candidate's own corner check and mismatch runs stand for the final bank.
    results, sigma = checked
    with tempfile.TemporaryDirectory(prefix="size_bank_") as folder:
        skewed(bank, folder, report)
    for c, spread, taken in zip(bank.comparators, sigma, results["ss_cold"]["resolution"]):
        report.append(f"  comparator {c.index:2d}: wn {c.wn:.2f} wp {c.wp:.2f} um (ratio {c.ratio:.3f}), "
                      f"second stage wn {c.wn2:.2f} wp {c.wp2:.2f} um, sigma(Vm) {1e3 * spread:.2f} mV, "
                      f"resolution at ss_cold {1e9 * taken:.2f} ns")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(netlist(bank, results))
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
