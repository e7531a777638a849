# ----------------------------------------------------------------------------
# plots.py : datasheet curves from sign-off runs
# ----------------------------------------------------------------------------
"""Reads the run folders that `make plots` and `make plots-frequency` leave and writes small PNGs."""
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from bamtiq import measure  # noqa: E402

LEVELS = 15
WIDTH_IN = 4.8
HEIGHT_IN = 3.0
DPI = 100
SPECTRUM_FLOOR_DB = -100

# frequency sweep of plots/frequency.toml
SWEEP_CORNERS = ("tt_12mhz", "tt_25mhz", "tt_50mhz")
SWEEP_FIGURES = ("frequency_mhz", "sndr_db", "sfdr_db", "enob")
MODEL_COLUMNS = "frequency_hz,sndr_db,sfdr_db,enob"
# stretch row sndr_nyquist
STRETCH_SNDR_DB = 24
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")


class PlotError(Exception):
    pass


def table(path, columns, delimiter=None, skip=0):
    """Table with at least the given number of columns."""
    if not path.is_file():
        raise PlotError(f"{path} is missing: run the bench first")
    data = numpy.loadtxt(path, ndmin=2, delimiter=delimiter, skiprows=skip)
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise PlotError(f"{path} holds {data.shape} values, {columns} columns expected")
    return data


def figure(title):
    fig, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Bank DC transfer, DNL and INL
# ----------------------------------------------------------------------------

def bank_plots(run, out, label):
    data = table(run / "spec" / "bank_dc" / "tt" / "bank_dc.csv", 2)
    inputs, codes = data[:, 0], data[:, 1].astype(int)

    fig, axes = figure(f"Bank DC transfer ({label})")
    axes.step(inputs, codes, where="post", linewidth=0.8)
    axes.set_xlabel("input (V)", fontsize=8)
    axes.set_ylabel("code", fontsize=8)
    save(fig, out / "bank_transfer.png")

    result = measure.linearity(measure.transitions(inputs, codes, LEVELS))
    fig, axes = figure(f"Bank DNL and INL ({label})")
    axes.plot(range(1, LEVELS), result["dnl_codes"], "o-", markersize=3, label="DNL, codes 1 to 14")
    axes.plot(range(1, LEVELS + 1), result["inl_levels"], "s-", markersize=3,
              label="INL, transitions 1 to 15")
    axes.set_xlabel("code or transition", fontsize=8)
    axes.set_ylabel("LSB", fontsize=8)
    axes.legend(fontsize=7)
    save(fig, out / "bank_linearity.png")


# ----------------------------------------------------------------------------
# LDO loop and start-up
# ----------------------------------------------------------------------------

def loop_plot(run, out, label):
    fig, gain_axes = figure(f"LDO loop gain ({label})")
    phase_axes = gain_axes.twinx()
    phase_axes.tick_params(labelsize=8)
    for load, style in (("0", "-"), ("0.0001", "--"), ("0.001", ":")):
        data = table(run / "spec" / "ldo_loop" / f"tt_iload_{load}" / "ldo_loop.csv", 4)
        frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
        amps = float(load) * 1e3
        gain_axes.semilogx(frequency, gain, "C0" + style, linewidth=0.8,
                           label=f"gain, {amps:g} mA")
        phase_axes.semilogx(frequency, phase, "C1" + style, linewidth=0.8,
                            label=f"phase, {amps:g} mA")
    gain_axes.set_xlabel("frequency (Hz)", fontsize=8)
    gain_axes.set_ylabel("gain (dB)", fontsize=8)
    phase_axes.set_ylabel("phase (degrees)", fontsize=8)
    gain_axes.legend(fontsize=6, loc="lower left")
    phase_axes.legend(fontsize=6, loc="upper right")
    save(fig, out / "ldo_loop.png")


def startup_plot(run, out, label):
    data = table(run / "spec" / "ldo_startup" / "tt" / "ldo_startup.csv", 4)
    time_us = data[:, 0] * 1e6
    fig, axes = figure(f"Rail start-up ({label})")
    axes.plot(time_us, data[:, 3], linewidth=0.8, label="vddio")
    axes.plot(time_us, data[:, 1], linewidth=0.8, label="vtiq")
    axes.set_xlim(0, 5)
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("V", fontsize=8)
    axes.legend(fontsize=7)
    save(fig, out / "ldo_startup.png")


# ----------------------------------------------------------------------------
# Model spectrum near Nyquist
# ----------------------------------------------------------------------------

def spectrum_plot(run, out, label):
    data = table(run / "spec" / "model" / "tt" / "model_sine_spectrum.csv", 2, delimiter=",", skip=1)
    fig, axes = figure(f"Model output spectrum, input near 50 MHz ({label})")
    axes.plot(data[:, 0] / 1e6, data[:, 1], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)", fontsize=8)
    axes.set_ylabel("dBFS", fontsize=8)
    # empty bins of a coherent record read near -400 dBFS
    axes.set_ylim(bottom=SPECTRUM_FLOOR_DB)
    save(fig, out / "model_spectrum.png")


# ----------------------------------------------------------------------------
# SNDR, SFDR and ENOB against input frequency
# ----------------------------------------------------------------------------

def printed_figures(path, names):
    """Figures that a command bench printed as lines name = value.

    The bench's notes share the log and are passed over; a line name = value
    whose value is not a number fails, whatever its name.
    """
    if not path.is_file():
        raise PlotError(f"{path} is missing: run the bench first")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}, line {number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}, line {number}: {name} is not finite")
        if name in names:
            if name in found:
                raise PlotError(f"{path} prints {name} twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return found


def sweep_points(sweep):
    """Figures of the nyquist bench at each corner of the sweep, by frequency."""
    points = [printed_figures(sweep / "spec" / "nyquist" / corner / "command.log", SWEEP_FIGURES)
              for corner in SWEEP_CORNERS]
    return sorted(points, key=lambda point: point["frequency_mhz"])


def model_curve(run):
    """Model's frequency_hz, sndr_db, sfdr_db and enob columns."""
    path = run / "spec" / "model" / "tt" / "model_frequency.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing: run the model bench first")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != MODEL_COLUMNS:
        raise PlotError(f"{path} does not start with the columns {MODEL_COLUMNS}")
    try:
        data = table(path, 4, delimiter=",", skip=1)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if not numpy.all(numpy.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return data[numpy.argsort(data[:, 0])]


def frequency_plot(sweep, run, out, label):
    points = sweep_points(sweep)
    model = model_curve(run)
    frequency = [point["frequency_mhz"] for point in points]
    fig, axes = figure(f"SNDR and SFDR against input frequency ({label})")
    axes.plot(model[:, 0] / 1e6, model[:, 2], "C1-", linewidth=0.8, label="SFDR, model")
    axes.plot(frequency, [point["sfdr_db"] for point in points], "C1s", markersize=4,
              label="SFDR, transistors")
    axes.plot(model[:, 0] / 1e6, model[:, 1], "C0-", linewidth=0.8, label="SNDR, model")
    axes.plot(frequency, [point["sndr_db"] for point in points], "C0o", markersize=4,
              label="SNDR, transistors")
    axes.axhline(STRETCH_SNDR_DB, color="0.3", linewidth=0.5, linestyle="--",
                 label=f"SNDR stretch row, {STRETCH_SNDR_DB} dB")
    # ENOB beside each transistor point
    for point in points:
        axes.annotate(f"{point['enob']:.2f} bits", (point["frequency_mhz"], point["sndr_db"]),
                      xytext=(0, -10), textcoords="offset points", ha="center", fontsize=6)
    enob = axes.secondary_yaxis("right", functions=(lambda sndr: (sndr - 1.76) / 6.02,
                                                    lambda bits: 6.02 * bits + 1.76))
    enob.tick_params(labelsize=8)
    enob.set_ylabel("ENOB of SNDR (bits)", fontsize=8)
    # room below the points for their ENOB and above the curves for the legend
    values = numpy.concatenate([model[:, 1:3].ravel(),
                                [point[name] for point in points for name in ("sndr_db", "sfdr_db")]])
    axes.set_ylim(min(values.min(), STRETCH_SNDR_DB) - 3, values.max() + 7)
    axes.set_xlim(0, 52)
    axes.set_xlabel("input frequency (MHz)", fontsize=8)
    axes.set_ylabel("dB", fontsize=8)
    axes.legend(fontsize=6, loc="upper center", ncol=3)
    save(fig, out / "nyquist_frequency.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/plots"))
    parser.add_argument("--frequency", type=Path,
                        help="run folder of plots/frequency.toml: draws its plot alone, "
                             "with the model's curve from --run")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--label", default="tt")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.frequency is not None:
            frequency_plot(arguments.frequency, arguments.run, arguments.out, arguments.label)
            return 0
        bank_plots(arguments.run, arguments.out, arguments.label)
        loop_plot(arguments.run, arguments.out, arguments.label)
        startup_plot(arguments.run, arguments.out, arguments.label)
        spectrum_plot(arguments.run, arguments.out, arguments.label)
    except (PlotError, measure.MeasurementError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
