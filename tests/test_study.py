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


# Loads study: load values

@pytest.mark.parametrize("text, farads", [
    ("0.3p", 0.3e-12), ("1p", 1e-12), ("3P", 3e-12), ("300f", 300e-15), ("1n", 1e-9),
    ("1f", 1e-15), ("1e-12", 1e-12), ("2.2e-12", 2.2e-12), (".5p", 0.5e-12), ("1.5e3f", 1.5e-12),
    (" 1p ", 1e-12),
])
def test_load_values_are_read(text, farads):
    assert study.parse_load(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", [
    "", "p", "1x", "1m", "1pF", "1..2p", "1p2", "-1p", "1 p", "nan", "inf", "1e", "0x1p", "0",
])
def test_garbled_load_fails(text):
    with pytest.raises(study.StudyError, match="load"):
        study.parse_load(text)


@pytest.mark.parametrize("text, accepted", [
    ("1f", True), ("0.99f", False), ("1n", True), ("1.01n", False), ("1", False),
    ("1e999", False), ("1e-999p", False),
])
def test_load_range_ends(text, accepted):
    if accepted:
        assert study.parse_load(text) > 0
    else:
        with pytest.raises(study.StudyError, match="outside"):
            study.parse_load(text)


def test_load_list():
    assert study.parse_loads(study.LOADS) == pytest.approx([0.3e-12, 1e-12, 3e-12], rel=1e-12)


@pytest.mark.parametrize("text", ["1p,,3p", "1p,", "1p,1p", "1p,1000f", "1p;3p"])
def test_garbled_load_list_fails(text):
    with pytest.raises(study.StudyError):
        study.parse_loads(text)


# Loads study: deck copy

BENCH = (ROOT / "designs" / DESIGN / "benches" / "ota.sp").read_text()
HEADER = "* corner case\n.lib /case/models.lib tt\n.temp 27\n"
NETLIST = ".subckt ota vdda vss inp inn outp outn vcm iref en\nr1 outp outn 1k\n.ends\n"


def test_deck_copy_sets_loads_supply_models_and_netlist():
    deck = study.load_deck(BENCH, HEADER, NETLIST, 0.3e-12, 1.62)
    lines = deck.splitlines()
    assert lines[0] == BENCH.splitlines()[0]
    assert lines[1:7] == (HEADER + NETLIST).splitlines()
    loads = [line for line in lines if line.lower().startswith("cload")]
    assert loads == ["Cloadp outp 0 3e-13", "Cloadn outn 0 3e-13"]
    assert ".param vdd=1.62" in lines and ".param vdd=1.5" not in lines

    # every other line of the bench is kept
    kept = [line for line in lines[7:] if not line.lower().startswith(("cload", ".param vdd"))]
    original = [line for line in BENCH.splitlines()[1:]
                if not line.lower().startswith(("cload", ".param vdd"))]
    assert kept == original
    say(f"deck of {len(lines)} lines, loads {loads}")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("Cloadn outn 0 1e-12\n", ""), "1 Cload lines"),
    (lambda text: text.replace("Cloadn outn 0 1e-12\n", "Cloadn outn 0 1e-12\nCloadx outp outn 1e-12\n"),
     "3 Cload lines"),
    (lambda text: text.replace(".param vdd=1.5\n", ""), "0 .param vdd lines"),
    (lambda text: "\n" + text, "no title line"),
])
def test_deck_copy_refuses_a_bench_out_of_shape(edit, says):
    bench = edit(BENCH)
    assert bench != BENCH
    with pytest.raises(study.StudyError, match=says):
        study.load_deck(bench, HEADER, NETLIST, 1e-12, 1.5)


def test_deck_copy_refuses_a_netlist_without_the_ota():
    with pytest.raises(study.StudyError, match="no .subckt ota"):
        study.load_deck(BENCH, HEADER, NETLIST.replace("subckt ota", "subckt bias"), 1e-12, 1.5)


# Loads study: figures of a run

RUN = (ROOT / "tests" / "cases" / "ota_run.txt").read_text()


def test_bench_figures_are_read():
    assert study.bench_figures(RUN, "case") == {"dc_gain_db": 57.5206, "ugb_mhz": 225.592,
                                                 "pm_deg": 67.1343}


@pytest.mark.parametrize("output, says", [
    (RUN.replace("pm_deg = 67.1343\n", ""), "no figure for pm_deg"),
    (RUN.replace("ugb_mhz = 225.592\n", ""), "no figure for ugb_mhz"),
    (RUN + "dc_gain_db = 57.5206\n", "printed twice"),
    (RUN.replace("ugb_mhz = 225.592", "ugb_mhz = 22x.592"), "unparsed number"),
    (RUN.replace("pm_deg = 67.1343", "pm_deg ="), "unparsed line"),
    (RUN.replace("pm_deg = 67.1343", "pm_deg = nan"), "pm_deg is nan"),
    (RUN.replace("dc_gain_db = 57.5206\nugb_mhz = 225.592\npm_deg = 67.1343\n",
                 "ota bench: response out of shape, no figures\n"), "out of shape"),
    (RUN + "ota bench: response out of shape, no figures\n", "out of shape"),
])
def test_bench_output_out_of_shape_fails(output, says):
    with pytest.raises(study.StudyError, match=says):
        study.bench_figures(output, "case")


# Loads study: errors, worst errors and tolerances

def result(corner, load, gain=0.0, ugb=0.0, pm=0.0):
    return {"corner": corner, "load": load, "errors": {"gain_db": gain, "ugb_pct": ugb, "pm_deg": pm}}


def test_errors_are_predicted_minus_simulated():
    errors = study.load_errors({"dc_gain_db": 58.0, "ugb_mhz": 210.0, "pm_deg": 66.0},
                               {"dc_gain_db": 57.5, "ugb_mhz": 200.0, "pm_deg": 67.0})
    assert errors == pytest.approx({"gain_db": 0.5, "ugb_pct": 5.0, "pm_deg": -1.0})


def test_errors_without_a_simulated_ugb_fail():
    with pytest.raises(study.StudyError, match="simulated UGB"):
        study.load_errors({"dc_gain_db": 58.0, "ugb_mhz": 210.0, "pm_deg": 66.0},
                          {"dc_gain_db": 57.5, "ugb_mhz": 0.0, "pm_deg": 67.0})


@pytest.mark.parametrize("key", ["gain_db", "ugb_pct", "pm_deg"])
@pytest.mark.parametrize("values, expected", [
    ((0.2, -0.4), -0.4), ((-0.4, 0.2), -0.4), ((0.4, -0.2), 0.4), ((-0.2, 0.4), 0.4),
    ((0.1, 0.3, -0.2), 0.3), ((-0.2, 0.3, 0.1), 0.3),
])
def test_largest_error_is_the_largest_magnitude(key, values, expected):
    results = [result(f"c{index}", 1e-12) for index in range(len(values))]
    for entry, value in zip(results, values):
        entry["errors"][key] = value
    found, error = study.largest_error(results, key)
    assert error == expected
    assert found["corner"] == f"c{values.index(expected)}"


@pytest.mark.parametrize("results", [[], [result("tt", 1e-12, gain=float("nan"))],
                                     [result("tt", 1e-12, gain=None)]])
def test_largest_error_refuses_bad_input(results):
    with pytest.raises(study.StudyError):
        study.largest_error(results, "gain_db")


@pytest.mark.parametrize("key, tolerance, line", [
    ("gain_db", study.GAIN_TOLERANCE, 0), ("ugb_pct", study.UGB_TOLERANCE, 1),
    ("pm_deg", study.PM_TOLERANCE, 2),
])
@pytest.mark.parametrize("scale, verdict", [(0.99, "within"), (-0.99, "within"),
                                            (1.01, "outside"), (-1.01, "outside")])
def test_tolerance_either_side(key, tolerance, line, scale, verdict):
    entry = result("ss_hot", 3e-12)
    entry["errors"][key] = scale * tolerance
    text = study.error_lines([entry])[line]
    say(text)
    assert f"{verdict} {tolerance:g}" in text
    assert "at ss_hot, 3 pF" in text


def test_tolerances_are_the_model_targets():
    assert (study.GAIN_TOLERANCE, study.UGB_TOLERANCE, study.PM_TOLERANCE) == (0.3, 5.0, 1.5)


# Loads study: the flow with a stand-in ngspice

PREDICTED = {"dc_gain_db": 57.7, "ugb_mhz": 230.0, "pm_deg": 66.5}


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A project copy with a schematic netlist, a fixed prediction and canned ngspice output."""
    root = copy_project(tmp_path / "project")
    (root / "build" / "netlist").mkdir(parents=True)
    (root / "build" / "netlist" / "ota.spice").write_text(NETLIST)
    monkeypatch.setattr(study, "predict", lambda *arguments: dict(PREDICTED))
    decks = []

    def run(output):
        def ngspice(deck, label, report=study.progress, files=()):
            decks.append(deck)
            report(label)
            return output, {}
        monkeypatch.setattr(study, "ngspice", ngspice)
        return decks

    return root, run


def test_loads_table_from_canned_runs(stand_in):
    root, run = stand_in
    decks = run(RUN)
    text = study.loads(DESIGN, root, "tt,ss_hot", "1p,3p", "schematic", report=say)
    say(text)
    assert len(decks) == 4
    assert sum("Cloadp outp 0 3e-12" in deck for deck in decks) == 2
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert len(rows) == 4
    assert rows[0].startswith("| tt | 1 | 57.70 | 57.52 | +0.18 | 230.0 | 225.6 | +2.0 | 66.50 | 67.13 | -0.63 |")
    assert "DC gain: largest error +0.18 dB at tt, 1 pF, within 0.3 dB" in text
    assert "PM: largest error -0.63 deg at tt, 1 pF, within 1.5 deg" in text


@pytest.mark.parametrize("output, says", [
    (RUN.replace("ugb_mhz = 225.592\n", ""), "no figure for ugb_mhz"),
    (RUN + "ota bench: response out of shape, no figures\n", "out of shape"),
])
def test_loads_run_with_a_bad_output_fails(stand_in, output, says):
    root, run = stand_in
    run(output)
    with pytest.raises(study.StudyError, match=says):
        study.loads(DESIGN, root, "tt", "1p", "schematic", report=say)


def test_loads_without_a_schematic_netlist_fails(project):
    with pytest.raises(study.StudyError, match="run make build first"):
        study.loads(DESIGN, project, "tt", "1p", "schematic", report=say)


def test_loads_without_signoff_fails(project, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(study.StudyError, match="signoff is not on PATH"):
        study.loads(DESIGN, project, "tt", "1p", "extracted", report=say)


@pytest.mark.parametrize("script, says", [
    ("echo 'extract: no build/gds/ota.gds' >&2\nexit 3\n", "exited with 3.*no build/gds/ota.gds"),
    ("exit 0\n", "left no"),
])
def test_loads_with_a_failed_extraction_fails(project, tmp_path, monkeypatch, script, says):
    # a stand-in signoff first on PATH
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text("#!/bin/sh\n" + script)
    (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(study.StudyError, match=says):
        study.loads(DESIGN, project, "tt", "1p", "extracted", report=say)


@pytest.mark.parametrize("arguments, status, says", [
    (["loads", "--loads", "1x"], 1, "load '1x' is not a number"),
    (["loads", "--corners", "ss_warm"], 1, "unknown corner 'ss_warm'"),
    (["headroom", "--loads", "1p"], 2, "belong to the loads study"),
    (["loads", "--netlist", "layout"], 2, "invalid choice"),
])
def test_bad_loads_arguments_on_the_command_line_fail(arguments, status, says):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "atalaya.study"] + arguments, cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    say(done.stderr.strip().splitlines()[-1])
    assert done.returncode == status
    assert done.stdout == ""
    assert says in done.stderr


# Loads study: a real run at tt

def test_loads_study_on_the_schematic_at_tt():
    netlist = ROOT / "build" / "netlist" / "ota.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make build before the tests")
    text = study.loads(DESIGN, ROOT, "tt", "1p", "schematic", report=say)
    say(text)
    rows = [line for line in text.splitlines() if line.startswith("| tt | 1 |")]
    assert len(rows) == 1
    cells = [float(cell) for cell in rows[0].strip("| ").split(" | ")[2:]]
    gain, ugb, pm = cells[1], cells[4], cells[7]
    assert 30 < gain < 100 and 10 < ugb < 2000 and 20 < pm < 120
    for name in ("DC gain", "UGB", "PM"):
        assert sum(line.startswith(f"{name}: largest error") for line in text.splitlines()) == 1
