# OTA small-signal model

import math
import re

import numpy as np
import pytest

from atalaya import design, kit, mos, ota, study, wiring
from atalaya.measure import loop_figures
from conftest import DESIGN, ROOT
from test_lut import build

# quantities of every device that the half circuit is rebuilt from
OPERATING = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css",
             "cgso", "cgdo", "capbd", "capbs")

# each role of the half circuit as the inp side of the cell names it
HALF_DEVICES = {"input": "inp", "pcas": "pcasn", "ncas": "ncasn", "load": "loadn",
                "cmload": "cmloadn", "booster": "boostn", "bsource": "bsourcen",
                "bfold": "bfoldn", "bload": "bloadn"}


def say(line):
    print(f"  {line}", flush=True)


def point(gm=0.0, gds=0.0, gmbs=0.0, charge=None):
    """A point with only the values that the half circuit reads."""
    return mos.Point(vgs=0, vds=0, vsb=0, id=1, gm=gm, gds=gds, gmbs=gmbs, vth=0, vdsat=0, cgg=0,
                     cgs=0, cgd=0, charge=np.zeros((3, 3)) if charge is None else np.array(charge))


def charge(cgg, cgd, cdg, cdd):
    """A gate, drain and source matrix whose columns and rows need not match."""
    return [[cgg, cgd, -cgg - cgd], [cdg, cdd, -cdg - cdd], [-cgg - cdg, -cgd - cdd,
                                                             cgg + cgd + cdg + cdd]]


# Stamps against hand solutions

FREQUENCY = 300e6
W = 2 * math.pi * FREQUENCY


@pytest.mark.parametrize("cgd, cdg", [(-10e-15, -120e-15), (-120e-15, -10e-15)])
def test_driven_gate_feeds_forward_through_cdg(cgd, cdg):
    gm, gds, cdd, load = 2e-3, 50e-6, 30e-15, 1e-12
    circuit = ota.HalfCircuit(("out",), [FREQUENCY])
    circuit.transistor("out", "in", "ground", point(gm, gds, charge=charge(200e-15, cgd, cdg, cdd)))
    circuit.capacitor("out", "ground", load)
    solved = circuit.solve()[0, 0]

    # KCL at the drain: (gm + jw cdg) vin + (gds + jw (cdd + CL)) vout = 0
    hand = -(gm + 1j * W * cdg) / (gds + 1j * W * (cdd + load))
    say(f"cgd {cgd * 1e15:.0f} fF, cdg {cdg * 1e15:.0f} fF: {abs(solved):.4f} at "
        f"{math.degrees(np.angle(solved)):.3f} deg, by hand {math.degrees(np.angle(hand)):.3f} deg")
    assert abs(solved / hand - 1) < 1e-12


@pytest.mark.parametrize("cgd, cdg", [(-10e-15, -120e-15), (-120e-15, -10e-15)])
def test_gate_behind_a_resistor_sees_the_gate_row(cgd, cdg):
    gm, gds, cgg, cdd, load, resistance = 2e-3, 50e-6, 200e-15, 30e-15, 1e-12, 5e3
    circuit = ota.HalfCircuit(("gate", "out"), [FREQUENCY])
    circuit.admittance("in", "gate", 1 / resistance)
    circuit.transistor("out", "gate", "ground", point(gm, gds, charge=charge(cgg, cgd, cdg, cdd)))
    circuit.capacitor("out", "ground", load)
    solved = circuit.solve()[0]

    # KCL at the gate and the drain, solved by Cramer's rule
    a = np.array([[1 / resistance + 1j * W * cgg, 1j * W * cgd],
                  [gm + 1j * W * cdg, gds + 1j * W * (cdd + load)]])
    b = np.array([1 / resistance, 0])
    determinant = a[0, 0] * a[1, 1] - a[0, 1] * a[1, 0]
    gate = (b[0] * a[1, 1] - a[0, 1] * b[1]) / determinant
    out = (a[0, 0] * b[1] - b[0] * a[1, 0]) / determinant
    say(f"cgd {cgd * 1e15:.0f} fF, cdg {cdg * 1e15:.0f} fF: out {abs(solved[1]):.4f} at "
        f"{math.degrees(np.angle(solved[1])):.3f} deg")
    assert abs(solved[0] / gate - 1) < 1e-12
    assert abs(solved[1] / out - 1) < 1e-12


def test_swapped_transcapacitances_change_the_answer():
    answers = []
    for cgd, cdg in ((-10e-15, -120e-15), (-120e-15, -10e-15)):
        circuit = ota.HalfCircuit(("gate", "out"), [FREQUENCY])
        circuit.admittance("in", "gate", 1 / 5e3)
        circuit.transistor("out", "gate", "ground",
                           point(2e-3, 50e-6, charge=charge(200e-15, cgd, cdg, 30e-15)))
        circuit.capacitor("out", "ground", 1e-12)
        answers.append(circuit.solve()[0, 1])
    shift = math.degrees(np.angle(answers[0] / answers[1]))
    say(f"swapping cgd and cdg moves the output phase by {shift:.3f} deg")
    assert abs(shift) > 0.5


def test_source_follower_uses_the_source_row():
    gm, gmbs, gds, load = 1e-3, 0.2e-3, 20e-6, 0.5e-12
    circuit = ota.HalfCircuit(("source",), [1.0])
    circuit.transistor("ground", "in", "source", point(gm, gds, gmbs))
    circuit.capacitor("source", "ground", load)
    solved = circuit.solve()[0, 0]
    hand = gm / (gm + gmbs + gds)
    say(f"follower gain {solved.real:.6f}, by hand {hand:.6f}")
    assert abs(solved / hand - 1) < 1e-6


def test_capacitor_to_its_own_mirror_counts_twice():
    circuit = ota.HalfCircuit(("out",), [FREQUENCY])
    circuit.admittance("in", "out", 1e-3)
    circuit.coupling("out", "out", 1j * W * 20e-15, -1)
    solved = circuit.solve()[0, 0]
    hand = 1e-3 / (1e-3 + 1j * W * 40e-15)
    assert abs(solved / hand - 1) < 1e-12


def test_mirror_coupling_against_the_whole_circuit():
    # both sides drawn: a and c on one side, b and d their images, b driven from -in
    whole = ota.HalfCircuit(("a", "b", "c", "d"), [FREQUENCY])
    whole.admittance("in", "a", 1e-3)
    whole.coupling("b", "in", 1e-3, -1)
    for node, other in (("a", "c"), ("b", "d")):
        whole.capacitor(node, "ground", 10e-15)
        whole.admittance(node, other, 2e-3)
        whole.capacitor(other, "ground", 50e-15)
    whole.capacitor("a", "d", 30e-15)
    whole.capacitor("b", "c", 30e-15)
    full = whole.solve()[0]

    # fold it: a joins the image of c
    half = ota.HalfCircuit(("a", "c"), [FREQUENCY])
    half.admittance("in", "a", 1e-3)
    half.capacitor("a", "ground", 10e-15)
    half.admittance("a", "c", 2e-3)
    half.capacitor("c", "ground", 50e-15)
    half.coupling("a", "c", 1j * W * 30e-15, -1)
    folded = half.solve()[0]
    say(f"a: whole {abs(full[0]):.5f}, half {abs(folded[0]):.5f}; b {abs(full[1]):.5f}")
    assert abs(full[1] / full[0] + 1) < 1e-9
    assert abs(folded[0] / full[0] - 1) < 1e-9
    assert abs(folded[1] / full[2] - 1) < 1e-9


def test_unknown_terminal_fails():
    circuit = ota.HalfCircuit(("out",), [FREQUENCY])
    with pytest.raises(ota.SizingError, match="no node 'outq'"):
        circuit.capacitor("outq", "ground", 1e-15)


# Wiring folded from an extraction

EXTRACTION = """* ota, extracted by Magic
.subckt ota vdda vss inp inn outp outn vcm iref en
X0 outn gn dn vdda sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
C0 outp vss 20f
C1 outn vss 24e-15
C2 dp outp 70f
C3 dn outn 72f
C4 outn outp 20f
C5 dn outp 3f
C6 tail vdda 50f
C7 inp dn 19f
C8 inp inn 4f
.ends
"""


def test_fold_of_a_small_extraction():
    pairs = wiring.fold(wiring.capacitors(EXTRACTION, "ota", "case"))
    shown = {wiring.key_text(key): round(value * 1e15, 6) for key, value in pairs.items()}
    say(f"folded: {shown}")
    assert shown == {"out ground": 22.0, "out dn": 71.0, "out -out": 20.0, "out -dn": 1.5,
                     "dn in": 9.5}


@pytest.mark.parametrize("line, says", [
    ("C9 outp vss 20x", "unparsed capacitance"),
    ("C9 outp vss", "unparsed capacitor line"),
    ("C9 outp vss -2f", "not a positive number"),
    ("+ 2f", "continuation"),
])
def test_garbled_extraction_fails(line, says):
    text = EXTRACTION.replace(".ends", line + "\n.ends")
    with pytest.raises(wiring.WiringError, match=says):
        wiring.capacitors(text, "ota", "case")


def test_extraction_without_the_cell_fails():
    with pytest.raises(wiring.WiringError, match="no subcircuit ota"):
        wiring.capacitors(EXTRACTION.replace(".subckt ota", ".subckt bias"), "ota", "case")


def test_wiring_file_round_trip(tmp_path):
    pairs = wiring.fold(wiring.capacitors(EXTRACTION, "ota", "case"))
    folder = tmp_path / "designs" / DESIGN
    folder.mkdir(parents=True)
    (folder / wiring.FILE).write_text(wiring.render(pairs, "a test"))
    loaded = wiring.load(DESIGN, tmp_path)
    assert loaded.keys() == pairs.keys()
    for key in pairs:
        assert abs(loaded[key] - pairs[key]) < 1e-18


@pytest.mark.parametrize("text, says", [
    ('[ota]\n"out" = 1.0\n', "two ends"),
    ('[ota]\n"out vdda" = 1.0\n', "is not a node"),
    ('[ota]\n"tail ground" = 1.0\n', "is not a node"),
    ('[ota]\n"out -ground" = 1.0\n', "is not a node"),
    ('[ota]\n"out ground" = -1.0\n', "must be a capacitance"),
    ('[ota]\n"out ground" = "big"\n', "must be a capacitance"),
    ('[ota]\n', "no \\[ota\\] pairs"),
    ('[ota\n', "not readable"),
])
def test_garbled_wiring_file_fails(tmp_path, text, says):
    folder = tmp_path / "designs" / DESIGN
    folder.mkdir(parents=True)
    (folder / wiring.FILE).write_text(text)
    with pytest.raises(wiring.WiringError, match=says):
        wiring.load(DESIGN, tmp_path)


def test_design_without_a_wiring_file_has_none(tmp_path):
    assert wiring.load(DESIGN, tmp_path) is None


# Second simulation: the half circuit rebuilt from ngspice's own operating point

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    root = build(tmp_path_factory)
    data = design.load(DESIGN, ROOT)
    corner = kit.locked_corners(DESIGN, ROOT)["tt"]
    return data, mos.Tables(root), corner


def schematic_run(data, corner):
    """ngspice's operating point of every half-circuit device, and the open-loop response."""
    cell = ota.cell(data)
    models = {device.name: device.model for device in cell.devices}
    lines = []
    for role, name in HALF_DEVICES.items():
        for quantity in OPERATING:
            lines.append(f"let {name}_{quantity} = @m.xdut.x{name}.m{models[name]}[{quantity}]")
            lines.append(f'echo "op {name} {quantity} = $&{name}_{quantity}"')
    deck = study.open_loop_deck(data, corner, lines)
    output, written = kit.ngspice(deck, "tt operating point", files=["gain.txt"])
    found = {}
    for match in re.finditer(r"^op (\w+) (\w+) = (\S+)$", output, re.M):
        found[(match.group(1), match.group(2))] = float(match.group(3))
    missing = [f"{name} {quantity}" for name in HALF_DEVICES.values() for quantity in OPERATING
               if (name, quantity) not in found]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    frequency, gain = study.response(written["gain.txt"])
    return found, frequency, gain


def rebuilt_points(found):
    points, junctions = {}, {}
    for role, name in HALF_DEVICES.items():
        values = {quantity: found[(name, quantity)] for quantity in OPERATING}
        values["cgs"], values["cgd"] = abs(values["cgs"]), abs(values["cgd"])
        points[role] = point(values["gm"], values["gds"], values["gmbs"], mos.charge_matrix(values))
    for role, d, _, s in ota.HALF_DEVICES:
        name = HALF_DEVICES[role]
        for node, quantity in ((d, "capbd"), (s, "capbs")):
            if node in ota.HALF_NODES:
                junctions[node] = junctions.get(node, 0.0) + found[(name, quantity)]
    return points, junctions


@pytest.fixture(scope="module")
def rebuilt(typical):
    data, tables, corner = typical
    found, frequency, gain = schematic_run(data, corner)
    points, junctions = rebuilt_points(found)
    stack = ota.Stack(data, tables, corner)
    segments, resistance, substrate = stack.string()
    string = (segments, resistance, substrate, stack.sense()[1])
    return {"stack": stack, "points": points, "junctions": junctions, "string": string,
            "frequency": frequency, "gain": gain, "load": data["ota"]["load"]}


def figures_of(frequency, gain, label):
    gain_db, ugb, pm = loop_figures(frequency, gain, label)
    return gain_db, ugb / 1e6, pm


def test_rebuilt_half_circuit_reproduces_ngspice(rebuilt):
    gain = ota.half_circuit(rebuilt["points"], rebuilt["frequency"], rebuilt["junctions"],
                            rebuilt["string"], rebuilt["load"], {})
    ours = figures_of(rebuilt["frequency"], gain, "rebuilt")
    theirs = figures_of(rebuilt["frequency"], rebuilt["gain"], "ngspice")
    say(f"rebuilt {ours[0]:.2f} dB, {ours[1]:.1f} MHz, {ours[2]:.2f} deg; ngspice {theirs[0]:.2f} dB, "
        f"{theirs[1]:.1f} MHz, {theirs[2]:.2f} deg")
    assert abs(ours[0] - theirs[0]) < 0.1
    assert abs(ours[1] / theirs[1] - 1) < 0.01
    assert abs(ours[2] - theirs[2]) < 0.5


def test_model_matches_the_rebuilt_half_circuit(rebuilt):
    frequency = rebuilt["frequency"]
    stack = rebuilt["stack"]
    rebuilt_gain = ota.half_circuit(rebuilt["points"], frequency, {}, rebuilt["string"],
                                    rebuilt["load"], {})
    model_gain = stack.response(frequency, junctions=False, wiring=False)
    ours = figures_of(frequency, model_gain, "model")
    theirs = figures_of(frequency, rebuilt_gain, "rebuilt")
    say(f"model {ours[0]:.2f} dB, {ours[1]:.1f} MHz, {ours[2]:.2f} deg; rebuilt {theirs[0]:.2f} dB, "
        f"{theirs[1]:.1f} MHz, {theirs[2]:.2f} deg")
    assert abs(ours[2] - theirs[2]) < 1.0
    assert abs(ours[1] / theirs[1] - 1) < 0.03
    assert abs(ours[0] - theirs[0]) < 0.3


def test_model_points_against_ngspice(rebuilt):
    """Each device's gm, gds and transcapacitances from the tables beside ngspice's."""
    stack = rebuilt["stack"]
    for role in HALF_DEVICES:
        table, spice = stack.points[role], rebuilt["points"][role]
        gm = table.gm / spice.gm - 1
        gds = table.gds / spice.gds - 1
        say(f"{role}: gm {gm * 100:+.1f}%, gds {gds * 100:+.1f}%, cdg {table.charge[1, 0] * 1e15:.1f} "
            f"/ {spice.charge[1, 0] * 1e15:.1f} fF, cgd {table.charge[0, 1] * 1e15:.1f} / "
            f"{spice.charge[0, 1] * 1e15:.1f} fF")


# The committed wiring against the drawn OTA

def test_wiring_file_matches_the_drawn_ota(tmp_path):
    import shutil
    import subprocess

    from conftest import copy_project

    built = [ROOT / "build" / "gds" / "ota.gds", ROOT / "build" / "netlist" / "ota.spice"]
    missing = [str(path.relative_to(ROOT)) for path in built if not path.is_file()]
    assert not missing, f"no {', '.join(missing)}; run make build before the tests"
    assert shutil.which("signoff"), "signoff is not on PATH"

    # extract a copy of the drawn cell, so the tree's build folder is left alone
    root = copy_project(tmp_path / "project")
    for path in built:
        target = root / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, target)
    done = subprocess.run(["signoff", "extract", f"signoff/{DESIGN}.toml", "ota"], cwd=root,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"signoff extract failed: {done.stdout}{done.stderr}"
    fresh = wiring.fold(wiring.capacitors((root / wiring.EXTRACTED).read_text(), "ota", "extracted"))
    committed = wiring.load(DESIGN, ROOT)
    assert committed is not None, f"designs/{DESIGN}/{wiring.FILE} is missing"

    # compare at the file's own rounding
    drift = {wiring.key_text(key): (committed.get(key, 0.0) * 1e15, fresh.get(key, 0.0) * 1e15)
             for key in set(committed) | set(fresh)}
    stale = {key: values for key, values in drift.items() if abs(values[0] - values[1]) > 0.002}
    say(f"{len(drift)} pairs, {len(stale)} differ from the fresh extraction")
    assert not stale, ("the OTA's wiring file is stale; run python3 -m atalaya.wiring "
                       f"(committed, fresh in fF): {stale}")
