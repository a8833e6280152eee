# Filter sweep post script tests

import cmath
import json
import math
import random
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from post_cases import (check_refused, falling_time, integral, replace_line, run_script, set_values,
                        silent_pin, uneven_grid, wrdata, write_files)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "sweep.py"
RUN_LOG = (ROOT / "tests" / "cases" / "sweep_run.txt").read_text()
PREDICTIONS = "designs/npath300/predictions.json"

FCLK = 300e6
PERIOD = 1 / FCLK
START = 60 * PERIOD
PERIODS = 160
STEPS = 40
OFFSETS = (0, 2, -4, 6, -8, 10, -12, 50)
PIN = 2e-3
GAIN = 10 ** (10 / 20)
IMAGE = 0.05
TAU = 50e-9
GRID_WIDTH = 500e-9
SHIFT = 5 * PERIOD
PREDICTED = 12.0
EDGE = 2.0


def pole(a, d0):
    """Single-pole band-pass G / (1 + j (d - d0) / a), offsets d in MHz."""
    return lambda offset: GAIN / (1 + 1j * (offset - d0) / a)


def pole_edges(a, d0):
    """Offsets of the -3 dB edges relative to the gain at fclk, which sits below the peak when
    d0 is not zero."""
    half = math.sqrt((EDGE - 1) * a * a + EDGE * d0 * d0)
    return d0 + half, half - d0


def pole_width(half, d0):
    """The a that puts the edges half either side of d0."""
    return math.sqrt((half * half - EDGE * d0 * d0) / (EDGE - 1))


def attenuation(response):
    return 20 * math.log10(abs(response(0)) / abs(response(50)))


DEFAULT = pole(5.5, 0.5)


def step_for(target_db, tau=TAU):
    """The settling step that gives a tone's gain a bound of target_db over the three windows.

    A rising exponential leaves the mean of the windows short by the bound itself. The script
    gives the bound in dB as the fall it allows, -20 log10(1 - bound / mean), with the mean
    short by share.
    """
    allowed = 1 - 10 ** (-target_db / 20)
    share = allowed / (1 + allowed)
    ratio = math.exp(-SHIFT / tau)
    per_step = tau / GRID_WIDTH * (1 - math.exp(-GRID_WIDTH / tau)) * (1 + ratio + ratio * ratio) / 3
    return share / per_step


@dataclass(frozen=True)
class Tone:
    """A cosine whose amplitude settles as 1 - step exp(-(t - START) / tau)."""
    frequency: float
    amplitude: float
    phase: float
    step: float = 0.0


def tones(response=DEFAULT, offsets=OFFSETS, fclk=FCLK, steps=None, scale=None, pin_scale=None):
    """Pin and out tones of every offset at once, and on out the image of each tone at
    fclk - offset.

    steps maps an offset to the settling step of its output tone, scale to a factor on it, and
    pin_scale to a factor on the tone at both pin and out.
    """
    steps, scale, pin_scale = steps or {}, scale or {}, pin_scale or {}
    phases = random.Random(7)
    pin, out = [], []
    for index, offset in enumerate(offsets):
        frequency = fclk + offset * 1e6
        amplitude = PIN * (1 - 0.04 * index) * pin_scale.get(offset, 1.0)
        gain = response(offset) * scale.get(offset, 1.0)
        phase = phases.uniform(0, 2 * math.pi)
        image = phases.uniform(0, 2 * math.pi)
        pin.append(Tone(frequency, amplitude, phase))
        out.append(Tone(frequency, amplitude * abs(gain), phase + cmath.phase(gain),
                        steps.get(offset, 0.0)))
        if offset:
            out.append(Tone(fclk - offset * 1e6, IMAGE * amplitude * abs(gain), image))
    return pin, out


def column(found, times, tau, offset=0.0):
    values = [offset] * len(times)
    for tone in found:
        omega = 2 * math.pi * tone.frequency
        for row, time in enumerate(times):
            settling = 1 - tone.step * math.exp(-(time - START) / tau) if tone.step else 1.0
            values[row] += tone.amplitude * settling * math.cos(omega * time + tone.phase)
    return values


def sweep(response=DEFAULT, offsets=OFFSETS, periods=PERIODS, fclk=FCLK, steps=None, scale=None,
          signs=(1, 1), seed=1, tau=TAU, pin_scale=None):
    """The wrdata file of the run, with the tones of tones() and a 2 mV offset on out."""
    pin, out = tones(response, offsets, fclk, steps, scale, pin_scale)
    times = uneven_grid(START, START + periods / fclk, PERIOD / STEPS, seed)
    return wrdata(times, [signs[0] * value for value in column(pin, times, tau)],
                  [signs[1] * value for value in column(out, times, tau, 0.002)])


def run_log(stop=None, fclk=FCLK, offsets=None):
    """The case log with the window and offsets printed as ngspice prints them."""
    stop = START + PERIODS / fclk if stop is None else stop
    text = set_values(RUN_LOG, fclk=f"{fclk:.6G}", window_start=f"{START:.6G}", window_stop=f"{stop:.6G}")
    if offsets is not None:
        text, count = re.subn(r"(?m)^offsets in MHz:.*$", f"offsets in MHz: {offsets}", text)
        assert count == 1
    return text


def predictions(entry=None, corner="tt"):
    entry = {"bw_mhz": PREDICTED, "att50_db": 30.0} if entry is None else entry
    return json.dumps({"generated_by": {"npath": "atalaya size npath"},
                       "npath": {corner: entry, "ss_hot": {"bw_mhz": 6.0}}})


DEFAULT_DATA = sweep()


def run_post(folder, data=DEFAULT_DATA, log=None, table=None, corner="tt", arguments=None,
             signoff_dir=True):
    """Run the script on folder as signoff would. A data of None, or a log or table of False,
    leaves that file out."""
    write_files(folder, {"sweep.txt": data, "run.log": run_log() if log is None else log,
                         "predictions.json": predictions() if table is None else table})
    if arguments is None:
        arguments = [str(folder / "predictions.json")]
    return run_script(SCRIPT, arguments, SIGNOFF_DIR=str(folder) if signoff_dir else None,
                      SIGNOFF_CORNER=corner)


def settling_reported(stderr):
    """The settling bound in dB that the report gives for each offset."""
    found = re.findall(r"([-+]\d+) MHz -?[\d.]+ dB within ([\d.]+) dB", stderr)
    return {float(offset): float(bound) for offset, bound in found}


def check_band(figures, a, d0, tolerance=1.5):
    upper, lower = pole_edges(a, d0)
    exact = upper + lower
    print(f"  expect edges +{upper:.3f} and -{lower:.3f} MHz, bw {exact:.3f} MHz")
    assert figures["bw_mhz"] == pytest.approx(exact, rel=tolerance / 100)
    assert figures["bw_error_pct"] == pytest.approx(100 * abs(PREDICTED - figures["bw_mhz"]) / figures["bw_mhz"],
                                                    abs=0.01)


# measurement

def test_one_point(tmp_path):
    # expect the edges of a single pole 5.5 MHz wide, centred 0.5 MHz above fclk
    print("\n  single pole, a 5.5 MHz, centre fclk + 0.5 MHz, images at -26 dB on out")
    done, figures = run_post(tmp_path)
    assert done.returncode == 0
    assert set(figures) == {"cpu_s", "att50_db", "bw_mhz", "bw_error_pct"}
    check_band(figures, 5.5, 0.5)
    assert figures["att50_db"] == pytest.approx(attenuation(DEFAULT), abs=0.05)
    assert figures["cpu_s"] == pytest.approx(120.0, abs=0.05)
    assert "void" not in done.stderr


def test_project_predictions(tmp_path):
    # expect the project's own file, read from the root as the bench line gives it
    predicted = json.loads((ROOT / PREDICTIONS).read_text())["npath"]["tt"]["bw_mhz"]
    print(f"\n  {PREDICTIONS}, tt predicts {predicted} MHz")
    done, figures = run_post(tmp_path, table=False, arguments=[PREDICTIONS])
    assert done.returncode == 0
    assert figures["bw_error_pct"] == pytest.approx(100 * abs(predicted - figures["bw_mhz"]) / figures["bw_mhz"],
                                                    abs=0.01)


NOMINAL_MISS = ("the cubic through the levels in dB of the band tones puts both edges of an 8 MHz "
                "single pole outside the true ones, by 0.12 and 0.08 MHz, so bw_mhz reads 2.4 % high")
EDGE_ORDERS = [
    pytest.param(5.5, -0.5, id="11 MHz, upper edge nearer"),
    pytest.param(4.0, 0.5, id="8 MHz, lower edge nearer"),
    pytest.param(4.0, -0.5, id="8 MHz, upper edge nearer",
                 marks=pytest.mark.xfail(strict=True, reason=NOMINAL_MISS)),
]


@pytest.mark.parametrize("a, d0", EDGE_ORDERS)
def test_edge_order(tmp_path, a, d0):
    # expect the band within 1.5 % whichever edge lies nearer fclk
    response = pole(a, d0)
    print(f"\n  single pole, a {a:g} MHz, centre fclk {d0:+g} MHz")
    done, figures = run_post(tmp_path, sweep(response))
    assert done.returncode == 0
    assert figures["att50_db"] == pytest.approx(attenuation(response), abs=0.05)
    check_band(figures, a, d0)


def test_edge_inside_outermost(tmp_path):
    # expect a band from a lower edge at fclk - 11.5 MHz, between the -8 and -12 MHz tones
    a, d0 = pole_width(8.5, -3.0), -3.0
    print(f"\n  single pole, a {a:.3f} MHz, centre fclk - 3 MHz, lower edge at -11.5 MHz")
    done, figures = run_post(tmp_path, sweep(pole(a, d0)))
    assert done.returncode == 0
    check_band(figures, a, d0)


def test_edge_outside_outermost(tmp_path):
    # expect bw void with the lower edge at fclk - 12.5 MHz, past the last band tone
    a, d0 = pole_width(9.5, -3.0), -3.0
    response = pole(a, d0)
    print(f"\n  single pole, a {a:.3f} MHz, centre fclk - 3 MHz, lower edge at -12.5 MHz")
    done, figures = run_post(tmp_path, sweep(response))
    assert done.returncode == 0
    assert set(figures) == {"cpu_s", "att50_db"}
    assert figures["att50_db"] == pytest.approx(attenuation(response), abs=0.05)
    assert "no two points on the lower side bracket -3 dB" in done.stderr


def test_doubled_attenuation_tone(tmp_path):
    # expect att50 6.02 dB lower and the band unchanged
    print("\n  out at fclk + 50 MHz doubled")
    done, figures = run_post(tmp_path, sweep(scale={50: 2.0}))
    assert done.returncode == 0
    assert figures["att50_db"] == pytest.approx(attenuation(DEFAULT) - 20 * math.log10(2), abs=0.05)
    check_band(figures, 5.5, 0.5)


@pytest.mark.parametrize("signs", [(-1, 1), (1, -1), (-1, -1)],
                         ids=["pin inverted", "out inverted", "both inverted"])
def test_inverted(tmp_path, signs):
    # expect the same figures whatever the sign of either column
    print(f"\n  pin sign {signs[0]:+d}, out sign {signs[1]:+d}")
    done, figures = run_post(tmp_path, sweep(signs=signs))
    assert done.returncode == 0
    assert figures["att50_db"] == pytest.approx(attenuation(DEFAULT), abs=0.05)
    check_band(figures, 5.5, 0.5)


def test_mirrored(tmp_path):
    # expect the same band with the response and the band tones mirrored about fclk
    mirrored = (0, -2, 4, -6, 8, -10, 12, 50)
    response = pole(5.5, -0.5)
    print("\n  response centred at fclk - 0.5 MHz, offsets 0 -2 4 -6 8 -10 12 50")
    done, figures = run_post(tmp_path, sweep(response, mirrored),
                             log=run_log(offsets=" ".join(str(offset) for offset in mirrored)))
    assert done.returncode == 0
    print("  the same response and offsets unmirrored:")
    done, unmirrored = run_post(tmp_path, sweep(pole(5.5, 0.5)))
    assert figures["bw_mhz"] == pytest.approx(unmirrored["bw_mhz"], abs=0.005)
    check_band(figures, 5.5, -0.5)


# pin tones

# The pin tones step down by 0.04 PIN from one offset to the next, so the -8 MHz tone has
# 0.84 PIN and the +2 MHz tone 0.96 PIN.
TONE_SHARES = {
    "-8 MHz tone 0.24 of the fclk tone": ({-8: 0.24 / 0.84}, False),
    "-8 MHz tone 0.26 of the fclk tone": ({-8: 0.26 / 0.84}, True),
    "fclk tone 0.24 of the +2 MHz tone": ({0: 0.24 * 0.96}, False),
    "fclk tone 0.26 of the +2 MHz tone": ({0: 0.26 * 0.96}, True),
}


@pytest.mark.parametrize("name", TONE_SHARES)
def test_tone_share(tmp_path, name):
    # expect an error once a pin tone falls under 0.25 of the largest, whichever tone that is
    pin_scale, measured = TONE_SHARES[name]
    print(f"\n  {name}")
    done, figures = run_post(tmp_path, sweep(pin_scale=pin_scale))
    if measured:
        assert done.returncode == 0
        check_band(figures, 5.5, 0.5)
    else:
        check_refused(done, "sweep", "does not hold that tone")


# settling

# A tone's transient spreads into its neighbours' bins, 2 to 4 MHz away, because tau is short
# against the window, so every case below also moves the other tones' bounds a little. The
# attenuation cases are therefore judged on the bounds that the script reports, and the
# bandwidth cases on a model that holds the spread.


def band_range(stderr):
    """Bandwidth and its range for the settling left, in MHz, from the report, or None."""
    found = re.search(r"MHz, (\S+) MHz, within (\S+) to (\S+) MHz", stderr)
    return tuple(float(value) for value in found.groups()) if found else None


ATTENUATION = {
    "50 MHz bound 0.535 dB": (50, 0.535, True),
    "50 MHz bound 0.515 dB": (50, 0.515, False),
    "fclk bound 0.335 dB": (0, 0.335, True),
    "fclk bound 0.32 dB": (0, 0.32, False),
}


@pytest.mark.parametrize("name", ATTENUATION)
def test_attenuation_settling(tmp_path, name):
    # expect att50 void once the bounds of the 50 MHz and fclk tones add to over 0.5 dB
    # The fclk tone's transient gives the 50 MHz tone about half its bound, so the fclk cases
    # pass 0.5 dB on the sum with neither bound over it.
    offset, target, void = ATTENUATION[name]
    print(f"\n  out at fclk {offset:+g} MHz rising with tau {TAU * 1e9:g} ns, bound {target:g} dB")
    done, figures = run_post(tmp_path, sweep(steps={offset: step_for(target)}))
    assert done.returncode == 0
    reported = settling_reported(done.stderr)
    total = reported[50] + reported[0]
    print(f"  bounds at 50 MHz and fclk add to {total:.3f} dB")
    assert reported[offset] == pytest.approx(target, rel=0.06)
    assert max(reported[50], reported[0]) < 0.5 or offset == 50
    assert ("att50_db" not in figures) == void
    assert ("att50_db void" in done.stderr) == void
    if void:
        assert 0.5 < total < 0.52
    else:
        assert 0.48 < total <= 0.5


# The bandwidth cases are placed about the limit by a model of the run: exact phasors of the
# continuous tones over the three windows, the script's settling estimate, and edges on the
# cubic through each side's four band tones. The model and the script agree to about 1e-4 of
# the bandwidth, and a step 2 % off the model's limit moves the bandwidth 4e-4 off the limit.

def exact_phasor(found, frequency, begin, end, tau):
    """Complex amplitude at frequency over begin to end of the tones as continuous waveforms."""
    total = 0j
    for tone in found:
        for sign in (1, -1):
            rate = 2j * math.pi * (sign * tone.frequency - frequency)
            whole = (integral(rate, begin, end, START)
                     - tone.step * integral(rate - 1 / tau, begin, end, START))
            total += tone.amplitude * cmath.exp(sign * 1j * tone.phase + rate * START) * whole
    return total / (end - begin)


def settling_bound(values):
    """How far the mean of three windows' gains may lie from the settled gain.

    The gain is taken to change by the same complex ratio from one window to the next, that
    ratio is cut to 0.9 in size, and the bound is at least half the larger step.
    """
    first, second = values[1] - values[0], values[2] - values[1]
    if first == 0 and second == 0:
        return 0.0
    if first == 0:
        ratio = 0.9
        first = second / ratio
    else:
        ratio = second / first
        if abs(ratio) >= 0.9:
            ratio *= 0.9 / abs(ratio)
            first = second / ratio
    term = abs(first) * abs(1 + ratio + ratio * ratio) / (3 * abs(1 - ratio))
    return max(term, max(abs(values[1] - values[0]), abs(second)) / 2)


def model_levels(steps, tau=TAU):
    """Level against fclk and settling bound in dB of every offset, from the exact phasors."""
    pin, out = tones(steps=steps)
    spans = [(START + k * SHIFT, START + k * SHIFT + GRID_WIDTH) for k in range(3)]
    gains, bounds = {}, {}
    for offset in OFFSETS:
        frequency = FCLK + offset * 1e6
        values = [exact_phasor(out, frequency, *span, tau) / exact_phasor(pin, frequency, *span, tau)
                  for span in spans]
        gains[offset] = sum(values) / len(values)
        bounds[offset] = -20 * math.log10(1 - settling_bound(values) / abs(gains[offset]))
    levels = {offset: 20 * math.log10(abs(gain) / abs(gains[0])) for offset, gain in gains.items()}
    return levels, bounds


def side_edge(points):
    """Distance of the -3 dB crossing on the cubic through a side's four points, between the
    first pair that brackets it, or None."""
    points = sorted(points)
    assert len(points) == 4
    edge_db = 20 * math.log10(1 / math.sqrt(2))
    pairs = [k for k in range(3) if points[k][1] > edge_db >= points[k + 1][1]]
    if not pairs:
        return None
    low, high = points[pairs[0]][0], points[pairs[0] + 1][0]
    curve = np.polyfit([x for x, _ in points], [y for _, y in points], 3)
    curve[-1] -= edge_db
    crossings = [root.real for root in np.roots(curve)
                 if abs(root.imag) < 1e-9 and low <= root.real <= high]
    return min(crossings)


def model_widths(levels, bounds):
    """The bandwidth, and again with every level but fclk's moved up, then down, by its own
    bound and fclk's."""
    band = [offset for offset in OFFSETS if abs(offset) < 50]
    widths = []
    for sign in (0, 1, -1):
        moved = {offset: levels[offset] + sign * (bounds[offset] + bounds[0]) if offset else 0.0
                 for offset in band}
        edges = [side_edge([(abs(offset), moved[offset]) for offset in band if offset * side >= 0])
                 for side in (1, -1)]
        widths.append(None if None in edges else sum(edges))
    return widths


def one_sided(steps):
    """How far the bandwidth moves up and down, as shares of it, in the model."""
    width, up, down = model_widths(*model_levels(steps))
    return (up - width) / width, (width - down) / width


@lru_cache
def boundary_step(offset):
    """The step of the tone at offset that moves the bandwidth by exactly 2 % on one side."""
    low, high = 0.0, 1.0
    assert max(one_sided({offset: high})) > 0.02
    for _ in range(40):
        middle = (low + high) / 2
        if max(one_sided({offset: middle})) > 0.02:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# A rising -12 MHz tone moves the bandwidth further up than down, and a rising fclk tone
# further down than up, so the two tones hold the larger side in both orders.
BANDWIDTH = {
    "-12 MHz tone just under": (-12, 0.98, "up"),
    "-12 MHz tone just past": (-12, 1.02, "up"),
    "fclk tone just under": (0, 0.98, "down"),
    "fclk tone just past": (0, 1.02, "down"),
}


@pytest.mark.parametrize("name", BANDWIDTH)
def test_bandwidth_settling(tmp_path, name):
    # expect bw void once the levels moved by their bounds move the bandwidth by over 2 % on
    # either side, and judged on the larger side alone
    offset, factor, larger = BANDWIDTH[name]
    boundary = boundary_step(offset)
    step = factor * boundary
    levels, bounds = model_levels({offset: step})
    width, up, down = model_widths(levels, bounds)
    rise, fall = (up - width) / width, (width - down) / width
    void = factor > 1
    print(f"\n  out at fclk {offset:+g} MHz rising with tau {TAU * 1e9:g} ns, step {step:.4f}, "
          f"{factor:g} of the {boundary:.4f} that moves the bandwidth 2 % in the model")
    print(f"  model: bound {bounds[offset]:.4f} dB, bandwidth {width:.3f} MHz, up to {up:.3f} MHz "
          f"(+{100 * rise:.3f} %), down to {down:.3f} MHz (-{100 * fall:.3f} %)")
    assert (rise > fall) == (larger == "up")
    assert (max(rise, fall) > 0.02) == void
    assert min(rise, fall) < 0.02

    done, figures = run_post(tmp_path, sweep(steps={offset: step}))
    assert done.returncode == 0
    assert settling_reported(done.stderr)[offset] == pytest.approx(bounds[offset], rel=0.02, abs=0.001)
    found, low, high = band_range(done.stderr)
    found_rise, found_fall = (high - found) / found, (found - low) / found
    print(f"  script: bandwidth {found:.3f} MHz, +{100 * found_rise:.3f} % and "
          f"-{100 * found_fall:.3f} %")
    assert (found, low, high) == pytest.approx((width, down, up), abs=0.003)
    assert (max(found_rise, found_fall) > 0.02) == void
    assert "att50_db" in figures
    assert ("bw_mhz" not in figures) == void
    assert ("bw_error_pct" not in figures) == void
    assert ("may move the bandwidth by more than 2 %" in done.stderr) == void
    if not void:
        check_band(figures, 5.5, 0.5)


def test_bracket_lost_in_settling(tmp_path):
    # expect bw void when the -12 MHz tone brackets -3 dB only while it is still rising
    a, d0 = pole_width(9.3, -3.0), -3.0
    response = pole(a, d0)
    settled = 20 * math.log10(abs(response(-12)) / abs(response(0)))
    print(f"\n  single pole, a {a:.3f} MHz, centre fclk - 3 MHz, lower edge at -12.3 MHz, "
          f"-12 MHz tone settling to {settled:.3f} dB with a bound of 0.25 dB")
    done, figures = run_post(tmp_path, sweep(response, steps={-12: step_for(0.25)}))
    assert done.returncode == 0
    assert settled - 0.25 < 20 * math.log10(1 / math.sqrt(2)) < settled
    assert "edges at fclk" in done.stderr and "within no bracket" in done.stderr
    assert set(figures) == {"cpu_s", "att50_db"}
    assert ("bw_mhz and bw_error_pct void: within the settling left, a side may lose its bracket "
            "of -3 dB") in done.stderr


SLOW = ("the windows are shifted by only 5 clock periods, so the negative-frequency half of a "
        "settling tone, which turns from one window to the next, moves the small steps between "
        "them, and with tau 100 ns the 50 MHz tone's bound reads 17 % low")


@pytest.mark.parametrize("tau", [20e-9, pytest.param(100e-9, marks=pytest.mark.xfail(strict=True, reason=SLOW))],
                         ids=["tau 20 ns", "tau 100 ns"])
def test_settling_bound(tmp_path, tau):
    # expect the 50 MHz tone's bound within 6 % of what it has left to rise
    print(f"\n  out at fclk + 50 MHz rising with tau {tau * 1e9:g} ns, bound 0.3 dB")
    done, figures = run_post(tmp_path, sweep(steps={50: step_for(0.3, tau)}, tau=tau))
    assert done.returncode == 0
    assert settling_reported(done.stderr)[50] == pytest.approx(0.3, rel=0.06)


def test_attenuation_falling(tmp_path):
    # expect att50 void, or printed within the sum of the bounds of its settled value, when
    # the 50 MHz tone settles down from above
    tau, step = 20e-9, -2.8
    levels, bounds = model_levels({50: step}, tau)
    settled = attenuation(DEFAULT)
    print(f"\n  out at fclk + 50 MHz falling with tau {tau * 1e9:g} ns, step {step:g}")
    print(f"  model: att50 {-levels[50]:.3f} dB, {settled + levels[50]:.3f} dB from the settled "
          f"{settled:.3f} dB, bounds add to {bounds[50] + bounds[0]:.3f} dB")
    done, figures = run_post(tmp_path, sweep(steps={50: step}, tau=tau))
    assert done.returncode == 0
    reported = settling_reported(done.stderr)
    spread = reported[50] + reported[0]
    print(f"  script: bounds add to {spread:.3f} dB")
    assert spread == pytest.approx(bounds[50] + bounds[0], abs=0.003)
    if "att50_db" in figures:
        print(f"  att50_db {figures['att50_db']:.3f} dB, {settled - figures['att50_db']:.3f} dB "
              f"from the settled value")
        assert abs(figures["att50_db"] - settled) <= spread


# failures

def window_of(periods, fclk=FCLK):
    return dict(data=sweep(periods=periods, fclk=fclk), log=run_log(stop=START + periods / fclk, fclk=fclk))


FIRST = DEFAULT_DATA.splitlines()[40].split()[2]
TOTAL = "Total analysis time (seconds) = 120.0"
STOP = f"window_stop = {START + PERIODS * PERIOD:.6G}"
FAILURES = {
    "no sweep.txt": dict(data=None),
    "no run.log": dict(log=False),
    "missing fclk": dict(log=re.sub(r"(?m)^fclk = .*\n", "", run_log())),
    "missing window_start": dict(log=re.sub(r"(?m)^window_start = .*\n", "", run_log())),
    "missing window_stop": dict(log=re.sub(r"(?m)^window_stop = .*\n", "", run_log())),
    "no analysis time": dict(log=run_log().replace(TOTAL + "\n", "")),
    "two analysis times": dict(log=run_log() + TOTAL + "\n"),
    "garbled analysis time": dict(log=run_log().replace(TOTAL, TOTAL.replace("120.0", "120,0"))),
    "garbled window_stop": dict(log=run_log().replace(STOP, STOP.replace("E-07", "E-0.7"))),
    "garbled value": dict(data=replace_line(DEFAULT_DATA, 40, FIRST, FIRST.replace("e", "x"))),
    "non-rising time": dict(data=falling_time(DEFAULT_DATA, 300)),
    "silent pin": dict(data=silent_pin(DEFAULT_DATA)),
    "pin without the -8 MHz tone": dict(data=sweep(offsets=(0, 2, -4, 6, 10, -12, 50))),
    "data short of window": dict(data=sweep(periods=PERIODS - 3)),
    "window of 150 periods": window_of(150),
    "window of 151 periods": window_of(151),
    "window of 161 periods": window_of(161),
    "window of 165 periods": window_of(165),
    "clock off the 2 MHz grid": window_of(PERIODS, fclk=301e6),
    "no offsets line": dict(log=re.sub(r"(?m)^offsets in MHz:.*\n", "", run_log())),
    "two offsets lines": dict(log=run_log() + "offsets in MHz: 0 2 -4 6 -8 10 -12 50\n"),
    "garbled offsets": dict(log=run_log(offsets="0 2 -4 6 -8 1O -12 50")),
    "no offsets after the colon": dict(log=run_log(offsets="")),
    "offsets without 0": dict(log=run_log(offsets="2 -4 6 -8 10 -12 50")),
    "offsets without 50": dict(log=run_log(offsets="0 2 -4 6 -8 10 -12")),
    "offset given twice": dict(log=run_log(offsets="0 2 -4 6 -8 10 -12 50 2")),
    "offsets +4 and -4": dict(log=run_log(offsets="0 2 -4 4 -8 10 -12 50")),
    "offset not whole kHz": dict(log=run_log(offsets="0 2 -4 6 -8 10 -12.0005 50")),
    "no predictions": dict(table=False),
    "garbled predictions": dict(table=predictions()[:-2]),
    "no npath table": dict(table=json.dumps({"ota": {"tt": {}}})),
    "unknown corner": dict(corner="ff_hot"),
    "no bw_mhz": dict(table=predictions({"att50_db": 30.0})),
    "bw_mhz a string": dict(table=predictions({"bw_mhz": "12"})),
    "bw_mhz true": dict(table=predictions({"bw_mhz": True})),
    "bw_mhz zero": dict(table=predictions({"bw_mhz": 0})),
    "bw_mhz NaN": dict(table='{"npath": {"tt": {"bw_mhz": NaN}}}'),
    "no argument": dict(arguments=[]),
    "SIGNOFF_DIR unset": dict(signoff_dir=False),
    "SIGNOFF_CORNER unset": dict(corner=None),
}


MESSAGES = {
    "silent pin": "the pin's tone at fclk +0 MHz is 0 V",
    "pin without the -8 MHz tone": "does not hold that tone",
}
CASES = [pytest.param(case, id=name) for name, case in FAILURES.items()]


@pytest.mark.parametrize("case", CASES)
def test_failure(tmp_path, request, case):
    print(f"\n  {request.node.callspec.id}:")
    done, figures = run_post(tmp_path, **case)
    check_refused(done, "sweep", MESSAGES.get(request.node.callspec.id, ""))
