# ----------------------------------------------------------------------------
# test_logic.py : counts of the reset test and the logic bench
# ----------------------------------------------------------------------------
import pytest

from bamtiq import logic
from bamtiq.measure import MeasurementError
from conftest import CASES

LOGIC = CASES / "logic"


def text(name):
    return (LOGIC / name).read_text()


def test_reset_clean():
    assert logic.reset_unknowns(text("reset_clean.log")) == 0


def test_reset_unknown_counted():
    assert logic.reset_unknowns(text("reset_unknown.log")) == 10


def test_reset_stopped_short():
    with pytest.raises(MeasurementError):
        logic.reset_unknowns(text("reset_short.log"))


def test_reset_missing_count():
    with pytest.raises(MeasurementError):
        logic.reset_unknowns("looks = 120\n")


def test_bench_one_failure():
    assert logic.bench_failures(text("bench_one_fail.log")) == 1


def test_bench_count_disagrees_with_list():
    with pytest.raises(MeasurementError):
        logic.bench_failures(text("bench_miscounted.log"))


def test_bench_stopped_short():
    with pytest.raises(MeasurementError):
        logic.bench_failures(text("bench_stopped.log"))


def test_bench_simulator_error():
    with pytest.raises(MeasurementError):
        logic.bench_failures(text("bench_error.log"))


def test_bench_missing_summary():
    with pytest.raises(MeasurementError):
        logic.bench_failures("PASS power_up_tt: expected ready, seen ready\n")
