# ----------------------------------------------------------------------------
# spectrum.py : coherent sine spectrum, sine fits and ideal codes
# ----------------------------------------------------------------------------
import math

import numpy

from bamtiq.measure import MeasurementError

HARMONICS = (2, 3, 4, 5)


def _record(values, name, minimum=16):
    array = numpy.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasurementError(f"{name} holds values that are not numbers")
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name} needs a single row of at least {minimum} values")
    array = array.astype(float)
    if not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _decibels(numerator, denominator):
    if numerator <= 0:
        return -math.inf
    if denominator <= 0:
        return math.inf
    return 10 * math.log10(numerator / denominator)


def _fitted_cycles(values, cycles):
    """Cycles in the record from a four-parameter sine fit started at cycles.

    Gauss-Newton on the frequency; it stops once it wanders more than a bin
    from the start, since that alone shows the record is not coherent there.
    """
    count = values.size
    centred = numpy.arange(count) - (count - 1) / 2
    start = 2 * math.pi * cycles / count
    omega = start
    ones = numpy.ones(count)
    for _ in range(40):
        cosine = numpy.cos(omega * centred)
        sine = numpy.sin(omega * centred)
        a, b = numpy.linalg.lstsq(numpy.column_stack([cosine, sine, ones]), values, rcond=None)[0][:2]
        slope = centred * (b * cosine - a * sine)
        step = numpy.linalg.lstsq(numpy.column_stack([cosine, sine, ones, slope]), values, rcond=None)[0][3]
        omega += step
        if not abs(omega - start) < 2 * math.pi / count:
            break
        if abs(step) < 1e-12 * omega:
            break
    return omega * count / (2 * math.pi)


def harmonic_bin(harmonic, cycles, count):
    """Bin of a harmonic folded into 0 .. count/2."""
    folded = (harmonic * cycles) % count
    return int(min(folded, count - folded))


def spectrum(values, cycles, expected=None):
    """Spectrum of a coherently sampled sine, with no window.

    Power is one-sided, in the square of the values' unit: bin count/2 is
    counted once. Noise and distortion are every bin but DC and the signal.
    Returns sndr_db, sfdr_db, enob, signal_bin, spur_bin, harmonics_dbc and
    harmonic_bins (both keyed by harmonic 2 .. 5), fitted_cycles and power.
    """
    values = _record(values, "values")
    count = values.size
    if expected is not None and count != expected:
        raise MeasurementError(f"the record holds {count} of {expected} samples")
    try:
        whole = not isinstance(cycles, bool) and float(cycles).is_integer()
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise MeasurementError("cycles must be a whole number")
    cycles = int(cycles)
    if not 1 <= cycles < count / 2:
        raise MeasurementError("the signal bin must lie between DC and Nyquist")
    if math.gcd(cycles, count) != 1:
        raise MeasurementError("cycles and samples must share no factor for coherent sampling")

    # one-sided power
    power = numpy.abs(numpy.fft.rfft(values)) ** 2 / count ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2

    # coherence
    signal = power[cycles]
    others = power.copy()
    others[[0, cycles]] = 0
    if signal <= 0 or signal < others.max():
        raise MeasurementError(f"bin {cycles} does not hold the largest power")
    fitted = _fitted_cycles(values - values.mean(), cycles)
    # 1/sqrt(N) bin: 4-bit quantization moves the fitted frequency by 0.4/sqrt(N) bin at worst
    if not abs(fitted - cycles) <= 1 / math.sqrt(count):
        raise MeasurementError(f"the sine is at {fitted:.3f} cycles, not {cycles}")

    # figures
    spur_bin = int(numpy.argmax(others))
    sndr = _decibels(signal, others.sum())
    bins = {harmonic: harmonic_bin(harmonic, cycles, count) for harmonic in HARMONICS}
    return {
        "sndr_db": sndr,
        "sfdr_db": _decibels(signal, others[spur_bin]),
        "enob": (sndr - 1.76) / 6.02,
        "signal_bin": cycles,
        "spur_bin": spur_bin,
        "harmonics_dbc": {harmonic: _decibels(power[bin], signal) for harmonic, bin in bins.items()},
        "harmonic_bins": bins,
        "fitted_cycles": float(fitted),
        "power": power,
    }


def sine_fit(times, values, frequency):
    """Three-parameter least-squares sine fit at a known frequency.

    values ~ offset + amplitude * cos(2*pi*frequency*times + phase). Returns
    amplitude, phase (radians), offset, fitted and residual (values - fitted).
    """
    times = _record(times, "times", minimum=4)
    values = _record(values, "values", minimum=4)
    if times.size != values.size:
        raise MeasurementError("times and values differ in length")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError("the frequency must be positive")
    angle = 2 * math.pi * frequency * times
    basis = numpy.column_stack([numpy.cos(angle), numpy.sin(angle), numpy.ones(times.size)])
    (a, b, offset), _, rank, _ = numpy.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise MeasurementError("the sample times cannot resolve a sine at this frequency")
    fitted = basis @ numpy.array([a, b, offset])
    return {
        "amplitude": float(math.hypot(a, b)),
        "phase": float(math.atan2(-b, a)),
        "offset": float(offset),
        "fitted": fitted,
        "residual": values - fitted,
    }


def gain_and_delay(times, held, source, frequency):
    """Gain, offset and delay of the held voltage against the source.

    Both records are fitted at the same frequency. The delay is positive when
    the held voltage lags, wrapped to within half a period. The residual is
    the held record against its own best-fit sine, which is the source
    scaled, offset and delayed when the source is a pure sine. Returns gain,
    offset, delay, residual, held_amplitude and source_amplitude.
    """
    source_fit = sine_fit(times, source, frequency)
    held_fit = sine_fit(times, held, frequency)
    if not source_fit["amplitude"] > 0:
        raise MeasurementError("the source holds no sine")
    lag = source_fit["phase"] - held_fit["phase"]
    lag = (lag + math.pi) % (2 * math.pi) - math.pi
    return {
        "gain": held_fit["amplitude"] / source_fit["amplitude"],
        "offset": held_fit["offset"] - source_fit["offset"],
        "delay": lag / (2 * math.pi * frequency),
        "residual": held_fit["residual"],
        "held_amplitude": held_fit["amplitude"],
        "source_amplitude": source_fit["amplitude"],
    }


def ideal_codes(values, levels):
    """Codes of an ideal quantizer: the count of levels at or below each value."""
    levels = _record(levels, "levels", minimum=1)
    if numpy.any(numpy.diff(levels) <= 0):
        raise MeasurementError("levels must rise strictly")
    values = numpy.asarray(values)
    if values.dtype.kind not in "iuf" or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("values must be finite numbers")
    return numpy.searchsorted(levels, values, side="right")
