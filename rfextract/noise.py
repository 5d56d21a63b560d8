"""Noise figure from ngspice .noise"""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(input_noise_density, r_source, temp_celsius):
    """IEEE noise factor from the input-referred noise density (V/sqrt(Hz)).

    ngspice gives the source resistor's noise at the simulation's temperature,
    so that part is taken out and put back at 290 K.
    """
    temp_kelvin = temp_celsius + 273.15
    if temp_kelvin <= 0 or r_source <= 0:
        raise ValueError("temperature and source resistance must be positive")
    density = np.asarray(input_noise_density, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("input noise density must be finite and positive")
    source = 4.0 * BOLTZMANN * T0 * r_source
    return density ** 2 / source - (temp_kelvin - T0) / T0


def noise_figure_db(input_noise_density, r_source, temp_celsius):
    factor = noise_factor(input_noise_density, r_source, temp_celsius)
    if np.any(factor < 1.0 - 1e-6):
        raise ValueError("noise factor below 1: the source is not the only input noise")
    return 10.0 * np.log10(factor)
