# ----------------------------------------------------------------------------
# test_overrange.py : held levels and time windows of the overrange bench
# ----------------------------------------------------------------------------
import numpy
import pytest

from bamtiq import bench_overrange
from bamtiq.measure import MeasurementError
from conftest import CASES


def hold_case():
    table = numpy.loadtxt(CASES / "overrange_hold.csv", delimiter=",", comments="#")
    return table[:, 0], table[:, 1], table[:, 2]


def test_held_levels_known_answer():
    time, clock, hold = hold_case()
    held = bench_overrange.held_levels(time, clock, hold, 0.6, 1.0e-9)
    # falling edges at 1.5 ns and 6.5 ns, read 1 ns later
    assert held == pytest.approx([0.30, 0.70])


def test_held_levels_drops_edge_without_full_hold():
    time, clock, hold = hold_case()
    held = bench_overrange.held_levels(time, clock, hold, 0.6, 2.55e-9)
    assert held == pytest.approx([0.31])


def test_held_levels_rising_edge_ignored():
    time, clock, hold = hold_case()
    held = bench_overrange.held_levels(time, 1.2 - clock, hold, 0.6, 1.0e-9)
    # inverted clock falls at 4.5 ns only
    assert held == pytest.approx([0.55])


def test_held_levels_truncated_input_fails():
    time, clock, hold = hold_case()
    with pytest.raises(MeasurementError):
        bench_overrange.held_levels(time, clock[:-3], hold, 0.6, 1.0e-9)


def test_held_levels_garbled_input_fails():
    time, clock, hold = hold_case()
    clock = clock.copy()
    clock[4] = numpy.nan
    with pytest.raises(MeasurementError):
        bench_overrange.held_levels(time, clock, hold, 0.6, 1.0e-9)


def test_held_levels_without_edge_fails():
    time, _, hold = hold_case()
    with pytest.raises(MeasurementError):
        bench_overrange.held_levels(time, numpy.full(time.size, 1.2), hold, 0.6, 1.0e-9)


def test_windowed_cuts_every_trace():
    data = {"time": numpy.arange(6) * 1e-9, "v(a)": numpy.arange(6) * 0.1}
    part = bench_overrange.windowed(data, 1.5e-9, 4.0e-9)
    assert list(part["time"]) == pytest.approx([2e-9, 3e-9, 4e-9])
    assert list(part["v(a)"]) == pytest.approx([0.2, 0.3, 0.4])


def test_windowed_missing_time_or_empty_window_fails():
    with pytest.raises(MeasurementError):
        bench_overrange.windowed({"v(a)": numpy.zeros(3)}, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        bench_overrange.windowed({"time": numpy.arange(3) * 1e-9}, 5e-9, 6e-9)


def test_input_wave_cases_follow_each_other():
    wave, windows, samples = bench_overrange.input_wave()
    assert samples == bench_overrange.SETTLE + sum(count for _, count, _ in bench_overrange.CASES)
    assert [name for name, _, _ in windows] == ["low", "rail", "alternate_rail", "alternate_range"]
    assert wave.startswith("0 0.6 1.25e-08 0.6 1.27e-08 0.6 2.25e-08 0.6 2.27e-08 0 ")
    assert "{vddio}" in wave
