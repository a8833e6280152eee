# OTA characterisation study

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from atalaya import kit, study
from conftest import DESIGN, ROOT, copy_project


def say(line):
    print(f"  {line}", flush=True)


@pytest.fixture(scope="module")
def loaded():
    return study.load(DESIGN, ROOT)


# Worst-margin pick

@pytest.mark.parametrize("margins, expected", [
    ({"pcasn": 0.013, "ncasn": 0.010}, ("ncasn", 0.010)),
    ({"ncasn": 0.010, "pcasn": 0.013}, ("ncasn", 0.010)),
    ({"pcasn": 0.010, "ncasn": 0.013}, ("pcasn", 0.010)),
    ({"ncasn": 0.013, "pcasn": 0.010}, ("pcasn", 0.010)),
    ({"tail": 0.062, "loadn": -0.001, "inp": 0.001}, ("loadn", -0.001)),
])
def test_worst_margin_is_the_least(margins, expected):
    assert study.worst(margins) == expected


@pytest.mark.parametrize("margins", [{}, {"tail": float("nan"), "inp": 0.01}, {"tail": None}])
def test_worst_margin_refuses_bad_input(margins):
    with pytest.raises(study.StudyError):
        study.worst(margins)


def test_saturation_flag_either_side_of_zero():
    assert study.saturated(1e-4) == "yes"
    assert study.saturated(0.0) == "yes"
    assert study.saturated(-1e-4) == "no"


# Bisection

@pytest.mark.parametrize("slope, offset", [(1000.0, 0.002), (-800.0, 0.0), (30.0, -0.05)])
def test_bisection_finds_the_target(slope, offset):
    calls = []

    def line(x):
        calls.append(x)
        return slope * x + offset

    for target in (0.3, -0.3):
        found = study.bisect(line, target, -0.05, 0.05, 1e-5)
        assert abs(line(found) - target) <= 1e-5
        assert abs(found - (target - offset) / slope) <= 1e-5 / abs(slope) * 1.001
    say(f"slope {slope:g}: {len(calls)} evaluations")


def test_bisection_without_a_crossing_fails():
    # saturates at 0.2 V, so 0.3 V is never reached
    with pytest.raises(study.StudyError, match="not crossed"):
        study.bisect(lambda x: 0.2 * math.tanh(1000 * x), 0.3, -0.05, 0.05, 1e-5)


@pytest.mark.parametrize("slope, reaches", [(6.1, True), (5.9, False)])
def test_bisection_at_the_end_of_the_input_range(slope, reaches):
    # 0.3 V lies just inside or just outside the +-50 mV input range
    line = lambda x: slope * x
    if reaches:
        found = study.bisect(line, 0.3, -study.INPUT_RANGE, study.INPUT_RANGE, 1e-5)
        assert abs(line(found) - 0.3) <= 1e-5
    else:
        with pytest.raises(study.StudyError, match="not crossed"):
            study.bisect(line, 0.3, -study.INPUT_RANGE, study.INPUT_RANGE, 1e-5)


def test_bisection_that_cannot_converge_fails():
    # a step that jumps over the target
    with pytest.raises(study.StudyError, match="not reached"):
        study.bisect(lambda x: 1.0 if x > 0.001 else -1.0, 0.3, -0.05, 0.05, 1e-5)


# Parsing ngspice output

GOOD = "Circuit: OTA swing operating point\nstudy outp = 0.663981\nstudy outn = 0.363981\n"


def test_figures_are_read():
    assert study.figures(GOOD, ["outp", "outn"]) == {"outp": 0.663981, "outn": 0.363981}


@pytest.mark.parametrize("output, says", [
    (GOOD.replace("0.663981", "0.66x981"), "unparsed number"),
    (GOOD.replace("study outn = 0.363981", "study outn = "), "unparsed line"),
    (GOOD.replace("study outn = 0.363981", "study outn = 0.36 0.37"), "unparsed line"),
    (GOOD.replace("study outn = 0.363981", "study outn 0.363981"), "unparsed line"),
    (GOOD.replace("study outn = 0.363981\n", ""), "no figure for outn"),
    (GOOD + "study outp = 0.7\n", "printed twice"),
    (GOOD + "study tail = 0.7\n", "unexpected figure"),
    (GOOD.replace("0.363981", "nan"), "outn is nan"),
])
def test_garbled_figures_fail(output, says):
    with pytest.raises(study.StudyError, match=says):
        study.figures(output, ["outp", "outn"])


@pytest.mark.parametrize("status, output", [
    (0, GOOD + "Error: &vds_tail: no such variable.\n"),
    (0, "doAnalyses: TRAN:  Timestep too small\n" + GOOD),
    (0, "Warning: singular matrix:  check node xdut.sense\n" + GOOD),
    (1, GOOD),
])
def test_ngspice_failure_is_caught(status, output):
    with pytest.raises(study.StudyError):
        study.check_output("case", status, output)


@pytest.mark.parametrize("text", [
    "",
    " 1.0e+01 2.5e+02 1.0e-02\n",
    " 1.0e+01 2.5e+02 1.0e-02\n 2.0e+01 2.5e+02\n",
    " 1.0e+01 2.5e+02 1.0e-02\n 2.0e+01 2.5e+02 nan\n",
    " 1.0e+01 2.5e+02 1.0e-02\n 2.0e+01 2.5e+O2 1.0e-02\n",
])
def test_garbled_response_fails(text):
    with pytest.raises(study.StudyError):
        study.response(text)


# Loop figures on a synthetic response

def single_pole(a0, pole, sign=1):
    frequency = np.logspace(1, 10, 361)
    return frequency, sign * a0 / (1 + 1j * frequency / pole)


def test_single_pole_figures():
    frequency, gain = single_pole(250.0, 130e3)
    t0, ugb, pm = study.loop_figures(frequency, gain)
    exact = 130e3 * math.sqrt(250.0**2 - 1)
    assert abs(t0 - 20 * math.log10(250.0)) < 0.01
    assert abs(ugb / exact - 1) < 0.01
    assert abs(pm - (180 - math.degrees(math.atan(exact / 130e3)))) < 0.5


def test_inverted_loop_fails():
    frequency, gain = single_pole(250.0, 130e3, sign=-1)
    with pytest.raises(study.StudyError, match="more than 10 deg"):
        study.loop_figures(frequency, gain)


@pytest.mark.parametrize("degrees, accepted", [(9.5, True), (-9.5, True), (10.5, False), (-10.5, False)])
def test_phase_at_the_first_point(degrees, accepted):
    frequency, gain = single_pole(250.0, 130e3)
    gain = gain * np.exp(1j * math.radians(degrees))
    if accepted:
        assert study.loop_figures(frequency, gain)[0] > 47
    else:
        with pytest.raises(study.StudyError, match="more than 10 deg"):
            study.loop_figures(frequency, gain)


def test_loop_without_gain_fails():
    frequency, gain = single_pole(0.9, 130e3)
    with pytest.raises(study.StudyError, match="no gain"):
        study.loop_figures(frequency, gain)


def test_loop_crossing_twice_fails():
    frequency, gain = single_pole(250.0, 130e3)
    # dips under 0 dB past 33 MHz, rises over it past 300 MHz and falls again past 3 GHz
    gain = gain * (1 + 1j * frequency / 1e8) ** 2 / (1 + 1j * frequency / 1e9) ** 2
    with pytest.raises(study.StudyError, match="crosses 0 dB"):
        study.loop_figures(frequency, gain)


# Corners and kit

def test_locked_corners_come_from_the_limits(loaded):
    _, locked = loaded
    assert list(locked) == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert (locked["ss_hot"].process, locked["ss_hot"].temp, locked["ss_hot"].res) == ("ss", 85, "high")
    assert (locked["ff_cold"].process, locked["ff_cold"].temp, locked["ff_cold"].cap) == ("ff", -40, "low")


@pytest.mark.parametrize("names", ["ss_warm", "tt,ss_warm", "", "ss_cold_low"])
def test_unknown_corner_fails(loaded, names):
    _, locked = loaded
    with pytest.raises(study.StudyError, match="unknown corner"):
        study.pick(locked, names, "corner")


def test_unknown_crossing_fails():
    with pytest.raises(study.StudyError, match="unknown crossing"):
        study.pick(study.crossing_corners(), "tt", "crossing")


def test_unknown_corner_on_the_command_line_fails():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "atalaya.study", "cmloop", "--corners", "ss_warm"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    say(done.stderr.strip())
    assert done.returncode != 0
    assert done.stdout == ""
    assert "unknown corner 'ss_warm'" in done.stderr


def test_unknown_process_fails():
    with pytest.raises(study.StudyError, match="process"):
        study.Corner("odd", "xx", 27, 1.5)


def test_kit_nokit_fails_before_a_run(loaded, monkeypatch):
    design, locked = loaded
    other = dict(design, design=dict(design["design"], kit="nokit"))
    monkeypatch.setattr(study, "ngspice", lambda *arguments, **keywords: pytest.fail("ngspice ran"))
    for measurement in (study.cm_loop, study.open_loop, study.headroom):
        with pytest.raises(study.StudyError, match="nokit"):
            measurement(other, locked["tt"])


@pytest.mark.parametrize("file", ["designs/npath300/design.toml", "signoff/npath300.limits.toml"])
def test_kit_nokit_in_a_file_fails(tmp_path, file):
    root = copy_project(tmp_path / "project")
    path = root / file
    text, count = re.subn(r'(?m)^kit = "sky130"$', 'kit = "nokit"', path.read_text())
    assert count == 1
    path.write_text(text)
    with pytest.raises(study.StudyError, match="nokit"):
        study.load(DESIGN, root)


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(study.StudyError, match="ngspice is not on PATH"):
        study.ngspice("empty\n.end\n", "case")


def test_missing_models_fail(loaded, tmp_path, monkeypatch):
    _, locked = loaded
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(study.StudyError, match="model folder"):
        study.models(locked["tt"])


def test_ngspice_error_fails():
    deck = "broken deck\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(study.StudyError):
        study.ngspice(deck, "broken deck", report=say)


# Real runs at tt

def second_run(deck, folder):
    """Run a second, independent ngspice deck in its own folder on one thread."""
    (folder / "second.sp").write_text(deck)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    return subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)


def dc_loop_gain(design, corner, tmp_path):
    """Low-frequency common-mode loop gain from two DC points of the broken loop."""
    cell = study.cm_break(study.ota.cell(design))
    vcm = study.common_mode(design, corner)

    def sense(gate=None):
        drive = "lbreak sense senseg 1g" if gate is None else f"vgate senseg 0 {gate:.12g}"
        deck = f"""second common-mode loop gain
{study.models(corner)}
{cell.spice()}
vdd vdda 0 {corner.vdd:.6g}
vcm vcm 0 {vcm:.9g}
iref vdda iref {design['ota']['iref']:.6g}
ven en 0 {corner.vdd:.6g}
vip inp 0 {vcm:.9g}
vin inn 0 {vcm:.9g}
xdut vdda 0 inp inn outp outn vcm iref en sense senseg ota_cmbreak
{drive}
.control
op
print v(sense)
.endc
.end
"""
        done = second_run(deck, tmp_path)
        found = re.search(r"^v\(sense\) = (\S+)", done.stdout, re.M)
        assert done.returncode == 0 and found, done.stdout[-2000:]
        return float(found.group(1))

    # open the loop at its own operating point, then step the gate by +-50 uV
    closed = sense()
    step = 50e-6
    return -(sense(closed + step) - sense(closed - step)) / (2 * step)


def test_cm_loop_against_a_dc_step(loaded, tmp_path):
    design, locked = loaded
    result = study.cm_loop(design, locked["tt"], report=say)
    second = dc_loop_gain(design, locked["tt"], tmp_path)
    say(f"T0 {result['t0_db']:.2f} dB from the AC break, {20 * math.log10(second):.2f} dB from a DC step; "
        f"UGB {result['ugb_hz'] / 1e6:.2f} MHz, PM {result['pm_deg']:.2f} deg")
    assert second > 0
    assert abs(result["t0_db"] - 20 * math.log10(second)) < 1.0
    assert 1e6 < result["ugb_hz"] < 1e9
    assert 45 < result["pm_deg"] < 120


def show_table(output):
    """vds and vdsat of every MOS device from the blocks that 'show m : vds vdsat' prints."""
    devices = {}
    for block in output.split("BSIM4v5")[1:]:
        rows = {}
        for line in block.splitlines():
            fields = line.split()
            if fields and fields[0] in ("device", "vds", "vdsat"):
                rows[fields[0]] = fields[1:]
        for k, name in enumerate(rows["device"]):
            devices[name] = (float(rows["vds"][k]), float(rows["vdsat"][k]))
    return devices


def test_swing_point_against_a_second_run(loaded, tmp_path):
    design, locked = loaded
    point = study.swing(design, locked["tt"], 0.3, report=say)
    name, margin = point["worst"]
    say(f"input {point['input'] * 1e3:+.4f} mV, worst {name} {margin * 1e3:+.1f} mV")

    # run the found input through the kit's own .lib entry and read 'show'
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    vcm = design["design"]["vcm"]
    deck = f"""second swing point
.lib {library} tt
.temp 27
{study.ota.cell(design).spice()}
vdd vdda 0 1.5
vcm vcm 0 {vcm}
iref vdda iref {design['ota']['iref']}
ven en 0 1.5
vip inp 0 {vcm + point['input'] / 2:.12g}
vin inn 0 {vcm - point['input'] / 2:.12g}
xdut vdda 0 inp inn outp outn vcm iref en ota
.control
op
print v(outp) v(outn)
show m : vds vdsat
.endc
.end
"""
    done = second_run(deck, tmp_path)
    assert done.returncode == 0, done.stderr
    outp = float(re.search(r"(?m)^v\(outp\) = (\S+)", done.stdout)[1])
    outn = float(re.search(r"(?m)^v\(outn\) = (\S+)", done.stdout)[1])
    say(f"second run: outp-outn {outp - outn:+.5f} V")
    assert abs(outp - outn - 0.3) < 1e-3

    # 'show' cuts device names to 20 characters
    devices = show_table(done.stdout)
    shown = [key for key in devices if key.startswith(f"m.xdut.x{name}.")]
    assert len(shown) == 1, f"show printed {shown} for {name}"
    vds, vdsat = devices[shown[0]]
    say(f"second run: {name} vds {vds:.4f} V, vdsat {vdsat:.4f} V")
    assert abs(abs(vds) - abs(vdsat) - margin) < 1e-3
    assert abs(abs(vds) - point["vds"][name]) < 1e-3
