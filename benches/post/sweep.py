#!/usr/bin/env python3
# Filter sweep post script

import math
import os
import re
import sys
from pathlib import Path

from records import NUMBER, read_predictions, read_table
from tones import PARTS, db, phasor, read_cpu, read_window, remaining, span, spread_db

COLUMNS = ("time", "pin", "out")
OFFSETS = re.compile(rf"offsets in MHz:((?:\s+{NUMBER})+)\s*")
ATTENUATION_MHZ = 50.0
EDGE_DB = 20 * math.log10(1 / math.sqrt(2))

# How far the settling left may move the bandwidth, as a share, and the attenuation in dB
SETTLED_BANDWIDTH = 0.02
SETTLED_ATTENUATION_DB = 0.5
CYCLE_TOLERANCE = 1e-3

# Every tone must reach the pin with at least this share of the largest, so a tone that is
# missing from the run is refused.
TONE_SHARE = 0.25


class PostError(Exception):
    pass


def read_offsets(path):
    """The tone offsets in MHz that the deck printed, once, distinct, with 0 among them."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as failure:
        raise PostError(f"cannot read {path}: {failure.strerror or failure}")
    found = [line for line in lines if line.startswith("offsets in MHz")]
    if len(found) != 1:
        raise PostError(f"{path} has {len(found)} 'offsets in MHz' lines, not one")
    match = OFFSETS.fullmatch(found[0])
    if not match:
        raise PostError(f"{path}: cannot read the offsets from {found[0].strip()!r}")
    offsets = [float(word) for word in match[1].split()]
    if len(set(offsets)) != len(offsets):
        raise PostError(f"{path}: an offset is given twice in {found[0].strip()!r}")
    if 0.0 not in offsets or ATTENUATION_MHZ not in offsets:
        raise PostError(f"{path}: the offsets must hold 0 and {ATTENUATION_MHZ:g} MHz, "
                        f"not only {found[0].strip()!r}")
    for offset in offsets:
        if offset != 0 and -offset in offsets:
            raise PostError(f"{path}: the offsets {offset:g} and {-offset:g} MHz are each "
                            f"other's image")
    return offsets


def windows(offsets, begin, end, fclk):
    """Three windows of one period of the offsets' grid, each shifted from the last by the
    same whole number of clock periods, that together fill begin to end."""
    steps = [round(abs(offset) * 1e3) for offset in offsets]
    if any(abs(step - abs(offset) * 1e3) > 1e-6 for step, offset in zip(steps, offsets)):
        raise PostError("the offsets must be whole kHz")
    grid = 0
    for step in steps:
        grid = math.gcd(grid, step)
    width = 1 / (grid * 1e3)
    shift = (end - begin - width) / 2
    periods = shift * fclk
    if periods < 1 - CYCLE_TOLERANCE or abs(periods - round(periods)) > CYCLE_TOLERANCE:
        raise PostError(f"the window of {(end - begin) * 1e9:g} ns is not one period of the "
                        f"{grid / 1e3:g} MHz grid ({width * 1e9:g} ns) and two equal shifts of "
                        f"whole clock periods")
    return [(begin + k * shift, begin + k * shift + width) for k in range(PARTS)], grid / 1e3


def gains_over(path, waveforms, fclk, offsets, begin, end):
    times = waveforms["time"]
    pins = {offset: phasor(times, waveforms["pin"], fclk + offset * 1e6, begin, end)
            for offset in offsets}
    largest = max(abs(pin) for pin in pins.values())
    gains = {}
    for offset in offsets:
        pin = pins[offset]
        out = phasor(times, waveforms["out"], fclk + offset * 1e6, begin, end)
        if pin == 0 or abs(pin) < TONE_SHARE * largest:
            raise PostError(f"{path}: the pin's tone at fclk {offset:+g} MHz is {abs(pin):.3g} V, "
                            f"under {TONE_SHARE:g} of the largest tone's {largest:.3g} V, so the run "
                            f"does not hold that tone")
        if out == 0:
            raise PostError(f"{path}: out has nothing at fclk {offset:+g} MHz")
        gains[offset] = out / pin
    return gains


def measure(path, waveforms, fclk, offsets, begin, end):
    """Gain of each tone as the mean over three windows, with its settling bound in dB.

    Each window is one period of the grid, so it holds whole periods of every tone, and the
    settling term that is left shrinks by the same ratio from one window to the next.
    """
    spans, grid = windows(offsets, begin, end, fclk)
    found = [gains_over(path, waveforms, fclk, offsets, low, high) for low, high in spans]
    gains, settling = {}, {}
    for offset in offsets:
        values = [window[offset] for window in found]
        gains[offset] = sum(values) / len(values)
        bound, _ = remaining(values)
        settling[offset] = spread_db(bound, gains[offset])
    return gains, settling, grid


def bandwidth(levels, band):
    """Upper and lower edges in MHz from the band tones' levels, each None where no pair of
    points brackets -3 dB."""
    sides = {}
    for sign, name in ((1, "upper"), (-1, "lower")):
        sides[name] = edge([(abs(offset), levels[offset]) for offset in band if offset * sign >= 0])
    return sides


def cubic_through(points):
    """The polynomial through up to four points, as a function."""
    def value(x):
        total = 0.0
        for i, (xi, yi) in enumerate(points):
            term = yi
            for j, (xj, _) in enumerate(points):
                if j != i:
                    term *= (x - xj) / (xi - xj)
            total += term
        return total
    return value


def edge(levels):
    """Distance from fclk where the level first falls to -3 dB, from points (distance, dB).

    The crossing is taken on the polynomial through the bracketing pair and a neighbour on
    each side, or None where no pair of points brackets it.
    """
    points = sorted(levels)
    for index in range(len(points) - 1):
        if points[index][1] > EDGE_DB >= points[index + 1][1]:
            break
    else:
        return None
    first = min(max(index - 1, 0), max(len(points) - 4, 0))
    curve = cubic_through(points[first:first + 4])
    low, high = points[index][0], points[index + 1][0]
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) > EDGE_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def predicted_bandwidth(arguments, corner):
    path, entry = read_predictions(arguments, corner, "npath", "sweep.py", PostError, views=True)
    value = entry.get("bw_mhz")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise PostError(f"{path}: npath.{corner}.bw_mhz is missing or not a positive number")
    return float(value)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        predicted = predicted_bandwidth(sys.argv[1:], corner)
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        logged = read_window(log, PostError)
        cpu = read_cpu(log, 1, PostError)
        offsets = read_offsets(log)
        path = Path(folder) / "sweep.txt"
        waveforms = read_table(path, COLUMNS, PostError)
        begin, end, count = span(path, waveforms["time"], logged, 1, PostError)
        gains, settling, grid = measure(path, waveforms, logged["fclk"], offsets, begin, end)
    except PostError as error:
        print(f"sweep post: error: {error}", file=sys.stderr)
        return 1

    # report every point against the gain at fclk
    passband = abs(gains[0.0])
    levels = {offset: db(abs(gain) / passband) for offset, gain in gains.items()}
    print(f"sweep post: corner {corner}, gain at fclk {db(passband):.3f} dB, three windows of the "
          f"{grid:g} MHz grid; level and settling bound at each offset: "
          + ", ".join(f"{offset:+g} MHz {levels[offset]:.2f} dB within {settling[offset]:.3f} dB"
                      for offset in sorted(levels)), file=sys.stderr)
    print(f"cpu_s = {cpu:#.4g}")

    # attenuation, unless the settling left may move it too far
    band = [offset for offset in offsets if abs(offset) < ATTENUATION_MHZ]
    spread = settling[ATTENUATION_MHZ] + settling[0.0]
    if spread <= SETTLED_ATTENUATION_DB:
        print(f"att50_db = {-levels[ATTENUATION_MHZ]:#.5g}")
    else:
        print(f"sweep post: att50_db void: the settling left may move it by {spread:.3f} dB, more "
              f"than {SETTLED_ATTENUATION_DB:g} dB", file=sys.stderr)

    # band edges on each side, and again with every level moved by its settling bound
    sides = bandwidth(levels, band)
    for name, found in sides.items():
        if found is None:
            print(f"sweep post: bw_mhz and bw_error_pct void: no two points on the {name} side "
                  f"bracket -3 dB", file=sys.stderr)
            return 0
    width = sides["upper"] + sides["lower"]
    moved = []
    for sign in (1, -1):
        shifted = {offset: levels[offset] + sign * (settling[offset] + settling[0.0])
                   if offset else 0.0 for offset in band}
        edges = bandwidth(shifted, band)
        if None in edges.values():
            moved.append(None)
        else:
            moved.append(edges["upper"] + edges["lower"])
    print(f"sweep post: edges at fclk +{sides['upper']:.3f} and -{sides['lower']:.3f} MHz, "
          f"{width:.3f} MHz, within "
          + (f"{moved[1]:.3f} to {moved[0]:.3f} MHz" if None not in moved else "no bracket")
          + f" for the settling left; predicted {predicted:g} MHz", file=sys.stderr)
    if None in moved:
        print("sweep post: bw_mhz and bw_error_pct void: within the settling left, a side may lose "
              "its bracket of -3 dB", file=sys.stderr)
        return 0
    if max(moved[0] - width, width - moved[1]) > SETTLED_BANDWIDTH * width:
        print(f"sweep post: bw_mhz and bw_error_pct void: the settling left may move the bandwidth "
              f"by more than {100 * SETTLED_BANDWIDTH:g} %, so the run has not settled",
              file=sys.stderr)
        return 0
    print(f"bw_mhz = {width:#.5g}")
    print(f"bw_error_pct = {100 * abs(predicted - width) / width:#.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
