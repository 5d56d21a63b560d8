"""Inductance of a strap over its return"""

import math

# mu0 / 2 pi, in H/m
MU0_OVER_2PI = 2e-7


def self_inductance(length, width, thickness):
    """Partial self-inductance of a straight bar of rectangular section, in H (Ruehli's form)."""
    size = width + thickness
    return MU0_OVER_2PI * length * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)


def mutual_inductance(length, distance):
    """Partial mutual inductance of two equal parallel filaments side by side, in H."""
    ratio = length / distance
    return MU0_OVER_2PI * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def loop_inductance(length, width, return_width, distance, thickness):
    """Inductance of a strap and its return beside it, carrying the same current both ways."""
    return (self_inductance(length, width, thickness) + self_inductance(length, return_width, thickness)
            - 2 * mutual_inductance(length, distance))
