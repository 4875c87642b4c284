"""Spectrum figures of a coherently sampled sine."""

import math

import numpy as np


class SpectrumError(ValueError):
    """A record that cannot give a clean spectrum."""


def harmonic_bin(order, cycles, samples):
    """FFT bin of a harmonic, folded into the first Nyquist zone."""
    position = (order * cycles) % samples
    return min(position, samples - position)


def spectrum(record, cycles):
    """Fundamental, third harmonic and SFDR (dB) of a record holding exactly cycles periods.

    The record is used with a rectangular window, so its sine must be coherent: every harmonic then
    falls in one bin and nothing leaks.
    """
    record = np.asarray(record, dtype=float)
    samples = record.size
    if samples < 16 or not np.all(np.isfinite(record)):
        raise SpectrumError("the record is too short or not finite")
    if not 0 < cycles < samples / 2:
        raise SpectrumError(f"{cycles} cycles do not fit {samples} samples")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    fundamental = power[cycles]
    if fundamental <= 0:
        raise SpectrumError("no fundamental in the record")
    spurs = power.copy()
    spurs[[0, cycles]] = 0
    largest = max(spurs.max(), fundamental * 1e-30)
    third = max(power[harmonic_bin(3, cycles, samples)], fundamental * 1e-30)
    return {
        "amplitude": 2 * math.sqrt(fundamental) / samples,
        "sfdr_db": 10 * math.log10(fundamental / largest),
        "hd3_db": 10 * math.log10(third / fundamental),
    }
