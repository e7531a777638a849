# ----------------------------------------------------------------------------
# test_model_measure.py : fits and figures of the model bench
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from bamtiq import model_measure as fit
from bamtiq.measure import MeasurementError
from conftest import CASES

CENTRE = 1.2
RAILS = numpy.array([1.08, 1.20, 1.32])


# quadratic fit

def test_quadratic_fit_recovers_known_coefficients():
    transition = numpy.array([0.40, 0.60, 0.80])
    slope = numpy.array([0.30, 0.52, -0.10])
    curvature = numpy.array([0.05, -0.20, 0.00])
    levels = numpy.array([fit.transition_at(transition, slope, curvature, r, CENTRE) for r in RAILS])
    found = fit.quadratic_fit(RAILS, levels, CENTRE)
    assert numpy.allclose(found[0], transition, atol=1e-12)
    assert numpy.allclose(found[1], slope, atol=1e-10)
    assert numpy.allclose(found[2], curvature, atol=1e-8)


def test_quadratic_fit_sign_of_slope():
    levels = numpy.array([[0.55], [0.60], [0.65]])
    transition, slope, curvature = fit.quadratic_fit(RAILS, levels, CENTRE)
    assert slope[0] == pytest.approx(0.05 / 0.12, rel=1e-9)
    assert curvature[0] == pytest.approx(0, abs=1e-9)


def test_quadratic_fit_refuses_two_rails():
    with pytest.raises(MeasurementError):
        fit.quadratic_fit(RAILS[:2], numpy.zeros((2, 15)), CENTRE)


def test_quadratic_fit_refuses_missing_level():
    levels = numpy.full((3, 15), 0.6)
    levels[1, 4] = numpy.nan
    with pytest.raises(MeasurementError):
        fit.quadratic_fit(RAILS, levels, CENTRE)


def test_rail_for_level_inverts_the_fit():
    rail = fit.rail_for_level(0.59, 0.53, 0.1, 0.60, CENTRE, 1.0, 1.4)
    assert fit.transition_at(0.59, 0.53, 0.1, rail, CENTRE) == pytest.approx(0.60, abs=1e-9)
    assert rail > CENTRE


def test_rail_for_level_out_of_range_fails():
    with pytest.raises(MeasurementError):
        fit.rail_for_level(0.59, 0.53, 0.0, 0.90, CENTRE, 1.08, 1.32)


# rail settling

def first_order(tau, step, start=1e-6, stop=4e-6, initial=1.20):
    time = numpy.linspace(0, stop, 8001)
    wave = numpy.where(time < start, initial,
                       initial + step * (1 - numpy.exp(-(time - start) / tau)))
    return time, wave


@pytest.mark.parametrize("step", [0.0618, -0.0618])
def test_step_tau_of_first_order_step(step):
    time, wave = first_order(150e-9, step)
    tau, settle = fit.step_tau(time, wave, 1e-6, 4e-6, 8)
    assert tau == pytest.approx(150e-9, rel=0.01)
    assert settle == pytest.approx(150e-9 * math.log(32), rel=0.01)


def test_step_tau_unsettled_fails():
    time, wave = first_order(2e-6, 0.0618)
    with pytest.raises(MeasurementError):
        fit.step_tau(time, wave, 1e-6, 4e-6, 8)


def test_step_tau_flat_fails():
    time = numpy.linspace(0, 4e-6, 100)
    with pytest.raises(MeasurementError):
        fit.step_tau(time, numpy.full(100, 1.2), 1e-6, 4e-6, 8)


def test_settled_value_is_the_window_mean():
    time = numpy.linspace(0, 1e-6, 101)
    wave = numpy.where(time < 0.5e-6, 1.0, 2.0)
    assert fit.settled_value(time, wave, 0.6e-6, 0.9e-6) == pytest.approx(2.0)


def test_settled_value_empty_window_fails():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        fit.settled_value(time, time, 2e-6, 3e-6)


# start-up

def ramp_case(dropout, tau):
    time = numpy.linspace(0, 3e-6, 3001)
    supply = numpy.clip((time - 1e-6) / 1e-6, 0, 1) * 3.3
    rail = fit.model_rail(time, supply, 1.2, dropout, tau, 150e-9, 0.9)
    return time, supply, rail


def test_level_at_edge():
    time = numpy.linspace(0, 1e-6, 1001)
    rail = 1.2 * time / 1e-6
    logic = numpy.where(rail > 0.9, 1.2, 0.0)
    assert fit.level_at_edge(time, logic, rail, 0.6) == pytest.approx(0.9, abs=2e-3)


# track-and-hold

@pytest.mark.parametrize("initial,final", [(0.45, 0.75), (0.75, 0.60)])
def test_track_tau_both_directions(initial, final):
    time = numpy.linspace(0, 5e-9, 5001)
    hold = final + (initial - final) * numpy.exp(-time / 0.5e-9)
    assert fit.track_tau(time, hold, 0, 5e-9, initial, final) == pytest.approx(0.5e-9, rel=0.01)


def test_track_tau_that_never_arrives_fails():
    time = numpy.linspace(0, 5e-9, 501)
    with pytest.raises(MeasurementError):
        fit.track_tau(time, numpy.full(501, 0.45), 0, 5e-9, 0.45, 0.75)


def test_pedestal_fit_known_line():
    sources = numpy.array([0.45, 0.60, 0.75])
    helds = sources - 0.004 + 0.02 * (sources - 0.6)
    pedestal, slope = fit.pedestal_fit(sources, helds, 0.6)
    assert pedestal == pytest.approx(-0.004, abs=1e-9)
    assert slope == pytest.approx(0.02, abs=1e-9)


def test_pedestal_fit_single_level_fails():
    with pytest.raises(MeasurementError):
        fit.pedestal_fit([0.6, 0.6], [0.596, 0.596], 0.6)


def test_input_referred_inverts_the_pedestal():
    level = fit.input_referred(0.596, -0.004, 0.02, 0.6)
    assert level + -0.004 + 0.02 * (level - 0.6) == pytest.approx(0.596, abs=1e-12)
    assert level == pytest.approx(0.6, abs=1e-12)


# resolution and noise

def test_resolution_fit_known_line():
    overdrives = numpy.array([0.25, 0.5, 1.0, 2.0])
    times = 3.0e-9 + 0.6e-9 * numpy.log(1 / overdrives)
    at_one, tau = fit.resolution_fit(overdrives, times)
    assert at_one == pytest.approx(3.0e-9, rel=1e-9)
    assert tau == pytest.approx(0.6e-9, rel=1e-9)


def test_resolution_fit_one_overdrive_fails():
    with pytest.raises(MeasurementError):
        fit.resolution_fit([0.5, 0.5], [3e-9, 3e-9])


def test_resolution_fit_zero_time_fails():
    with pytest.raises(MeasurementError):
        fit.resolution_fit([0.5, 1.0], [3e-9, 0.0])


def test_noise_estimate():
    assert fit.noise_estimate(0.07, 1000.0) == pytest.approx(70e-6)
    assert fit.noise_estimate(0.07, -1000.0) == pytest.approx(70e-6)
    with pytest.raises(MeasurementError):
        fit.noise_estimate(float("nan"), 1000.0)
    with pytest.raises(MeasurementError):
        fit.noise_estimate(0.07, 0.5)


# figures

def test_agreement_picks_worst_in_both_orders():
    transistors = numpy.linspace(0.4, 0.8, 15)
    model = transistors.copy()
    model[2] += 0.1 * 0.03
    model[11] -= 0.2 * 0.03
    assert fit.agreement_lsb(model, transistors, 0.03) == (pytest.approx(0.2), 11)
    model[2] += 0.2 * 0.03
    assert fit.agreement_lsb(model, transistors, 0.03) == (pytest.approx(0.3), 2)


def test_agreement_count_mismatch_fails():
    with pytest.raises(MeasurementError):
        fit.agreement_lsb(numpy.zeros(15), numpy.zeros(14), 0.03)


def quantised_sine(bits, cycles, count, amplitude=None):
    full = 1 << bits
    amplitude = full / 2 if amplitude is None else amplitude
    n = numpy.arange(count)
    value = full / 2 + amplitude * numpy.sin(2 * numpy.pi * cycles * n / count + 0.3)
    return numpy.clip(numpy.floor(value), 0, full - 1)


def test_sndr_of_ideal_four_bits():
    sndr, spectrum = fit.sndr(quantised_sine(4, 2039, 4096), 2039)
    assert sndr == pytest.approx(6.02 * 4 + 1.76, abs=1.0)
    assert spectrum.size == 2049


def test_sndr_of_ideal_eight_bits_is_higher():
    sndr, _ = fit.sndr(quantised_sine(8, 2039, 4096), 2039)
    assert sndr == pytest.approx(6.02 * 8 + 1.76, abs=1.0)


def test_sndr_of_half_scale_loses_six_db():
    full, _ = fit.sndr(quantised_sine(8, 2039, 4096), 2039)
    half, _ = fit.sndr(quantised_sine(8, 2039, 4096, amplitude=64), 2039)
    assert full - half == pytest.approx(6.0, abs=1.0)


def test_sndr_of_stored_codes():
    codes = numpy.loadtxt(CASES / "model_sine_codes.csv", delimiter=",", skiprows=1)[:, 1]
    sndr, _ = fit.sndr(codes, 2039)
    assert sndr == pytest.approx(6.02 * 4 + 1.76, abs=1.0)


def test_sndr_wrong_bin_fails():
    with pytest.raises(MeasurementError):
        fit.sndr(quantised_sine(4, 2039, 4096), 1021)


def test_sndr_incoherent_cycles_fail():
    with pytest.raises(MeasurementError):
        fit.sndr(quantised_sine(4, 2040, 4096), 2040)


def test_sndr_garbled_codes_fail():
    codes = quantised_sine(4, 2039, 4096)
    codes[100] = numpy.nan
    with pytest.raises(MeasurementError):
        fit.sndr(codes, 2039)


def test_prime_below():
    assert fit.prime_below(2048) == 2039
    assert fit.prime_below(12) == 11


# slow ramp and vtiq_ok

def slow_case(dropout, goal=1.2):
    supply = numpy.linspace(0, 3.3, 3301)
    rail = numpy.minimum(goal, numpy.clip(supply - dropout, 0, None))
    return supply, rail


@pytest.mark.parametrize("dropout", [0.05, 0.20])
def test_dropout_fit_of_a_following_rail(dropout):
    supply, rail = slow_case(dropout)
    found, spread = fit.dropout_fit(supply, rail, 1.2)
    assert found == pytest.approx(dropout, abs=1e-3)
    assert spread < 1e-3


def test_dropout_fit_without_dropout_samples_fails():
    supply = numpy.linspace(0, 3.3, 100)
    with pytest.raises(MeasurementError):
        fit.dropout_fit(supply, numpy.full(100, 1.2), 1.2)


def test_dropout_fit_rail_above_vddio_fails():
    supply, rail = slow_case(0.1)
    with pytest.raises(MeasurementError):
        fit.dropout_fit(supply, rail + 0.3, 1.5)


def test_startup_tau_fit_at_known_dropout():
    time, supply, rail = ramp_case(0.8, 200e-9)
    tau, error = fit.startup_tau_fit(time, supply, rail, 1.2, 150e-9, 0.9, 0.8,
                                     numpy.geomspace(10e-9, 2e-6, 121))
    assert tau == pytest.approx(200e-9, rel=0.06)
    assert error < 5e-3


def test_startup_tau_fit_rail_that_never_rises_fails():
    time, supply, _ = ramp_case(0.8, 200e-9)
    with pytest.raises(MeasurementError):
        fit.startup_tau_fit(time, supply, numpy.zeros_like(time), 1.2, 150e-9, 0.9, 0.8,
                            numpy.geomspace(10e-9, 2e-6, 11))


def test_startup_tau_fit_on_grid_edge_fails():
    time, supply, rail = ramp_case(0.8, 200e-9)
    with pytest.raises(MeasurementError):
        fit.startup_tau_fit(time, supply, rail, 1.2, 150e-9, 0.9, 0.8,
                            numpy.geomspace(10e-9, 100e-9, 21))


def flag_case():
    """vddio up to 3.3 V and down to 1.5 V, a flag set at 2.6 V and cleared at 2.4 V."""
    time = numpy.linspace(0, 400e-6, 40001)
    supply = numpy.interp(time, [0, 200e-6, 220e-6, 329e-6], [0, 3.3, 3.3, 1.5])
    flag = numpy.zeros_like(time)
    up = time <= 220e-6
    flag[up & (supply > 2.6)] = 1.2
    flag[~up & (supply > 2.4)] = 1.2
    return time, supply, flag


def test_supply_at_edge_both_directions():
    time, supply, flag = flag_case()
    assert fit.supply_at_edge(time, flag, supply, 0.6, falling=False) == pytest.approx(2.6, abs=2e-3)
    assert fit.supply_at_edge(time, flag, supply, 0.6, falling=True) == pytest.approx(2.4, abs=2e-3)


def test_supply_at_edge_toggling_flag_fails():
    time, supply, flag = flag_case()
    flag[(time > 100e-6) & (time < 101e-6)] = 1.2
    with pytest.raises(MeasurementError):
        fit.supply_at_edge(time, flag, supply, 0.6, falling=False)


def test_supply_at_edge_flag_that_never_rises_fails():
    time, supply, _ = flag_case()
    with pytest.raises(MeasurementError):
        fit.supply_at_edge(time, numpy.zeros_like(time), supply, 0.6, falling=False)


@pytest.mark.parametrize("level,band", [(1.15, 0.05), (1.19, 0.01), (1.25, 0.002)])
def test_ok_band_is_the_deficit_or_the_floor(level, band):
    time = numpy.linspace(0, 2e-6, 2001)
    rail = numpy.where(time < 1e-6, level * time / 1e-6, level)
    flag = numpy.where(time > 1.0005e-6, 1.2, 0.0)
    found, deficit = fit.ok_band(time, flag, rail, 1.2, 0.6, 0.002)
    assert found == pytest.approx(band, abs=1e-3)
    assert deficit == pytest.approx(1.2 - level, abs=2e-3)


# hold-off of the regulation flag

def hold_case(condition_at, flag_at):
    time = numpy.linspace(0, 10e-6, 10001)
    condition = numpy.where(time > condition_at, 1.2, 0.0)
    flag = numpy.where(time > flag_at, 1.2, 0.0)
    return time, condition, flag


@pytest.mark.parametrize("condition_at,flag_at", [(1e-6, 3e-6), (2e-6, 2.5e-6)])
def test_hold_off_known_delay(condition_at, flag_at):
    time, condition, flag = hold_case(condition_at, flag_at)
    assert fit.hold_off(time, condition, flag, 0.6) == pytest.approx(flag_at - condition_at, abs=2e-9)


def test_hold_off_counts_from_the_last_rise():
    time, condition, flag = hold_case(1e-6, 5e-6)
    condition[(time > 2e-6) & (time < 3e-6)] = 0.0
    assert fit.hold_off(time, condition, flag, 0.6) == pytest.approx(2e-6, abs=2e-9)


def test_hold_off_condition_after_the_flag_fails():
    time, condition, flag = hold_case(4e-6, 3e-6)
    with pytest.raises(MeasurementError):
        fit.hold_off(time, condition, flag, 0.6)


def test_hold_off_flag_that_never_rises_fails():
    time, condition, _ = hold_case(1e-6, 3e-6)
    with pytest.raises(MeasurementError):
        fit.hold_off(time, condition, numpy.zeros_like(time), 0.6)
