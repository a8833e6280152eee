#!/usr/bin/env python3
# OTA bench post script

import json
import math
import os
import re
import sys
from pathlib import Path

FIGURES = ("dc_gain_db", "ugb_mhz")
LEADING_NAME = re.compile(r"\s*(\w+)")
FIGURE_LINE = re.compile(r"(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class PostError(Exception):
    pass


def read_simulated(folder):
    # read the log of this run
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror or error}")

    # pick out the figure lines
    # A line whose first word is a figure name must parse in full, so a garbled value fails
    # here and is never skipped as an unrelated line.
    simulated = {}
    for number, line in enumerate(text.splitlines(), start=1):
        leading = LEADING_NAME.match(line)
        if not leading or leading[1] not in FIGURES:
            continue
        name = leading[1]
        figure = FIGURE_LINE.fullmatch(line.rstrip())
        if not figure:
            raise PostError(f"{path} line {number}: cannot read {name} from {line.strip()!r}")
        if name in simulated:
            raise PostError(f"{path} line {number}: {name} is printed more than once")
        simulated[name] = float(figure[2])

    # check every figure is there and usable
    for name in FIGURES:
        if name not in simulated:
            raise PostError(f"{path} has no {name} line, so the run printed no figures")
        if not math.isfinite(simulated[name]):
            raise PostError(f"{path}: {name} = {simulated[name]} is not finite")
    if simulated["ugb_mhz"] <= 0:
        raise PostError(f"{path}: ugb_mhz = {simulated['ugb_mhz']} is not positive")
    return simulated


def reject_constant(word):
    raise ValueError(f"{word} is not a number")


def read_predicted(arguments, corner):
    # find the predictions file and corner
    if len(arguments) != 1:
        raise PostError("usage: ota.py PREDICTIONS_JSON")
    if not corner:
        raise PostError("SIGNOFF_CORNER is not set")
    path = Path(arguments[0])

    # load the predictions
    try:
        predictions = json.loads(path.read_text(), parse_constant=reject_constant)
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror or error}")
    except ValueError as error:
        raise PostError(f"{path} is not valid JSON: {error}")

    # take the entry for this corner
    table = predictions.get("ota") if isinstance(predictions, dict) else None
    if not isinstance(table, dict):
        raise PostError(f"{path} has no ota table")
    entry = table.get(corner)
    if not isinstance(entry, dict):
        raise PostError(f"{path} has no ota prediction for corner {corner}")

    # check the fields
    # JSON true and false are ints in Python, so they are refused by name.
    predicted = {}
    for name in FIGURES:
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PostError(f"{path}: ota.{corner}.{name} is missing or not a finite number")
        predicted[name] = float(value)
    return path, predicted


def main():
    try:
        path, predicted = read_predicted(sys.argv[1:], os.environ.get("SIGNOFF_CORNER"))
        simulated = read_simulated(os.environ.get("SIGNOFF_DIR"))
    except PostError as error:
        print(f"ota post: error: {error}", file=sys.stderr)
        return 1

    # compare the prediction with the run
    gain_error_db = abs(predicted["dc_gain_db"] - simulated["dc_gain_db"])
    ugb_error_pct = 100 * abs(predicted["ugb_mhz"] - simulated["ugb_mhz"]) / simulated["ugb_mhz"]

    # report and print the figures
    corner = os.environ["SIGNOFF_CORNER"]
    print(f"ota post: corner {corner}, {path} predicts {predicted['dc_gain_db']:g} dB and "
          f"{predicted['ugb_mhz']:g} MHz, run gives {simulated['dc_gain_db']:g} dB and "
          f"{simulated['ugb_mhz']:g} MHz", file=sys.stderr)
    print(f"gain_error_db = {gain_error_db:#.6g}")
    print(f"ugb_error_pct = {ugb_error_pct:#.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
