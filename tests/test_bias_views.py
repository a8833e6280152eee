# Bias cell views

import os
import re
import subprocess
import tomllib

import pytest

from atalaya import bias, design, emit
from atalaya.circuit import NFET, Device
from atalaya.layout import centroid_units
from conftest import CASES, DESIGN, ROOT, apply_case, copy_project, run_emit, snapshot

COMMAND = f"atalaya emit --design {DESIGN}"
PORTS = ["vdda", "vss", "en", "vcm", "iref0", "iref1", "iref2", "iref3"]
OUTPUTS = {"vcm", "iref0", "iref1", "iref2", "iref3"}
FOLDER = f"designs/{DESIGN}"
VIEWS = {f"{FOLDER}/xschem/bias.sch": f"{FOLDER}/xschem/ota.sch",
         f"{FOLDER}/xschem/bias.sym": f"{FOLDER}/xschem/ota.sym",
         f"{FOLDER}/magic/bias.tcl": f"{FOLDER}/magic/ota.tcl",
         f"{FOLDER}/benches/core_startup.sp": f"{FOLDER}/benches/ota.sp",
         f"{FOLDER}/benches/core_supply.sp": f"{FOLDER}/benches/ota.sp"}


def cases(kind):
    with open(CASES / "bias_views_errors.toml", "rb") as handle:
        return tomllib.load(handle)[kind]


# Design file

@pytest.mark.parametrize("case", cases("case"), ids=lambda case: case["name"])
def test_broken_bias_design_is_refused(project, case):
    apply_case(project, case)
    with pytest.raises(design.DesignError) as error:
        design.load(DESIGN, project)
    message = str(error.value)
    print(f"{case['name']}: {message}")
    assert message.startswith(f"{FOLDER}/design.toml: ")
    assert case["says"] in message

    # emit must stop before it writes anything
    before = snapshot(project / "designs")
    result = run_emit(project)
    print(f"{case['name']}: emit exit code {result.returncode}")
    assert result.returncode != 0
    assert case["says"] in result.stderr
    assert snapshot(project / "designs") == before


@pytest.mark.parametrize("case", cases("limit"), ids=lambda case: case["name"])
def test_bias_design_on_a_limit_loads(project, case):
    apply_case(project, case)
    data = design.load(DESIGN, project)
    print(f"{case['name']}: loads")
    assert len(bias.cell(data).devices) == len(bias.cell(design.load(DESIGN, ROOT)).devices)


# Common-centroid units

def device(name, nf, finger=2.0, length=1.0):
    return Device(name, NFET, {"d": "d", "g": "g", "s": "s", "b": "vss"}, finger * nf, length, nf)


def assert_centred(order, devices):
    middle = (len(order) - 1) / 2
    for member in devices:
        places = [index for index, unit in enumerate(order) if unit is member]
        assert places, f"{member.name} has no unit"
        assert sum(places) / len(places) == pytest.approx(middle), \
            f"{member.name} is centred at {sum(places) / len(places)}, not {middle}"


def test_reference_pair_order():
    mn1, mn2 = device("mn1", 2), device("mn2", 8)
    order, fingers = centroid_units([mn1, mn2], "nref")
    names = [unit.name for unit in order]
    print(f"nref: {names}, {fingers} fingers a unit")
    assert names == ["mn2", "mn2", "mn1", "mn2", "mn2"]
    assert fingers == 2
    assert_centred(order, [mn1, mn2])


def test_six_equal_devices_order():
    devices = [device(name, 2) for name in "ABCDEF"]
    order, fingers = centroid_units(devices, "pmirror")
    names = "".join(unit.name for unit in order)
    print(f"pmirror: {names}, {fingers} finger a unit")
    assert names == "ABCDEFFEDCBA"
    assert fingers == 1
    assert_centred(order, devices)


@pytest.mark.parametrize("counts", [(2, 8), (8, 2), (2, 2, 4), (4, 4, 2, 2), (1, 2), (6, 2)])
def test_every_device_is_centred(counts):
    devices = [device(f"m{index}", nf) for index, nf in enumerate(counts)]
    order, fingers = centroid_units(devices, "group")
    print(f"{counts}: {[unit.name for unit in order]}")
    assert order == order[::-1]
    for member in devices:
        assert sum(fingers for unit in order if unit is member) == member.nf
    assert_centred(order, devices)


@pytest.mark.parametrize("first_wide", [False, True], ids=["mn1_first", "mn2_first"])
def test_either_device_order_is_centred(first_wide):
    mn1, mn2 = device("mn1", 2), device("mn2", 8)
    devices = [mn2, mn1] if first_wide else [mn1, mn2]
    order, fingers = centroid_units(devices, "nref")
    print(f"{[member.name for member in devices]}: {[unit.name for unit in order]}")
    assert [unit.name for unit in order] == ["mn2", "mn2", "mn1", "mn2", "mn2"]
    assert_centred(order, devices)


@pytest.mark.parametrize("devices, says", [
    ([device("mn1", 2, finger=2.0), device("mn2", 8, finger=1.5)], "finger width"),
    ([device("mn1", 2, length=1.0), device("mn2", 8, length=0.5)], "length"),
    ([device("mn1", 1), device("mn2", 3)], "no common-centroid order"),
], ids=["finger_width", "length", "finger_count"])
def test_unmatched_group_is_refused(devices, says):
    with pytest.raises(ValueError, match=says) as error:
        centroid_units(devices, "nref")
    print(f"refused: {error.value}")


# Emission

@pytest.fixture(scope="module")
def emitted(tmp_path_factory):
    """The bias views and their OTA counterparts from two separate copies."""
    runs = []
    for name in ("first", "second"):
        root = copy_project(tmp_path_factory.mktemp("emit") / name)
        result = run_emit(root)
        print(f"emit into {name}: exit code {result.returncode}")
        assert result.returncode == 0, f"emit failed:\n{result.stderr}"
        paths = set(VIEWS) | set(VIEWS.values())
        runs.append({path: (root / path).read_bytes() for path in paths})
    return runs


def test_bias_emission_is_deterministic(emitted):
    first, second = emitted
    for path in VIEWS:
        print(f"comparing {path}")
        assert first[path] == second[path], f"{path} differs between two runs"


def test_bias_views_begin_as_the_others_do(emitted):
    files = emitted[0]
    marker = f"Generated by {COMMAND}"
    for path, counterpart in VIEWS.items():
        lines = files[path].decode().splitlines()
        other = files[counterpart].decode().splitlines()
        print(f"{path}: {lines[:2]}")
        if path.endswith(".sp"):
            assert lines[0].strip() and not lines[0].startswith("*"), \
                f"{path}: the deck's first line must be its title"
            assert lines[1].startswith(f"* {marker}"), f"{path}: second line is {lines[1]!r}"
        elif path.endswith(".tcl"):
            assert lines[0] == other[0], f"{path}: first line is {lines[0]!r}"
            assert lines[0].startswith(f"# {marker}")
        else:
            assert lines[:2] == other[:2], f"{path}: first lines are {lines[:2]!r}"
            assert marker in lines[1]


def test_committed_bias_views_are_current(emitted):
    for path in VIEWS:
        print(f"checking committed {path}")
        committed = ROOT / path
        assert committed.is_file(), f"{path} is not in the project; run {COMMAND}"
        assert committed.read_bytes() == emitted[0][path], f"{path} is stale; run {COMMAND}"


def test_bias_symbol_pins(emitted):
    text = emitted[0][f"{FOLDER}/xschem/bias.sym"].decode()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=(\w+)\}$", text)
    print(f"bias.sym pins: {pins}")
    assert [name for name, _ in pins] == PORTS
    assert bias.cell(design.load(DESIGN, ROOT)).ports == PORTS
    for name, direction in pins:
        if name in OUTPUTS:
            assert direction == "out", f"{name} is {direction}"
        else:
            assert direction != "out", f"{name} is an output"


# xschem netlist

def subcircuit(text):
    """Ports and device names of a one-subcircuit netlist."""
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0].lower() == ".subckt":
            assert ports is None, "second .subckt line"
            assert words[1] == "bias", f"subcircuit is {words[1]}"
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            devices.append(words[0])
        else:
            assert words[0].lower() == ".ends", f"unparsed line: {line}"
    assert ports is not None, "no .subckt line"
    return ports, devices


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Netlist the bias schematic through the Makefile's own rule, with an empty HOME."""
    project = tmp_path_factory.mktemp("xschem")
    root = project / "project"
    folder = root / FOLDER / "xschem"
    folder.mkdir(parents=True)
    (root / "Makefile").write_bytes((ROOT / "Makefile").read_bytes())
    schematic, symbol = emit.render_xschem(bias.cell(design.load(DESIGN, ROOT)), COMMAND)
    (folder / "bias.sch").write_text(schematic)
    (folder / "bias.sym").write_text(symbol)
    home = project / "home"
    home.mkdir()
    result = subprocess.run(["make", "build/netlist/bias.spice"], cwd=root,
                            env=dict(os.environ, HOME=str(home)),
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"make netlist failed:\n{result.stderr}"
    return (root / "build" / "netlist" / "bias.spice").read_text()


def test_bias_netlist_matches_cell(netlist):
    cell = bias.cell(design.load(DESIGN, ROOT))
    ports, devices = subcircuit(netlist)
    print(f"netlist: {ports}, {len(devices)} devices")
    assert ports == PORTS
    assert len(devices) == len(cell.devices)
    assert sorted(devices) == sorted(f"X{member.name}" for member in cell.devices)
