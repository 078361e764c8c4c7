"""In-band SQNR from Hann-windowed spectra, and the linear-model prediction to check it."""

import math

import numpy as np
from scipy import integrate

from polnyq.loop.diagram import LoopError

MIN_BINS = 8
SIGNAL_HALF_WIDTH = 1      # a coherent sine under a Hann window fills bins k-1 to k+1


def band_bins(points, osr):
    """Number of spectrum bins from DC to the band edge fs / (2 OSR)."""
    if isinstance(osr, bool) or not isinstance(osr, (int, np.integer)) or osr < 1:
        raise LoopError(f"OSR must be a whole number of at least 1, not {osr!r}")
    bins = points // (2 * osr)
    if bins < MIN_BINS:
        raise LoopError(f"OSR {osr} leaves {bins} in-band bins with {points}-point spectra; "
                        f"at least {MIN_BINS} are needed, so use more points or a lower OSR")
    return bins


def signal_bin(points, highest_osr):
    """An odd bin near the middle of the narrowest band, so that the sine is in band at every
    OSR of a sweep and its samples do not repeat within a record."""
    bins = band_bins(points, highest_osr)
    bin_ = bins // 2
    if bin_ % 2 == 0:
        bin_ -= 1
    return max(bin_, 3)


def sine(amplitude, bin_, points, records=1, settle=0):
    """Coherent sine of `bin_` periods per record, preceded by `settle` samples of the same sine."""
    n = np.arange(settle + records * points) - settle
    return amplitude * np.sin(2 * np.pi * bin_ * n / points)


def power_spectrum(y, points, records=1, settle=0):
    """Hann-windowed power spectrum, averaged over consecutive records after the settling samples."""
    y = np.asarray(y, dtype=np.float64)
    if y.size < settle + records * points:
        raise LoopError(f"{y.size} samples are fewer than {settle} settling samples and "
                        f"{records} records of {points}")
    window = np.hanning(points + 1)[:points]
    blocks = y[settle:settle + records * points].reshape(records, points)
    spectra = np.abs(np.fft.rfft(blocks * window, axis=1)) ** 2
    return spectra.mean(axis=0) / (points * np.sum(window ** 2))


def inband(spectrum, bin_, points, osr):
    """(signal power, noise power) in the band from bin 1 to the band edge.

    The signal's bins are taken out of the noise and refilled with the mean of the bins just
    outside them, so that the noise estimate does not depend on where the sine sits."""
    bins = band_bins(points, osr)
    low, high = bin_ - SIGNAL_HALF_WIDTH, bin_ + SIGNAL_HALF_WIDTH
    if low - 1 < 1 or high + 1 > bins:
        raise LoopError(f"signal bin {bin_} is not inside the {bins}-bin band of OSR {osr} "
                        f"with a noise bin on each side")
    signal_power = float(np.sum(spectrum[low:high + 1]))
    neighbours = 0.5 * (spectrum[low - 1] + spectrum[high + 1])
    noise_power = float(np.sum(spectrum[1:low]) + np.sum(spectrum[high + 1:bins + 1])
                        + (high - low + 1) * neighbours)
    return signal_power, noise_power


def sqnr_db(spectrum, bin_, points, osr):
    signal_power, noise_power = inband(spectrum, bin_, points, osr)
    if noise_power <= 0:
        raise LoopError(f"no in-band noise at OSR {osr}; the SQNR is undefined")
    return 10 * math.log10(signal_power / noise_power)


# linear model

def quantizer_noise_power(bits):
    """Delta^2 / 12 for a quantizer of 2^bits levels spanning -1 to 1."""
    step = 2.0 / (2 ** bits - 1)
    return step * step / 12


def response(numerator, denominator, omega):
    """H(e^jw) from coefficients in powers of z^-1."""
    inverse = np.exp(-1j * np.asarray(omega, dtype=np.float64))
    return np.polyval(numerator[::-1], inverse) / np.polyval(denominator[::-1], inverse)


def band_gain(numerator, denominator, osr, folded=False):
    """(1/pi) times the integral of |H(e^jw)|^2 from 0 to pi/OSR; folded takes H(-z),
    which is H at w + pi."""
    shift = math.pi if folded else 0.0

    def gain(omega):
        return abs(response(numerator, denominator, omega + shift)) ** 2

    value, _ = integrate.quad(gain, 0.0, math.pi / osr, limit=200, epsabs=0, epsrel=1e-9)
    return value / math.pi
