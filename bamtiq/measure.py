# ----------------------------------------------------------------------------
# measure.py : transfer-curve and ripple measurements
# ----------------------------------------------------------------------------
import numpy


class MeasurementError(ValueError):
    pass


def _vector(values, name, minimum=2):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} values")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def codes_from_levels(levels, vdd):
    """Logic codes from output voltages, refusing levels that are neither 0 nor 1."""
    levels = _vector(levels, "levels", minimum=1)
    high = levels > 0.5 * vdd
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if numpy.any(undecided):
        raise MeasurementError(f"{int(undecided.sum())} output levels are between 20% and 80% of vdd")
    return high.astype(int)


def settled_codes(inputs, bit_levels, vdd, max_gap):
    """Codes of a DC sweep, dropping points where a bit sits between levels.

    Without a latch a DC sweep can stop a bit between levels exactly at a
    transition. Such a run of points is dropped when it spans at most max_gap
    volts and has decided points on both sides. Returns the kept inputs,
    their codes and the number of points dropped.
    """
    inputs = _vector(inputs, "inputs")
    rows = [_vector(levels, "levels") for levels in bit_levels]
    if any(row.size != inputs.size for row in rows):
        raise MeasurementError("inputs and bit levels differ in length")
    undecided = numpy.zeros(inputs.size, dtype=bool)
    for row in rows:
        undecided |= (row > 0.2 * vdd) & (row < 0.8 * vdd)
    index = 0
    while index < inputs.size:
        if not undecided[index]:
            index += 1
            continue
        end = index
        while end + 1 < inputs.size and undecided[end + 1]:
            end += 1
        if index == 0 or end == inputs.size - 1:
            raise MeasurementError("the sweep starts or ends between levels")
        if inputs[end + 1] - inputs[index - 1] > max_gap + 1e-12:
            raise MeasurementError(f"bits between levels from {inputs[index]:.4f} to {inputs[end]:.4f} V")
        index = end + 1
    kept = ~undecided
    bits = [(row[kept] > 0.5 * vdd).astype(int) for row in rows]
    return inputs[kept], code_from_bits(bits), int(undecided.sum())


def code_from_bits(bits):
    """Code from a list of bit vectors, least significant first."""
    code = numpy.zeros_like(numpy.asarray(bits[0], dtype=int))
    for weight, bit in enumerate(bits):
        code = code + (numpy.asarray(bit, dtype=int) << weight)
    return code


def transitions(inputs, codes, levels):
    """Input at which the code first reaches k, for k = 1 .. levels.

    The input must rise. Each transition is the midpoint between the last
    point below k and the first point at or above it.
    """
    inputs = _vector(inputs, "inputs")
    codes = numpy.asarray(codes)
    if codes.shape != inputs.shape:
        raise MeasurementError("inputs and codes differ in length")
    if numpy.any(numpy.diff(inputs) <= 0):
        raise MeasurementError("inputs must rise")
    found = []
    for k in range(1, levels + 1):
        reached = numpy.nonzero(codes >= k)[0]
        if reached.size == 0 or reached[0] == 0:
            raise MeasurementError(f"code {k} is not crossed inside the sweep")
        first = reached[0]
        found.append(0.5 * (inputs[first - 1] + inputs[first]))
    return numpy.array(found)


def linearity(levels):
    """Endpoint-fit DNL, INL (LSB) and full scale (V) from the transitions."""
    levels = _vector(levels, "transitions", minimum=3)
    steps = levels.size - 1
    lsb = (levels[-1] - levels[0]) / steps
    if lsb <= 0:
        raise MeasurementError("the last transition is not above the first")
    widths = numpy.diff(levels) / lsb
    dnl = widths - 1
    ideal = levels[0] + lsb * numpy.arange(levels.size)
    inl = (levels - ideal) / lsb
    return {
        "lsb": lsb,
        "full_scale": lsb * (levels.size + 1),
        "dnl_codes": dnl,
        "inl_levels": inl,
        "dnl": float(numpy.max(numpy.abs(dnl))),
        "inl": float(numpy.max(numpy.abs(inl))),
        "min_code_width": float(numpy.min(widths)),
    }


def missing_codes(codes, levels):
    seen = set(int(code) for code in numpy.asarray(codes))
    return sum(1 for code in range(levels + 1) if code not in seen)


def nonmonotonic_steps(codes):
    codes = numpy.asarray(codes)
    if codes.size < 2:
        raise MeasurementError("a sweep needs at least two points")
    return int(numpy.sum(numpy.diff(codes) < 0))


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    values = _vector(values, "values", minimum=1)
    return float(values[numpy.argmax(numpy.abs(values))])


def rising_crossing(inputs, wave, level):
    """Input at which a rising output first reaches level, interpolated."""
    inputs = _vector(inputs, "inputs")
    wave = _vector(wave, "wave")
    if wave.shape != inputs.shape:
        raise MeasurementError("inputs and wave differ in length")
    if numpy.any(numpy.diff(inputs) <= 0):
        raise MeasurementError("inputs must rise")
    reached = numpy.nonzero(wave >= level)[0]
    if reached.size == 0 or reached[0] == 0:
        raise MeasurementError(f"the output does not rise through {level:.4f} V inside the sweep")
    k = reached[0]
    share = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
    return float(inputs[k - 1] + share * (inputs[k] - inputs[k - 1]))


def edge_times(time, wave, level, falling):
    """Times at which a waveform crosses level in one direction, interpolated."""
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    if wave.shape != time.shape:
        raise MeasurementError("time and wave differ in length")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("time must not fall")
    above = wave > level
    if falling:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def ripple_shift(time, rail, settle_time, slope, lsb):
    """Peak shift (LSB) of a transition whose rail sensitivity is slope V/V.

    The rail's reference is its mean after settle_time, so the figure is the
    peak of the ripple about its own average, referred to the input.
    """
    time = _vector(time, "time")
    rail = _vector(rail, "rail")
    if time.shape != rail.shape:
        raise MeasurementError("time and rail differ in length")
    if lsb <= 0:
        raise MeasurementError("the LSB must be positive")
    window = time >= settle_time
    if numpy.count_nonzero(window) < 10:
        raise MeasurementError("fewer than ten points after the settling time")
    span_time = time[window]
    span = rail[window]
    mean = numpy.trapezoid(span, span_time) / (span_time[-1] - span_time[0])
    return float(abs(slope) * numpy.max(numpy.abs(span - mean)) / lsb)


def resolution_time(time, wave, start, stop, level, rising):
    """Time from start to the first crossing of level, in one direction, before stop."""
    time = _vector(time, "time")
    wave = _vector(wave, "wave")
    if wave.shape != time.shape:
        raise MeasurementError("time and wave differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    keep = (time >= start) & (time <= stop)
    crossings = edge_times(time[keep], wave[keep], level, falling=not rising)
    if crossings.size == 0:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"the output does not {direction} through {level:.4f} V "
                               f"between {start:g} and {stop:g} s")
    return float(crossings[0] - start)


def worst_index(values):
    """Index and value of the largest entry."""
    values = _vector(values, "values", minimum=1)
    index = int(numpy.argmax(values))
    return index, float(values[index])
