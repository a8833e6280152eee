#!/usr/bin/env python3
# Filter gain post script

import math
import os
import re
import sys
from pathlib import Path

from records import VALUE, read_predictions, read_table
from tones import PARTS, db, parts, phasor, read_cpu, read_window, remaining, span, spread_db

COLUMNS = ("time", "pin", "out")

# Each gain prediction is keyed by its clock in MHz, as gain_300_db or gain_137.5_db.
GAIN_KEY = re.compile(r"gain_(.+)_db")
FCLK_TOLERANCE = 1e-3
SETTLED_DB = 0.05

# A pin tone this far below the pin's own peak counts as no tone at all.
NO_TONE = 1e-6


class PostError(Exception):
    pass


def read_predicted(arguments, corner):
    return read_predictions(arguments, corner, "npath", "gain.py", PostError, views=True)


def predicted_clocks(path, entry, corner):
    """The clock in Hz of every gain key of the corner's predictions, by key."""
    clocks = {}
    for key in entry:
        found = GAIN_KEY.fullmatch(key)
        if not found:
            continue
        if not VALUE.fullmatch(found[1]) or not 0 < float(found[1]) < math.inf:
            raise PostError(f"{path}: npath.{corner}.{key} names no clock in MHz")
        clocks[key] = float(found[1]) * 1e6
    return clocks


def prediction_key(clocks, fclk):
    """The key whose clock lies nearest fclk within the tolerance, or None."""
    near = [(abs(fclk / clock - 1), key) for key, clock in clocks.items()
            if abs(fclk / clock - 1) <= FCLK_TOLERANCE]
    return min(near)[1] if near else None


def predicted_gain(path, entry, corner, key):
    # JSON true and false are ints in Python, so they are refused by name.
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PostError(f"{path}: npath.{corner}.{key} is missing or not a finite number")
    return float(value)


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
    return out / pin, abs(pin), abs(out)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        path, entry = read_predicted(sys.argv[1:], corner)
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        logged = read_window(Path(folder) / "run.log", PostError)
        cpu = read_cpu(Path(folder) / "run.log", 1, PostError)
        check_clock(logged, os.environ.get("SIGNOFF_FCLK"))
        data, waveforms = read_waveforms(Path(folder))
        begin, end, count = span(data, waveforms["time"], logged, PARTS, PostError)

        # take the gain over the window and over each of its three parts
        fclk = logged["fclk"]
        gain, pin, out = gain_over(data, waveforms, fclk, begin, end)
        pieces = [gain_over(data, waveforms, fclk, low, high)[0] for low, high in parts(begin, end)]
        bound, ratio = remaining(pieces)
        error_db = spread_db(bound, gain)
        gain_db = db(abs(gain))

        # look up the prediction for this clock
        clocks = predicted_clocks(path, entry, corner)
        key = prediction_key(clocks, fclk)
        predicted = predicted_gain(path, entry, corner, key) if key else None
    except PostError as error:
        print(f"gain post: error: {error}", file=sys.stderr)
        return 1

    # report what was measured
    print(f"gain post: corner {corner}, fclk {fclk / 1e6:g} MHz, {count} periods from {begin * 1e9:g} ns, "
          f"pin {pin:.4g} V, out {out:.4g} V, parts "
          + ", ".join(f"{db(abs(piece)):.4f}" for piece in pieces)
          + f" dB, settling within {error_db:.4f} dB (step ratio {ratio:.2f})", file=sys.stderr)
    print(f"cpu_s = {cpu:#.4g}")

    # void both figures on a run still settling
    settled = error_db <= SETTLED_DB
    if settled:
        print(f"gain_db = {gain_db:#.6g}")
    else:
        print(f"gain post: gain_db and gain_error_db void: the settling left in the window may "
              f"move the gain by {error_db:.4f} dB, more than {SETTLED_DB:g} dB, so the run has "
              f"not settled", file=sys.stderr)

    # fail a clock without a prediction
    if predicted is None:
        held = ", ".join(f"{clock / 1e6:g}" for clock in sorted(clocks.values()))
        print(f"gain post: error: {path} holds no gain prediction of corner {corner} at fclk "
              f"{fclk / 1e6:g} MHz" + (f", only at {held} MHz" if held else " or any other clock"),
              file=sys.stderr)
        return 1
    if not settled:
        return 0

    # print the error
    print(f"gain post: {path} predicts {predicted:g} dB ({key})", file=sys.stderr)
    print(f"gain_error_db = {abs(predicted - gain_db):#.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
