#!/usr/bin/env python3
# OTA bench post script

import math
import os
import sys
from pathlib import Path

from records import STRICT, read_logged, read_predictions

FIGURES = ("dc_gain_db", "ugb_mhz")


class PostError(Exception):
    pass


def read_simulated(folder):
    # read the figure lines of this run
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    path = Path(folder) / "run.log"
    simulated = read_logged(path, FIGURES, PostError, STRICT)

    # check every figure is there and usable
    for name in FIGURES:
        if name not in simulated:
            raise PostError(f"{path} has no {name} line, so the run printed no figures")
        if not math.isfinite(simulated[name]):
            raise PostError(f"{path}: {name} = {simulated[name]} is not finite")
    if simulated["ugb_mhz"] <= 0:
        raise PostError(f"{path}: ugb_mhz = {simulated['ugb_mhz']} is not positive")
    return simulated


def read_predicted(arguments, corner):
    path, entry = read_predictions(arguments, corner, "ota", "ota.py", PostError)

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
