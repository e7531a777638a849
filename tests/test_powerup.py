# ----------------------------------------------------------------------------
# test_powerup.py : settled currents, worst cases and stimulus of powerup
# ----------------------------------------------------------------------------
import numpy
import pytest

from bamtiq import bench_powerup
from bamtiq.measure import MeasurementError


def current_case(level, stop=2e-6):
    time = numpy.linspace(0.0, stop, 2001)
    return time, numpy.full(time.size, level)


def test_settled_current_known_answer_and_sign():
    # a source delivering 2.5 uA reads -2.5 uA in ngspice
    time, current = current_case(-2.5e-6)
    assert bench_powerup.settled_current(time, current) == pytest.approx(2.5e-6)


def test_settled_current_reads_last_window():
    time, current = current_case(-1e-6)
    current[time < 0.9e-6] = -8e-6
    assert bench_powerup.settled_current(time, current) == pytest.approx(1e-6)


def test_settled_current_still_moving_fails():
    time = numpy.linspace(0.0, 2e-6, 2001)
    current = -1e-6 * (1 + time / 1e-6)
    with pytest.raises(MeasurementError):
        bench_powerup.settled_current(time, current)


def test_settled_current_short_or_garbled_fails():
    time, current = current_case(-1e-6, stop=0.6e-6)
    with pytest.raises(MeasurementError):
        bench_powerup.settled_current(time, current)
    time, current = current_case(-1e-6)
    current[5] = numpy.nan
    with pytest.raises(MeasurementError):
        bench_powerup.settled_current(time, current)
    with pytest.raises(MeasurementError):
        bench_powerup.settled_current(time, current[:-3])


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_worst_case_picks_largest_in_either_order(first, second):
    results = {"one": {"forward": (first, "xa")}, "two": {"forward": (second, "xb")}}
    value, device, case = bench_powerup.worst_case(results, "forward")
    assert value == pytest.approx(0.4)
    assert (device, case) == (("xb", "two") if second > first else ("xa", "one"))


def test_worst_case_without_cases_fails():
    with pytest.raises(MeasurementError):
        bench_powerup.worst_case({}, "forward")


def test_stimulus_orders_and_input():
    vdd_first = bench_powerup.stimulus(("a", 0.0, 3e-6, True, 7e-6))
    assert "vdd vdd 0 pwl(0 0 1e-06 {vdd})" in vdd_first
    assert "vddio vddio 0 pwl(0 0 3e-06 0 4e-06 {vddio})" in vdd_first
    assert "vin_source vin_source 0 pwl(0 0 3e-06 0 4e-06 {vddio})" in vdd_first
    # the clock starts once vdd is up
    assert "pulse(0 {vdd} 1e-06 " in vdd_first
    vddio_first = bench_powerup.stimulus(("b", 3e-6, 0.0, False, 7e-6))
    assert "vdd vdd 0 pwl(0 0 3e-06 0 4e-06 {vdd})" in vddio_first
    assert "vin_source vin_source 0 0" in vddio_first
    assert "pulse(0 {vdd} 4e-06 " in vddio_first
    assert "vref_source vref_source 0 pwl(0 0 1e-06 {vref})" in vddio_first


def test_stimulus_absent_supply_and_trim():
    off = bench_powerup.stimulus(("c", None, 0.0, True, 7e-6))
    assert "vdd vdd 0 0\n" in off
    assert "vclk_source clk_source 0 0" in off
    # code 16 sets trim4 alone, following vdd
    assert "etrim4 trim4_source 0 vdd 0 1" in off
    assert "vtrim0 trim0_source 0 0" in off
    assert "etrim0" not in off


def test_check_start_and_operating_point():
    bench_powerup.check_start({"time": numpy.zeros(2), "v(a)": numpy.array([0.001, 1.0])})
    with pytest.raises(MeasurementError):
        bench_powerup.check_start({"time": numpy.zeros(2), "v(a)": numpy.array([-0.5, 1.0])})
    with pytest.raises(MeasurementError):
        bench_powerup.check_start({"time": numpy.zeros(2)})
    bench_powerup.check_operating_point("Initial operating point converged\n")
    with pytest.raises(MeasurementError):
        bench_powerup.check_operating_point("Note: Transient op started\n")


def test_settled_current_window_before_stop():
    # 1 uA until 2.5 us, then 8 uA: the window ending at 2.5 us reads 1 uA
    time, current = current_case(-1e-6, stop=4e-6)
    current[time > 2.5e-6] = -8e-6
    assert bench_powerup.settled_current(time, current, 2.5e-6) == pytest.approx(1e-6, rel=1e-3)
    assert bench_powerup.settled_current(time, current) == pytest.approx(8e-6)
    with pytest.raises(MeasurementError):
        bench_powerup.settled_current(time, current, 5e-6)
    with pytest.raises(MeasurementError):
        bench_powerup.settled_current(time, current, 0.8e-6)


def test_supply_currents_read_before_the_second_supply():
    time = numpy.linspace(0.0, 6e-6, 6001)
    vdd_current = numpy.where(time <= 3e-6, -2e-6, -9e-6)
    vddio_current = numpy.full(time.size, -5e-6)
    found = bench_powerup.supply_currents(("a", 0.0, 3e-6, False, 6e-6, None, 3e-6),
                                          time, vdd_current, vddio_current)
    assert found == {"idd": pytest.approx(2e-6, rel=1e-3)}
    found = bench_powerup.supply_currents(("b", None, 0.0, True, 6e-6), time, vdd_current,
                                          vddio_current)
    assert found == {"iddio": pytest.approx(5e-6)}
    assert bench_powerup.supply_currents(("c", 3e-6, 0.0, False, 6e-6), time, vdd_current,
                                         vddio_current) == {}
    with pytest.raises(MeasurementError):
        bench_powerup.supply_currents(("d", 0.0, 3e-6, False, 6e-6, None, 4e-6),
                                      time, vdd_current, vddio_current)


def test_stimulus_clock_start():
    late = bench_powerup.stimulus(("a", 0.0, 3e-6, True, 6.5e-6, 2.5e-6, None))
    assert "pulse(0 {vdd} 2.5e-06 " in late
    with pytest.raises(MeasurementError):
        bench_powerup.stimulus(("b", 3e-6, 0.0, True, 6e-6, 2e-6, None))


def test_cases_cover_every_supply_state():
    cases = bench_powerup.CASES
    assert sum(1 for case in cases if case[1] is None) == 1
    assert sum(1 for case in cases if bench_powerup.option(case, 6) is not None) == 1
    orders = {(case[1] == 0.0, case[2] == 0.0, case[3]) for case in cases if None not in case[1:3]}
    assert orders == {(True, False, False), (True, False, True), (False, True, False), (False, True, True)}
