"""Bitstream records, their Hann spectrum and the in-band SNDR of a coherent tone."""

from pathlib import Path

import numpy as np

from cahlux.records import RecordError

MINIMUM_SAMPLES = 64
FIRST_BIN = 2  # the mean leaks into bins 0 and 1 through the Hann window


def read_bitstream(path, count):
    """Decisions of a record of '0' and '1' characters, in lines of any length."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    text = np.frombuffer(path.read_bytes(), dtype=np.uint8)

    newline = text == ord("\n")
    bad = np.flatnonzero(~(newline | (text == ord("0")) | (text == ord("1"))))
    if len(bad):
        line = int(newline[: bad[0]].sum()) + 1
        raise RecordError(f"{path}:{line}: unexpected character {chr(text[bad[0]])!r}")

    bits = text[~newline].astype(int) - ord("0")
    if len(bits) != count:
        raise RecordError(f"{path}: {len(bits)} decisions, expected {count}")
    return bits


def coherent_bin(frequency, rate, count):
    """Whole number of tone periods in the record nearest to the frequency."""
    if not (np.isfinite(frequency) and rate > 0 and count > 0):
        raise ValueError(f"no tone bin for {frequency} Hz at {rate} Hz over {count} samples")
    periods = int(round(frequency * count / rate))
    if periods <= 0 or periods >= count // 2:
        raise ValueError(f"{frequency} Hz falls in bin {periods}, outside 1 to {count // 2 - 1}")
    return periods


def power_spectrum(samples):
    """Hann window, complex spectrum and one-sided power of a record, its mean removed.

    A sine of amplitude A sums to A^2 / 2 over its three bins, and white noise of variance s^2
    puts 2 s^2 / count in every bin.
    """
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(window * (samples - samples.mean()))
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    return window, spectrum, power


def sndr(samples, signal_bin, band_bins):
    """SNDR of a coherent tone in bin signal_bin, noise from the rest of bins 2 to band_bins.

    The amplitude is in the units of the samples. The phase is that of a cosine at the first sample.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count < MINIMUM_SAMPLES:
        raise ValueError(f"need a 1-D record of at least {MINIMUM_SAMPLES} samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record has non-finite samples")
    if band_bins >= count // 2:
        raise ValueError(f"band of {band_bins} bins reaches Nyquist at bin {count // 2}")
    if signal_bin - 1 < FIRST_BIN or signal_bin + 1 > band_bins:
        raise ValueError(f"tone bin {signal_bin} and its neighbours must lie in bins {FIRST_BIN} to {band_bins}")

    window, spectrum, power = power_spectrum(samples)

    # TONE AND BAND
    signal_power = power[signal_bin - 1 : signal_bin + 2].sum()
    noise_power = power[FIRST_BIN : signal_bin - 1].sum() + power[signal_bin + 2 : band_bins + 1].sum()
    if signal_power <= 1e-20 * np.mean(samples ** 2):
        raise ValueError(f"no tone in bin {signal_bin}")
    if noise_power == 0:
        raise ValueError("no noise in band, not a quantised record")

    return {
        "sndr_db": float(10 * np.log10(signal_power / noise_power)),
        "signal_power": float(signal_power),
        "noise_power": float(noise_power),
        "amplitude": float(2 * np.abs(spectrum[signal_bin]) / window.sum()),
        "phase": float(np.angle(spectrum[signal_bin])),
        "noise_bins": band_bins - FIRST_BIN + 1 - 3,
    }


def lowest(points, key="sndr_db"):
    """The point with the lowest value of key."""
    if not points:
        raise ValueError("no points")
    values = [float(point[key]) for point in points]
    if np.any(np.isnan(values)):
        raise ValueError(f"{key} is NaN at point {int(np.argmax(np.isnan(values)))}")
    return points[int(np.argmin(values))]
