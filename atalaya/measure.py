# Loop and gain measurements

import math

import numpy as np

from .kit import KitError


class FigureError(KitError):
    pass


def loop_figures(frequency, gain, label="response"):
    """Low-frequency gain in dB, unity-gain frequency in Hz and phase margin in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise FigureError(f"{label}: needs matching frequency and gain vectors of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FigureError(f"{label}: frequencies must be positive and rising")
    if np.any(gain == 0):
        raise FigureError(f"{label}: gain is exactly zero at some frequency")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # check the shape at the first point
    # A phase far from zero there means an inverted sense, which would read as a margin 180 deg off.
    if magnitude[0] <= 0:
        raise FigureError(f"{label}: {magnitude[0]:.2f} dB at the first point, no gain to cross")
    if abs(phase[0]) > 10:
        raise FigureError(f"{label}: phase {phase[0]:.1f} deg at the first point, more than 10 deg "
                         f"from zero (an inverted sense reads near 180 deg)")

    # find the single crossing of 0 dB
    above = magnitude > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1:
        raise FigureError(f"{label}: the gain crosses 0 dB {crossings.size} times")
    k = crossings[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_ugb = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
    phase_ugb = phase[k] + share * (phase[k + 1] - phase[k])
    return float(magnitude[0]), 10 ** log_ugb, 180 + float(phase_ugb)
