# ----------------------------------------------------------------------------
# plots.py : datasheet curves from sign-off runs
# ----------------------------------------------------------------------------
"""Reads the run folders that `make plots` leaves and writes small PNGs."""
import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/plots"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--label", default="tt")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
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
