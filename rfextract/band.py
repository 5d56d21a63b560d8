"""Worst values over a band"""

import numpy as np


def _in_band(frequency, values, low, high):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape:
        raise ValueError("frequency and values differ in length")
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(mask):
        raise ValueError(f"no point between {low:g} and {high:g} Hz")
    selected = values[mask]
    if np.any(~np.isfinite(selected)):
        raise ValueError("a value in the band is not finite")
    return selected


def greatest(frequency, values, low, high):
    return float(np.max(_in_band(frequency, values, low, high)))


def least(frequency, values, low, high):
    return float(np.min(_in_band(frequency, values, low, high)))


def spread(frequency, values, low, high):
    selected = _in_band(frequency, values, low, high)
    return float(np.max(selected) - np.min(selected))
