# ----------------------------------------------------------------------------
# model_measure.py : fits and figures of the model bench
# ----------------------------------------------------------------------------
"""Fits of the block runs to the model's equations, and its figures.

Every function takes plain arrays and raises MeasurementError on input that
it cannot judge, so a bench that calls it fails rather than printing a zero.
"""
import math

import numpy

from bamtiq import spectrum
from bamtiq.measure import MeasurementError, _vector, edge_times

QUARTER_CODE = 0.25
HIGH_SHARE = 0.368
LOW_SHARE = 0.05


# ----------------------------------------------------------------------------
# Bank against the rail
# ----------------------------------------------------------------------------

def quadratic_fit(rails, levels, centre):
    """Transition, slope and curvature of each comparator about centre.

    rails holds three rail values, levels one row of transitions a rail. The
    quadratic passes through the three points exactly.
    """
    rails = _vector(rails, "rails", minimum=3)
    levels = numpy.asarray(levels, dtype=float)
    if rails.size != 3:
        raise MeasurementError("an exact quadratic needs three rail values")
    if levels.ndim != 2 or levels.shape[0] != 3 or levels.shape[1] < 1:
        raise MeasurementError("levels needs one row of transitions for each rail")
    if not numpy.all(numpy.isfinite(levels)):
        raise MeasurementError("levels holds a value that is not finite")
    offsets = rails - centre
    if numpy.min(numpy.abs(numpy.diff(numpy.sort(offsets)))) < 1e-6:
        raise MeasurementError("the three rail values must differ")
    matrix = numpy.vstack([numpy.ones(3), offsets, offsets ** 2]).T
    coefficients = numpy.linalg.solve(matrix, levels)
    return coefficients[0], coefficients[1], coefficients[2]


def transition_at(transition, slope, curvature, rail, centre):
    """T_k(v) of the model, for arrays of comparators."""
    offset = rail - centre
    return (numpy.asarray(transition) + numpy.asarray(slope) * offset
            + numpy.asarray(curvature) * offset * offset)


def rail_for_level(transition, slope, curvature, level, centre, low, high):
    """Rail between low and high at which one comparator's transition is level."""
    def error(rail):
        return transition_at(transition, slope, curvature, rail, centre) - level
    low_error, high_error = error(low), error(high)
    if low_error * high_error > 0:
        raise MeasurementError(f"no rail from {low:.3f} to {high:.3f} V puts the transition "
                               f"at {level:.4f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if error(middle) * low_error > 0:
            low, low_error = middle, error(middle)
        else:
            high = middle
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Rail settling and start-up
# ----------------------------------------------------------------------------

def settled_value(time, wave, start, stop):
    """Mean of a waveform from start to stop, time-weighted."""
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    if time.shape != wave.shape:
        raise MeasurementError("time and wave differ in length")
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 3:
        raise MeasurementError(f"fewer than three points from {start:g} to {stop:g} s")
    span = time[keep]
    return float(numpy.trapezoid(wave[keep], span) / (span[-1] - span[0]))


def step_tau(time, wave, start, stop, codes_moved, band_codes=QUARTER_CODE):
    """Time constant from the settling of a step of codes_moved codes.

    The wave must sit at its old value at start and at its new one at stop,
    moving by less than a quarter of the band over the last tenth of the
    window.
    It settles when it last leaves the band of band_codes codes about its
    final value, and a first-order step takes ln(codes_moved / band_codes)
    time constants to get there.
    """
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    if time.shape != wave.shape:
        raise MeasurementError("time and wave differ in length")
    if codes_moved <= band_codes:
        raise MeasurementError("the step must be larger than the band")
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 10:
        raise MeasurementError("fewer than ten points in the step's window")
    span, values = time[keep], wave[keep]
    initial = float(numpy.interp(start, time, wave))
    final = float(values[-1])
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasurementError("the rail does not step")
    band = abs(step) / codes_moved * band_codes
    tail = values[span >= span[-1] - 0.1 * (span[-1] - span[0])]
    if numpy.ptp(tail) > 0.25 * band:
        raise MeasurementError("the rail still moves in the last tenth of the step's window")
    outside = numpy.nonzero(numpy.abs(values - final) > band)[0]
    if outside.size == 0:
        raise MeasurementError("the rail is inside its band from the start of the step")
    last = outside[-1]
    if last >= values.size - 2:
        raise MeasurementError("the rail has not settled by the end of the window")
    # interpolated exit from the band
    a, b = abs(values[last] - final), abs(values[last + 1] - final)
    share = (a - band) / (a - b) if a != b else 0.0
    settle = span[last] + share * (span[last + 1] - span[last]) - start
    return settle / math.log(codes_moved / band_codes), settle


def model_rail(time, supply, goal, dropout, startup_tau, rail_tau, ok_level, start_rail=0.0):
    """The model's rail against time, for arrays of dropout and startup_tau.

    Follows the model's update: the goal is min(goal, vddio - dropout, 0
    floor), approached first-order with startup_tau below ok_level and
    rail_tau above it.
    """
    time = _vector(time, "time")
    supply = _vector(supply, "supply")
    dropout = numpy.asarray(dropout, dtype=float)
    startup_tau = numpy.asarray(startup_tau, dtype=float)
    shape = numpy.broadcast(dropout, startup_tau).shape
    rail = numpy.full(shape, float(start_rail))
    out = numpy.empty((time.size,) + shape)
    out[0] = rail
    for n in range(1, time.size):
        step = time[n] - time[n - 1]
        target = numpy.clip(numpy.minimum(goal, supply[n] - dropout), 0.0, None)
        tau = numpy.where(rail < ok_level, startup_tau, rail_tau)
        rail = rail + (target - rail) * (1.0 - numpy.exp(-step / tau))
        out[n] = rail
    return out


def level_at_edge(time, logic, rail, threshold):
    """Rail at the first rising crossing of a logic output through threshold."""
    time = _vector(time, "time")
    edges = edge_times(time, _vector(logic, "logic"), threshold, falling=False)
    if edges.size == 0:
        raise MeasurementError("the output never rises")
    return float(numpy.interp(edges[0], time, _vector(rail, "rail")))


def dropout_fit(supply, rail, goal, low_share=0.5, margin=0.02):
    """dropout_v (V) from a slow ramp on which the rail follows vddio.

    The samples in dropout are those with the rail between low_share of the
    goal, above the pass device's turn-on, and margin below the goal. The
    fit is the median of vddio - vtiq there, with its spread.
    """
    supply = _vector(supply, "supply")
    rail = _vector(rail, "rail")
    if supply.shape != rail.shape:
        raise MeasurementError("supply and rail differ in length")
    if not goal > margin:
        raise MeasurementError("the goal must lie above the margin")
    keep = (rail > low_share * goal) & (rail < goal - margin)
    if numpy.count_nonzero(keep) < 10:
        raise MeasurementError("fewer than ten samples of the rail in dropout")
    gap = supply[keep] - rail[keep]
    if numpy.any(gap < -margin):
        raise MeasurementError("the rail lies above vddio in dropout")
    return float(numpy.median(gap)), float(numpy.ptp(gap))


def startup_window(time, supply, rail, ok_level, points=400):
    """Uniform time grid over the start-up, with supply and rail on it.

    From the first rise of the supply to the rail reaching ok_level, where
    the model's start-up rule holds.
    """
    time = _vector(time, "time")
    supply = _vector(supply, "supply")
    rail = _vector(rail, "rail")
    if not time.shape == supply.shape == rail.shape:
        raise MeasurementError("time, supply and rail differ in length")
    rising = numpy.nonzero(supply > 0.01 * numpy.max(supply))[0]
    reached = numpy.nonzero(rail >= ok_level)[0]
    if rising.size == 0 or reached.size == 0:
        raise MeasurementError("the supply does not rise or the rail does not reach ok_level")
    first, last = max(rising[0] - 1, 0), reached[0]
    if last - first < 10:
        raise MeasurementError("fewer than ten points of start-up below ok_level")
    grid = numpy.linspace(time[first], time[last], points)
    return grid, numpy.interp(grid, time, supply), numpy.interp(grid, time, rail)


def startup_tau_fit(time, supply, rail, goal, rail_tau, ok_level, dropout, taus):
    """startup_tau (s) that best gives the rail up to ok_level, at a known dropout.

    A search over taus, with least squares over the start-up window. The
    best point must not lie on the grid's edge.
    """
    grid, supply_grid, rail_grid = startup_window(time, supply, rail, ok_level)
    taus = _vector(taus, "taus")
    model = model_rail(grid, supply_grid, goal, dropout, taus, rail_tau, ok_level, rail_grid[0])
    error = numpy.sqrt(numpy.mean((model - rail_grid[:, None]) ** 2, axis=0))
    j = int(numpy.argmin(error))
    if j in (0, taus.size - 1):
        raise MeasurementError("the best start-up fit lies on the edge of the grid")
    return float(taus[j]), float(error[j])


def supply_at_edge(time, logic, supply, threshold, falling):
    """vddio at the one edge of a logic output in the given direction.

    A second edge in that direction means that the flag toggles, and fails.
    """
    time = _vector(time, "time")
    edges = edge_times(time, _vector(logic, "logic"), threshold, falling=falling)
    if edges.size == 0:
        raise MeasurementError(f"the output never {'falls' if falling else 'rises'}")
    if edges.size > 1:
        raise MeasurementError(f"the output {'falls' if falling else 'rises'} {edges.size} times")
    return float(numpy.interp(edges[0], time, _vector(supply, "supply")))


def hold_off(time, condition, logic, threshold):
    """Time (s) from the last rise of a condition to the first rise of the flag it gates.

    The condition must have risen before the flag and stayed up until it.
    """
    time = _vector(time, "time")
    flag = edge_times(time, _vector(logic, "logic"), threshold, falling=False)
    if flag.size == 0:
        raise MeasurementError("the flag never rises")
    condition = _vector(condition, "condition")
    rises = edge_times(time, condition, threshold, falling=False)
    rises = rises[rises <= flag[0]]
    if rises.size == 0:
        raise MeasurementError("the condition does not rise before the flag")
    falls = edge_times(time, condition, threshold, falling=True)
    if numpy.any((falls > rises[-1]) & (falls < flag[0])):
        raise MeasurementError("the condition falls between its rise and the flag's")
    return float(flag[0] - rises[-1])


def ok_band(time, logic, rail, goal, threshold, floor):
    """Rail deficit below goal at the first rise of vtiq_ok, at least floor (V)."""
    time = _vector(time, "time")
    edges = edge_times(time, _vector(logic, "logic"), threshold, falling=False)
    if edges.size == 0:
        raise MeasurementError("the output never rises")
    if not floor > 0:
        raise MeasurementError("the floor must be positive")
    deficit = goal - float(numpy.interp(edges[0], time, _vector(rail, "rail")))
    return max(deficit, floor), deficit


# ----------------------------------------------------------------------------
# Track-and-hold
# ----------------------------------------------------------------------------

def track_tau(time, hold, start, stop, initial, final):
    """Time constant of the hold node tracking from initial to final.

    From the times at which the remaining error falls to 36.8% and to 5% of
    the step, which a first-order response passes ln(0.368 / 0.05) time
    constants apart.
    """
    time = _vector(time, "time")
    hold = _vector(hold, "hold")
    if time.shape != hold.shape:
        raise MeasurementError("time and hold differ in length")
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasurementError("the step is too small to time")
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 10:
        raise MeasurementError("fewer than ten points in the tracking window")
    remaining = (final - hold[keep]) / step
    span = time[keep]
    times = []
    for share in (HIGH_SHARE, LOW_SHARE):
        below = numpy.nonzero(remaining <= share)[0]
        if below.size == 0 or below[0] == 0:
            raise MeasurementError(f"the hold node does not pass {100 * share:.1f}% of its step")
        k = below[0]
        part = (remaining[k - 1] - share) / (remaining[k - 1] - remaining[k])
        times.append(span[k - 1] + part * (span[k] - span[k - 1]))
    return (times[1] - times[0]) / math.log(HIGH_SHARE / LOW_SHARE)


def pedestal_fit(sources, helds, vref):
    """Pedestal (V) at vref and its slope (V/V) from held against source."""
    sources = _vector(sources, "sources")
    helds = _vector(helds, "helds")
    if sources.shape != helds.shape:
        raise MeasurementError("sources and helds differ in length")
    if numpy.ptp(sources) < 1e-3:
        raise MeasurementError("the pedestal needs levels that differ")
    slope, offset = numpy.polyfit(sources - vref, helds - sources, 1)
    return float(offset), float(slope)


def input_referred(held_level, pedestal, pedestal_slope, vref):
    """Input whose held voltage is held_level, inverting the model's pedestal."""
    return (held_level - pedestal + pedestal_slope * vref) / (1.0 + pedestal_slope)


# ----------------------------------------------------------------------------
# Comparator resolution and noise
# ----------------------------------------------------------------------------

def resolution_fit(overdrives_lsb, times):
    """t_1LSB and tau of t = t_1LSB + tau ln(1 / overdrive in LSB), least squares."""
    overdrives_lsb = numpy.abs(_vector(overdrives_lsb, "overdrives"))
    times = _vector(times, "times")
    if overdrives_lsb.shape != times.shape:
        raise MeasurementError("overdrives and times differ in length")
    if numpy.any(overdrives_lsb <= 0) or numpy.any(times <= 0):
        raise MeasurementError("overdrives and times must be positive")
    logs = numpy.log(1.0 / overdrives_lsb)
    if numpy.ptp(logs) < 0.1:
        raise MeasurementError("the fit needs overdrives that differ")
    tau, at_one = numpy.polyfit(logs, times, 1)
    return float(at_one), float(tau)


def noise_estimate(output_total, gain):
    """Input-referred rms noise from integrated output noise and the DC gain."""
    if not (numpy.isfinite(output_total) and numpy.isfinite(gain)):
        raise MeasurementError("the noise or the gain is not finite")
    if output_total <= 0 or abs(gain) < 1:
        raise MeasurementError("a comparator at its trip point needs gain above 1 and some noise")
    return float(output_total / abs(gain))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def agreement_lsb(model_levels, transistor_levels, lsb):
    """Worst |model - transistor| of the transitions in LSB, and its index."""
    model_levels = _vector(model_levels, "model transitions", minimum=1)
    transistor_levels = _vector(transistor_levels, "transistor transitions", minimum=1)
    if model_levels.shape != transistor_levels.shape:
        raise MeasurementError("the model and the transistors give different counts")
    if not lsb > 0:
        raise MeasurementError("the LSB must be positive")
    difference = numpy.abs(model_levels - transistor_levels) / lsb
    worst = int(numpy.argmax(difference))
    return float(difference[worst]), worst


def sndr(codes, cycles):
    """SNDR (dB) of a coherently sampled sine and its spectrum (dB of full power)."""
    result = spectrum.spectrum(codes, cycles)
    power = result["power"].copy()
    power[0] = 0
    decibels = 10 * numpy.log10(numpy.maximum(power, 1e-30) / numpy.sum(power))
    return result["sndr_db"], decibels


def prime_below(limit):
    """Largest odd prime below limit."""
    for value in range(int(limit) - 1, 2, -1):
        if value % 2 and all(value % d for d in range(3, int(math.isqrt(value)) + 1, 2)):
            return value
    raise MeasurementError(f"no odd prime below {limit}")
