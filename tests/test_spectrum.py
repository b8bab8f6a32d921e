import math

import numpy
import pytest

from abeam import spectrum

POINTS = 16384
BAND_BINS = 286
CYCLES = 81


def tone(amplitude=1.0, cycles=CYCLES, points=POINTS):
    return amplitude * numpy.sin(2 * numpy.pi * cycles * numpy.arange(points) / points)


def test_tone_with_known_noise():
    # White noise of sigma spreads sigma^2 evenly over N/2 bins, BAND_BINS of them in the band.
    sigma = 0.01
    noise = numpy.random.default_rng(7).normal(0, sigma, POINTS)
    expected = 10 * math.log10(0.5 / (sigma ** 2 * BAND_BINS / (POINTS / 2)))
    assert spectrum.sndr(tone() + noise, CYCLES, BAND_BINS) == pytest.approx(expected, abs=0.5)


def test_quieter_noise_raises_the_figure_by_its_ratio():
    rng = numpy.random.default_rng(11)
    loud = spectrum.sndr(tone() + rng.normal(0, 0.02, POINTS), CYCLES, BAND_BINS)
    quiet = spectrum.sndr(tone() + rng.normal(0, 0.01, POINTS), CYCLES, BAND_BINS)
    assert quiet - loud == pytest.approx(6.02, abs=0.5)


def test_harmonic_in_band_counts():
    # Third harmonic at 1 % of the tone, bin 243, inside the band: about 40 dB.
    record = tone() + 0.01 * tone(cycles=3 * CYCLES) + numpy.random.default_rng(3).normal(0, 1e-5, POINTS)
    assert spectrum.sndr(record, CYCLES, BAND_BINS) == pytest.approx(40.0, abs=0.5)


def test_harmonic_out_of_band_does_not_count():
    # Fifth harmonic, bin 405, above the band.
    clean = tone() + numpy.random.default_rng(5).normal(0, 1e-4, POINTS)
    figure = spectrum.sndr(clean + 0.01 * tone(cycles=5 * CYCLES), CYCLES, BAND_BINS)
    assert figure == pytest.approx(spectrum.sndr(clean, CYCLES, BAND_BINS), abs=0.1)
    assert figure > 60


def test_quantized_tone_matches_the_textbook_figure():
    # A full-scale sine quantized to 7 bits gives 6.02 N + 1.76 dB over the whole Nyquist band.
    codes = numpy.round(63.5 + 63.5 * tone())
    assert spectrum.sndr(codes, CYCLES, POINTS // 2 - 1) == pytest.approx(6.02 * 7 + 1.76, abs=1.0)


def test_coherent_cycles_are_odd_and_near():
    assert spectrum.coherent_cycles(100e3, 20e6, POINTS) == 81
    assert spectrum.coherent_cycles(300e3, 20e6, POINTS) % 2 == 1
    assert spectrum.band_bins(350e3, 20e6, POINTS) == BAND_BINS


@pytest.mark.parametrize("record", [[], [1.0] * 8, list(tone()[:-1]) + [float("nan")]])
def test_missing_or_garbled_record_fails(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(record, CYCLES, BAND_BINS)


def test_band_beyond_the_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(tone(points=512), CYCLES, BAND_BINS)


def test_constant_record_has_no_tone():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr([64.0] * POINTS, CYCLES, BAND_BINS)


def test_full_scale_tone_reads_zero_dbfs():
    levels = spectrum.dbfs(64 * tone(), 64)
    assert levels[CYCLES] == pytest.approx(0.0, abs=0.01)
    assert levels[CYCLES + 7] < -200
