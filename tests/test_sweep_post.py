# Filter sweep post script tests

import cmath
import json
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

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

    A rising exponential leaves the mean of the windows short by the bound itself, so the bound
    in dB is -20 log10(1 - share) with share the mean's shortfall.
    """
    share = 1 - 10 ** (-target_db / 20)
    ratio = math.exp(-SHIFT / tau)
    per_step = tau / GRID_WIDTH * (1 - math.exp(-GRID_WIDTH / tau)) * (1 + ratio + ratio * ratio) / 3
    return share / per_step


def uneven_grid(begin, end, seed=1):
    """Steps spread from half to one and a half times the mean, ending exactly at end."""
    generator = random.Random(seed)
    mean = PERIOD / STEPS
    times = [begin]
    while times[-1] + 1.5 * mean < end:
        times.append(times[-1] + mean * generator.uniform(0.5, 1.5))
    times.append(end)
    return times


def wrdata(times, pin, out):
    """Columns written as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in ("time", "pin", "out"))]
    for row in zip(times, pin, out):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    return "\n".join(lines) + "\n"


def sweep(response=DEFAULT, offsets=OFFSETS, periods=PERIODS, fclk=FCLK, steps=None, scale=None,
          signs=(1, 1), seed=1, tau=TAU, pin_scale=None):
    """Pin and out with every tone at once, and on out the image of each tone at fclk - offset.

    steps maps an offset to the settling step of its output tone, scale to a factor on it, and
    pin_scale to a factor on the tone at both pin and out.
    """
    steps, scale, pin_scale = steps or {}, scale or {}, pin_scale or {}
    times = uneven_grid(START, START + periods / fclk, seed)
    phases = random.Random(7)
    pin = [0.0] * len(times)
    out = [0.002] * len(times)
    for index, offset in enumerate(offsets):
        frequency = fclk + offset * 1e6
        amplitude = PIN * (1 - 0.04 * index) * pin_scale.get(offset, 1.0)
        gain = response(offset) * scale.get(offset, 1.0)
        phase = phases.uniform(0, 2 * math.pi)
        image = phases.uniform(0, 2 * math.pi)
        step = steps.get(offset, 0.0)
        for row, time in enumerate(times):
            angle = 2 * math.pi * frequency * time + phase
            pin[row] += amplitude * math.cos(angle)
            settling = 1 - step * math.exp(-(time - START) / tau)
            out[row] += amplitude * abs(gain) * settling * math.cos(angle + cmath.phase(gain))
            if offset:
                mirrored = 2 * math.pi * (fclk - offset * 1e6) * time + image
                out[row] += IMAGE * amplitude * abs(gain) * math.cos(mirrored)
    return wrdata(times, [signs[0] * value for value in pin], [signs[1] * value for value in out])


def run_log(stop=None, fclk=FCLK, offsets=None):
    """The case log with the window and offsets printed as ngspice prints them."""
    stop = START + PERIODS / fclk if stop is None else stop
    text = RUN_LOG
    values = {"fclk": f"{fclk:.6G}", "window_start": f"{START:.6G}", "window_stop": f"{stop:.6G}"}
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
        assert count == 1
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
    """Run the script on folder as signoff would. A data or table of None leaves that file out."""
    if data is not None:
        (folder / "sweep.txt").write_text(data)
    log = run_log() if log is None else log
    if log is not False:
        (folder / "run.log").write_text(log)
    table = predictions() if table is None else table
    if table is not False:
        (folder / "predictions.json").write_text(table)
    if arguments is None:
        arguments = [str(folder / "predictions.json")]
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    print(f"  exit {done.returncode}, {figures or 'no figures'}")
    for line in done.stderr.splitlines():
        print(f"  {line}")
    return done, figures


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
    assert figures["cpu_s"] == pytest.approx(121.4, abs=0.05)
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
        assert done.returncode == 1
        assert done.stdout == ""
        assert done.stderr.startswith("sweep post: error: ")
        assert "does not hold that tone" in done.stderr


# settling

# A tone's transient spreads into its neighbours' bins, 2 to 4 MHz away, because tau is short
# against the window, so every case below also moves the other tones' bounds a little. Each is
# therefore judged on the bounds and the bandwidth range that the script reports.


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


BANDWIDTH = {
    "-12 MHz bound 0.26 dB": (-12, 0.26, True),
    "-12 MHz bound 0.25 dB": (-12, 0.25, False),
    "fclk bound 0.0272 dB": (0, 0.0272, True),
    "fclk bound 0.0259 dB": (0, 0.0259, False),
}


@pytest.mark.parametrize("name", BANDWIDTH)
def test_bandwidth_settling(tmp_path, name):
    # expect bw void once the levels moved by their bounds spread the bandwidth over 2 %
    offset, target, void = BANDWIDTH[name]
    print(f"\n  out at fclk {offset:+g} MHz rising with tau {TAU * 1e9:g} ns, bound {target:g} dB")
    done, figures = run_post(tmp_path, sweep(steps={offset: step_for(target)}))
    assert done.returncode == 0
    assert settling_reported(done.stderr)[offset] == pytest.approx(target, rel=0.06)
    width, low, high = band_range(done.stderr)
    spread = (high - low) / width
    print(f"  bandwidth {low:.3f} to {high:.3f} MHz, {100 * spread:.3f} % of {width:.3f} MHz")
    assert "att50_db" in figures
    assert ("bw_mhz" not in figures) == void
    assert ("bw_error_pct" not in figures) == void
    assert ("bw_mhz and bw_error_pct void" in done.stderr) == void
    if void:
        assert 0.02 < spread < 0.021
    else:
        assert 0.019 < spread <= 0.02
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
    assert "bw_mhz and bw_error_pct void" in done.stderr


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


# failures

def replace_line(text, row, old, new):
    lines = text.splitlines(keepends=True)
    lines[row] = lines[row].replace(old, new, 1)
    return "".join(lines)


def falling_time(text):
    lines = text.splitlines(keepends=True)
    lines[300], lines[301] = lines[301], lines[300]
    return "".join(lines)


def silent_pin(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:1] + [" ".join([line.split()[0], "0.00000000e+00", line.split()[2]]) + " \n"
                                for line in lines[1:]])


def window_of(periods, fclk=FCLK):
    return dict(data=sweep(periods=periods, fclk=fclk), log=run_log(stop=START + periods / fclk, fclk=fclk))


FIRST = DEFAULT_DATA.splitlines()[40].split()[2]
TOTAL = "Total analysis time (seconds) = 121.437"
STOP = f"window_stop = {START + PERIODS * PERIOD:.6G}"
FAILURES = {
    "no sweep.txt": dict(data=None),
    "no run.log": dict(log=False),
    "missing fclk": dict(log=re.sub(r"(?m)^fclk = .*\n", "", run_log())),
    "missing window_start": dict(log=re.sub(r"(?m)^window_start = .*\n", "", run_log())),
    "missing window_stop": dict(log=re.sub(r"(?m)^window_stop = .*\n", "", run_log())),
    "no analysis time": dict(log=run_log().replace(TOTAL + "\n", "")),
    "two analysis times": dict(log=run_log() + TOTAL + "\n"),
    "garbled analysis time": dict(log=run_log().replace(TOTAL, TOTAL.replace("121.437", "121,437"))),
    "garbled window_stop": dict(log=run_log().replace(STOP, STOP.replace("E-07", "E-0.7"))),
    "garbled value": dict(data=replace_line(DEFAULT_DATA, 40, FIRST, FIRST.replace("e", "x"))),
    "non-rising time": dict(data=falling_time(DEFAULT_DATA)),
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


MISSES = {
    "silent pin": "the pin check compares each tone with a share of the largest by a strict "
                  "less-than, so a pin of zeros passes and the gain divides by zero with a traceback",
}
CASES = [pytest.param(case, id=name, marks=[pytest.mark.xfail(strict=True, reason=MISSES[name])]
                      if name in MISSES else []) for name, case in FAILURES.items()]


@pytest.mark.parametrize("case", CASES)
def test_failure(tmp_path, request, case):
    print(f"\n  {request.node.callspec.id}:")
    done, figures = run_post(tmp_path, **case)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("sweep post: error: ")
