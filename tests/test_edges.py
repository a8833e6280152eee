# Switch edges, drivers and the periodic model with them

import math
import re

import numpy as np
import pytest

from atalaya import design, edges, kit, lptv, mos, npath
from conftest import DESIGN, ROOT

# crossings of the driver's output against ngspice, as a share of the simulated time
CROSSING_SHARE = 0.15
NETWORK_DB = 0.1


def say(line):
    print(f"  {line}", flush=True)


@pytest.fixture(scope="module")
def tables():
    return mos.Tables(ROOT)


@pytest.fixture(scope="module")
def drawn():
    return design.load(DESIGN, ROOT)


@pytest.fixture(scope="module")
def corners():
    return kit.locked_corners(DESIGN, ROOT)


# Wiring

def test_wire_capacitance_by_hand():
    # Magic's first sky130 extraction style: 12.37 aF/um2 and 40.99 aF/um of edge for metal 3
    found = edges.wire_capacitance()
    expected = (12.37 * 0.3 + 2 * 40.99) * 1e-18
    say(f"metal 3, 0.3 um: {found * 1e18:.2f} aF/um, by hand {expected * 1e18:.2f} aF/um, "
        f"{found * 100e15:.2f} fF per 100 um")
    assert found == pytest.approx(expected, rel=1e-9)
    assert 8.0 < found * 100e15 < 9.0


def test_wire_capacitance_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(edges.EdgeError, match="missing"):
        edges.wire_capacitance()


def test_wire_capacitance_without_its_layer_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "sky130A.tech").write_text("extract\n style ngspice\n defaultareacap allm2 metal2 17.5\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(edges.EdgeError, match="metal3"):
        edges.wire_capacitance()


# Driver

def test_currents_match_the_table(tables):
    table = tables.get(edges.NFET_DEVICE, "tt")
    device = mos.Mos(table, 5.0, 0.35, 2)
    currents = edges.Currents.of(device)
    vgs, vds = float(table.axes[4][40]), float(table.axes[3][30])
    expected = device.point(vgs, vds, 0.0).id
    assert currents(vgs, vds) == pytest.approx(expected, rel=1e-3)
    assert currents(-0.2, vds) == pytest.approx(currents(0.0, vds))


def test_odd_driver_is_refused(drawn, tables, corners):
    odd = dict(drawn, npath=dict(drawn["npath"], driver=dict(drawn["npath"]["driver"], stages=3)))
    with pytest.raises(edges.EdgeError, match="odd chain"):
        edges.gate_wave(odd, tables, corners["tt"], 300e6, 100e-15)


def test_crossing_that_never_comes_fails():
    times = np.linspace(0, 1e-9, 11)
    wave = edges.GateWave(2e-9, 1.5, times, np.full(11, 0.5), np.full(11, 0.5))
    with pytest.raises(edges.EdgeError, match="never reaches"):
        wave.crossing(0.75)


DRIVER_DECK = """Clock driver into its switch gates
{header}
.include {netlist}
Vdd vddd 0 {vdd}
Vs vs 0 {vcm}
Vin in 0 pulse(0 {vdd} 1n {edge} {edge} {width} {period})
X1 in out vddd 0 driver
{gates}
.tran 1p {stop}
.control
run
{measures}
.endc
.end
"""
LEVELS = (0.1, 0.5, 0.9)


def test_driver_edges_against_ngspice(drawn, tables, corners, tmp_path):
    """The drawn driver into the gates of two weight-1 switches, four side switches and four
    up-conversion devices: the model's crossings at 10%, 50% and 90% of vdd on both edges,
    timed from the input's turn, within 15% of the simulated ones."""
    corner = corners["tt"]
    vdd, fclk = corner.vdd, 300e6
    period = 1 / fclk
    vcm = drawn["design"]["vcm"]
    switches = drawn["npath"]["switches"]
    table = tables.get(edges.NFET_DEVICE, corner.name)
    wave = edges.gate_wave(drawn, tables, corner, fclk,
                           edges.gate_load(table, switches, vcm, 0.0, vdd), junctions=False)

    # simulate the same driver from the emitted netlist
    netlist = ROOT / "build" / "netlist" / "driver.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make netlist"
    gates = []
    for kind, count in (("down", 2), ("side", 4), ("up", 4)):
        size = switches[kind]
        gates += [f"Xg{kind}{k} vs out vs 0 sky130_fd_pr__nfet_01v8_lvt L={size['l']} "
                  f"W={size['w']} nf={int(size['nf'])} m=1" for k in range(count)]
    edge = period * edges.INPUT_EDGE
    rise_start, fall_start = 1e-9 + period, 1e-9 + period + period / 2
    measures = []
    for level in LEVELS:
        tag = int(level * 100)
        measures += [f"meas tran rise{tag} when v(out)={level * vdd} rise=2",
                     f"meas tran fall{tag} when v(out)={level * vdd} fall=2"]
    text = DRIVER_DECK.format(header=kit.header(corner), netlist=netlist, vdd=vdd, vcm=vcm,
                              edge=edge, width=period / 2 - edge, period=period,
                              gates="\n".join(gates), stop=1e-9 + 2.5 * period,
                              measures="\n".join(measures))
    output, _ = kit.ngspice(text, "driver edges", tmp_path / "run")
    found = {name: float(value) for name, value in
             re.findall(r"^(rise\d+|fall\d+)\s+=\s+(\S+)", output, re.M)}
    assert len(found) == 2 * len(LEVELS), output[-2000:]
    for level in LEVELS:
        tag = int(level * 100)
        for rising, start in ((True, rise_start), (False, fall_start)):
            name = f"{'rise' if rising else 'fall'}{tag}"
            simulated = found[name] - start
            model = wave.crossing(level * vdd, rising=rising)
            say(f"{name}: model {model * 1e12:.0f} ps, ngspice {simulated * 1e12:.0f} ps")
            assert abs(model - simulated) <= CROSSING_SHARE * simulated, name


# Staircase

def sharp_wave(period, vdd):
    times = np.concatenate([np.linspace(0, 2e-12, 21), np.linspace(2.1e-12, 2e-9, 400)])
    ramp = np.clip(times / 1e-12, 0, 1)
    return edges.GateWave(period, vdd, times, vdd * ramp, vdd * (1 - ramp))


def test_sharp_edges_give_the_ideal_windows(drawn, tables):
    """With edges of 1 ps every switch is on in exactly its eighths of the period."""
    fclk = 300e6
    table = tables.get(edges.NFET_DEVICE, "tt")
    switches = drawn["npath"]["switches"]
    curves = {kind: edges.Conductance.of(table, switches[kind], 0.5) for kind in switches}
    terminals = {kind: edges.Terminal.of(table, switches[kind], 0.5) for kind in switches}
    stairs = edges.staircase(sharp_wave(1 / fclk, 1.5), curves, terminals, fclk)
    assert stairs.starts[0] == 0 and all(b > a for a, b in zip(stairs.starts, stairs.starts[1:]))
    on = curves["down"](1.5)
    ends = stairs.starts[1:] + (stairs.period,)
    for phase in (0, 3, 6):
        values = stairs.conductances("down", (phase,))
        for start, end, value in zip(stairs.starts, ends, values):
            eighth = int((start + end) / 2 / (stairs.period / 8))
            if (end - start) < 5e-12:
                continue
            expected = on if npath.phase_high(phase, eighth) else 0.0
            assert value == pytest.approx(expected, rel=1e-3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_series_conductance(first, second):
    found = edges.series(np.array([first, 0.0]), np.array([second, 1e-3]))
    assert found[0] == pytest.approx(first * second / (first + second))
    assert found[1] == 0


def test_no_switch_turning_fails(drawn, tables):
    table = tables.get(edges.NFET_DEVICE, "tt")
    curves = {"down": edges.Conductance.of(table, drawn["npath"]["switches"]["down"], 0.5)}
    times = np.linspace(0, 2e-9, 201)
    flat = edges.GateWave(1 / 300e6, 1.5, times, np.zeros(201), np.zeros(201))
    with pytest.raises(edges.EdgeError, match="no switch turns"):
        edges.edge_window(flat, curves)


# Views

def test_unknown_view_is_refused(drawn, tables, corners):
    with pytest.raises(npath.NpathError, match="nokit"):
        npath.corner_values(drawn, tables, corners["tt"], view="nokit")


def test_views_differ_by_wiring_and_junctions(drawn, tables, corners):
    corner = corners["tt"]
    layout = npath.corner_values(drawn, tables, corner)
    schematic = npath.corner_values(drawn, tables, corner, view=npath.SCHEMATIC)
    wire = edges.wire_capacitance()
    plan = drawn["npath"]["floorplan"]
    assert layout["out_wire"] == pytest.approx(plan["output_net_um"] * wire)
    assert layout["phase_wire"] == pytest.approx(plan["phase_line_um"] * wire)
    assert schematic["out_wire"] == 0 and schematic["phase_wire"] == 0
    up_layout = layout["edges"](300e6).terminals["up"].off
    up_schematic = schematic["edges"](300e6).terminals["up"].off
    junction = mos.Mos(tables.get(edges.NFET_DEVICE, "tt"),
                       **npath.device(drawn["npath"]["switches"]["up"])).drain_junction(0.5)
    assert up_layout - up_schematic == pytest.approx(junction, rel=1e-6)


# Second simulation of the network

def test_network_with_edges_against_ngspice(drawn, tables, corners, tmp_path):
    """The model's own network at tt and 300 MHz, with its conductance staircases and the
    capacitors that keep their charge, run as an ngspice transient: the gain agrees within
    0.1 dB."""
    corner, fclk = corners["tt"], 300e6
    model = npath.Model(npath.corner_values(drawn, tables, corner),
                        npath.macromodel(drawn, tables, corner, fclk), fclk)
    network = model.network
    assert network.charges and network.varying
    probes = [network.probe("outp", "outn"), network.probe("pinp", "pinn")]
    found = lptv.transient(network, fclk, probes, [0], 90, 21, folder=tmp_path / "run")
    simulated = 20 * math.log10(abs(found[0][0] / found[0][1]))
    expected = npath.db(model.gain())
    say(f"gain: model {expected:.4f} dB, ngspice {simulated:.4f} dB, {len(network.starts)} intervals")
    assert abs(simulated - expected) < NETWORK_DB
