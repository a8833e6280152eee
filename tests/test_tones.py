# Shared tone helper tests

import bisect
import cmath
import math
import random
import sys
from pathlib import Path

import pytest

from post_cases import uneven_grid

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from tones import RATIO_CAP, parts, phasor, read_cpu, read_window, remaining, span  # noqa: E402

FCLK = 300e6
PERIOD = 1 / FCLK
START = 90 * PERIOD
WIDTH = 21 * PERIOD
MEAN_STEP = PERIOD / 200


class Refused(Exception):
    pass


# settling bound

def part_means(level, terms, width=WIDTH, count=3):
    """Mean of level + sum of c exp(-t / tau) over each of count equal parts of width."""
    piece = width / count
    means = []
    for index in range(count):
        low, high = index * piece, (index + 1) * piece
        decay = sum(size * tau * (math.exp(-low / tau) - math.exp(-high / tau)) for size, tau in terms)
        means.append(level + decay / piece)
    return means


def tau_for(ratio, width=WIDTH):
    """Time constant that shrinks a term by ratio from one third of width to the next."""
    return width / 3 / math.log(1 / ratio)


@pytest.mark.parametrize("ratio", [0.2, 0.8])
@pytest.mark.parametrize("size", [0.01, -0.03])
def test_single_exponential(ratio, size):
    # expect the distance of the window mean from the level within 1 %
    values = part_means(1.0, [(size, tau_for(ratio))])
    true = abs(sum(values) / 3 - 1.0)
    bound, found = remaining(values)
    print(f"\n  ratio {ratio:g}, size {size:g}: bound {bound:.6g}, true {true:.6g}, ratio found {found:.4f}")
    assert bound == pytest.approx(true, rel=0.01)
    assert found == pytest.approx(ratio, rel=1e-6)


def tone_bound(times, settled, settling, ratio):
    """Bound of the settling tone's phasor over the window, and its true distance from the
    settled tone's phasor on the same grid."""
    level = phasor(times, settled, FCLK, START, START + WIDTH)
    values = [phasor(times, settling, FCLK, low, high) for low, high in parts(START, START + WIDTH)]
    true = abs(phasor(times, settling, FCLK, START, START + WIDTH) - level)
    bound, found = remaining(values)
    print(f"\n  ratio {ratio:g}: bound {bound:.6g} V, true {true:.6g} V, ratio found {found:.4f}")
    return bound, true


@pytest.mark.parametrize("ratio", [0.2, 0.8])
def test_single_exponential_tone(ratio):
    # expect the same through phasors of a tone whose amplitude settles, on an uneven grid
    tau = tau_for(ratio)
    times = uneven_grid(START, START + WIDTH, PERIOD / 1000)
    settled = [0.3 * math.cos(2 * math.pi * FCLK * time + 0.7) for time in times]
    settling = [(1 - 0.02 * math.exp(-(time - START) / tau)) * value for time, value in zip(times, settled)]
    bound, true = tone_bound(times, settled, settling, ratio)
    assert bound == pytest.approx(true, rel=0.01)


COARSE = pytest.mark.xfail(strict=True, reason="at a step ratio of 0.8 the bound magnifies part-to-part "
                                               "sampling error about sixfold, past 1 % on this grid")


@pytest.mark.parametrize("ratio", [0.2, pytest.param(0.8, marks=COARSE)])
def test_single_exponential_ripple(ratio):
    # expect the bound within 1 % with 50 mV ripple at 2, 3, 4 and 8 fclk on 200 uneven steps a period
    tau = tau_for(ratio)
    times = uneven_grid(START, START + WIDTH, MEAN_STEP)
    omega = 2 * math.pi * FCLK
    ripple = [sum(0.05 * math.cos(harmonic * (omega * time + 0.3)) for harmonic in (2, 3, 4, 8))
              for time in times]
    settled = [0.316 * math.cos(omega * time + 0.7) for time in times]
    settling = [(1 - 0.02 * math.exp(-(time - START) / tau)) * value + extra
                for time, value, extra in zip(times, settled, ripple)]
    settled = [value + extra for value, extra in zip(settled, ripple)]
    bound, true = tone_bound(times, settled, settling, ratio)
    assert bound == pytest.approx(true, rel=0.01)


def test_alternating():
    # expect a term that flips sign each part to be bounded, never understated
    values = [1.0 + 0.01 * (-0.5) ** index for index in range(3)]
    true = abs(sum(values) / 3 - 1.0)
    bound, found = remaining(values)
    print(f"\n  ratio -0.5: bound {bound:.6g}, true {true:.6g}")
    assert found == pytest.approx(0.5)
    assert bound >= true


def geometric(first, ratio):
    """Distance of the three parts' mean from the limit of a term with first step and ratio."""
    return abs(first) * abs(1 + ratio + ratio * ratio) / (3 * abs(1 - ratio))


STEPS = {
    "shrinking steps": ([0.0, 2.0, 3.0], geometric(2.0, 0.5), 0.5),
    "growing steps": ([0.0, 1.0, 3.0], geometric(2.0 / RATIO_CAP, RATIO_CAP), RATIO_CAP),
    "equal steps": ([0.0, 1.0, 2.0], geometric(1.0 / RATIO_CAP, RATIO_CAP), RATIO_CAP),
    "first step zero": ([1.0, 1.0, 2.0], geometric(1.0 / RATIO_CAP, RATIO_CAP), RATIO_CAP),
    "complex steps": ([0j, 2j, 2 + 2j], max(geometric(2.0 / RATIO_CAP, -1j * RATIO_CAP), 1.0), RATIO_CAP),
    "all equal": ([5.0, 5.0, 5.0], 0.0, 0.0),
}


@pytest.mark.parametrize("name", STEPS)
def test_steps(name):
    # expect the capped ratio, keeping its angle, wherever the steps do not shrink
    values, expected, ratio = STEPS[name]
    bound, found = remaining(values)
    print(f"\n  {name} {values}: bound {bound:.6g}, ratio {found:g}")
    assert bound == pytest.approx(expected, rel=1e-12)
    assert found == pytest.approx(ratio, rel=1e-12)


def test_growing_steps_by_hand():
    # expect 2 / 0.9 times 2.71 / 0.3
    print("\n  steps 1 and 2")
    assert remaining([0.0, 1.0, 3.0])[0] == pytest.approx(542 / 27, rel=1e-12)


def test_reversing_scatter():
    # expect half the step from steps of equal size and opposite sign, in either order
    for values in ([2.0, 2.5, 2.0], [2.0, 1.5, 2.0]):
        bound, found = remaining(values)
        print(f"\n  {values}: bound {bound:.6g}, ratio {found:g}")
        assert bound == pytest.approx(0.25, rel=1e-12)
        assert found == pytest.approx(RATIO_CAP, rel=1e-12)
        assert geometric(0.5 / RATIO_CAP, -RATIO_CAP) < bound


def ringing_means(level, size, ratio, width=WIDTH):
    """Mean of level + size exp(s t) over three equal parts of width, with s complex so that
    the term changes by ratio from one part to the next."""
    piece = width / 3
    rate = cmath.log(ratio) / piece
    return [level + size * (cmath.exp(rate * (index + 1) * piece) - cmath.exp(rate * index * piece))
            / (rate * piece) for index in range(3)]


RINGING_FLOOR = pytest.mark.xfail(strict=True, reason="the floor of half the larger step lies above "
                                                      "the exact bound of a ringing term whose steps "
                                                      "exceed its distance from the limit, so at "
                                                      "q = 0.6 e^(2j) the bound reads 3.5 times the "
                                                      "true distance")


@pytest.mark.parametrize("size, angle", [(0.8, 0.5), pytest.param(0.6, 2.0, marks=RINGING_FLOOR)],
                         ids=["0.8 at 0.5 rad", "0.6 at 2 rad"])
def test_ringing(size, angle):
    # expect the distance of the window mean from the level within 1 % for a complex ratio
    ratio = size * cmath.exp(1j * angle)
    values = ringing_means(1 + 0.5j, 0.01 - 0.02j, ratio)
    true = abs(sum(values) / 3 - (1 + 0.5j))
    bound, found = remaining(values)
    print(f"\n  ratio {size:g} at {angle:g} rad: bound {bound:.6g}, true {true:.6g}, "
          f"ratio found {found:.4f}")
    assert found == pytest.approx(size, rel=1e-6)
    assert bound == pytest.approx(true, rel=0.01)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, 2.0, 3.0, 4.0], []], ids=["two", "four", "none"])
def test_wrong_count(values):
    print(f"\n  {len(values)} values")
    with pytest.raises(ValueError):
        remaining(values)


@pytest.mark.xfail(strict=True, reason="three parts fit one decaying term; a second, slower one is understated")
def test_two_modes():
    # expect the bound to cover a fast term and a slower one, both below the ratio cap
    terms = [(1.0, tau_for(0.05)), (0.3, tau_for(0.7))]
    values = part_means(0.0, terms)
    true = abs(sum(values) / 3)
    bound, found = remaining(values)
    print(f"\n  ratios 0.05 and 0.7: bound {bound:.6g}, true {true:.6g}, ratio found {found:.4f}")
    assert bound >= true


@pytest.mark.xfail(strict=True, reason="the ratio is capped at 0.9, so a term that decays more slowly "
                                       "than that from part to part is understated")
def test_slow_decay():
    # expect the bound to cover one term that decays by 0.95 a part
    values = part_means(0.0, [(1.0, tau_for(0.95))])
    true = abs(sum(values) / 3)
    bound, found = remaining(values)
    print(f"\n  ratio 0.95: bound {bound:.6g}, true {true:.6g}, ratio found {found:.4f}")
    assert bound >= true


# phasor

TONES = {1: (0.3, 0.4), 2: (0.1, -1.2), 3: (0.05, 2.5)}


def test_phasor_tones():
    # expect each tone's amplitude and phase, with the window ends inside grid steps
    times = uneven_grid(0.0, 22 * PERIOD, PERIOD / 1000)
    values = [0.2 + sum(size * math.cos(2 * math.pi * harmonic * FCLK * time + phase)
                        for harmonic, (size, phase) in TONES.items()) for time in times]
    begin = 0.37 * PERIOD
    for harmonic, (size, phase) in TONES.items():
        found = phasor(times, values, harmonic * FCLK, begin, begin + 21 * PERIOD)
        print(f"\n  {harmonic} fclk: {abs(found):.6f} V at {cmath.phase(found):+.6f} rad, "
              f"given {size} V at {phase:+g} rad")
        assert abs(found) == pytest.approx(size, abs=1e-4)
        assert cmath.phase(found) == pytest.approx(phase, abs=1e-4)


def straight_lines(times, values, time):
    position = min(max(bisect.bisect_right(times, time) - 1, 0), len(times) - 2)
    t0, t1 = times[position], times[position + 1]
    return values[position] + (values[position + 1] - values[position]) * (time - t0) / (t1 - t0)


def simpson(function, begin, end, steps=20000):
    width = (end - begin) / steps
    total = function(begin) + function(end)
    for index in range(1, steps):
        total += (4 if index % 2 else 2) * function(begin + index * width)
    return total * width / 3


@pytest.mark.parametrize("frequency, begin, end", [(FCLK, 0.0, 3 * PERIOD),
                                                   (2 * FCLK, 0.1 * PERIOD, 2.9 * PERIOD),
                                                   (0.3 * FCLK, 0.5 * PERIOD, 2 * PERIOD)],
                         ids=["fclk", "2 fclk", "0.3 fclk"])
def test_phasor_exact(frequency, begin, end):
    # expect the integral of the straight lines through a few samples, with long steps
    generator = random.Random(5)
    times = sorted([0.0, 3 * PERIOD] + [generator.uniform(0, 3 * PERIOD) for _ in range(10)])
    values = [generator.uniform(-1, 1) for _ in times]
    omega = 2 * math.pi * frequency
    real = simpson(lambda time: straight_lines(times, values, time) * math.cos(omega * time), begin, end)
    imaginary = simpson(lambda time: -straight_lines(times, values, time) * math.sin(omega * time), begin, end)
    direct = 2 * complex(real, imaginary) / (end - begin)
    found = phasor(times, values, frequency, begin, end)
    print(f"\n  {frequency / 1e6:g} MHz: {found:.6f} against {direct:.6f}")
    assert abs(found - direct) < 1e-6


# analysis time

ANALYSIS = "Total analysis time (seconds) = {}\n"


def cpu_log(folder, *values, prefix="fclk = 3E+08\n"):
    path = folder / "run.log"
    path.write_text(prefix + "".join(ANALYSIS.format(value) for value in values) + "CPU 1.2 user\n")
    return path


@pytest.mark.parametrize("values, runs, expected", [(["48.1"], 1, 48.1),
                                                    (["12.5", "0.75", "1E+02"], 3, 113.25)],
                         ids=["one run", "three runs"])
def test_cpu(tmp_path, values, runs, expected):
    # expect the runs' analysis times summed
    print(f"\n  {runs} runs: {', '.join(values)}")
    assert read_cpu(cpu_log(tmp_path, *values), runs, Refused) == pytest.approx(expected, rel=1e-12)


CPU_FAULTS = {
    "no line": ([], 1),
    "two lines for one run": (["48.1", "48.1"], 1),
    "two lines for three runs": (["48.1", "48.1"], 3),
    "garbled": (["48..1"], 1),
    "unit after value": (["48.1 s"], 1),
    "no value": ([""], 1),
    "two values": (["48.1 = 2"], 1),
    "not finite": (["1e999"], 1),
    "nan": (["nan"], 1),
    "negative": (["-48.1"], 1),
    "underscore": (["4_8.1"], 1),
    "infinity": (["inf"], 1),
    "exponent without digits": (["48.1e"], 1),
}


@pytest.mark.parametrize("name", CPU_FAULTS)
def test_cpu_fault(tmp_path, name):
    values, runs = CPU_FAULTS[name]
    print(f"\n  {name}: {values}, {runs} runs")
    with pytest.raises(Refused) as refusal:
        read_cpu(cpu_log(tmp_path, *values), runs, Refused)
    print(f"  {refusal.value}")


def test_cpu_no_log(tmp_path):
    print("\n  no run.log")
    with pytest.raises(Refused):
        read_cpu(tmp_path / "run.log", 1, Refused)


# window

def logged(periods, start=START):
    return {"fclk": FCLK, "window_start": start, "window_stop": start + periods * PERIOD}


@pytest.mark.parametrize("periods, multiple, count", [(2.995, 1, 3), (3, 3, 3), (21.005, 3, 21),
                                                      (20.995, 3, 21), (20, 1, 20), (21, 3, 21)])
def test_span(periods, multiple, count):
    # expect whole periods inside the data, counted to the nearest
    # The data starts 2 periods early, as wrdata writes the whole transient.
    times = uneven_grid(START - 2 * PERIOD, START + periods * PERIOD, MEAN_STEP)
    begin, end, found = span("gain.txt", times, logged(periods), multiple, Refused)
    print(f"\n  {periods:g} periods, multiple {multiple}: {found} periods from {begin * 1e9:.4f} ns "
          f"to {end * 1e9:.4f} ns")
    assert found == count
    assert (end - begin) / PERIOD == pytest.approx(count, abs=1e-9)
    assert times[0] <= begin and end <= times[-1]


SPAN_FAULTS = {
    "2.985 periods": (2.985, 1, "at least 3"),
    "2 periods": (2, 1, "at least 3"),
    "5 periods in 6 parts": (5, 6, "at least 6"),
    "21.02 periods": (21.02, 3, "not a whole number"),
    "20.985 periods": (20.985, 3, "not a whole number"),
    "20 periods in 3 parts": (20, 3, "3 equal parts"),
}


@pytest.mark.parametrize("name", SPAN_FAULTS)
def test_span_fault(name):
    periods, multiple, message = SPAN_FAULTS[name]
    times = uneven_grid(START, START + periods * PERIOD, MEAN_STEP)
    print(f"\n  {name}:")
    with pytest.raises(Refused, match=message) as refusal:
        span("gain.txt", times, logged(periods), multiple, Refused)
    print(f"  {refusal.value}")


@pytest.mark.parametrize("settle", [91, 92])
def test_span_printed_window(settle):
    # expect the window printed to six digits to give 21 whole periods within the data
    start, stop = settle * PERIOD, (settle + 21) * PERIOD
    times = uneven_grid(start - 2 * PERIOD, stop, MEAN_STEP)
    window = {"fclk": FCLK, "window_start": float(f"{start:.6G}"), "window_stop": float(f"{stop:.6G}")}
    begin, end, count = span("gain.txt", times, window, 3, Refused)
    print(f"\n  window {window['window_start']:g} s to {window['window_stop']:g} s, data to "
          f"{times[-1]:g} s: {count} periods from {begin:.9g} s to {end:.9g} s")
    assert count == 21
    assert times[0] <= begin and end <= times[-1]
    assert abs(begin - start) < 1e-3 * PERIOD and abs(end - stop) < 1e-3 * PERIOD
    assert (end - begin) / PERIOD == pytest.approx(21, abs=1e-9)


def test_span_data_at_window_start():
    # expect a refusal when the data holds 20.995 periods and no more, counted as 21
    times = uneven_grid(START, START + 20.995 * PERIOD, MEAN_STEP)
    print("\n  data and window of 20.995 periods")
    with pytest.raises(Refused, match="holds no 21 whole clock periods") as refusal:
        span("gain.txt", times, logged(20.995), 3, Refused)
    print(f"  {refusal.value}")


@pytest.mark.parametrize("short", [1e-7, 1e-5], ids=["1e-7 periods short", "1e-5 periods short"])
def test_span_whole_periods(short):
    # expect data 1e-7 periods short of 21 to pass and 1e-5 periods short to be refused
    times = uneven_grid(START + short * PERIOD, START + 21 * PERIOD, MEAN_STEP)
    print(f"\n  data starts {short:g} periods into a window of 21")
    if short < 1e-6:
        begin, end, count = span("gain.txt", times, logged(21), 3, Refused)
        print(f"  {count} periods, {(end - begin) / PERIOD:.9f} spanned")
        assert count == 21
        assert (end - begin) / PERIOD == pytest.approx(21, abs=1e-6)
        return
    with pytest.raises(Refused, match="holds no 21 whole clock periods") as refusal:
        span("gain.txt", times, logged(21), 3, Refused)
    print(f"  {refusal.value}")


def test_span_long_first_step():
    # expect a refusal when a first step of 0.6 periods starts the data half a period late
    times = [START + 0.5 * PERIOD] + uneven_grid(START + 1.1 * PERIOD, START + 21 * PERIOD, MEAN_STEP)
    print("\n  data from half a period into a window of 21, first step 0.6 periods")
    with pytest.raises(Refused, match="holds no 21 whole clock periods") as refusal:
        span("gain.txt", times, logged(21), 3, Refused)
    print(f"  {refusal.value}")


@pytest.mark.parametrize("early, late", [(0.0, 0.5), (0.5, 0.0)], ids=["short end", "late start"])
def test_span_short_data(early, late):
    times = uneven_grid(START + late * PERIOD, START + (21 - early) * PERIOD, MEAN_STEP)
    print(f"\n  data starts {late} and ends {early} periods inside the window")
    with pytest.raises(Refused, match="short of the window"):
        span("gain.txt", times, logged(21), 3, Refused)


def test_parts():
    # expect three equal parts that join end to end
    pieces = parts(START, START + WIDTH)
    print(f"\n  {', '.join(f'{low * 1e9:.3f} to {high * 1e9:.3f} ns' for low, high in pieces)}")
    assert len(pieces) == 3
    assert pieces[0][0] == START and pieces[-1][1] == START + WIDTH
    assert pieces[0][1] == pieces[1][0] and pieces[1][1] == pieces[2][0]
    for low, high in pieces:
        assert (high - low) / PERIOD == pytest.approx(7, abs=1e-9)


@pytest.mark.parametrize("text, message", [("fclk = 0\nwindow_start = 3E-07\nwindow_stop = 3.7E-07\n",
                                            "not positive"),
                                           ("fclk = 3E+08\nwindow_start = 3E-07\nwindow_stop = 3E-07\n",
                                            "not after")],
                         ids=["fclk zero", "empty window"])
def test_window_fault(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    print(f"\n  {message}")
    with pytest.raises(Refused, match=message):
        read_window(path, Refused)
