# xschem schematic against the OTA model

import os
import subprocess

import pytest

from atalaya import design, emit, ota
from conftest import DESIGN, ROOT

PORTS = ["vdda", "vss", "inp", "inn", "outp", "outn", "vcm", "iref", "en"]


class NetlistError(Exception):
    pass


def parse(text):
    """Subcircuit name, ports and {device: (model, nets, sizes)} of a one-subcircuit netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    header = None
    devices = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise NetlistError(f"second .subckt: {line}")
            header = (words[1], words[2:])
        elif keyword == ".ends":
            continue
        elif keyword.startswith("x"):
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise NetlistError(f"no kit model in: {line}")
            index = models[0]
            sizes = {}
            for word in words[index + 1:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise NetlistError(f"unparsed parameter {word!r} in: {line}")
                sizes[key.lower()] = float(value)
            if sizes.pop("m", 1) != 1 or sizes.pop("mult", 1) != 1:
                raise NetlistError(f"multiplier other than 1 in: {line}")
            sizes.setdefault("nf", 1)
            if words[0] in devices:
                raise NetlistError(f"device {words[0]} twice")
            devices[words[0]] = (words[index], tuple(words[1:index]), sizes)
        else:
            raise NetlistError(f"unparsed line: {line}")
    if header is None:
        raise NetlistError("no .subckt line")
    return header, devices


def differences(netlist, model):
    """Every way in which two parsed netlists differ, as readable lines."""
    (name, ports), devices = netlist
    (model_name, model_ports), model_devices = model
    found = []
    if (name, ports) != (model_name, model_ports):
        found.append(f"subckt {name} {ports} is not {model_name} {model_ports}")
    for device in sorted(set(model_devices) - set(devices)):
        found.append(f"{device} is missing")
    for device in sorted(set(devices) - set(model_devices)):
        found.append(f"{device} is extra")
    for device in sorted(set(devices) & set(model_devices)):
        kind, nets, sizes = devices[device]
        model_kind, model_nets, model_sizes = model_devices[device]
        if (kind, nets) != (model_kind, model_nets):
            found.append(f"{device}: {kind} {nets} is not {model_kind} {model_nets}")
        if sizes.keys() != model_sizes.keys() or any(
                not sizes[key] == pytest.approx(model_sizes[key], rel=1e-5) for key in sizes):
            found.append(f"{device}: {sizes} is not {model_sizes}")
    return found


@pytest.fixture(scope="module")
def cell():
    return ota.cell(design.load(DESIGN, ROOT))


@pytest.fixture(scope="module")
def netlist(cell, tmp_path_factory):
    """Netlist the schematic through the Makefile's own rule, with an empty HOME."""
    project = tmp_path_factory.mktemp("xschem")
    root = project / "project"
    folder = root / "designs" / DESIGN / "xschem"
    folder.mkdir(parents=True)
    (root / "Makefile").write_bytes((ROOT / "Makefile").read_bytes())
    schematic, symbol = emit.render_xschem(cell, f"atalaya emit --design {DESIGN}")
    (folder / "ota.sch").write_text(schematic)
    (folder / "ota.sym").write_text(symbol)
    home = project / "home"
    home.mkdir()
    result = subprocess.run(["make", "build/netlist/ota.spice"], cwd=root,
                            env=dict(os.environ, HOME=str(home)),
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"make netlist failed:\n{result.stderr}"
    return (root / "build" / "netlist" / "ota.spice").read_text()


def test_netlist_has_the_cell_ports(netlist):
    (name, ports), _ = parse(netlist)
    assert name == "ota"
    assert ports == PORTS


def test_netlist_matches_model(netlist, cell):
    assert cell.ports == PORTS
    found = differences(parse(netlist), parse(cell.spice()))
    print("\n".join(found))
    assert not found


# the comparison itself

MODEL = """.subckt ota a b
Xone a b b b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2
Xtwo a b b sky130_fd_pr__res_high_po w=0.35 l=10
.ends ota
"""


def test_comparison_accepts_xschem_form():
    xschem = """** sch_path: x.sch
.subckt ota a b
*.PININFO a:I b:O
Xtwo a b b sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
Xone a b b b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4
+ nf=2 m=1
.ends
"""
    assert differences(parse(xschem), parse(MODEL)) == []


@pytest.mark.parametrize("edit, says", [
    (("Xone a b b b", "Xone b a b b"), "Xone:"),
    (("w=4", "w=8"), "Xone:"),
    (("nf=2", "nf=1"), "Xone:"),
    (("nfet_01v8_lvt", "pfet_01v8_lvt"), "Xone:"),
    (("Xtwo", "Xthree"), "is missing"),
    (("Xtwo a b b sky130_fd_pr__res_high_po w=0.35 l=10\n", ""), "Xtwo is"),
    ((".subckt ota a b", ".subckt ota b a"), "subckt"),
])
def test_comparison_finds_each_difference(edit, says):
    changed = MODEL.replace(*edit, 1)
    for first, second in ((changed, MODEL), (MODEL, changed)):
        found = differences(parse(first), parse(second))
        assert any(says in line for line in found), found


@pytest.mark.parametrize("text, says", [
    ("Xone a b sky130_fd_pr__nfet_01v8_lvt w=4 bogus\n.subckt ota a\n", "unparsed parameter"),
    (".subckt ota a\nR1 a b 1k\n", "unparsed line"),
    (".subckt ota a\nXone a b nfet w=1\n", "no kit model"),
    (".subckt ota a\nXone a b sky130_fd_pr__res_high_po w=1 l=1 m=2\n", "multiplier"),
    ("Xone a b sky130_fd_pr__res_high_po w=1 l=1\n", "no .subckt"),
])
def test_garbled_netlist_fails(text, says):
    with pytest.raises(NetlistError, match=says):
        parse(text)
