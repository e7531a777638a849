# ----------------------------------------------------------------------------
# test_measure.py : transfer-curve and ripple measurements
# ----------------------------------------------------------------------------
import numpy
import pytest

from bamtiq import measure

LSB = 0.025
FIRST = 0.425


def staircase(levels, step=1e-4, start=0.3, stop=0.9):
    inputs = numpy.arange(start, stop, step)
    codes = numpy.searchsorted(numpy.asarray(levels), inputs, side="right")
    return inputs, codes


def ideal_levels():
    return FIRST + LSB * numpy.arange(15)


# ideal staircase

def test_ideal_staircase_transitions():
    inputs, codes = staircase(ideal_levels())
    found = measure.transitions(inputs, codes, 15)
    assert numpy.allclose(found, ideal_levels(), atol=1e-4)


def test_ideal_staircase_linearity():
    result = measure.linearity(ideal_levels())
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert result["full_scale"] == pytest.approx(16 * LSB, rel=1e-9)
    assert result["dnl"] == pytest.approx(0, abs=1e-9)
    assert result["inl"] == pytest.approx(0, abs=1e-9)


def test_one_shifted_transition_has_known_signs():
    levels = ideal_levels()
    levels[6] += 0.3 * LSB
    result = measure.linearity(levels)
    assert result["inl_levels"][6] == pytest.approx(0.3, abs=1e-9)
    assert result["dnl_codes"][5] == pytest.approx(0.3, abs=1e-9)
    assert result["dnl_codes"][6] == pytest.approx(-0.3, abs=1e-9)
    assert result["dnl"] == pytest.approx(0.3, abs=1e-9)
    assert result["min_code_width"] == pytest.approx(0.7, abs=1e-9)


def test_gain_error_leaves_endpoint_fit_clean():
    levels = FIRST + 2 * LSB * numpy.arange(15)
    result = measure.linearity(levels)
    assert result["full_scale"] == pytest.approx(32 * LSB, rel=1e-9)
    assert result["inl"] == pytest.approx(0, abs=1e-9)


def test_bow_gives_known_inl():
    bow = 0.4 * LSB * numpy.sin(numpy.pi * numpy.arange(15) / 14)
    result = measure.linearity(ideal_levels() + bow)
    assert result["inl"] == pytest.approx(0.4, abs=1e-9)


# unequal worst cases in both orders

@pytest.mark.parametrize("first, second", [(0.2, -0.45), (-0.45, 0.2)])
def test_worst_dnl_either_order(first, second):
    levels = ideal_levels()
    levels[3] += first * LSB
    levels[10] += second * LSB
    result = measure.linearity(levels)
    assert result["inl"] == pytest.approx(0.45, abs=1e-9)
    assert result["dnl"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_worst_abs_keeps_sign(values):
    assert measure.worst_abs(values) == pytest.approx(-0.3)


# missing codes and monotonicity

def test_missing_code_counted():
    levels = ideal_levels()
    levels[5] = levels[6]
    inputs, codes = staircase(levels)
    assert measure.missing_codes(codes, 15) == 1
    assert measure.missing_codes(staircase(ideal_levels())[1], 15) == 0


def test_nonmonotonic_steps_counted():
    codes = numpy.array([0, 1, 2, 1, 2, 3, 3, 2, 4])
    assert measure.nonmonotonic_steps(codes) == 2
    assert measure.nonmonotonic_steps(numpy.arange(16)) == 0


def test_falling_sweep_refused():
    inputs, codes = staircase(ideal_levels())
    with pytest.raises(measure.MeasurementError):
        measure.transitions(inputs[::-1], codes[::-1], 15)


def test_uncrossed_code_refused():
    inputs, codes = staircase(ideal_levels(), stop=0.6)
    with pytest.raises(measure.MeasurementError):
        measure.transitions(inputs, codes, 15)


def test_reversed_levels_refused():
    with pytest.raises(measure.MeasurementError):
        measure.linearity(ideal_levels()[::-1])


def test_undecided_level_refused():
    with pytest.raises(measure.MeasurementError):
        measure.codes_from_levels([0.0, 1.2, 0.6], 1.2)
    assert list(measure.codes_from_levels([0.05, 1.15], 1.2)) == [0, 1]


def test_bits_weighted_lsb_first():
    bits = [numpy.array([1, 0]), numpy.array([0, 0]), numpy.array([0, 1]), numpy.array([1, 0])]
    assert list(measure.code_from_bits(bits)) == [9, 4]


# ripple

def test_ripple_shift_peak_not_peak_to_peak():
    time = numpy.linspace(0, 40e-6, 4001)
    rail = 1.2 + 0.005 * numpy.sin(2 * numpy.pi * 1e5 * time)
    shift = measure.ripple_shift(time, rail, 10e-6, 0.55, LSB)
    assert shift == pytest.approx(0.55 * 0.005 / LSB, rel=2e-3)


def test_ripple_shift_ignores_start_up():
    time = numpy.linspace(0, 40e-6, 4001)
    rail = 1.2 + 0.002 * numpy.sin(2 * numpy.pi * 1e5 * time)
    rail[time < 5e-6] = 0.5
    shift = measure.ripple_shift(time, rail, 10e-6, 0.5, LSB)
    assert shift == pytest.approx(0.5 * 0.002 / LSB, rel=2e-3)


def test_ripple_shift_refuses_short_window():
    time = numpy.linspace(0, 1e-6, 50)
    with pytest.raises(measure.MeasurementError):
        measure.ripple_shift(time, numpy.ones(50), 0.99e-6, 0.5, LSB)


def test_nan_refused():
    with pytest.raises(measure.MeasurementError):
        measure.linearity([0.4, float("nan"), 0.5])


# DC sweep with bits between levels

def bit_rows(codes, vdd=1.2):
    codes = numpy.asarray(codes)
    return [vdd * ((codes >> bit) & 1).astype(float) for bit in range(4)]


def test_settled_codes_drops_one_point_between_levels():
    inputs = numpy.array([0.100, 0.101, 0.102, 0.103, 0.104])
    rows = bit_rows([6, 6, 7, 7, 7])
    rows[0][2] = 0.6
    kept, codes, dropped = measure.settled_codes(inputs, rows, 1.2, 0.003)
    assert dropped == 1
    assert list(kept) == [0.100, 0.101, 0.103, 0.104]
    assert list(codes) == [6, 6, 7, 7]


def test_settled_codes_refuses_a_wide_undecided_run():
    inputs = numpy.arange(10) * 0.001
    rows = bit_rows([3] * 5 + [4] * 5)
    for index in (3, 4, 5, 6):
        rows[2][index] = 0.5
    with pytest.raises(measure.MeasurementError):
        measure.settled_codes(inputs, rows, 1.2, 0.003)


def test_settled_codes_refuses_an_undecided_end():
    inputs = numpy.arange(4) * 0.001
    rows = bit_rows([0, 0, 1, 1])
    rows[0][3] = 0.7
    with pytest.raises(measure.MeasurementError):
        measure.settled_codes(inputs, rows, 1.2, 0.003)


def test_settled_codes_refuses_garbled_levels():
    inputs = numpy.arange(4) * 0.001
    rows = bit_rows([0, 0, 1, 1])
    rows[1][2] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        measure.settled_codes(inputs, rows, 1.2, 0.003)


# analog crossing

def test_rising_crossing_known_answer():
    inputs = numpy.linspace(0.0, 1.0, 101)
    wave = numpy.clip(12.0 * (inputs - 0.55) + 0.6, 0.0, 1.2)
    assert measure.rising_crossing(inputs, wave, 0.6) == pytest.approx(0.55, abs=1e-9)
    assert measure.rising_crossing(inputs, wave, 0.3) == pytest.approx(0.525, abs=1e-9)


def test_rising_crossing_refuses_a_falling_output():
    inputs = numpy.linspace(0.0, 1.0, 101)
    wave = 1.2 - numpy.clip(12.0 * (inputs - 0.55) + 0.6, 0.0, 1.2)
    with pytest.raises(measure.MeasurementError):
        measure.rising_crossing(inputs, wave, 0.6)


def test_rising_crossing_refuses_garbled_input():
    inputs = numpy.linspace(0.0, 1.0, 5)
    with pytest.raises(measure.MeasurementError):
        measure.rising_crossing(inputs, [0.0, 0.1, numpy.inf, 1.0, 1.2], 0.6)
    with pytest.raises(measure.MeasurementError):
        measure.rising_crossing(inputs, [0.0, 0.1, 1.0], 0.6)


def clock_case():
    # low, up at 1.0 to 1.2 ns, high, down at 3.0 to 3.4 ns
    time = numpy.array([0.0, 1.0, 1.2, 3.0, 3.4, 4.0]) * 1e-9
    wave = numpy.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    return time, wave


def test_edge_times_known_answer_each_direction():
    time, wave = clock_case()
    assert measure.edge_times(time, wave, 0.6, falling=False) == pytest.approx([1.1e-9])
    assert measure.edge_times(time, wave, 0.6, falling=True) == pytest.approx([3.2e-9])


def test_edge_times_level_sets_the_instant():
    time, wave = clock_case()
    assert measure.edge_times(time, wave, 0.3, falling=True) == pytest.approx([3.3e-9])
    assert measure.edge_times(time, wave, 0.3, falling=False) == pytest.approx([1.05e-9])


def test_edge_times_refuses_truncated_or_garbled_input():
    time, wave = clock_case()
    with pytest.raises(measure.MeasurementError):
        measure.edge_times(time, wave[:-2], 0.6, falling=True)
    garbled = wave.copy()
    garbled[2] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        measure.edge_times(time, garbled, 0.6, falling=True)


# resolution time

def exponential(tau=1e-9, start=2e-9, rising=True, rail=1.2):
    time = numpy.linspace(0, 20e-9, 4001)
    after = numpy.clip(time - start, 0, None)
    wave = rail * (1 - numpy.exp(-after / tau))
    return time, (wave if rising else rail - wave)


def test_resolution_time_of_known_exponential():
    time, wave = exponential()
    taken = measure.resolution_time(time, wave, 2e-9, 15e-9, 0.96, rising=True)
    assert taken == pytest.approx(1e-9 * numpy.log(5), rel=1e-3)


def test_resolution_time_falling_known_exponential():
    time, wave = exponential(tau=2e-9, rising=False)
    taken = measure.resolution_time(time, wave, 2e-9, 19e-9, 0.24, rising=False)
    assert taken == pytest.approx(2e-9 * numpy.log(5), rel=1e-3)


def test_resolution_time_wrong_direction_fails():
    time, wave = exponential()
    with pytest.raises(measure.MeasurementError):
        measure.resolution_time(time, wave, 2e-9, 15e-9, 0.96, rising=False)


def test_resolution_time_too_slow_fails():
    time, wave = exponential(tau=10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.resolution_time(time, wave, 2e-9, 5e-9, 0.96, rising=True)


def test_resolution_time_window_outside_run_fails():
    time, wave = exponential()
    with pytest.raises(measure.MeasurementError):
        measure.resolution_time(time, wave, 2e-9, 30e-9, 0.96, rising=True)


def test_resolution_time_garbled_wave_fails():
    time, wave = exponential()
    wave[100] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        measure.resolution_time(time, wave, 2e-9, 15e-9, 0.96, rising=True)


def test_worst_index_both_orders():
    assert measure.worst_index([1.2e-9, 3.4e-9]) == (1, 3.4e-9)
    assert measure.worst_index([3.4e-9, 1.2e-9]) == (0, 3.4e-9)


def test_worst_index_empty_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst_index([])
