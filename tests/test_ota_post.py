# OTA post script tests

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "ota.py"
RUN_LOG = (ROOT / "tests" / "cases" / "ota_run.txt").read_text()
PREDICTED = {"dc_gain_db": 58.0, "ugb_mhz": 250.0, "pm_deg": 68.0}


def simulated_log(gain, ugb):
    return f"Circuit: OTA open-loop gain and phase margin\ndc_gain_db = {gain}\nugb_mhz = {ugb}\npm_deg = 67.1343\n"


def predictions(entry=PREDICTED, corner="tt"):
    return json.dumps({"generated_by": "atalaya size ota", "ota": {corner: entry, "ss_hot": PREDICTED}})


def run_post(folder, log=RUN_LOG, table=predictions(), corner="tt"):
    """Run the script in folder as signoff would. A log or table of None leaves that file out."""
    if log is not None:
        (folder / "run.log").write_text(log)
    if table is not None:
        (folder / "predictions.json").write_text(table)
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    done = subprocess.run([sys.executable, str(SCRIPT), "predictions.json"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=30)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    print(f"  exit {done.returncode}, {figures or 'no figures'}, {done.stderr.strip()}")
    return done, figures


def test_hand_worked(tmp_path):
    # expect 58.0 - 57.5206 dB and 100 * (250 - 225.592) / 225.592 %
    done, figures = run_post(tmp_path)
    assert done.returncode == 0
    assert figures == pytest.approx({"gain_error_db": 0.4794, "ugb_error_pct": 10.8195}, abs=1e-4)
    assert re.search(r"(?m)^gain_error_db = 0\.479400$", done.stdout)


@pytest.mark.parametrize("gain, ugb", [(57.0, 201.184), (58.0, 250.0)], ids=["below", "above"])
def test_either_side(tmp_path, gain, ugb):
    table = predictions({"dc_gain_db": gain, "ugb_mhz": ugb})
    done, figures = run_post(tmp_path, simulated_log(57.5, 225.592), table)
    assert done.returncode == 0
    assert figures == pytest.approx({"gain_error_db": 0.5, "ugb_error_pct": 10.8195}, abs=1e-4)


def test_past_limits(tmp_path):
    # expect errors past 1.5 dB and 20 % printed, because signoff judges them
    table = predictions({"dc_gain_db": 59.01, "ugb_mhz": 240.2})
    done, figures = run_post(tmp_path, simulated_log(57.5, 200.0), table)
    assert done.returncode == 0
    assert figures == pytest.approx({"gain_error_db": 1.51, "ugb_error_pct": 20.1}, abs=1e-9)


FAILURES = {
    "no run.log": dict(log=None),
    "missing gain": dict(log=RUN_LOG.replace("dc_gain_db = 57.5206\n", "")),
    "garbled number": dict(log=RUN_LOG.replace("ugb_mhz = 225.592", "ugb_mhz = 225.5.92")),
    "not finite": dict(log=RUN_LOG.replace("ugb_mhz = 225.592", "ugb_mhz = 1e999")),
    "ugb not positive": dict(log=simulated_log(57.5, -225.592)),
    "printed twice": dict(log=RUN_LOG + "dc_gain_db = 57.5206\n"),
    "empty log": dict(log=""),
    "unknown corner": dict(corner="fs_cold"),
    "corner unset": dict(corner=None),
    "no predictions": dict(table=None),
    "garbled json": dict(table=predictions()[:-2]),
    "missing field": dict(table=predictions({"dc_gain_db": 58.0, "pm_deg": 68.0})),
    "field not a number": dict(table=predictions({"dc_gain_db": "58.0", "ugb_mhz": 250.0})),
}


@pytest.mark.parametrize("name", FAILURES)
def test_failure(tmp_path, name):
    print(f"\n  {name}:")
    done, figures = run_post(tmp_path, **FAILURES[name])
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("ota post: error: ")
