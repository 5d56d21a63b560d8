"""Tone amplitudes from a transient"""

import numpy as np


def amplitudes(time, signal, frequencies, start, stop, points=8192):
    """Peak amplitude and phase of each tone over [start, stop], which must hold whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise ValueError("time and signal must be equal, non-trivial vectors")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("window lies outside the transient")
    window = stop - start
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise ValueError(f"{frequency:g} Hz has no whole number of periods in the window")

    # Resample uniformly, then correlate at each tone
    grid = start + window * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    result = []
    for frequency in frequencies:
        phasor = 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
        result.append(phasor)
    return np.array(result)
