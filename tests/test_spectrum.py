# ----------------------------------------------------------------------------
# test_spectrum.py : coherent sine spectrum, sine fits and ideal codes
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from bamtiq import spectrum
from bamtiq.measure import MeasurementError

SAMPLES = 256
CYCLES = 127
PERIOD = 10e-9
FREQUENCY = CYCLES / (SAMPLES * PERIOD)
MIDRISE = numpy.arange(-7.0, 8.0)


def tone(cycles, samples=SAMPLES, amplitude=1.0, phase=0.4, harmonics=()):
    angle = 2 * math.pi * cycles * numpy.arange(samples) / samples
    wave = amplitude * numpy.sin(angle + phase)
    for harmonic, dbc in harmonics:
        wave += amplitude * 10 ** (dbc / 20) * numpy.sin(harmonic * angle + 0.7 * harmonic)
    return wave


def sample_times(samples=SAMPLES):
    return 2e-6 + PERIOD * numpy.arange(samples)


# ideal 4-bit quantizer

def test_full_scale_quantizer_gives_four_bits():
    # A real 4-bit quantizer gives 25.59 dB, 0.25 dB under the formula.
    codes = spectrum.ideal_codes(tone(2039, samples=4096, amplitude=8.0), MIDRISE)
    result = spectrum.spectrum(codes, 2039)
    assert result["sndr_db"] == pytest.approx(6.02 * 4 + 1.76, abs=0.3)
    assert result["enob"] == pytest.approx(4, abs=0.05)
    assert result["signal_bin"] == 2039


@pytest.mark.parametrize("cycles", [127, 125, 121])
def test_sndr_matches_time_domain(cycles):
    codes = spectrum.ideal_codes(tone(cycles, amplitude=8.0), MIDRISE)
    angle = 2 * math.pi * cycles * numpy.arange(SAMPLES) / SAMPLES
    basis = numpy.column_stack([numpy.cos(angle), numpy.sin(angle), numpy.ones(SAMPLES)])
    weights = numpy.linalg.lstsq(basis, codes, rcond=None)[0]
    residual = codes - basis @ weights
    expected = 10 * math.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / numpy.mean(residual ** 2))
    assert spectrum.spectrum(codes, cycles, expected=SAMPLES)["sndr_db"] == pytest.approx(expected, abs=0.05)


def test_power_in_square_of_unit():
    result = spectrum.spectrum(tone(CYCLES, amplitude=0.2) + 0.6, CYCLES)
    assert result["power"][CYCLES] == pytest.approx(0.02, rel=1e-9)
    assert result["power"][0] == pytest.approx(0.36, rel=1e-9)


def test_nyquist_bin_counted_once():
    record = tone(CYCLES) + 0.01 * (-1.0) ** numpy.arange(SAMPLES)
    result = spectrum.spectrum(record, CYCLES)
    assert result["power"][SAMPLES // 2] == pytest.approx(1e-4, rel=1e-9)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-6)


# harmonics in both orders

@pytest.mark.parametrize("second, third", [(-35.0, -45.0), (-45.0, -35.0)])
def test_harmonics_at_folded_bins(second, third):
    record = tone(CYCLES, harmonics=[(2, second), (3, third)])
    result = spectrum.spectrum(record, CYCLES)
    assert result["harmonic_bins"][2] == 2
    assert result["harmonic_bins"][3] == 125
    assert result["harmonics_dbc"][2] == pytest.approx(second, abs=0.1)
    assert result["harmonics_dbc"][3] == pytest.approx(third, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(35.0, abs=0.1)
    assert result["spur_bin"] == (2 if second > third else 125)


def test_folded_bins_at_125_cycles():
    bins = [spectrum.harmonic_bin(harmonic, 125, SAMPLES) for harmonic in (2, 3, 4, 5)]
    assert bins == [6, 119, 12, 113]


def test_coherent_records_with_harmonics_pass():
    for cycles in (127, 125, 121):
        record = tone(cycles, harmonics=[(2, -30.0), (3, -30.0), (4, -30.0), (5, -30.0)])
        codes = spectrum.ideal_codes(tone(cycles, amplitude=3.0, phase=1.3) + 0.2, MIDRISE)
        assert spectrum.spectrum(record, cycles)["sfdr_db"] == pytest.approx(30.0, abs=0.1)
        assert spectrum.spectrum(codes, cycles)["signal_bin"] == cycles


# sine fits

@pytest.mark.parametrize("delay", [0.3e-9, -0.3e-9])
def test_gain_offset_and_delay(delay):
    times = sample_times()
    source = 0.6 + 0.2 * numpy.sin(2 * math.pi * FREQUENCY * times + 0.4)
    held = 0.603 + 0.95 * 0.2 * numpy.sin(2 * math.pi * FREQUENCY * (times - delay) + 0.4)
    result = spectrum.gain_and_delay(times, held, source, FREQUENCY)
    assert result["gain"] == pytest.approx(0.95, abs=1e-9)
    assert result["offset"] == pytest.approx(0.003, abs=1e-9)
    assert result["delay"] == pytest.approx(delay, abs=1e-15)
    assert numpy.max(numpy.abs(result["residual"])) < 1e-9


def test_sine_fit_known_values():
    times = sample_times()
    values = 0.5 + 0.2 * numpy.cos(2 * math.pi * FREQUENCY * times - 0.9)
    result = spectrum.sine_fit(times, values, FREQUENCY)
    assert result["amplitude"] == pytest.approx(0.2, abs=1e-12)
    assert result["phase"] == pytest.approx(-0.9, abs=1e-9)
    assert result["offset"] == pytest.approx(0.5, abs=1e-12)
    assert numpy.allclose(result["fitted"], values, atol=1e-12)


def test_residual_holds_the_harmonic():
    times = sample_times()
    angle = 2 * math.pi * FREQUENCY * times
    source = 0.6 + 0.2 * numpy.sin(angle)
    held = 0.6 + 0.19 * numpy.sin(angle - 0.1) + 0.002 * numpy.sin(2 * angle + 0.5)
    residual = spectrum.gain_and_delay(times, held, source, FREQUENCY)["residual"]
    assert numpy.max(numpy.abs(residual)) == pytest.approx(0.002, rel=0.01)


def test_unresolvable_frequency_refused():
    times = sample_times(32)
    with pytest.raises(MeasurementError):
        spectrum.sine_fit(times, numpy.ones(32), 1 / PERIOD)


# ideal codes

def test_ideal_codes_known_values():
    values = [-9.0, -7.0, -6.99, -0.5, 0.0, 0.5, 6.99, 7.0, 9.0]
    assert list(spectrum.ideal_codes(values, MIDRISE)) == [0, 1, 1, 7, 8, 8, 14, 15, 15]


def test_unsorted_levels_refused():
    with pytest.raises(MeasurementError):
        spectrum.ideal_codes([0.0], [0.1, 0.3, 0.2])
    with pytest.raises(MeasurementError):
        spectrum.ideal_codes([0.0], [0.1, 0.2, 0.2])


# refusals

@pytest.mark.parametrize("cycles", [127.3, 126.0, 126.7])
def test_noncoherent_record_refused(cycles):
    codes = spectrum.ideal_codes(tone(cycles, amplitude=8.0), MIDRISE)
    with pytest.raises(MeasurementError):
        spectrum.spectrum(codes, CYCLES)
    with pytest.raises(MeasurementError):
        spectrum.spectrum(tone(cycles), CYCLES)


def test_truncated_record_refused():
    with pytest.raises(MeasurementError):
        spectrum.spectrum(tone(CYCLES)[:255], CYCLES, expected=SAMPLES)


@pytest.mark.parametrize("garbled", [
    numpy.where(numpy.arange(SAMPLES) == 40, numpy.nan, tone(CYCLES)),
    list(tone(CYCLES)[:100]) + ["0.5"] + list(tone(CYCLES)[101:]),
    tone(CYCLES).reshape(16, 16),
    [],
    tone(CYCLES)[:15],
])
def test_garbled_record_refused(garbled):
    with pytest.raises(MeasurementError):
        spectrum.spectrum(garbled, CYCLES)


@pytest.mark.parametrize("cycles", [128, 64, 0, 129, 127.5, None])
def test_incoherent_cycles_refused(cycles):
    with pytest.raises(MeasurementError):
        spectrum.spectrum(tone(CYCLES), cycles)
