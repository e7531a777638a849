# ----------------------------------------------------------------------------
# bench_nyquist.py : whole macro on a coherent sine near Nyquist
# ----------------------------------------------------------------------------
"""Command bench nyquist.

The macro converts a full-scale sine of an odd number of cycles over the
record, with the model's trim code and the bank's own DC transitions at
that code, as whole does. Ideal quantizers at those transitions, applied to
the held voltage and to the source, show what the track-and-hold and the
bank each cost.
"""
import argparse
import os
import sys
import time

import numpy

from bamtiq import spectrum, spice
from bamtiq.bench_whole import (HANDOVER, PERIOD, READ_BEFORE_CAPTURE, at, conversion_edges,
                                prepare, rail_disturbance, read_codes, seeds, transient_deck)
from bamtiq.measure import MeasurementError
from bamtiq.model import header_value
from bamtiq.search import signoff_inputs

CONVERSIONS = 256
CYCLES = 127
# The record starts 16 conversions after the hand-over, before the
# logic's ready, so the rail's response to the hand-over counts in it.
WARMUP = 16
# Integration settings, tried in turn on a time step too small. At reltol
# 3e-4 the held voltage of 20 conversions at ss_cold stayed within
# 0.075 mV of a run at 1e-4 with the same codes, in 69% of its time. Each
# method has stopped once at the isolated well's diode near Nyquist: trap
# at 1e-4 on commit 3c5e11b, and gear at 3e-4 at ss_cold on commit 6bcce4e,
# where trap at 3e-4 ran through.
RUN_SETTINGS = (("gear", 3e-4), ("trap", 3e-4), ("gear", 1e-4))
RUN_OPTIONS = ".option method={method} reltol={tolerance:g} itl1=500 itl2=200 rshunt=1e12"


def figures(name, record, cycles, conversions):
    """SNDR, SFDR and ENOB lines of one record."""
    result = spectrum.spectrum(record, cycles, expected=conversions)
    return result, [f"{name}sndr_db = {result['sndr_db']:.3f}",
                    f"{name}sfdr_db = {result['sfdr_db']:.3f}",
                    f"{name}enob = {result['enob']:.4f}"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    parser.add_argument("--cycles", type=int)
    arguments = parser.parse_args(argv)
    header, netlist, folder = signoff_inputs()
    # A corner of the frequency sweep sets its own cycle count.
    conversions, cycles = arguments.conversions, arguments.cycles
    if cycles is None:
        cycles = int(header_value(header, "nyquist_cycles")) if "nyquist_cycles" in header else CYCLES
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = lambda text: print(text, file=sys.stderr)
    frequency = cycles / conversions / PERIOD

    # trim, transitions and seeds
    setup = prepare(header, netlist, folder, vdd, log)
    levels, lsb = setup["levels"], setup["lsb"]
    started = time.monotonic()
    initial = seeds(header, netlist, folder, setup, log, frequency)

    # transient
    saves = ("v(xdut.ck) v(xdut.hold) v(xdut.vtiq) v(vin_source) "
             "v(d0) v(d1) v(d2) v(d3)")
    stop = HANDOVER + (WARMUP + conversions + 4) * PERIOD
    analysis = f".save {saves}\n.tran 0.2n {stop:g}"
    for attempt, (method, tolerance) in enumerate(RUN_SETTINGS, start=1):
        options = RUN_OPTIONS.format(method=method, tolerance=tolerance)
        try:
            raw, _ = spice.run(transient_deck(header, netlist, setup["top"], setup["code"],
                                              setup["mid"], setup["amplitude"], analysis,
                                              f"{initial}\n{options}", frequency),
                               folder, "nyquist", timeout=3600)
            break
        except spice.SimulationError as failure:
            log(f"{method} at reltol {tolerance:g}: {failure}")
            try:
                stopped = "timestep too small" in (folder / "nyquist.log").read_text().lower()
            except OSError:
                stopped = False
            if not stopped or attempt == len(RUN_SETTINGS):
                raise
    log(f"transient with {method} at reltol {tolerance:g}")
    data = spice.read_raw(raw)
    log(f"sine at {frequency / 1e6:.4f} MHz, {cycles} cycles in {conversions} conversions; "
        f"{len(data['time'])} points in {time.monotonic() - started:.0f} s of wall time")
    t = numpy.real(data["time"])

    # records at each conversion
    samples, captures, reads = conversion_edges(t, data, vdd, HANDOVER + WARMUP * PERIOD, conversions)
    held = at(t, numpy.real(data["v(xdut.hold)"]), captures - READ_BEFORE_CAPTURE)
    source = at(t, numpy.real(data["v(vin_source)"]), samples)
    codes = read_codes(t, data, reads, vdd)
    held_codes = spectrum.ideal_codes(held, levels)
    source_codes = spectrum.ideal_codes(source, levels)
    numpy.savetxt(folder / "nyquist_record.csv",
                  numpy.column_stack([samples, source, held, codes, held_codes]),
                  fmt=["%.6e", "%.6f", "%.6f", "%d", "%d"], delimiter=",",
                  header="sample_s,source_v,held_v,code,held_code", comments="")

    # spectra
    code_result, code_lines = figures("", codes, cycles, conversions)
    _, held_lines = figures("held_ideal_", held_codes, cycles, conversions)
    _, source_lines = figures("source_ideal_", source_codes, cycles, conversions)
    hold = spectrum.spectrum(held, cycles, expected=conversions)["harmonics_dbc"]
    numpy.savetxt(folder / "nyquist_spectrum.csv",
                  numpy.column_stack([numpy.arange(code_result["power"].size) / conversions / PERIOD,
                                      10 * numpy.log10(numpy.maximum(code_result["power"], 1e-30)
                                                       / code_result["power"][cycles])]),
                  fmt="%.6g", delimiter=",", header="frequency_hz,power_dbc", comments="")

    # held voltage against the source
    fit = spectrum.gain_and_delay(samples, held, source, frequency)
    disturbance = rail_disturbance(t, numpy.real(data["v(xdut.vtiq)"]),
                                   (t >= samples[0]) & (t <= reads[-1]))
    off = numpy.abs(codes - held_codes)
    top = numpy.max(held) - levels[-1]
    bottom = levels[0] - numpy.min(held)
    log(f"held peak {top / lsb:+.3f} LSB above T15 and {bottom / lsb:+.3f} LSB below T1; "
        f"source {(numpy.max(source) - levels[-1]) / lsb:+.3f} and {(levels[0] - numpy.min(source)) / lsb:+.3f} LSB")
    log(f"codes off the held voltage's ideal code by one: {int(numpy.count_nonzero(off == 1))}, "
        f"by more: {int(numpy.count_nonzero(off > 1))}, at codes {sorted(set(int(c) for c in held_codes[off > 0]))}")

    print(f"trim_code = {setup['code']}")
    print(f"frequency_mhz = {frequency / 1e6:.4f}")
    for line in code_lines + held_lines + source_lines:
        print(line)
    print(f"held_error_lsb = {numpy.max(numpy.abs(held - source)) / lsb:.4f}")
    print(f"held_gain = {fit['gain']:.5f}")
    print(f"held_delay_ps = {1e12 * fit['delay']:.1f}")
    print(f"held_offset_mv = {1e3 * fit['offset']:.3f}")
    print(f"held_residual_lsb = {numpy.max(numpy.abs(fit['residual'])) / lsb:.4f}")
    print(f"hold_h2_dbc = {hold[2]:.2f}")
    print(f"hold_h3_dbc = {hold[3]:.2f}")
    print(f"codes_seen = {len(set(int(c) for c in codes))}")
    print(f"codes_off_held = {int(numpy.count_nonzero(off))}")
    print(f"vtiq_disturbance_mv = {1e3 * disturbance:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, spice.SimulationError) as failure:
        print(f"nyquist: {failure}", file=sys.stderr)
        sys.exit(1)
