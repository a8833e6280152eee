#!/usr/bin/env python3
# Filter gain post script

import bisect
import cmath
import math
import os
import sys
from pathlib import Path

from records import read_logged, read_predictions, read_table

COLUMNS = ("time", "pin", "out")
LOGGED = ("fclk", "window_start", "window_stop")

# prediction key for each clock
KEYS = ((100e6, "gain_100_db"), (300e6, "gain_300_db"), (500e6, "gain_500_db"))
FCLK_TOLERANCE = 1e-3
PERIOD_TOLERANCE = 0.01
SETTLED_DB = 0.05
MINIMUM_PERIODS = 2

# A pin tone this far below the pin's own peak counts as no tone at all.
NO_TONE = 1e-6


class PostError(Exception):
    pass


def read_predicted(arguments, corner):
    return read_predictions(arguments, corner, "npath", "gain.py", PostError)


def prediction_key(fclk):
    for clock, key in KEYS:
        if abs(fclk / clock - 1) <= FCLK_TOLERANCE:
            return key
    return None


def predicted_gain(path, entry, corner, key):
    # JSON true and false are ints in Python, so they are refused by name.
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PostError(f"{path}: npath.{corner}.{key} is missing or not a finite number")
    return float(value)


def read_log(folder):
    # read the clock and window lines of this run
    path = folder / "run.log"
    logged = read_logged(path, LOGGED, PostError)
    if logged["fclk"] <= 0:
        raise PostError(f"{path}: fclk = {logged['fclk']:g} is not positive")
    if logged["window_stop"] <= logged["window_start"]:
        raise PostError(f"{path}: window_stop {logged['window_stop']:g} s is not after "
                        f"window_start {logged['window_start']:g} s")
    return logged


def check_clock(logged, parameter):
    # compare the bench parameter with the clock the deck printed
    if not parameter:
        raise PostError("SIGNOFF_FCLK is not set")
    try:
        fclk = float(parameter)
    except ValueError:
        raise PostError(f"cannot read SIGNOFF_FCLK {parameter!r} as a number")
    if not math.isfinite(fclk) or fclk <= 0:
        raise PostError(f"SIGNOFF_FCLK {parameter!r} is not a positive frequency")
    if abs(fclk / logged["fclk"] - 1) > FCLK_TOLERANCE:
        raise PostError(f"SIGNOFF_FCLK {fclk:g} Hz differs from the run's fclk {logged['fclk']:g} Hz "
                        f"by more than {100 * FCLK_TOLERANCE:g} %")


def read_waveforms(folder):
    path = folder / "gain.txt"
    waveforms = read_table(path, COLUMNS, PostError)
    return path, waveforms


def measurement_span(path, times, logged):
    """Start, stop and count of the whole clock periods to measure over."""
    start, stop, fclk = logged["window_start"], logged["window_stop"], logged["fclk"]
    period = 1 / fclk

    # count the periods in the logged window
    cycles = (stop - start) * fclk
    if cycles < MINIMUM_PERIODS - PERIOD_TOLERANCE:
        raise PostError(f"the window {start:g} s to {stop:g} s holds {cycles:.4g} clock periods, "
                        f"at least {MINIMUM_PERIODS} are needed")
    count = round(cycles)
    if abs(cycles - count) > PERIOD_TOLERANCE:
        raise PostError(f"the window {start:g} s to {stop:g} s holds {cycles:.4g} clock periods, "
                        f"not a whole number within {100 * PERIOD_TOLERANCE:g} % of a period")

    # check the data covers the window
    # The ends may miss by a time step, or by the same share of a period as the window length,
    # because the deck prints them to a few digits and a fine grid can step under that rounding.
    slack = PERIOD_TOLERANCE * period
    late = times[0] > start + max(times[1] - times[0], slack)
    early = times[-1] < stop - max(times[-1] - times[-2], slack)
    if late or early:
        raise PostError(f"{path} runs from {times[0]:g} s to {times[-1]:g} s, short of the window "
                        f"{start:g} s to {stop:g} s")

    # place exactly the whole periods inside the data
    # The logged window is printed to a few digits, so its stop can sit a little past the last
    # sample. The span is then moved back by that much to keep a whole number of periods.
    begin = max(start, times[0])
    end = min(begin + count * period, times[-1])
    begin = max(end - count * period, times[0])
    return begin, end, count


def slope_weight(phi):
    """(sin phi - phi cos phi) / (2 phi^2), by its series where the difference cancels."""
    if phi < 0.1:
        square = phi * phi
        return phi * (1 / 6 - square * (1 / 60 - square * (1 / 1680 - square / 90720)))
    return (math.sin(phi) - phi * math.cos(phi)) / (2 * phi * phi)


def phasor(times, values, frequency, begin, end):
    """Complex amplitude at frequency of the straight-line waveform through the samples."""
    omega = 2 * math.pi * frequency
    total = 0j
    first = max(bisect.bisect_right(times, begin) - 1, 0)
    last = min(bisect.bisect_left(times, end), len(times) - 1)
    for position in range(first, last):
        t0, t1 = times[position], times[position + 1]
        y0, y1 = values[position], values[position + 1]

        # cut the segment to the span
        low, high = max(t0, begin), min(t1, end)
        if high <= low:
            continue
        slope = (y1 - y0) / (t1 - t0)
        y_low = y0 + slope * (low - t0)
        y_high = y0 + slope * (high - t0)

        # integrate the line times the complex exponential exactly
        width = high - low
        phi = omega * width / 2
        mean = (y_low + y_high) / 2
        sinc = math.sin(phi) / phi
        middle = (low + high) / 2
        line = mean * sinc - 1j * (y_high - y_low) * slope_weight(phi)
        total += width * cmath.exp(-1j * omega * middle) * line
    return 2 * total / (end - begin)


def gain_over(path, waveforms, fclk, begin, end):
    """Output over input in dB at fclk, with both amplitudes."""
    times = waveforms["time"]
    pin = phasor(times, waveforms["pin"], fclk, begin, end)
    out = phasor(times, waveforms["out"], fclk, begin, end)

    # refuse a pin with no tone
    peak = max(abs(value) for value in waveforms["pin"])
    if abs(pin) <= NO_TONE * peak:
        raise PostError(f"{path}: pin has no tone at {fclk:g} Hz (amplitude {abs(pin):.3g} V, "
                        f"peak {peak:.3g} V)")
    if out == 0:
        raise PostError(f"{path}: out has no component at {fclk:g} Hz, so the gain has no level in dB")
    return 20 * math.log10(abs(out) / abs(pin)), abs(pin), abs(out)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        path, entry = read_predicted(sys.argv[1:], corner)
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        logged = read_log(Path(folder))
        check_clock(logged, os.environ.get("SIGNOFF_FCLK"))
        data, waveforms = read_waveforms(Path(folder))
        begin, end, count = measurement_span(data, waveforms["time"], logged)

        # take the gain over the span and over its two halves
        # An odd count leaves the middle period out, so each half is a whole number of periods.
        fclk = logged["fclk"]
        period = 1 / fclk
        half = count // 2
        gain_db, pin, out = gain_over(data, waveforms, fclk, begin, end)
        early_db = gain_over(data, waveforms, fclk, begin, begin + half * period)[0]
        late_db = gain_over(data, waveforms, fclk, end - half * period, end)[0]

        # look up the prediction for this clock
        key = prediction_key(fclk)
        predicted = predicted_gain(path, entry, corner, key) if key else None
    except PostError as error:
        print(f"gain post: error: {error}", file=sys.stderr)
        return 1

    # report what was measured
    print(f"gain post: corner {corner}, fclk {fclk / 1e6:g} MHz, {count} periods from {begin * 1e9:g} ns, "
          f"pin {pin:.4g} V, out {out:.4g} V, first {half} periods {early_db:.4f} dB, "
          f"last {half} periods {late_db:.4f} dB", file=sys.stderr)

    # void both figures on a run still settling
    if abs(late_db - early_db) > SETTLED_DB:
        print(f"gain post: gain_db and gain_error_db void: the gain moves {late_db - early_db:+.4f} dB "
              f"between the halves of the window, more than {SETTLED_DB:g} dB, so the run has not settled",
              file=sys.stderr)
        return 0

    # print the figures
    print(f"gain_db = {gain_db:#.6g}")
    if predicted is None:
        clocks = ", ".join(f"{clock / 1e6:g}" for clock, _ in KEYS)
        print(f"gain post: gain_error_db skipped: {path} predicts the gain only at {clocks} MHz, "
              f"not at fclk {fclk / 1e6:g} MHz", file=sys.stderr)
        return 0
    print(f"gain post: {path} predicts {predicted:g} dB ({key})", file=sys.stderr)
    print(f"gain_error_db = {abs(predicted - gain_db):#.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
