# Settling time of a waveform

import math

MODES = ("absolute", "relative", "db")


def band(final, tolerance, mode):
    """The lowest and highest values that count as settled."""
    if mode == "absolute":
        return final - tolerance, final + tolerance
    if mode == "relative":
        return final - tolerance * abs(final), final + tolerance * abs(final)
    edges = sorted((final * 10 ** (-tolerance / 20), final * 10 ** (tolerance / 20)))
    return edges[0], edges[1]


def inside(value, final, tolerance, mode):
    if mode == "absolute":
        return abs(value - final) <= tolerance
    if mode == "relative":
        return abs(value - final) <= tolerance * abs(final)

    # A ratio at or below zero has no level in dB, so it counts as outside.
    ratio = value / final
    return ratio > 0 and abs(20 * math.log10(ratio)) <= tolerance


def check(times, values, final, tolerance, mode):
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")
    if len(times) != len(values):
        raise ValueError(f"{len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise ValueError(f"{len(times)} samples, at least two are needed")
    if not all(math.isfinite(number) for number in (*times, *values, final, tolerance)):
        raise ValueError("times, values, final and tolerance must be finite")
    if tolerance < 0:
        raise ValueError(f"tolerance {tolerance} is negative")
    if final == 0 and mode != "absolute":
        raise ValueError(f"a final of 0 gives no {mode} band")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise ValueError(f"time does not rise at sample {index} ({times[index - 1]:g} to {times[index]:g})")


def settle_time(times, values, final, tolerance, mode):
    """Time from which values stay within tolerance of final up to the last sample, or None.

    The crossing is placed by linear interpolation between the last sample outside the band and
    the one after it. None means the run ends outside the band.
    """
    check(times, values, final, tolerance, mode)

    # find the last sample outside the band
    last = len(values) - 1
    if not inside(values[last], final, tolerance, mode):
        return None
    outside = last - 1
    while outside >= 0 and inside(values[outside], final, tolerance, mode):
        outside -= 1
    if outside < 0:
        return times[0]

    # interpolate to the edge it crosses
    # The fraction is clamped because the edge test and the band test can round differently
    # by one ulp right at the edge.
    low, high = band(final, tolerance, mode)
    edge = high if values[outside] > final else low
    step = values[outside + 1] - values[outside]
    fraction = (edge - values[outside]) / step if step else 1.0
    fraction = min(max(fraction, 0.0), 1.0)
    return times[outside] + fraction * (times[outside + 1] - times[outside])
