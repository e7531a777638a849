# ----------------------------------------------------------------------------
# size_bank.py : TIQ bank sizing over corners
# ----------------------------------------------------------------------------
"""Sizes the TIQ bank and writes netlist/tiq_bank.spice.

    python3 -m bamtiq.size_bank [--bits 4] [--out netlist/tiq_bank.spice]
"""
import argparse
import math
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from bamtiq import corners, devices, measure, spice

VREF = 0.600
RAIL_CODE16 = 1.20
RAIL_LOW = 1.08
RAIL_HIGH = 1.32
# 3 sigma of mismatch, LDO offset and pedestal on T8
T8_BUDGET = 0.020
GRID_UM = 0.01
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5)
# Chosen by the sweep (make bank-sweep): flattest range over corners.
CHOSEN_LENGTH_UM = 0.5
FULL_SCALE_TARGET = 0.40
STEP_FRACTION = 0.1
PEAK_CURRENT_UA = 12.0
FLIP_FLOP_INPUT_FF = 3.0


@dataclass
class Comparator:
    index: int
    target: float
    wn: float = 1.0
    wp: float = 1.0

    @property
    def ratio(self):
        return self.wp / self.wn


@dataclass
class Bank:
    length: float
    comparators: list = field(default_factory=list)


def on_grid(width):
    return max(devices.WIDTH_MIN_UM, round(width / GRID_UM) * GRID_UM)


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
# Bank evaluation at a corner
# ----------------------------------------------------------------------------

RAIL_POINTS = numpy.linspace(RAIL_LOW, RAIL_HIGH, 13)


def transitions_at_rails(bank, corner, folder, seed=None):
    """Vm of every comparator at every rail point: array [rail, comparator]."""
    pairs = [(c.wn, c.wp, rail) for rail in RAIL_POINTS for c in bank.comparators]
    vm, current = switching_points(corner, bank.length, pairs, folder, seed)
    shape = (len(RAIL_POINTS), len(bank.comparators))
    return vm.reshape(shape), current.reshape(shape)


def settle_rail(vm_table, middle):
    """Continuous rail at which the middle comparator sits on vref."""
    column = vm_table[:, middle]
    if column[0] > VREF:
        return RAIL_LOW, False
    if column[-1] < VREF:
        return RAIL_HIGH, False
    return float(numpy.interp(VREF, column, RAIL_POINTS)), True


def evaluate(bank, corner, folder, seed=None):
    vm_table, current_table = transitions_at_rails(bank, corner, folder, seed)
    middle = len(bank.comparators) // 2
    rail, inside = settle_rail(vm_table, middle)
    levels = numpy.array([numpy.interp(rail, RAIL_POINTS, vm_table[:, k])
                          for k in range(vm_table.shape[1])])
    peaks = numpy.array([numpy.interp(rail, RAIL_POINTS, current_table[:, k])
                         for k in range(vm_table.shape[1])])
    slope = numpy.gradient(vm_table[:, middle], RAIL_POINTS)
    result = measure.linearity(levels)
    result.update(rail=rail, rail_inside=inside, levels=levels, peaks=peaks,
                  rail_slope=float(numpy.interp(rail, RAIL_POINTS, slope)))
    return result


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def widths_for(ratio, peak_scale):
    """Widths of a given ratio, the weak device set by the current scale."""
    if ratio >= 1:
        wn = peak_scale
        wp = peak_scale * ratio
    else:
        wp = peak_scale
        wn = peak_scale / ratio
    return on_grid(wn), on_grid(wp)


def solve_ratios(bank, corner, rail, folder, rounds=4):
    """Move each comparator's ratio until its Vm meets its target at this corner."""
    for _ in range(rounds):
        pairs = [(c.wn, c.wp, rail) for c in bank.comparators]
        vm, _ = switching_points(corner, bank.length, pairs, folder)
        for comparator, level in zip(bank.comparators, vm):
            error = level - comparator.target
            ratio = comparator.ratio * math.exp(-error / 0.04)
            weak = min(comparator.wn, comparator.wp)
            comparator.wn, comparator.wp = widths_for(ratio, weak)
    pairs = [(c.wn, c.wp, rail) for c in bank.comparators]
    vm, current = switching_points(corner, bank.length, pairs, folder)
    return vm, current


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
        weak = min(c.wn, c.wp)
        floors.append(weak * step / (STEP_FRACTION * lsb))
    return numpy.array(floors)


def size(length, bits, folder, report):
    table = corners.corner_table()
    typical, slow = table["tt"], table["ss_cold"]
    count = 2 ** bits - 1
    middle = count // 2

    # mid-scale ratio at tt on the code 16 rail
    ratios, vm, _ = ratio_table(typical, length, RAIL_CODE16, folder)
    bank = Bank(length)
    lsb = FULL_SCALE_TARGET / 2 ** bits
    for index in range(count):
        bank.comparators.append(Comparator(index + 1, VREF + (index - middle) * lsb))
    centre = bank.comparators[middle]
    centre.wn, centre.wp = widths_for(ratio_for(ratios, vm, VREF), 0.6)
    centre_target = centre.target
    for _ in range(3):
        level, _ = switching_points(typical, length, [(centre.wn, centre.wp, RAIL_CODE16)], folder)
        centre.wn, centre.wp = widths_for(centre.ratio * math.exp(-(level[0] - VREF) / 0.04),
                                          min(centre.wn, centre.wp))

    # rail at ss_cold, then every target there
    rails = [(c.wn, c.wp, rail) for rail in RAIL_POINTS for c in [centre]]
    column, _ = switching_points(slow, length, rails, folder)
    slow_rail = float(numpy.interp(VREF, column, RAIL_POINTS))
    ratios, vm, _ = ratio_table(slow, length, slow_rail, folder)
    for c in bank.comparators:
        if c is not centre:
            c.wn, c.wp = widths_for(ratio_for(ratios, vm, c.target), 0.6)
    for c in bank.comparators:
        c.target = centre_target + (c.index - 1 - middle) * lsb
    vm, current = solve_ratios(bank, slow, slow_rail, folder)

    # flat crowbar current, then the grid floor, both widths moved together
    typical_rail = RAIL_CODE16
    for _ in range(2):
        pairs = [(c.wn, c.wp, typical_rail) for c in bank.comparators]
        _, peaks = switching_points(typical, length, pairs, folder)
        floors = grid_floor(bank, slow, slow_rail, lsb, folder)
        for c, peak, floor in zip(bank.comparators, peaks, floors):
            scale = PEAK_CURRENT_UA * 1e-6 / peak
            weak = max(min(c.wn, c.wp) * scale, floor, devices.WIDTH_MIN_UM)
            c.wn, c.wp = widths_for(c.ratio, weak)
        vm, current = solve_ratios(bank, slow, slow_rail, folder, rounds=3)
    report.append(f"L {length:.2f} um: ss_cold rail for T{middle + 1} = vref is {slow_rail:.4f} V")
    return bank


# ----------------------------------------------------------------------------
# Checks over corners
# ----------------------------------------------------------------------------

def check(bank, folder, report):
    table = corners.corner_table()
    results = {}
    for name in ("tt", "ss_cold", "ff_hot"):
        result = evaluate(bank, table[name], folder)
        results[name] = result
        report.append(
            f"{name:8s} rail {result['rail']:.4f} V  full scale {result['full_scale']:.4f} Vpp  "
            f"DNL {result['dnl']:.3f}  INL {result['inl']:.3f} LSB  "
            f"T8 slope {result['rail_slope']:.3f}  peak current "
            f"{1e6 * result['peaks'].min():.1f} to {1e6 * result['peaks'].max():.1f} uA")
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
        vm, _ = switching_points(corner, bank.length,
                                 [(c.wn, c.wp, RAIL_CODE16) for c in bank.comparators],
                                 folder)
        levels[(process, temp)] = vm[middle]
        result = evaluate(bank, corner, folder)
        room = min(result["rail"] - RAIL_LOW, RAIL_HIGH - result["rail"]) * result["rail_slope"]
        enough = result["rail_inside"] and room >= T8_BUDGET
        report.append(f"{process} at {temp:3d} C: T8 at code 16 {vm[middle]:.4f} V, rail for "
                      f"T8 = vref {result['rail']:.4f} V, room {1e3 * room:.1f} mV "
                      f"of T8 (budget {1e3 * T8_BUDGET:.0f} mV met: {enough})")
    return levels


def sigma_vm(bank, folder, samples=10):
    table = corners.corner_table()
    rail = RAIL_CODE16
    pairs = [(c.wn, c.wp, rail) for c in bank.comparators]
    draws = []
    for seed in range(1, samples + 1):
        vm, _ = switching_points(table["tt"], bank.length, pairs, folder, mismatch_seed=seed)
        draws.append(vm)
    return numpy.std(numpy.array(draws), axis=0, ddof=1)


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
        f"* One length for every device, {bank.length:.2f} um. Each comparator is two",
        "* identical inverters, so the second switches where the first does.",
        "",
        f".subckt tiq_bank in {outputs} vtiq vss",
    ]
    for c, level_slow, level_typical in zip(bank.comparators, slow, typical):
        k = c.index
        first = f"x{k}"
        lines.append("")
        lines.append(f"* comparator {k}")
        reason = f"Vm {level_slow:.3f} V ss_cold, {level_typical:.3f} V tt"
        lines.append(devices.mos(f"n{k}a", "nmos", first, "in", "vss", "vss", c.wn, bank.length, reason))
        lines.append(devices.mos(f"p{k}a", "pmos", first, "in", "vtiq", "vtiq", c.wp, bank.length, "ratio sets Vm"))
        lines.append(devices.mos(f"n{k}b", "nmos", f"t{k}", first, "vss", "vss", c.wn, bank.length, "copy of first stage"))
        lines.append(devices.mos(f"p{k}b", "pmos", f"t{k}", first, "vtiq", "vtiq", c.wp, bank.length, "copy of first stage"))
    lines += ["", ".ends tiq_bank", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=4)
    parser.add_argument("--length", type=float, default=CHOSEN_LENGTH_UM)
    parser.add_argument("--sweep", action="store_true", help="rerun the L sweep")
    parser.add_argument("--out", default=str(corners.ROOT / "build" / "bank" / "tiq_bank.spice"))
    parser.add_argument("--report", default=str(corners.ROOT / "build" / "bank" / "report.txt"))
    arguments = parser.parse_args(argv)
    report = []
    with tempfile.TemporaryDirectory(prefix="size_bank_") as folder:
        lengths = LENGTHS_UM if arguments.sweep else [arguments.length]
        candidates = []
        for length in lengths:
            bank = size(length, arguments.bits, folder, report)
            results = check(bank, folder, report)
            ratio = results["ss_cold"]["full_scale"] / results["tt"]["full_scale"]
            worst = max(max(r["dnl"], r["inl"]) for r in results.values())
            sigma = float(sigma_vm(bank, folder, samples=6).max())
            report.append(f"L {length:.2f} um: range ratio ss_cold/tt {ratio:.3f}, worst DNL/INL "
                          f"{worst:.3f} LSB, sigma(Vm) at most {1e3 * sigma:.2f} mV (6 seeds)")
            candidates.append((worst > 0.3 or results["ss_cold"]["full_scale"] < 0.38,
                               sigma > 3e-3, abs(1 - ratio), length, bank, results))
        candidates.sort(key=lambda item: item[:3])
        _, _, _, length, bank, results = candidates[0]
        report.append(f"chosen L {length:.2f} um")
        report.append("final bank:")
        check(bank, folder, report)
        skewed(bank, folder, report)
        for c in bank.comparators:
            report.append(f"  comparator {c.index:2d}: wn {c.wn:.2f} um  wp {c.wp:.2f} um  ratio {c.ratio:.3f}")
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(netlist(bank, results))
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
