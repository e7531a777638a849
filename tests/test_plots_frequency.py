# ----------------------------------------------------------------------------
# test_plots_frequency.py : model table and plot against frequency
# ----------------------------------------------------------------------------
import numpy
import pytest

from bamtiq import model, plots
from bamtiq import model_measure as fit
from bamtiq.measure import MeasurementError

# test figures: frequency_mhz, sndr_db, sfdr_db, enob
FIGURES = {
    "tt_12mhz": (12.1094, 24.412, 32.806, 3.7628),
    "tt_25mhz": (24.6094, 24.105, 31.950, 3.7118),
    "tt_50mhz": (49.6094, 23.641, 31.118, 3.6346),
}
# log lines around the figures, as the bench writes them
LOG = """model search: code 17, ready 16.61 us after vddio passed 3.0 V
sine at {0:.4f} MHz, 127 cycles in 256 conversions; 73276 points in 2076 s of wall time
trim_code = 17
frequency_mhz = {0:.4f}
sndr_db = {1:.3f}
sfdr_db = {2:.3f}
enob = {3:.4f}
held_ideal_sndr_db = 24.841
held_gain = 0.96373
"""


def quantised_sine(cycles, count=model.SAMPLES):
    n = numpy.arange(count)
    value = 8 + 8 * numpy.sin(2 * numpy.pi * cycles * n / count + 0.3)
    return numpy.clip(numpy.floor(value), 0, 15).astype(int)


def model_records():
    cycles = [fit.prime_below(model.SAMPLES // 2)] + list(model.SWEEP_CYCLES)
    return [(c, quantised_sine(c)) for c in cycles]


@pytest.fixture
def runs(tmp_path):
    """A sweep folder with three logs and a model folder with its table."""
    sweep, run = tmp_path / "sweep", tmp_path / "run"
    for corner, figures in FIGURES.items():
        folder = sweep / "spec" / "nyquist" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG.format(*figures))
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    model.frequency_table(model_records(), folder / "model_frequency.csv")
    return sweep, run, tmp_path / "out"


# model table

def test_sweep_cycles_are_odd_primes_below_nyquist():
    main = fit.prime_below(model.SAMPLES // 2)
    for cycles in model.SWEEP_CYCLES:
        assert fit.prime_below(cycles + 1) == cycles
        assert cycles < model.SAMPLES // 2 and cycles != main
    assert len(set(model.SWEEP_CYCLES)) == len(model.SWEEP_CYCLES)
    assert model.SWEEP_CYCLES[0] / model.SAMPLES * 100 == pytest.approx(1.0, abs=0.05)


def test_frequency_table_of_ideal_sines(tmp_path):
    path = tmp_path / "model_frequency.csv"
    rows = model.frequency_table(list(reversed(model_records())), path)
    assert path.read_text().splitlines()[0] == "frequency_hz,sndr_db,sfdr_db,enob"
    data = numpy.loadtxt(path, delimiter=",", skiprows=1)
    assert data.shape == (len(model.SWEEP_CYCLES) + 1, 4)
    assert numpy.all(numpy.diff(data[:, 0]) > 0)
    assert data[0, 0] == pytest.approx(41 / 4096 * 100e6, rel=1e-6)
    # ideal 4 bits
    assert data[:, 1] == pytest.approx(6.02 * 4 + 1.76, abs=1.0)
    assert numpy.all(data[:, 2] > data[:, 1])
    assert data[:, 3] == pytest.approx((data[:, 1] - 1.76) / 6.02, abs=1e-3)
    assert len(rows) == data.shape[0]


def test_frequency_table_short_record_fails(tmp_path):
    records = [(41, quantised_sine(41)[:-1])]
    with pytest.raises(MeasurementError):
        model.frequency_table(records, tmp_path / "model_frequency.csv")


# plot

def test_plot_is_written(runs):
    sweep, run, out = runs
    assert plots.main(["--run", str(run), "--frequency", str(sweep), "--out", str(out)]) == 0
    image = out / "nyquist_frequency.png"
    assert image.is_file() and image.stat().st_size > 1000
    assert [p.name for p in out.iterdir()] == ["nyquist_frequency.png"]


def test_sweep_points_read_the_figures(runs):
    sweep, _, _ = runs
    points = plots.sweep_points(sweep)
    assert [point["frequency_mhz"] for point in points] == [12.1094, 24.6094, 49.6094]
    assert points[2]["sndr_db"] == pytest.approx(23.641)
    assert points[0]["enob"] == pytest.approx(3.7628)


def edit_log(sweep, corner, old, new):
    path = sweep / "spec" / "nyquist" / corner / "command.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("sfdr_db = 31.950\n", ""),
    ("sndr_db = 24.105", "sndr_db = 24.1O5"),
    ("enob = 3.7118", "enob ="),
    ("sndr_db = 24.105", "sndr_db = nan"),
    ("trim_code = 17\n", "trim_code = 17\nsndr_db = 24.105\n"),
])
def test_missing_figure_or_garbled_line_fails(runs, old, new):
    sweep, run, out = runs
    edit_log(sweep, "tt_25mhz", old, new)
    with pytest.raises(plots.PlotError):
        plots.frequency_plot(sweep, run, out, "tt")


def test_missing_log_fails(runs):
    sweep, run, out = runs
    (sweep / "spec" / "nyquist" / "tt_50mhz" / "command.log").unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.frequency_plot(sweep, run, out, "tt")
    assert plots.main(["--run", str(run), "--frequency", str(sweep), "--out", str(out)]) == 1
    assert not (out / "nyquist_frequency.png").exists()


def test_missing_or_garbled_model_table_fails(runs):
    sweep, run, out = runs
    path = run / "spec" / "model" / "tt" / "model_frequency.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + ["2.463379e+07,24.918,x,3.8469"] + lines[3:]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.frequency_plot(sweep, run, out, "tt")
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.frequency_plot(sweep, run, out, "tt")
    path.unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.frequency_plot(sweep, run, out, "tt")
