# Bias cell

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

import pytest

from atalaya import bias, circuit, design, kit, mos, ota
from conftest import DESIGN, copy_project

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
IREF_V = 0.6
HSA = "set ngbehavior=hsa\n"


def say(line):
    print(f"  {line}", flush=True)


def figures(output):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", output)}


# Tables and design at tt

@pytest.fixture(scope="module")
def root(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bias cell cannot be simulated")
    root = copy_project(tmp_path_factory.mktemp("bias") / "project")
    started = time.monotonic()
    environment = dict(os.environ, PYTHONPATH=str(root))
    result = subprocess.run([sys.executable, "-m", "atalaya.cli", "lut", "--device", ",".join(DEVICES),
                             "--corners", "tt", "--root", str(root)],
                            cwd=root, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"atalaya lut failed:\n{result.stderr}"
    say(f"built {', '.join(DEVICES)} at tt in {time.monotonic() - started:.1f} s")
    return root


@pytest.fixture(scope="module")
def typical(root):
    return design.load(DESIGN, root), mos.Tables(root), kit.locked_corners(DESIGN, root)["tt"]


def bias_deck(title, corner, cell, enable, analysis, extra=""):
    """The bias cell alone, each output into a source at an OTA's reference level."""
    outputs = "\n".join(f"V{k} iref{k} 0 {IREF_V}" for k in range(bias.OUTPUTS))
    return (f"{title}\n{kit.header(corner)}{cell.spice()}"
            f"Vdda vdda 0 {corner.vdd}\nVss vss 0 0\nVen en 0 {enable}\n"
            f"Xbias vdda vss en vcm {' '.join(f'iref{k}' for k in range(bias.OUTPUTS))} bias\n"
            f"{outputs}\n{extra}.control\n{analysis}.endc\n.end\n")


# Reference current

def test_reference_current(typical, tmp_path):
    data, tables, corner = typical
    n = tables.get(bias.NFET_DEVICE, corner.name)
    p = tables.get(bias.PFET_DEVICE, corner.name)

    # work out the square-law current from the table's mn1 and rref
    reference = bias.solve_reference(data, n, p, corner.vdd)
    diode = mos.Mos(n, **bias.device_size(data["bias"]["devices"]["nref_diode"]))
    point = diode.point(reference.nb, reference.nb, 0.0)
    beta = point.gm ** 2 / (2 * point.id)
    resistors = data["bias"]["resistors"]
    resistance = resistors["reference_segments"] * n.resistance(resistors["width"],
                                                                resistors["reference_length"])
    hand = 2 / (beta * resistance ** 2) * (1 - 1 / math.sqrt(bias.K)) ** 2

    # run the cell alone at its operating point
    deck = bias_deck("bias reference", corner, bias.cell(data), corner.vdd,
                     "op\nlet out_ua = i(v0) * 1e6\necho \"out_ua = $&out_ua\"\n")
    output, _ = kit.ngspice(deck, "bias reference", folder=tmp_path / "op")
    simulated = figures(output)["out_ua"]

    predicted = bias.predict(data, tables, corner)["output_ua"]
    say(f"output: hand {hand * 1e6:.3f} uA (R {resistance:.0f} ohm, beta {beta * 1e6:.1f} uA/V2), "
        f"predicted {predicted:.3f} uA, ngspice {simulated:.3f} uA")
    assert abs(hand * 1e6 / simulated - 1) < 0.35
    assert abs(predicted / simulated - 1) < 0.03


# VCM time constant

def test_vcm_time_constant(typical, tmp_path):
    data, tables, corner = typical
    n = tables.get(bias.NFET_DEVICE, corner.name)
    p = tables.get(bias.PFET_DEVICE, corner.name)
    predicted = bias.predict(data, tables, corner)
    load = bias.vcm_load(data, n, p, predicted["vcm_v"])

    # step en at 10 ns with the OTAs' gates as one capacitor on vcm
    analysis = ("tran 0.05n 300n\n"
                "meas tran final find v(vcm) at=300n\n"
                "let low = 0.1 * final\nlet high = 0.9 * final\n"
                "meas tran t10 when v(vcm)=low rise=1\n"
                "meas tran t90 when v(vcm)=high rise=1\n"
                "let tau_ns = (t90 - t10) / ln(9) * 1e9\n"
                "echo \"tau_ns = $&tau_ns\"\necho \"vcm_v = $&final\"\n")
    deck = bias_deck("bias vcm", corner, bias.cell(data),
                     f"pulse(0 {corner.vdd} 10n 0.1n 0.1n 1 2)", analysis,
                     f"Cvcm vcm 0 {load:.6g}\n")
    output, _ = kit.ngspice(deck, "bias vcm", folder=tmp_path / "tran")
    simulated = figures(output)

    say(f"vcm: predicted {predicted['vcm_v']:.4f} V, tau {predicted['vcm_tau_ns']:.2f} ns "
        f"(load {load * 1e15:.0f} fF); ngspice {simulated['vcm_v']:.4f} V, "
        f"tau {simulated['tau_ns']:.2f} ns")
    assert abs(predicted["vcm_tau_ns"] / simulated["tau_ns"] - 1) < 0.15


# Supply of the bias and four OTAs

def test_core_supply(typical, root, tmp_path):
    data, tables, corner = typical
    ota_figures = json.loads((root / "designs" / DESIGN / "predictions.json").read_text())["ota"]
    predicted = ota.core_prediction(data, tables, corner, ota_figures[corner.name])["core_idd_ma"]

    # put the schematic cells after the emitted bench's title line
    bench = (root / "designs" / DESIGN / "benches" / "core_supply.sp").read_text()
    title, body = bench.split("\n", 1)
    deck = f"{title}\n{kit.header(corner)}{bias.cell(data).spice()}{ota.cell(data).spice()}{body}"
    output, _ = kit.ngspice(deck, "core supply", folder=tmp_path / "supply")
    simulated = figures(output)

    say(f"core supply: predicted {predicted:.4f} mA, ngspice {simulated['idd_ma']:.4f} mA, "
        f"power-down {simulated['ipd_ua']:.4f} uA")
    assert abs(predicted / simulated["idd_ma"] - 1) < 0.05
    assert 0 <= simulated["ipd_ua"] < 5


# Model bins

def device_deck(title, corner, sizes):
    """Each device once, drain and gate at 0.6 V, source and bulk at its own rail."""
    lines = [title, kit.header(corner).rstrip(), f"Vdda vdda 0 {corner.vdd}", "Vmid mid 0 0.6"]
    for index, (model, w, l, nf) in enumerate(sizes):
        rail = "0" if model == circuit.NFET else "vdda"
        lines.append(f"Xm{index} mid mid {rail} {rail} {model} w={w:g} l={l:g} nf={nf}")
    return "\n".join(lines + [".control", "op", ".endc", ".end"]) + "\n"


def run_log(deck, label, folder, init, monkeypatch):
    """Run a deck with other start-up lines. Returns the log and whether kit's checks passed."""
    monkeypatch.setattr(kit, "SPICEINIT", init)
    try:
        kit.ngspice(deck, label, folder=folder)
    except kit.KitError as error:
        say(str(error))
        return (folder / "run.log").read_text(), False
    say(f"{label}: loaded")
    return (folder / "run.log").read_text(), True


def test_design_devices_load(typical, tmp_path, monkeypatch):
    data, _, corner = typical
    sizes = sorted({(device.model, device.w, device.l, device.nf)
                    for cell in (ota.cell(data), bias.cell(data)) for device in cell.devices
                    if device.kind in ("nfet", "pfet")})
    deck = device_deck("design devices", corner, sizes)

    # run with the model check on, which prints Fatal for a wrong bin
    log, passed = run_log(deck, f"{len(sizes)} devices", tmp_path / "devices", kit.SPICEINIT,
                          monkeypatch)
    assert passed
    assert not re.search(r"fatal|could not find", log, re.IGNORECASE)


def test_finger_bin_needs_hsa(typical, tmp_path, monkeypatch):
    _, _, corner = typical
    assert HSA in kit.SPICEINIT and "nomodcheck" not in kit.SPICEINIT
    deck = device_deck("finger bin", corner, [(circuit.NFET, 4.0, 2.0, 4)])
    cases = (("hsa", kit.SPICEINIT), ("no hsa", kit.SPICEINIT.replace(HSA, "")))
    results = {}
    for label, init in cases:
        folder = tmp_path / re.sub(r"\W+", "_", label)
        results[label] = run_log(deck, f"w=4 l=2 nf=4, {label}", folder, init, monkeypatch)

    # expect Fatal from the model check without hsa
    assert results["hsa"][1] and "fatal" not in results["hsa"][0].lower()
    assert not results["no hsa"][1] and "Fatal" in results["no hsa"][0]


# Missing input

def test_missing_table_names_lut(typical, tmp_path):
    data, _, corner = typical
    with pytest.raises(mos.TableError, match="atalaya lut") as error:
        bias.predict(data, mos.Tables(tmp_path), corner)
    say(f"refused: {error.value}")
