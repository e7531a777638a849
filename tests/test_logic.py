# ----------------------------------------------------------------------------
# test_logic.py : counts of the reset test and the logic bench
# ----------------------------------------------------------------------------
import sys

import pytest

from bamtiq import logic
from bamtiq.measure import MeasurementError
from conftest import CASES

LOGIC = CASES / "logic"
LEAST = {name: least for name, _, _, least in logic.SUITES}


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
    assert logic.bench_failures(text("bench_one_fail.log"), LEAST["bench"]) == 1


def test_bench_count_disagrees_with_list():
    with pytest.raises(MeasurementError):
        logic.bench_failures(text("bench_miscounted.log"), LEAST["bench"])


def test_bench_stopped_short():
    # 12 checks, under either suite's least
    for least in LEAST.values():
        with pytest.raises(MeasurementError):
            logic.bench_failures(text("bench_stopped.log"), least)


def test_ramps_least_is_their_own():
    # 18 checks pass the ramps' least and not the main bench's
    assert logic.bench_failures(text("ramps_clean.log"), LEAST["ramps"]) == 0
    with pytest.raises(MeasurementError):
        logic.bench_failures(text("ramps_clean.log"), LEAST["bench"])


def test_bench_simulator_error():
    with pytest.raises(MeasurementError):
        logic.bench_failures(text("bench_error.log"), LEAST["bench"])


def test_bench_missing_summary():
    with pytest.raises(MeasurementError):
        logic.bench_failures("PASS power_up_tt: expected ready, seen ready\n", LEAST["bench"])


def test_run_timeout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RUN_TIMEOUT_S", 0.5)
    with pytest.raises(MeasurementError):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "sleep.log")


def test_run_exit_code_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic.run([sys.executable, "-c", "raise SystemExit(1)"], tmp_path / "exit.log")
