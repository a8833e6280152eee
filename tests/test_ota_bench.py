# OTA bench measurement

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import jinja2
import pytest
from scipy.optimize import brentq

from atalaya import emit, kit, ota

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "npath300" / "design.toml"
MODEL = ROOT / "tests" / "cases" / "ota_model.sp"
FIGURES = ("dc_gain_db", "ugb_mhz", "pm_deg")

# Parameters of a single-pole model, with the other poles and the lift path far above the sweep
PLAIN = {"a0": 1000.0, "p1": 300e3, "p2": 1e15, "p3": 1e15, "h": 1e15, "lift": 0.0, "sign": 1}


def load_design():
    with open(DESIGN, "rb") as file:
        return tomllib.load(file)


def render(design):
    """The bench deck as atalaya emit renders it."""
    command = f"atalaya emit --design {design['design']['name']}"
    return emit.environment().get_template(ota.BENCHES["ota"]).render(design=design, cell=ota.cell(design), command=command)


def run_bench(folder, **changes):
    """Run the bench deck on the linear model. Returns the figures that it printed, and its output."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the bench measurement cannot be checked"

    # put the model and its parameters in front of the deck's .end
    parameters = PLAIN | changes
    deck = render(load_design())
    assert deck.count("\n.end\n") == 1, "the bench deck has no single .end line"
    model = ".param " + " ".join(f"{name}={value!r}" for name, value in parameters.items()) + "\n" + MODEL.read_text()
    (folder / "bench.sp").write_text(deck.replace("\n.end\n", f"\n{model}\n.end\n"))
    (folder / ".spiceinit").write_text(kit.SPICEINIT)

    # run ngspice and read the name = number lines
    done = subprocess.run([ngspice, "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice failed, see {folder / 'bench.log'}"
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", done.stdout)}
    changed = " ".join(f"{name}={value:g}" for name, value in changes.items())
    print(f"  {changed or 'plain model'}: " + (", ".join(f"{name} {figures[name]:g}" for name in FIGURES if name in figures) or "no figures"))
    return figures, done.stdout


def closed_form(a0, poles):
    """DC gain in dB, unity-gain frequency in MHz and phase margin in degrees of a0 over real poles in Hz."""
    magnitude = lambda f: a0 / math.prod(math.hypot(1, f / pole) for pole in poles)
    ugb = brentq(lambda f: math.log(magnitude(f)), 1e-3, 1e13, xtol=1e-6, rtol=1e-12)
    return 20 * math.log10(a0), ugb / 1e6, 180 - sum(math.degrees(math.atan(ugb / pole)) for pole in poles)


def two_pole_ugb(a0, p1, p2):
    """Unity-gain frequency in Hz of a0 / ((1 + s/p1)(1 + s/p2)), from the quadratic in f squared."""
    b = p1**2 + p2**2
    return math.sqrt((-b + math.sqrt(b**2 + 4 * p1**2 * p2**2 * (a0**2 - 1))) / 2)


def check_figures(figures, gain_db, ugb_mhz, pm_deg):
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"the bench printed no {', '.join(missing)}"
    assert abs(figures["dc_gain_db"] - gain_db) < 0.1
    assert abs(figures["ugb_mhz"] / ugb_mhz - 1) < 0.01
    assert abs(figures["pm_deg"] - pm_deg) < 1


def check_no_figures(figures, output):
    printed = [name for name in FIGURES if name in figures]
    assert not printed, f"the bench printed {', '.join(printed)} for a response out of shape"
    assert "response out of shape" in output, "the bench printed no figures, but did not say why"


def test_two_pole_model(tmp_path):
    print("two-pole model, 60 dB, poles at 300 kHz and 600 MHz")
    a0, p1, p2 = 1000.0, 300e3, 600e6
    ugb = two_pole_ugb(a0, p1, p2)
    pm = 180 - math.degrees(math.atan(ugb / p1) + math.atan(ugb / p2))
    print(f"  closed form: {20 * math.log10(a0):.3f} dB, {ugb / 1e6:.3f} MHz, {pm:.3f} deg")
    check_figures(run_bench(tmp_path, a0=a0, p1=p1, p2=p2)[0], 20 * math.log10(a0), ugb / 1e6, pm)


def test_phase_past_minus_180_gives_negative_margin(tmp_path):
    print("three-pole model whose phase passes -180 deg below unity gain")
    poles = (300e3, 30e6, 60e6)
    gain_db, ugb_mhz, pm_deg = closed_form(1000.0, poles)
    print(f"  closed form: {gain_db:.3f} dB, {ugb_mhz:.3f} MHz, {pm_deg:.3f} deg")
    assert pm_deg < -20
    check_figures(run_bench(tmp_path, a0=1000.0, p1=poles[0], p2=poles[1], p3=poles[2])[0], gain_db, ugb_mhz, pm_deg)


def test_inverted_output_prints_nothing(tmp_path):
    print("two-pole model with its outputs swapped")
    check_no_figures(*run_bench(tmp_path, p2=600e6, sign=-1))


@pytest.mark.parametrize("degrees, printed", [(4.9, True), (5.1, False)])
def test_phase_at_first_point(tmp_path, degrees, printed):
    print(f"single pole placed for {degrees} deg of phase at the first point")
    p1 = 1 / math.tan(math.radians(degrees))
    figures, output = run_bench(tmp_path, p1=p1)
    if printed:
        check_figures(figures, 60, 1000 * p1 / 1e6, 90)
    else:
        check_no_figures(figures, output)


@pytest.mark.parametrize("a0, printed", [(1.01, True), (0.99, False)])
def test_gain_at_first_point(tmp_path, a0, printed):
    print(f"single pole with a DC gain of {a0}")
    figures, output = run_bench(tmp_path, a0=a0)
    if printed:
        ugb = PLAIN["p1"] * math.sqrt(a0**2 - 1)
        check_figures(figures, 20 * math.log10(a0), ugb / 1e6, 180 - math.degrees(math.atan(ugb / PLAIN["p1"])))
    else:
        check_no_figures(figures, output)


def test_gain_that_never_crosses_prints_nothing(tmp_path):
    print("model whose gain levels off at +6 dB")
    check_no_figures(*run_bench(tmp_path, lift=2.0, h=1e-3))


def test_gain_that_crosses_twice_prints_nothing(tmp_path):
    print("model whose gain falls through 0 dB and rises above it again at 3 GHz")
    check_no_figures(*run_bench(tmp_path, lift=2.0, h=3e9))


def test_design_without_load_fails():
    print("design file without the OTA load")
    design = load_design()
    del design["ota"]["load"]
    with pytest.raises(jinja2.UndefinedError, match="load"):
        render(design)


def test_deck_heading_and_instance():
    print("title line, generated note and the OTA instance")
    lines = render(load_design()).split("\n")
    assert not lines[0].startswith(("*", "."))
    assert "generated by atalaya emit --design npath300" in lines[1].lower()
    instances = [line.split() for line in lines if line.lower().startswith("x") and line.split()[-1] == "ota"]
    assert len(instances) == 1 and instances[0][1:-1] == ota.PORTS
