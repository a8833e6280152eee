# N-path sizing command

import difflib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from atalaya import kit, npath
from conftest import CASES, DESIGN, ROOT, copy_project, snapshot

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
PROCESSES = "tt,ss,ff,sf,fs"
LOCKED = ("tt", "ss_hot", "ff_cold", "sf", "fs")
DEFAULT = ("--fclk", "300e6", "--gain", "10", "--bw", "8e6")
FIGURES = ("t0", "gain_100_db", "gain_300_db", "gain_500_db", "bw_mhz", "att50_db", "hr3_db",
           "hr5_db", "zout_y", "loop_2f", "loop_4f", "loop_ugb_mhz", "loop_pm_deg", "loop_pm_state")
TIMEOUT = 600


def start(root, *words):
    """Start atalaya size npath in root as a user would, with the copy's own package."""
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.Popen([sys.executable, "-m", "atalaya.cli", "size", "npath", *words],
                            cwd=root, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def finish(process):
    try:
        stdout, stderr = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        raise
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def size_npath(root, *words):
    return finish(start(root, *words))


def written_files(root):
    folder = root / "designs" / DESIGN
    return tuple((folder / name).read_bytes() for name in ("design.toml", "predictions.json"))


def with_tables(target, built):
    root = copy_project(target)
    (root / "build").symlink_to(built / "build", target_is_directory=True)
    return root


def error_cases():
    with open(CASES / "size_npath_errors.toml", "rb") as handle:
        return tomllib.load(handle)["case"]


def first_line(done):
    lines = done.stderr.strip().splitlines()
    return lines[0] if lines else "no message"


# Shared runs

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A copy of the project with the tables of both devices at every locked corner."""
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the tables can't be built"
    root = copy_project(tmp_path_factory.mktemp("size_npath") / "project")
    print(f"\nsize npath: building tables of {', '.join(DEVICES)} at {PROCESSES} in {root}")
    environment = dict(os.environ, PYTHONPATH=str(root))
    done = subprocess.run([sys.executable, "-m", "atalaya.cli", "lut", "--device", ",".join(DEVICES),
                           "--corners", PROCESSES, "--root", str(root)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode == 0, f"atalaya lut failed:\n{done.stdout}\n{done.stderr}"
    return root


@pytest.fixture(scope="session")
def runs(built, tmp_path_factory):
    """The default request twice in the same copy, with a refused request alongside the first."""
    spare = with_tables(tmp_path_factory.mktemp("size_npath_refusal") / "project", built)
    found = {"spare_root": spare, "spare_before": snapshot(spare / "designs")}

    print("\nsize npath: default request twice, --bw 3.9e6 alongside")
    refusal = start(spare, "--fclk", "300e6", "--gain", "10", "--bw", "3.9e6")
    found["first"] = size_npath(built, *DEFAULT)
    found["written"] = written_files(built)
    found["refusal"] = finish(refusal)
    found["second"] = size_npath(built, *DEFAULT)
    found["rewritten"] = written_files(built)
    return found


@pytest.fixture(scope="session")
def written(runs):
    assert runs["first"].returncode == 0, f"{runs['first'].stdout}\n{runs['first'].stderr}"
    design = tomllib.loads(runs["written"][0].decode())
    return design, json.loads(runs["written"][1])


# Requests at the limits

@pytest.mark.parametrize("gain, bandwidth, says", [
    (10, 3.9e6, "bandwidth 3.9 MHz lies outside the specification's 4 to 12 MHz"),
    (10, 12.1e6, "bandwidth 12.1 MHz lies outside the specification's 4 to 12 MHz"),
    (7.9, 8e6, "gain 7.9 dB lies outside 8 to 30 dB"),
])
def test_request_past_the_limit_is_refused(gain, bandwidth, says):
    with pytest.raises(npath.NpathError) as refused:
        npath.Request(300e6, gain, bandwidth).check()
    print(f"\n--gain {gain:g} --bw {bandwidth:g}: {refused.value}")
    assert says in str(refused.value)


@pytest.mark.parametrize("gain, bandwidth", [(10, 4e6), (10, 12e6), (8, 8e6)])
def test_request_at_the_limit_passes(gain, bandwidth):
    npath.Request(300e6, gain, bandwidth).check()
    print(f"\n--gain {gain:g} --bw {bandwidth:g}: accepted")


@pytest.mark.parametrize("fclk, accepted", [(200e6, True), (201e6, False), (300.5e6, False),
                                           (137.5e6 + 0.5e6, True)])
def test_clock_off_the_sweep_grid_is_refused(fclk, accepted):
    # expect a clock that is no whole multiple of the sweep's 2 MHz grid to be refused
    request = npath.Request(fclk, 10, 8e6)
    if accepted:
        request.check()
        return
    with pytest.raises(npath.NpathError, match="whole multiple of 2 MHz"):
        request.check()


def test_refused_request_writes_nothing(runs):
    done = runs["refusal"]
    print(f"\n--bw 3.9e6: exit {done.returncode}, {first_line(done)}")
    assert done.returncode != 0
    assert "lies outside the specification's 4 to 12 MHz" in done.stderr, done.stderr
    assert "nothing written" in done.stderr
    assert snapshot(runs["spare_root"] / "designs") == runs["spare_before"]


# Loop gain by hand

def test_loop_gain_matches_hand_calculation():
    gm, branch, ron, rf = 1.3e-3, 2.5e3, 200.0, 8.5e3
    values = {"r1": branch - ron, "ron": ron, "rf": rf, "cf": 1 / (math.pi * rf * 8e6),
              "cmid": 0.0, "coupling": npath.COUPLING, "pin_cap": 10e-15, "out_cap": 10e-15,
              "ron_up": 100.0}
    macro = npath.Macromodel(gm=gm, rout=1e6, cout=10e-15, cin=10e-15, pole=10e9)

    # find T0 = gm R_vg, with the three branches in parallel at the virtual ground
    hand = gm * branch / (1 + math.sqrt(2))
    figures = npath.loop_figures(values, macro, 300e6)
    print(f"\nT0 by hand {hand:.3f}, from loop_figures {figures['t0']:.3f}")
    assert abs(figures["t0"] / hand - 1) < 0.01

    # compare the loss (1 - 1/(gm RF)) T0/(1 + T0) with the model against the ideal gain
    loss = -npath.db((1 - 1 / (gm * rf)) * hand / (1 + hand))
    ideal = npath.db(npath.ideal_gain(values["r1"], ron, rf))
    model = npath.db(npath.Model(values, macro, 300e6).gain())
    print(f"ideal gain {ideal:.2f} dB, model {model:.2f} dB, loss {ideal - model:.2f} dB, "
          f"by hand {loss:.2f} dB")
    assert 5 < loss < 7
    assert 4 < ideal - model < 8


# Held-state loop on the tables

def test_ota_port_rebuilds_the_ota_response_at_another_load(built):
    from atalaya import design as design_file, kit, mos, ota

    design = design_file.load(DESIGN, built)
    corner = kit.locked_corners(DESIGN, built)["tt"]
    tables = mos.Tables(built)
    frequencies = np.logspace(5, 10, 11)
    port = npath.ota_port(design, tables, corner, frequencies)

    # compare the Norton form with the OTA's half circuit solved at half the probe load
    load = npath.PROBE_LOAD / 2
    stack = ota.Stack(dict(design, ota=dict(design["ota"], load=load)), tables, corner)
    solved = stack.response(frequencies)
    rebuilt = port.gm / (port.admittance + 2j * np.pi * frequencies * load)
    error = np.max(np.abs(rebuilt / solved - 1))
    print(f"\ntt: the Norton form differs from the solved response by {error:.2e} at most")
    assert error < 1e-6


def test_held_loop_figures_are_written_at_every_corner(written):
    _, predictions = written
    for corner, figures in predictions["npath"].items():
        state = "on" if figures["loop_pm_state"] == npath.PAIR_ON else "off"
        print(f"  {corner}: {figures['loop_ugb_mhz']:.1f} MHz, {figures['loop_pm_deg']:.1f} deg, "
              f"pair {state}")
        assert figures["loop_pm_state"] in (npath.PAIR_ON, npath.PAIR_OFF)
        assert 1e-1 < figures["loop_ugb_mhz"] < 1e4
        assert 0 < figures["loop_pm_deg"] < 180


# Missing or garbled input

def check_refused(root, says):
    before = snapshot(root / "designs")
    done = size_npath(root, *DEFAULT)
    print(f"\nexit {done.returncode}, {first_line(done)}")
    assert done.returncode != 0
    assert "atalaya size npath: error:" in done.stderr and says in done.stderr, done.stderr
    assert "nothing written" in done.stderr
    assert snapshot(root / "designs") == before


def test_absent_tables_are_refused(tmp_path):
    check_refused(copy_project(tmp_path / "project"), "no such table; run atalaya lut first")


@pytest.mark.parametrize("case", error_cases(), ids=lambda case: case["name"])
def test_broken_input_is_refused(tmp_path, built, case):
    root = with_tables(tmp_path / "project", built)
    path = root / case["file"]
    edited, count = re.subn(case["pattern"], case["replacement"], path.read_text())
    assert count == 1, f"case {case['name']}: pattern matched {count} times in {case['file']}"
    path.write_text(edited)
    check_refused(root, case["says"])


# Determinism and round trip

def test_second_run_writes_the_same_files(runs):
    print(f"\nfirst run: exit {runs['first'].returncode}, second run: exit {runs['second'].returncode}")
    assert runs["first"].returncode == 0, runs["first"].stderr
    assert runs["second"].returncode == 0, runs["second"].stderr
    assert runs["rewritten"] == runs["written"]


@pytest.mark.parametrize("index, name", [(0, "design.toml"), (1, "predictions.json")])
def test_written_file_matches_the_committed_one(runs, index, name):
    written = runs["written"][index].decode()
    committed = (ROOT / "designs" / DESIGN / name).read_text()
    difference = "".join(difflib.unified_diff(committed.splitlines(True), written.splitlines(True),
                                              "committed", "written"))
    print(f"\n{name}: {'same as' if written == committed else 'differs from'} the committed file")
    assert written == committed, f"rerun make size:\n{difference}"


# Predictions and drawn sizes

def test_predictions_cover_every_locked_corner(written):
    _, predictions = written
    block = predictions["npath"]
    assert predictions["generated_by"]["npath"] == "atalaya size npath " + " ".join(DEFAULT)
    assert sorted(block) == sorted(LOCKED)
    for corner in LOCKED:
        missing = [name for name in FIGURES if name not in block[corner]]
        print(f"{corner}: " + ", ".join(f"{name} {block[corner].get(name)}" for name in FIGURES))
        assert not missing, f"{corner} has no {', '.join(missing)}"


def test_weights_follow_square_root_of_two(written):
    design, _ = written
    main_units, side_units = design["npath"]["resistors"]["units"]
    switches = design["npath"]["switches"]
    ratio = side_units / main_units
    width = switches["down"]["w"] / switches["side"]["w"]
    print(f"\nunits {side_units}:{main_units} = {ratio:.5f}, switch widths {switches['down']['w']} "
          f"and {switches['side']['w']} um, ratio {width:.4f}, sqrt 2 = {math.sqrt(2):.5f}")
    assert abs(ratio / math.sqrt(2) - 1) < 0.003
    assert abs(width / math.sqrt(2) - 1) < 0.01


# Worst corner in both orders

class FakeTable:
    def __init__(self, gds, vth):
        self.gds, self.vth = gds, vth

    def values(self, quantities, vgs, vds, vsb, l, w):
        return {"gds": self.gds, "vth": self.vth}


class FakeTables:
    def __init__(self, tables):
        self.tables = tables

    def get(self, device, corner_name):
        return self.tables[corner_name]


def test_slowest_switch_is_picked_in_both_orders():
    from atalaya import kit, npath

    corners = [kit.Corner("a", "tt", 27, 1.5), kit.Corner("b", "ss", 85, 1.5)]
    for slow in ("a", "b"):
        tables = FakeTables({name: FakeTable(1e-4 if name == slow else 3e-4, 0.4)
                             for name in ("a", "b")})
        worst, where = npath.slowest_switch(tables, corners, 1 / 3)
        print(f"  slow corner {slow}: {worst:.0f} ohm um at {where}")
        assert where == slow and abs(worst - 1e4) < 1e-6


def test_switch_just_under_the_overdrive_is_refused():
    from atalaya import kit, npath

    corners = [kit.Corner("a", "tt", 27, 1.5)]
    # vddd 1.425 V less VCM 0.5 V is 0.925 V, so a threshold of 0.676 V leaves 0.249 V
    for vth, refused in ((0.674, False), (0.676, True)):
        tables = FakeTables({"a": FakeTable(1e-4, vth)})
        if refused:
            with pytest.raises(npath.NpathError, match="overdrive"):
                npath.slowest_switch(tables, corners, 1 / 3)
        else:
            npath.slowest_switch(tables, corners, 1 / 3)
        print(f"  threshold {vth} V: {'refused' if refused else 'kept'}")


# Clocks of the limits file

def limits_clock_cases():
    with open(CASES / "limits_clocks_errors.toml", "rb") as handle:
        return tomllib.load(handle)["case"]


def limits_copy(root, pattern=None, replacement=None):
    """A root that holds the project's limits file alone, edited once where a pattern is given."""
    text = (ROOT / "signoff" / f"{DESIGN}.limits.toml").read_text()
    if pattern is not None:
        text, count = re.subn(pattern, replacement, text)
        assert count == 1, f"pattern matched {count} times in the limits file"
    (root / "signoff").mkdir()
    (root / "signoff" / f"{DESIGN}.limits.toml").write_text(text)
    return root


def test_project_limits_give_the_gain_clocks():
    rows = kit.clocked_rows(DESIGN, ROOT)
    print("\n" + "\n".join(f"  {row.name}: {', '.join(f'{clock:g}' for clock in row.clocks)} Hz"
                           f"{', stretch' if row.stretch else ''}" for row in rows.values()))
    assert kit.every_clock(rows) == [100e6, 300e6, 500e6]
    assert kit.every_clock(dict(reversed(rows.items()))) == [100e6, 300e6, 500e6]
    assert rows["gain"].clocks == (100e6, 300e6) and not rows["gain"].stretch
    assert rows["gain_500"].stretch
    assert npath.binding_clocks(rows, 200e6, "limits") == (100e6, 300e6)


@pytest.mark.parametrize("case", limits_clock_cases(), ids=lambda case: case["name"])
def test_garbled_limits_clock_is_refused(tmp_path, case):
    root = limits_copy(tmp_path, case["pattern"], case["replacement"])
    with pytest.raises(kit.KitError) as refused:
        kit.clocked_rows(DESIGN, root)
    print(f"\n{case['name']}: {refused.value}")
    assert case["says"] in str(refused.value)


def test_small_positive_clock_passes(tmp_path):
    root = limits_copy(tmp_path, r"at = \{fclk = 500e6\}", "at = {fclk = 1e-3}")
    clocks = kit.every_clock(kit.clocked_rows(DESIGN, root))
    print(f"\nfclk = 1e-3 in gain_500: {clocks}")
    assert clocks == [1e-3, 100e6, 300e6]


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="no such limits file"):
        kit.clocked_rows(DESIGN, tmp_path)
    print("\nno limits file: refused")


@pytest.mark.parametrize("rows, says", [
    ({}, "no binding row named gain"),
    ({"gain": kit.ClockedRow("gain", (100e6,), True)}, "no binding row named gain"),
], ids=["no gain row", "gain row stretch"])
def test_binding_gain_row_is_required(rows, says):
    with pytest.raises(npath.NpathError, match=says):
        npath.binding_clocks(rows, 300e6, "limits")
    print(f"\n{', '.join(rows) or 'no rows'}: refused")


def test_binding_row_without_clocks_takes_fclk():
    rows = {"gain": kit.ClockedRow("gain", (), False)}
    print("\ngain row without fclk, sized at 200 MHz")
    assert npath.binding_clocks(rows, 200e6, "limits") == (200e6,)


# Gain keys

@pytest.mark.parametrize("clock, key", [(100e6, "gain_100_db"), (300e6, "gain_300_db"),
                                        (500e6, "gain_500_db"), (200e6, "gain_200_db"),
                                        (137.5e6, "gain_137.5_db"), (30e6, "gain_30_db")])
def test_gain_key_names_the_clock_in_megahertz(clock, key):
    print(f"\n{clock:g} Hz: {npath.gain_key(clock)}")
    assert npath.gain_key(clock) == key
    assert npath.gain_clocks({key: 1.0, "gain_db": 1.0, "bw_mhz": 8.0}) == {key: clock}


def test_prediction_table_has_a_column_a_clock():
    row = {name: 1.0 for name in ("t0", "bw_mhz", "att50_db", "hr3_db", "hr5_db", "zout_y",
                                  "loop_2f", "loop_4f", "loop_ugb_mhz", "loop_pm_deg")}
    gains = {"gain_300_db": 3.0, "gain_137.5_db": 2.0, "gain_30_db": 1.0}
    table = npath.prediction_table({"tt": dict(row, **gains, loop_pm_state=0.0)})
    print(f"\n{table}")
    header, line = table.splitlines()
    assert re.search(r"T0\s+G30 \(dB\)\s+G137\.5 \(dB\)\s+G300 \(dB\)\s+BW \(MHz\)", header)
    assert line.split()[1:5] == ["1.00", "1.00", "2.00", "3.00"]
