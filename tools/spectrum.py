"""Coherent-record SNDR"""

import numpy as np


def sndr_db(codes, cycles):
    """SNDR of a coherent record that holds exactly `cycles` input periods.

    The signal is the single bin at `cycles` and its mirror; DC is left out and
    everything else counts as noise and distortion.
    """
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or len(record) < 8:
        raise ValueError(f"a record of at least 8 samples is needed, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a number")
    if not 0 < cycles < len(record) / 2 or np.gcd(int(cycles), len(record)) != 1:
        raise ValueError(f"{cycles} cycles in {len(record)} samples is not a coherent record")

    # Take the power in each bin of the one-sided spectrum
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = power[cycles]
    noise = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("the record has no power at the input frequency")
    if noise <= 0:
        return float("inf")
    return float(10 * np.log10(signal / noise))
