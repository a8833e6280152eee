# Periodic model against ngspice

import copy
import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from atalaya import lptv, npath

import numpy as np
import pytest

FCLK = 300e6
OFFSET = 4e6
MACRO = npath.Macromodel(gm=2.76e-3, rout=268e3, cout=0.3e-12, cin=0.6e-12, pole=1.1e9)
VALUES = dict(r1=9.6e3, ron=400, rf=33e3, cf=1.2e-12, cmid=3e-12, ron_up=200, coupling=10e-12,
              pin_cap=100e-15, out_cap=150e-15)

# Settle for 7.5 RF CF and record 75 periods, which make a whole number of cycles of every
# tone below, fclk +- 4 MHz included.
SETTLE = 90
WINDOW = 75

TONES = {"fclk": (FCLK, (0,)), "below": (FCLK - OFFSET, (0,)), "above": (FCLK + OFFSET, (0,)),
         "third": (3 * FCLK, (0, -2))}

# Limits of the model against ngspice
GAIN_DB = 0.2
PHASE_DEG = 1.0
HR3_DB = 2.0
IDEAL_DB = 0.1
MOVE_DB = 10.0


def say(line):
    print(f"  {line}", flush=True)


def db(value):
    return 20 * math.log10(abs(value))


# Variants of the filter

def branch_nodes(network, offset):
    """Indices of the a and m nodes of the side branch at offset, in every path and side."""
    pattern = re.compile(rf"[am]\d{offset}[pn]")
    found = {k for k, name in enumerate(network.nodes) if pattern.fullmatch(name)}
    assert len(found) == 4 * npath.PATHS, f"found {len(found)} nodes of branch {offset}"
    return found


def weighted(network, offset, weight):
    """The network with the side branch at offset drawn for weight instead of its own."""
    edited = copy.deepcopy(network)
    scale = npath.WEIGHTS[offset] / weight
    nodes = branch_nodes(edited, offset)
    edited.resistors = [(a, b, value * scale if {a, b} & nodes else value)
                        for a, b, value in edited.resistors]
    edited.switches = [(a, b, value * scale if {a, b} & nodes else value, closed)
                       for a, b, value, closed in edited.switches]
    edited.capacitors = [(a, b, value / scale if {a, b} & nodes else value)
                         for a, b, value in edited.capacitors]
    return edited


def swapped(network):
    """The network with the -1 and +1 branches of every path on each other's phases."""
    edited = copy.deepcopy(network)
    names = edited.nodes

    # key each side-branch switch by its pin and its branch without the offset
    keyed = {}
    for k, (a, b, _, _) in enumerate(edited.switches):
        match = re.fullmatch(r"a(\d)(-?1)([pn])", names[b])
        if match:
            keyed[(names[a], match[1], match[3], int(match[2]))] = k
    assert len(keyed) == 8 * npath.PATHS, f"found {len(keyed)} side-branch switches"

    # exchange the closed states of each pair
    switches = list(edited.switches)
    for (pin, path, side, offset), k in keyed.items():
        a, b, resistance, _ = switches[k]
        switches[k] = (a, b, resistance, edited.switches[keyed[(pin, path, side, -offset)]][3])
    edited.switches = switches
    return edited


def networks():
    plain = npath.build(VALUES, MACRO, FCLK)
    half = weighted(plain, 1, 0.5)
    return {"plain": (plain, tuple(TONES)),
            "ideal": (npath.build(VALUES, MACRO, FCLK, ideal=True), ("fclk",)),
            "half": (half, ("fclk", "third")),
            "half swapped": (swapped(half), ("fclk", "third"))}


# Runs

def probes(network):
    return [network.probe("outp", "outn"), network.probe("pinp", "pinn")]


def transfers(found):
    """Pin-referred transfers of each order, from the output and pin harmonics."""
    pin = found[0][1]
    return {order: found[order][0] / pin for order in found}


@pytest.fixture(scope="module")
def runs():
    """Model and ngspice transfers of every variant and tone, by (variant, tone)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the model can't be checked against it")
    results = {}

    # solve the model of every variant
    jobs = {}
    for name, (network, tones) in networks().items():
        solver = lptv.Solver(network)
        for tone in tones:
            frequency, orders = TONES[tone]
            found = lptv.cosine_harmonics(solver, 2 * math.pi * frequency, probes(network),
                                          orders)
            results[(name, tone)] = {"model": transfers(found)}
            jobs[(name, tone)] = (network, frequency, orders)

    # run ngspice on four threads
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {pool.submit(lptv.transient, network, frequency, probes(network), orders,
                               SETTLE, WINDOW): key
                   for key, (network, frequency, orders) in jobs.items()}
        for future in as_completed(futures):
            key = futures[future]
            results[key]["ngspice"] = transfers(future.result())
            say(f"ngspice {key[0]}, {key[1]} done at {time.monotonic() - started:.1f} s")
    return results


def figures(runs, name, source):
    """Gain at fclk in dB and its phase, and HR3 in dB, of one variant."""
    passband = runs[(name, "fclk")][source][0]
    third = runs[(name, "third")][source]
    return db(passband), math.degrees(np.angle(passband)), \
        db(abs(passband) / max(abs(third[0]), abs(third[-2])))


# Deck and record

def pulse_value(text, time):
    """Value at time of an ngspice dc or pulse source as control_pulses writes it."""
    if text.startswith("dc"):
        return float(text.split()[1])
    low, high, delay, rise, fall, width, period = map(float, text[6:-1].split())
    if time < delay:
        return low
    phase = (time - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high + (low - high) * (phase - rise - width) / fall
    return low


@pytest.mark.parametrize("closed", ["10000000", "00000001", "00001111", "11100001", "01111000",
                                    "11111111", "00000000", "10100110", "01011001", "11011011"])
def test_control_is_high_in_closed_intervals(closed):
    states = [state == "1" for state in closed]
    step, period = 1e-9, 8e-9
    pulses = lptv.control_pulses(tuple(states), step, period)

    def control(time):
        return sum(pulse_value(pulse, time) for pulse in pulses)

    # check the middle of every interval and both sides of every boundary, from t = 0
    for cycle in range(2):
        for k, state in enumerate(states):
            begin = cycle * period + k * step
            assert control(begin + step / 2) == pytest.approx(float(state)), \
                f"{closed}: interval {k} of period {cycle}"
            before = states[k - 1] if begin > 0 else state
            assert control(begin - 0.6 * lptv.EDGE) == pytest.approx(float(before))
            assert control(begin + 0.6 * lptv.EDGE) == pytest.approx(float(state))
    say(f"{closed}: {len(pulses)} source(s)")


def test_deck_draws_every_element():
    network = npath.build(VALUES, MACRO, FCLK)
    text = lptv.deck(network, FCLK, probes(network), SETTLE, WINDOW)
    lines = text.splitlines()

    # count the elements by their names
    assert not lines[0].startswith(("*", ".")), "the title line must come first"
    count = {kind: sum(1 for line in lines[1:] if re.match(rf"{re.escape(kind)}(\w*\d)? ", line))
             for kind in ("R", "C", "G", "S", "Vtone", "Vclock", ".model")}
    expected = {"R": len(network.resistors) + len(network.sources),
                "C": len(network.capacitors) + len(network.nodes),
                "G": len(network.transconductors), "S": len(network.switches),
                "Vtone": len(network.sources), "Vclock": 16, ".model": 3}
    say(", ".join(f"{kind} {count[kind]}" for kind in count))
    assert count == expected
    assert "let probe0 = v(outp) - v(outn)" in lines
    assert "wrdata probes.txt probe0 probe1" in lines


def test_deck_refuses_incoherent_tone():
    network = npath.build(VALUES, MACRO, FCLK)
    with pytest.raises(lptv.ModelError, match="whole number"):
        lptv.deck(network, FCLK + 1e6, probes(network), SETTLE, WINDOW)


def test_amplitudes_of_uneven_record():
    rng = np.random.default_rng(7)
    start, stop = 10e-9, 110e-9
    times = np.sort(np.concatenate([[0.0, 120e-9], rng.uniform(0, 120e-9, 40000)]))
    tones = {100e6: 0.8 * np.exp(0.3j), 250e6: 1e-3 * np.exp(-2j), 400e6: 0.0}

    # sample a sum of cosines at uneven times
    values = sum((amplitude * np.exp(2j * math.pi * frequency * times)).real
                 for frequency, amplitude in tones.items())
    found = lptv.amplitudes(times, values, list(tones), start, stop)[:, 0]
    for (frequency, amplitude), value in zip(tones.items(), found):
        say(f"{frequency / 1e6:g} MHz: {abs(value):.6f} against {abs(amplitude):.6f}")
        assert abs(value - amplitude) < 1e-4
    with pytest.raises(lptv.ModelError, match="whole"):
        lptv.amplitudes(times, values, [105e6], start, stop)


@pytest.mark.parametrize("ratio", [1.0, 0.5, 1.2])
def test_tone_meets_its_image(ratio):
    # A single sampling switch folds a tone at a multiple of half the clock onto its own
    # image, which the filter does not, so the image sum is held on this network.
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the transient can't be run"
    network = lptv.Network(period=10e-9, intervals=4)
    network.source("in", 1e3, 1.0)
    network.switch("in", "hold", 500, (True, False, False, True))
    network.capacitor("hold", "0", 2e-12)
    network.resistor("hold", "out", 2e3)
    network.capacitor("out", "0", 1e-12)
    network.resistor("out", "0", 5e3)
    frequency = ratio / network.period
    orders = (0, 1) if ratio < 1.1 else (0, -1)
    solver = lptv.Solver(network)
    vectors = [network.probe("out")]
    folded = lptv.cosine_harmonics(solver, 2 * math.pi * frequency, vectors, orders)
    plain = solver.harmonics(2 * math.pi * frequency, vectors, orders)
    simulated = lptv.transient(network, frequency, vectors, orders, 40, 10, steps=256)
    for order in orders:
        error = abs(simulated[order][0] - folded[order][0]) / abs(folded[order][0])
        image = abs(plain[order][0] - folded[order][0]) / abs(folded[order][0])
        say(f"{ratio:g} fclk, order {order}: {error:.1e} from the model, image {image:.2f}")
        assert error < 5e-3
        assert image > 0.2 if ratio in (0.5, 1.0) else image == 0


# Model against ngspice

def test_ideal_gain(runs):
    expected = db(npath.ideal_gain(VALUES["r1"], VALUES["ron"], VALUES["rf"]))
    for source in ("model", "ngspice"):
        gain = db(runs[("ideal", "fclk")][source][0])
        say(f"ideal OTA, {source}: {gain:.3f} dB against {expected:.3f} dB")
        assert abs(gain - expected) < IDEAL_DB


def test_npath_model_is_the_one_checked(runs):
    model = npath.Model(VALUES, MACRO, FCLK)
    gain, _, rejection = figures(runs, "plain", "model")
    say(f"npath.Model: gain {db(model.gain()):.4f} dB, HR3 {model.rejection(3):.3f} dB")
    assert db(model.gain()) == pytest.approx(gain, abs=1e-4)
    assert model.rejection(3) == pytest.approx(rejection, abs=1e-2)


@pytest.mark.parametrize("tone", ["fclk", "below", "above"])
def test_passband(runs, tone):
    model = runs[("plain", tone)]["model"][0]
    simulated = runs[("plain", tone)]["ngspice"][0]
    phase = math.degrees(np.angle(simulated / model))
    say(f"{tone}: model {db(model):.3f} dB, ngspice {db(simulated):.3f} dB, "
        f"{phase:+.2f} deg apart")
    assert abs(db(simulated) - db(model)) < GAIN_DB
    assert abs(phase) < PHASE_DEG


def test_hr3(runs):
    _, _, model = figures(runs, "plain", "model")
    _, _, simulated = figures(runs, "plain", "ngspice")
    say(f"HR3: model {model:.2f} dB, ngspice {simulated:.2f} dB")
    assert abs(simulated - model) < HR3_DB


def test_half_weight_moves_hr3(runs):
    for source in ("model", "ngspice"):
        _, _, plain = figures(runs, "plain", source)
        _, _, half = figures(runs, "half", source)
        say(f"{source}: HR3 {plain:.2f} dB, {half:.2f} dB with the +1 branch at weight 1/2")
        assert plain - half > MOVE_DB
    assert abs(figures(runs, "half", "ngspice")[2] - figures(runs, "half", "model")[2]) < HR3_DB


def test_swapped_side_branches_move_phase(runs):
    # The swap mirrors the branch weights, which leaves HR3 as it is and turns the gain
    # at fclk by about 9 deg, so the phase is what tells a swapped sense.
    found = {}
    for name in ("half", "half swapped"):
        model = figures(runs, name, "model")
        simulated = figures(runs, name, "ngspice")
        found[name] = model[1]
        say(f"{name}: gain {model[0]:.3f} / {simulated[0]:.3f} dB, phase {model[1]:.2f} / "
            f"{simulated[1]:.2f} deg, HR3 {model[2]:.2f} / {simulated[2]:.2f} dB "
            f"(model / ngspice)")
        assert abs(simulated[0] - model[0]) < GAIN_DB
        assert abs(simulated[1] - model[1]) < PHASE_DEG
        assert abs(simulated[2] - model[2]) < HR3_DB
    assert abs(found["half swapped"] - found["half"]) > 5 * PHASE_DEG


# Intervals of their own length, conductance staircases and charge-keeping capacitors

@pytest.mark.parametrize("starts, says", [((0.1e-9, 5e-9), "begin at 0"), ((0.0, 12e-9), "rise"),
                                          ((0.0, 0.0), "rise"), ((0.0,), "starts for 2")])
def test_interval_starts_are_checked(starts, says):
    with pytest.raises(lptv.ModelError, match=says):
        lptv.Network(period=10e-9, intervals=2, starts=starts)


@pytest.mark.parametrize("values", [(1e-3, -1e-6), (1e-3, float("nan")), (1e-3,)])
def test_staircase_values_are_checked(values):
    network = lptv.Network(period=10e-9, intervals=2)
    with pytest.raises(lptv.ModelError):
        network.conductance("a", "0", values)
    with pytest.raises(lptv.ModelError):
        network.charge("a", "0", values)


def test_charge_kept_against_ngspice(tmp_path):
    """A node fed through 1 kOhm whose capacitance steps from 1 pF to 0.2 pF and back within
    each period, under a switch that opens for part of it: the solver and an ngspice transient
    of the same network agree on the node's harmonics within 0.1 dB, and the charge that the
    capacitor keeps moves them by more than that."""
    period = 10e-9
    starts = (0.0, 2e-9, 5e-9, 7e-9)

    def build(keep):
        network = lptv.Network(period=period, intervals=4, starts=starts)
        network.source("a", 1e3, 1.0)
        network.capacitor("a", "0", 0.1e-12)
        network.conductance("a", "b", (1e-3, 1e-3, 1e-9, 1e-3))
        values = (1e-12, 0.2e-12, 0.2e-12, 1e-12)
        if keep:
            network.charge("b", "0", values)
        else:
            network.capacitor("b", "0", sum(values) / len(values))
        return network

    network = build(True)
    frequency = 1 / period * 3 / 5
    probes = [network.probe("b")]
    orders = [0, 1]
    found = lptv.cosine_harmonics(lptv.Solver(network), 2 * math.pi * frequency, probes, orders)
    simulated = lptv.transient(network, frequency, probes, orders, 60, 25, folder=tmp_path / "run",
                               steps=400)
    plain = lptv.cosine_harmonics(lptv.Solver(build(False)), 2 * math.pi * frequency, probes, orders)
    for order in orders:
        model, spice, mean = (db(abs(values[order][0])) for values in (found, simulated, plain))
        say(f"order {order}: solver {model:.3f} dB, ngspice {spice:.3f} dB, mean capacitor {mean:.3f} dB")
        assert abs(model - spice) < 0.1
    assert max(abs(db(abs(found[order][0])) - db(abs(plain[order][0]))) for order in orders) > 0.1
