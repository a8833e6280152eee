#!/usr/bin/env python3
# Core start-up post script

import os
import sys
from pathlib import Path

from records import read_logged, read_table
from settling import settle_time

SETTLED = ("enable_ns", "final_iref", "final_vcm", "final_cm0", "final_cm1", "final_cm2", "final_cm3",
           "final_pinp", "final_pinn")
COLUMNS = ("time", "iref", "vcm", "cm0", "cm1", "cm2", "cm3", "pinp", "pinn")

# figure, waveforms, tolerance, mode, unit of the band in messages
FIGURES = (
    ("ref_settle_ns", ("iref",), 0.02, "relative", "%"),
    ("vcm_settle_ns", ("vcm",), 5e-3, "absolute", "mV"),
    ("cm_settle_ns", ("cm0", "cm1", "cm2", "cm3"), 20e-3, "absolute", "mV"),
    ("pin_settle_ns", ("pinp", "pinn"), 50e-3, "absolute", "mV"),
)


class PostError(Exception):
    pass


def read_settled(folder):
    # read the enable time and settled values of this run
    return read_logged(folder / "run.log", SETTLED, PostError)


def read_waveforms(folder):
    path = folder / "startup.txt"
    waveforms = read_table(path, COLUMNS, PostError)
    return waveforms


def describe(value, final, unit):
    if unit == "%":
        return f"ends at {value:.4g} A, {100 * abs(value / final - 1):.3g} % from {final:.4g} A"
    return f"ends at {value:.4g} V, {1e3 * abs(value - final):.3g} mV from {final:.4g} V"


def measure(settled, waveforms):
    """Each figure in ns after enable, or None with the reasons it voids."""
    times = waveforms["time"]
    results = {}
    for figure, names, tolerance, mode, unit in FIGURES:
        latest = 0.0
        reasons = []
        for name in names:
            final = settled[f"final_{name}"]
            values = waveforms[name]

            # void a band that can't be set
            if mode == "relative" and final == 0:
                reasons.append(f"final_{name} is 0, so no relative band can be set")
                continue

            # take the settle time after enable
            # Settling before en rises reads as 0, never as a negative time.
            seconds = settle_time(times, values, final, tolerance, mode)
            if seconds is None:
                reasons.append(f"{name} {describe(values[-1], final, unit)}")
                continue
            latest = max(latest, seconds * 1e9 - settled["enable_ns"])
        results[figure] = (None, reasons) if reasons else (latest, [])
    return results


def band_text(tolerance, unit):
    return f"{100 * tolerance:g} %" if unit == "%" else f"{1e3 * tolerance:g} mV"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        settled = read_settled(Path(folder))
        waveforms = read_waveforms(Path(folder))
        results = measure(settled, waveforms)
    except PostError as error:
        print(f"core_startup post: error: {error}", file=sys.stderr)
        return 1

    # report what was measured
    times = waveforms["time"]
    bands = ", ".join(f"{figure} {band_text(tolerance, unit)}" for figure, _, tolerance, _, unit in FIGURES)
    print(f"core_startup post: {len(times)} samples to {times[-1] * 1e9:g} ns, en rises at "
          f"{settled['enable_ns']:g} ns, bands {bands} about the settled run", file=sys.stderr)

    # print the figures and the voids
    for figure, _, tolerance, _, unit in FIGURES:
        value, reasons = results[figure]
        if value is None:
            print(f"core_startup post: {figure} voids: {'; '.join(reasons)} "
                  f"(band {band_text(tolerance, unit)})", file=sys.stderr)
        else:
            print(f"{figure} = {value:#.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
