"""SNDR of a coherently sampled tone, from the codes of a record."""

import math

import numpy


class SpectrumError(ValueError):
    """A record that cannot give an SNDR."""


def coherent_cycles(frequency, rate, points):
    """Odd whole number of cycles in the record nearest the frequency asked for, so every code of the tone is distinct."""
    cycles = round(frequency * points / rate)
    if cycles % 2 == 0:
        cycles += 1 if frequency * points / rate >= cycles else -1
    if cycles < 1:
        raise SpectrumError(f"{frequency} Hz gives no whole cycle in {points} points at {rate} Hz")
    return cycles


def power_spectrum(samples):
    """One-sided power per bin of a record, rectangular window, mean removed."""
    values = numpy.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 16:
        raise SpectrumError(f"a record of {values.size} points is too short for a spectrum")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError("the record holds a value that is not a number")
    values = values - values.mean()
    spectrum = numpy.abs(numpy.fft.rfft(values)) ** 2 / len(values) ** 2
    spectrum[1:] *= 2
    return spectrum


def sndr(samples, cycles, band_bins):
    """SNDR in dB of a tone of the given whole number of cycles, over bins 1 to band_bins.

    The record must be coherent, so the tone's power lies in its own bin alone, and everything
    else in the band counts as noise and distortion.
    """
    spectrum = power_spectrum(samples)
    if not 0 < cycles < band_bins < len(spectrum):
        raise SpectrumError(f"a tone in bin {cycles} and a band of {band_bins} bins do not fit {len(spectrum)} bins")
    signal = spectrum[cycles]
    noise = spectrum[1:band_bins + 1].sum() - signal
    if signal <= 0:
        raise SpectrumError("the record holds no tone")
    if noise <= 0:
        raise SpectrumError("the band holds no noise, so the record is no quantized signal")
    return 10 * math.log10(signal / noise)


def band_bins(band, rate, points):
    """Last bin inside the band."""
    bins = int(math.floor(band * points / rate))
    if bins < 2:
        raise SpectrumError(f"a band of {band} Hz holds no bins")
    return bins


def dbfs(samples, full_scale):
    """Power of each bin in dB against a full-scale sine of the given amplitude."""
    spectrum = power_spectrum(samples)
    reference = full_scale ** 2 / 2
    return [10 * math.log10(max(power, 1e-30) / reference) for power in spectrum]
