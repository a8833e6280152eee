# Core start-up post script tests

import math
import re
import sys
from pathlib import Path

import pytest

from post_cases import check_refused, falling_time, run_script, set_values, short_row, wrdata, write_files

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "core_startup.py"
RUN_LOG = (ROOT / "tests" / "cases" / "core_startup_run.txt").read_text()
sys.path.insert(0, str(SCRIPT.parent))

from settling import settle_time  # noqa: E402

ENABLE_NS = 20.0
FINALS = {"iref": 1e-5, "vcm": 0.5, "cm0": 0.5, "cm1": 0.5, "cm2": 0.5, "cm3": 0.5, "pinp": 0.49, "pinn": 0.49}
COLUMNS = ("time", *FINALS)
FIGURES = ("ref_settle_ns", "vcm_settle_ns", "cm_settle_ns", "pin_settle_ns")


def grid(end_ns, step_ns):
    count = round(end_ns / step_ns)
    return [index * step_ns * 1e-9 for index in range(count + 1)]


def approach(times, final, tau_ns):
    """final * (1 - exp(-t / tau)) from en, and 0 before it."""
    return [final * (1 - math.exp(-max(time * 1e9 - ENABLE_NS, 0) / tau_ns)) for time in times]


def decay(times, final, start, tau_ns):
    """final + start * exp(-t / tau) from en, and final + start before it."""
    return [final + start * math.exp(-max(time * 1e9 - ENABLE_NS, 0) / tau_ns) for time in times]


def waveforms(times, **overrides):
    """Every column settling with 40 ns from en, except those given."""
    columns = {name: approach(times, final, 40.0) for name, final in FINALS.items()}
    columns.update(overrides)
    return {"time": times, **columns}


def table(columns, names=COLUMNS):
    """The wrdata file of the named columns."""
    return wrdata(*(columns[name] for name in names), names=names)


def run_post(folder, log=RUN_LOG, data=None):
    """Run the script on folder as signoff would. A log or data of None leaves that file out."""
    write_files(folder, {"run.log": log, "startup.txt": data})
    return run_script(SCRIPT, SIGNOFF_DIR=str(folder))


DEFAULT_DATA = table(waveforms(grid(1000, 1)))


# settling function

def test_dr16_settled_reference():
    # expect 2.19 us against the settled 4.0, and a void when the run ends at 1.1 us
    def gain(times):
        return [4.0 * (1 - 0.5 * math.exp(-time / 1e-6)) for time in times]

    times = [index * 1e-9 for index in range(3001)]
    print("\n  DR-16 gain over 3 us and over 1.1 us, 0.5 dB band about 4.0")
    settled = settle_time(times, gain(times), 4.0, 0.5, "db")
    print(f"  3 us run settles at {settled * 1e6:.4f} us")
    assert settled == pytest.approx(2.19e-6, abs=0.01e-6)

    short = times[:1101]
    values = gain(short)
    assert 20 * math.log10(values[-1]) > 8
    assert values[-1] == pytest.approx(3.33, abs=0.005)
    assert settle_time(short, values, 4.0, 0.5, "db") is None

    # show the trap of taking the final from the run's own end
    own_end = settle_time(short, values, values[-1], 0.5, "db")
    print(f"  1.1 us run voids, its own end would give {own_end * 1e6:.3f} us")
    assert own_end == pytest.approx(0.853e-6, abs=0.005e-6)


def test_settling_modes():
    times = [0.0, 1.0, 2.0, 3.0]
    print("\n  inside from the start, crossing by interpolation, dB outside at or below 0")
    assert settle_time(times, [1.0, 1.0, 1.0, 1.0], 1.0, 0.1, "absolute") == 0.0
    assert settle_time(times, [0.0, 0.5, 1.0, 1.0], 1.0, 0.1, "absolute") == pytest.approx(1.8)
    assert settle_time(times, [2.0, 1.5, 1.0, 1.0], 1.0, 0.1, "relative") == pytest.approx(1.8)
    assert settle_time(times, [1.0, -1.0, 1.0, 1.0], 1.0, 1.0, "db") == pytest.approx(1 + (1 + 10 ** -0.05) / 2)
    assert settle_time(times, [1.0, 1.0, 1.0, 0.0], 1.0, 6.0, "db") is None
    assert settle_time(times, [1.0, 1.0, 1.0, 1.2], 1.0, 0.1, "absolute") is None


@pytest.mark.parametrize("arguments", [
    ([0.0, 1.0], [1.0], 1.0, 0.1, "absolute"),
    ([0.0], [1.0], 1.0, 0.1, "absolute"),
    ([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], 1.0, 0.1, "absolute"),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1.0, 0.1, "absolute"),
    ([0.0, 1.0], [1.0, math.nan], 1.0, 0.1, "absolute"),
    ([0.0, math.inf], [1.0, 1.0], 1.0, 0.1, "absolute"),
    ([0.0, 1.0], [0.0, 0.0], 0.0, 0.1, "relative"),
    ([0.0, 1.0], [0.0, 0.0], 0.0, 0.1, "db"),
    ([0.0, 1.0], [1.0, 1.0], 1.0, 0.1, "percent"),
], ids=["unequal", "one sample", "time repeats", "time falls", "nan value", "inf time",
        "relative zero", "db zero", "unknown mode"])
def test_settling_refuses(arguments):
    with pytest.raises(ValueError) as error:
        settle_time(*arguments)
    print(f"\n  refused: {error.value}")


# post script

def test_hand_worked(tmp_path):
    # expect 40 ns * ln(50) = 156.48 ns for iref within 2 %
    times = grid(1000, 0.1)
    print("\n  iref approaching 10 uA with 40 ns from en, 0.1 ns grid")
    done, figures = run_post(tmp_path, data=table(waveforms(times)))
    assert done.returncode == 0
    assert set(figures) == set(FIGURES)
    assert figures["ref_settle_ns"] == pytest.approx(40 * math.log(50), abs=1)
    assert figures["vcm_settle_ns"] == pytest.approx(40 * math.log(100), abs=1)
    assert figures["cm_settle_ns"] == pytest.approx(40 * math.log(25), abs=1)
    assert figures["pin_settle_ns"] == pytest.approx(40 * math.log(0.49 / 0.05), abs=1)
    assert "samples" in done.stderr and "voids" not in done.stderr


# figure, waveforms, band about its final
BANDS = {
    "ref_settle_ns": (("iref",), 0.02 * FINALS["iref"]),
    "vcm_settle_ns": (("vcm",), 5e-3),
    "cm_settle_ns": (("cm0", "cm1", "cm2", "cm3"), 20e-3),
    "pin_settle_ns": (("pinp", "pinn"), 50e-3),
}


@pytest.mark.parametrize("factor", [0.9, 1.1], ids=["inside", "past"])
@pytest.mark.parametrize("figure", BANDS)
def test_band_edge(tmp_path, figure, factor):
    # expect the end at factor times the band, so 0.9 settles 200 ns * ln(1 / 0.9) before it
    names, band = BANDS[figure]
    end_ns, tau_ns = 1000.0, 200.0
    start = factor * band * math.exp((end_ns - ENABLE_NS) / tau_ns)
    times = grid(end_ns, 1)
    overrides = {name: decay(times, FINALS[name], start if position % 2 == 0 else -start, tau_ns)
                 for position, name in enumerate(names)}
    print(f"\n  {figure} ends at {factor} times its band")
    done, figures = run_post(tmp_path, data=table(waveforms(times, **overrides)))
    assert done.returncode == 0
    others = [name for name in FIGURES if name != figure]
    assert set(others) <= set(figures)
    if factor < 1:
        expected = end_ns - ENABLE_NS - tau_ns * math.log(1 / factor)
        assert figures[figure] == pytest.approx(expected, abs=0.5)
    else:
        assert figure not in figures
        assert f"core_startup post: {figure} voids: " in done.stderr


@pytest.mark.parametrize("slow, fast", [("cm0", "cm3"), ("cm3", "cm0")], ids=["cm0 slow", "cm3 slow"])
def test_latest_of_four(tmp_path, slow, fast):
    # expect 100 ns * ln(25) from the slow one, whichever it is
    times = grid(1000, 0.5)
    overrides = {slow: approach(times, 0.5, 100.0), fast: approach(times, 0.5, 10.0)}
    print(f"\n  {slow} slow, {fast} fast")
    done, figures = run_post(tmp_path, data=table(waveforms(times, **overrides)))
    assert done.returncode == 0
    assert figures["cm_settle_ns"] == pytest.approx(100 * math.log(25), abs=0.5)


def test_settled_before_enable(tmp_path):
    # expect 0 for a waveform inside its band before en, never a negative time
    times = grid(1000, 1)
    overrides = {"vcm": [0.501] * len(times), "pinp": decay(times, 0.49, 0.03, 10.0),
                 "pinn": decay(times, 0.49, -0.03, 10.0)}
    print("\n  vcm steady from the start, both pins inside 50 mV throughout")
    done, figures = run_post(tmp_path, data=table(waveforms(times, **overrides)))
    assert done.returncode == 0
    assert figures["vcm_settle_ns"] == 0
    assert re.search(r"(?m)^vcm_settle_ns = 0\.00000$", done.stdout)
    assert figures["pin_settle_ns"] == 0
    assert figures["ref_settle_ns"] == pytest.approx(40 * math.log(50), abs=1)


def test_settled_reference_is_used(tmp_path):
    # expect a void when the run ends short of the settled value, whatever its own end
    times = grid(300, 1)
    print("\n  iref with 100 ns from en, run ends at 300 ns")
    done, figures = run_post(tmp_path, data=table(waveforms(times, iref=approach(times, 1e-5, 100.0))))
    assert done.returncode == 0
    assert "ref_settle_ns" not in figures
    assert "core_startup post: ref_settle_ns voids: iref" in done.stderr


HEADER = DEFAULT_DATA.splitlines(keepends=True)[0]
FAILURES = {
    "no run.log": dict(log=None),
    "no startup.txt": dict(data=None),
    "missing final_vcm": dict(log=RUN_LOG.replace("final_vcm = 0.5\n", "")),
    "missing enable_ns": dict(log=RUN_LOG.replace("enable_ns = 20\n", "")),
    "final printed twice": dict(log=RUN_LOG + "final_cm1 = 0.5\n"),
    "garbled number": dict(log=set_values(RUN_LOG, final_pinn="0.4.9")),
    "final not finite": dict(log=set_values(RUN_LOG, final_iref="1e999")),
    "missing column": dict(data=table(waveforms(grid(1000, 1)), [name for name in COLUMNS if name != "cm2"])),
    "short row": dict(data=short_row(DEFAULT_DATA)),
    "garbled row": dict(data=DEFAULT_DATA.replace(" 5.00000000e-08 ", " 5.0000000oe-08 ", 1)),
    "value not finite": dict(data=DEFAULT_DATA.replace(" 5.00000000e-08 ", " 5.0e+999 ", 1)),
    "nan value": dict(data=DEFAULT_DATA.replace(" 5.00000000e-08 ", " nan ", 1)),
    "empty data": dict(data=HEADER),
    "empty file": dict(data=""),
    "non-rising time": dict(data=falling_time(DEFAULT_DATA, 100)),
}


@pytest.mark.parametrize("name", FAILURES)
def test_failure(tmp_path, name):
    print(f"\n  {name}:")
    case = {"data": DEFAULT_DATA, **FAILURES[name]}
    done, figures = run_post(tmp_path, **case)
    check_refused(done, "core_startup")
