# Filter gain post script tests

import json
import math
import re
from pathlib import Path

import pytest

from post_cases import (check_refused, falling_time, replace_line, run_script, set_values, short_row,
                        uneven_grid, wrdata, write_files)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "gain.py"
RUN_LOG = (ROOT / "tests" / "cases" / "gain_run.txt").read_text()
PREDICTIONS = "designs/npath300/predictions.json"

FCLK = 300e6
PERIODS = 21
SETTLING_PERIODS = 90
PIN = 0.1
OUT = PIN * 10 ** (10 / 20)
RIPPLE = {2: 0.05, 3: 0.05, 4: 0.05, 8: 0.05}
PREDICTED = {"gain_100_db": 10.3, "gain_300_db": 10.2, "gain_500_db": 9.4}
SETTLED_DB = 0.05
CPU = "cpu_s = 48.10\n"
MEAN_STEP = 1 / (FCLK * 200)


def window(fclk=FCLK, periods=PERIODS):
    start = SETTLING_PERIODS / fclk
    return start, start + periods / fclk


def tone(times, amplitude, harmonic=1, phase=0.0, fclk=FCLK):
    omega = 2 * math.pi * harmonic * fclk
    return [amplitude * math.cos(omega * time + phase) for time in times]


def filtered(times, amplitude=OUT, ripple=RIPPLE, fclk=FCLK):
    """Output tone with an offset and ripple at the clock harmonics."""
    columns = [tone(times, amplitude, 1, 0.7, fclk)]
    columns += [tone(times, size, harmonic, 0.3 * harmonic, fclk) for harmonic, size in ripple.items()]
    return [0.01 + sum(values) for values in zip(*columns)]


def run_log(fclk=FCLK, start=None, stop=None):
    """The case log with the clock and window printed to six digits, as ngspice does."""
    default_start, default_stop = window(fclk)
    start = default_start if start is None else start
    stop = default_stop if stop is None else stop
    return set_values(RUN_LOG, fclk=f"{fclk:.6G}", window_start=f"{start:.6G}", window_stop=f"{stop:.6G}")


def predictions(entry=PREDICTED, corner="tt"):
    return json.dumps({"generated_by": {"npath": "atalaya size npath"},
                       "npath": {corner: entry, "ss_hot": PREDICTED}})


def standard_data(fclk=FCLK, periods=PERIODS, out_amplitude=OUT):
    start, stop = window(fclk, periods)
    times = uneven_grid(start, stop, 1 / (fclk * 200))
    return wrdata(times, tone(times, PIN, fclk=fclk), filtered(times, out_amplitude, fclk=fclk))


DEFAULT_DATA = standard_data()


def run_post(folder, data=DEFAULT_DATA, log=None, table=None, corner="tt", fclk="3e+08",
             arguments=None, signoff_dir=True):
    """Run the script on folder as signoff would. A data of None, or a log or table of False,
    leaves that file out."""
    write_files(folder, {"gain.txt": data, "run.log": run_log() if log is None else log,
                         "predictions.json": predictions() if table is None else table})
    if arguments is None:
        arguments = [str(folder / "predictions.json")]
    return run_script(SCRIPT, arguments, SIGNOFF_DIR=str(folder) if signoff_dir else None,
                      SIGNOFF_CORNER=corner, SIGNOFF_FCLK=fclk)


# measurement

def test_one_point(tmp_path):
    # expect 10 dB with ripple of 0.05 V at 2, 3, 4 and 8 fclk on out
    print("\n  pin 0.1 V, out 0.316 V at 300 MHz, ripple at 2, 3, 4, 8 fclk, uneven steps")
    done, figures = run_post(tmp_path)
    assert done.returncode == 0
    assert set(figures) == {"cpu_s", "gain_db", "gain_error_db"}
    assert done.stdout.startswith(CPU)
    assert figures["cpu_s"] == 48.1
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.2, abs=0.01)
    assert "void" not in done.stderr


@pytest.mark.parametrize("flag, expected", [([], 0.2), (["--schematic"], 0.7)])
def test_schematic_view(tmp_path, flag, expected):
    # expect --schematic to take the gain of the schematic view, and the layout view without it
    table = json.dumps({"npath": {"tt": PREDICTED},
                        "npath_schematic": {"tt": {**PREDICTED, "gain_300_db": 10.7}}})
    done, figures = run_post(tmp_path, table=table,
                             arguments=[str(tmp_path / "predictions.json"), *flag])
    print(f"\n  {' '.join(flag) or 'layout view'}: gain_error_db {figures.get('gain_error_db')}")
    assert done.returncode == 0, done.stderr
    assert figures["gain_error_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("flag", [["--schematics"], ["--schematic", "--schematic"]])
def test_garbled_view_flag_fails(tmp_path, flag):
    done, figures = run_post(tmp_path, arguments=[str(tmp_path / "predictions.json"), *flag])
    assert done.returncode != 0
    assert "usage" in done.stderr and "gain_db" not in figures


def test_schematic_view_missing_fails(tmp_path):
    done, figures = run_post(tmp_path, arguments=[str(tmp_path / "predictions.json"), "--schematic"])
    assert done.returncode != 0
    assert "npath_schematic" in done.stderr


def test_project_predictions(tmp_path):
    # expect the project's own file, read from the root as the bench line gives it
    entry = json.loads((ROOT / PREDICTIONS).read_text())["npath"]["tt"]
    print(f"\n  {PREDICTIONS}, tt predicts {entry['gain_300_db']} dB at 300 MHz")
    done, figures = run_post(tmp_path, table=False, arguments=[PREDICTIONS])
    assert done.returncode == 0
    assert figures["gain_error_db"] == pytest.approx(abs(entry["gain_300_db"] - 10.0), abs=0.01)


def test_wrong_bin(tmp_path):
    # expect -60 dB from a 0.1 mV tone, never the -6 dB of the ripple at 2 fclk and above
    # The grid is finer here because the straight lines through 50 mV at 8 fclk put some
    # microvolts into the fclk bin at 200 steps a period, which would move the parts apart.
    start, stop = window()
    times = uneven_grid(start, stop, 1 / (FCLK * 2000))
    data = wrdata(times, tone(times, PIN), filtered(times, 1e-4))
    print("\n  out holds 0.1 mV at fclk and 50 mV at 2, 3, 4 and 8 fclk")
    done, figures = run_post(tmp_path, data=data)
    assert done.returncode == 0
    assert figures["gain_db"] < -50
    assert figures["gain_db"] == pytest.approx(-60.0, abs=0.1)


def test_data_before_window(tmp_path):
    # expect only the window to count when the file holds the whole transient
    start, stop = window()
    times = uneven_grid(0.0, stop, MEAN_STEP)
    out = [value if time >= start else 0.0 for time, value in zip(times, filtered(times))]
    print("\n  data from 0 s, out silent before window_start")
    done, figures = run_post(tmp_path, data=wrdata(times, tone(times, PIN), out))
    assert done.returncode == 0
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("pin_sign, out_sign", [(1, -1), (-1, 1), (-1, -1)],
                         ids=["out inverted", "pin inverted", "both inverted"])
def test_inverted(tmp_path, pin_sign, out_sign):
    # expect the magnitude, whatever the sign of either side
    start, stop = window()
    times = uneven_grid(start, stop, MEAN_STEP, 3)
    data = wrdata(times, tone(times, pin_sign * PIN), filtered(times, out_sign * OUT))
    print(f"\n  pin sign {pin_sign:+d}, out sign {out_sign:+d}")
    done, figures = run_post(tmp_path, data=data)
    assert done.returncode == 0
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.01)


def test_double_amplitude(tmp_path):
    # expect twice the out tone to add 20 log10(2) dB
    print("\n  out 0.316 V, then 0.632 V")
    done, single = run_post(tmp_path)
    doubled, double = run_post(tmp_path, data=standard_data(out_amplitude=2 * OUT))
    assert done.returncode == 0 and doubled.returncode == 0
    assert double["gain_db"] - single["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("fclk, key", [(100e6, "gain_100_db"), (300e6, "gain_300_db"),
                                       (500e6, "gain_500_db")])
def test_prediction_per_clock(tmp_path, fclk, key):
    # expect each clock to take its own key
    print(f"\n  fclk {fclk / 1e6:g} MHz against {key} = {PREDICTED[key]}")
    done, figures = run_post(tmp_path, data=standard_data(fclk), log=run_log(fclk), fclk=f"{fclk:g}")
    assert done.returncode == 0
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(abs(PREDICTED[key] - 10.0), abs=0.01)


@pytest.mark.parametrize("offset", [1.51, -1.51], ids=["predicted above", "predicted below"])
def test_error_magnitude(tmp_path, offset):
    # expect 1.51 printed either way, because signoff judges it against 1.5
    table = predictions({**PREDICTED, "gain_300_db": 10.0 + offset})
    print(f"\n  prediction {10.0 + offset:g} dB against 10 dB")
    done, figures = run_post(tmp_path, table=table)
    assert done.returncode == 0
    assert figures["gain_error_db"] == pytest.approx(1.51, abs=0.005)


def run_at(folder, fclk, entry=PREDICTED, **options):
    """Run the script on a run at fclk against one corner's predictions."""
    return run_post(folder, data=standard_data(fclk), log=run_log(fclk), fclk=f"{fclk:g}",
                    table=predictions(entry), **options)


@pytest.mark.parametrize("fclk, entry, held", [
    (200e6, PREDICTED, ", only at 100, 300, 500 MHz"),
    (300e6, {"gain_100_db": 10.3, "gain_500_db": 9.4}, ", only at 100, 500 MHz"),
    (300.33e6, PREDICTED, ", only at 100, 300, 500 MHz"),
    (300e6, {"bw_mhz": 8.0}, " or any other clock"),
], ids=["200 MHz", "300 MHz not held", "0.11 % from 300 MHz", "no gain key"])
def test_clock_not_predicted(tmp_path, fclk, entry, held):
    # expect gain_db, then an error that names the clock and the clocks held
    print(f"\n  fclk {fclk / 1e6:g} MHz against {', '.join(entry)}")
    done, figures = run_at(tmp_path, fclk, entry)
    print(f"  {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode == 1
    assert set(figures) == {"cpu_s", "gain_db"}
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert f"gain post: error: {tmp_path / 'predictions.json'} holds no gain prediction of corner " \
           f"tt at fclk {fclk / 1e6:g} MHz{held}" in done.stderr


def test_unsettled_clock_not_predicted(tmp_path):
    # expect the missing prediction to fail a void run too
    fclk = 200e6
    start, stop = window(fclk)
    times = uneven_grid(start, stop, 1 / (fclk * 200))
    out = [(1 + 0.02 * (time - start) / (stop - start)) * value
           for time, value in zip(times, tone(times, OUT, 1, 0.7, fclk))]
    data = wrdata(times, tone(times, PIN, fclk=fclk), out)
    print("\n  fclk 200 MHz, out rising 2 % over the window")
    done, figures = run_post(tmp_path, data=data, log=run_log(200e6), fclk="2e+08")
    assert done.returncode == 1
    assert done.stdout == CPU
    assert "void" in done.stderr and "at fclk 200 MHz, only at 100, 300, 500 MHz" in done.stderr


@pytest.mark.parametrize("fclk, key", [(200e6, "gain_200_db"), (137.5e6, "gain_137.5_db"),
                                       (300.27e6, "gain_300_db")],
                         ids=["200 MHz", "137.5 MHz", "0.09 % from 300 MHz"])
def test_prediction_at_own_clock(tmp_path, fclk, key):
    # expect a design sized at another clock to find its own key
    entry = {**PREDICTED, key: 11.1}
    print(f"\n  fclk {fclk / 1e6:g} MHz against {key} = 11.1")
    done, figures = run_at(tmp_path, fclk, entry)
    assert done.returncode == 0
    assert figures["gain_error_db"] == pytest.approx(1.1, abs=0.01)
    assert f"({key})" in done.stderr


@pytest.mark.parametrize("fclk, expected", [(300e6, 0.2), (30e6, 5.0), (300.2e6, 1.0)],
                         ids=["300 MHz", "30 MHz", "300.2 MHz"])
@pytest.mark.parametrize("reverse", [False, True], ids=["rising keys", "falling keys"])
def test_nearest_key(tmp_path, fclk, expected, reverse):
    # expect the nearest clock's key whichever comes first in the file
    keys = [("gain_30_db", 5.0), ("gain_300_db", 10.2), ("gain_300.2_db", 11.0)]
    entry = dict(reversed(keys) if reverse else keys)
    print(f"\n  fclk {fclk / 1e6:g} MHz against {', '.join(f'{k} = {v}' for k, v in entry.items())}")
    done, figures = run_at(tmp_path, fclk, entry)
    assert done.returncode == 0
    assert figures["gain_error_db"] == pytest.approx(expected, abs=0.01)


def test_clock_within_tolerance(tmp_path):
    # expect a parameter 0.05 % from the printed clock to pass
    print("\n  SIGNOFF_FCLK 300.15 MHz, run prints 300 MHz")
    done, figures = run_post(tmp_path, fclk="3.0015e+08")
    assert done.returncode == 0
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("periods", [3, 12, 27])
def test_other_window(tmp_path, periods):
    # expect any multiple of 3 periods to measure, in three parts of equal gain
    start, stop = window(periods=periods)
    print(f"\n  window of {periods} periods")
    done, figures = run_post(tmp_path, data=standard_data(periods=periods), log=run_log(stop=stop))
    assert done.returncode == 0
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert f"{periods} periods from" in done.stderr
    assert re.search(r"parts 10\.00\d\d, 10\.00\d\d, 10\.00\d\d dB", done.stderr)


def test_window_not_whole(tmp_path):
    # expect an error for 21.5 periods
    start, stop = window(periods=21.5)
    print("\n  window of 21.5 periods")
    done, figures = run_post(tmp_path, data=standard_data(periods=21.5), log=run_log(stop=stop))
    assert done.returncode == 1
    assert done.stdout == ""
    assert "not a whole number" in done.stderr


# settling

def settling_db(stderr):
    """The settling bound that the script reports on stderr, or None."""
    found = re.search(r"settling within (\S+) dB", stderr)
    return float(found[1]) if found else None


def rising(times, begin, end, rise):
    """Output tone whose amplitude rises along a line by rise over the window."""
    carrier = tone(times, OUT, 1, 0.7)
    return [(1 + rise * (time - begin) / (end - begin)) * value for time, value in zip(times, carrier)]


def line_bound_db(rise):
    """Settling bound in dB of a gain that rises along a line by rise over the window.

    The parts step by rise / 3 each, so the ratio is capped at 0.9 and the first step taken as
    the second over 0.9.
    """
    first = rise / 3 / 0.9
    bound = first * (1 + 0.9 + 0.81) / (3 * (1 - 0.9))
    return -20 * math.log10(1 - bound / (1 + rise / 2))


@pytest.mark.parametrize("rise", [0.002, 0.015, 0.02], ids=["0.2 %", "1.5 %", "2 %"])
def test_unsettled(tmp_path, rise):
    # expect both figures void and cpu_s alone on stdout
    start, stop = window()
    times = uneven_grid(start, stop, MEAN_STEP)
    data = wrdata(times, tone(times, PIN), rising(times, start, stop, rise))
    print(f"\n  out rising {100 * rise:g} % along a line over the window, bound "
          f"{line_bound_db(rise):.4f} dB")
    done, figures = run_post(tmp_path, data=data)
    assert done.returncode == 0
    assert done.stdout == CPU
    assert settling_db(done.stderr) == pytest.approx(line_bound_db(rise), rel=0.02)
    assert settling_db(done.stderr) > SETTLED_DB
    assert "gain_db and gain_error_db void" in done.stderr
    assert "has not settled" in done.stderr


def test_slow_drift(tmp_path):
    # expect a drift of 0.1 % over the window to pass with a bound of 0.029 dB
    # The tone's negative-frequency half moves each part a little, so the bound is held to 2 %.
    start, stop = window()
    times = uneven_grid(start, stop, MEAN_STEP)
    data = wrdata(times, tone(times, PIN), rising(times, start, stop, 0.001))
    print(f"\n  out rising 0.1 % along a line over the window, bound {line_bound_db(0.001):.4f} dB")
    done, figures = run_post(tmp_path, data=data)
    assert done.returncode == 0
    assert settling_db(done.stderr) == pytest.approx(line_bound_db(0.001), rel=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(OUT * 1.0005 / PIN), abs=0.005)


def decaying(times, begin, size, tau):
    """Output tone with ripple, its amplitude settling as 1 - size exp(-(t - begin) / tau)."""
    carrier = tone(times, OUT, 1, 0.7)
    return [other + (1 - size * math.exp(-(time - begin) / tau)) * value
            for time, value, other in zip(times, carrier, filtered(times, 0.0))]


def settling_run(folder, ratio, left_db):
    """Run an out tone that decays by ratio a part, its window mean left_db below its limit."""
    start, stop = window()
    width = stop - start
    tau = width / 3 / math.log(1 / ratio)

    # size the decay so the window mean lies left_db below the limit
    shortfall = 1 - 10 ** (-left_db / 20)
    size = shortfall / (tau / width * (1 - math.exp(-width / tau)))
    times = uneven_grid(start, stop, MEAN_STEP)
    data = wrdata(times, tone(times, PIN), decaying(times, start, size, tau))
    print(f"\n  tau {tau * 1e9:.2f} ns (ratio {ratio:g} a part), size {size:.5f}, "
          f"window mean {left_db:g} dB below the limit")
    done, figures = run_post(folder, data=data)
    estimate = settling_db(done.stderr)
    print(f"  bound {estimate} dB, true {left_db:g} dB, limit {SETTLED_DB:g} dB")
    return done, figures, estimate


@pytest.mark.parametrize("ratio", [0.2, 0.8])
def test_settling_above_limit(tmp_path, ratio):
    # expect a void with 0.055 dB left to settle
    # The bound can read up to 3 % low here, from the tone's negative-frequency half at the
    # short tau and from the uneven grid at the ratio of 0.8.
    done, figures, estimate = settling_run(tmp_path, ratio, 0.055)
    assert done.returncode == 0
    assert estimate == pytest.approx(0.055, abs=0.003)
    assert done.stdout == CPU
    assert "gain_db and gain_error_db void" in done.stderr


@pytest.mark.parametrize("ratio", [0.2, 0.8])
def test_settling_below_limit(tmp_path, ratio):
    # expect the window's own gain, 0.045 dB under the settled 10 dB
    done, figures, estimate = settling_run(tmp_path, ratio, 0.045)
    assert done.returncode == 0
    assert estimate == pytest.approx(0.045, abs=0.003)
    assert set(figures) == {"cpu_s", "gain_db", "gain_error_db"}
    assert figures["gain_db"] == pytest.approx(10.0 - 0.045, abs=0.005)
    assert figures["gain_db"] > 10.0 - SETTLED_DB


# failures

def short_data():
    start, stop = window()
    times = uneven_grid(start, stop - 3 / FCLK, MEAN_STEP)
    return wrdata(times, tone(times, PIN), filtered(times))


def silent_pin():
    start, stop = window()
    times = uneven_grid(start, stop, MEAN_STEP)
    return wrdata(times, [0.0] * len(times), filtered(times))


def periods_only(periods):
    start, stop = window(periods=periods)
    times = uneven_grid(start, stop, MEAN_STEP)
    return dict(data=wrdata(times, tone(times, PIN), filtered(times)), log=run_log(stop=stop))


def analysis_time(value):
    """The case log with its analysis time line given a new value."""
    text, count = re.subn(r"(?m)^(Total analysis time \(seconds\) = ).*$", rf"\g<1>{value}", run_log())
    assert count == 1
    return text


FIRST_VALUE = DEFAULT_DATA.splitlines()[40].split()[1]
HEADER = DEFAULT_DATA.splitlines(keepends=True)[0]
FAILURES = {
    "no gain.txt": dict(data=None),
    "empty file": dict(data=""),
    "header only": dict(data=HEADER),
    "missing column": dict(data=DEFAULT_DATA.replace("out", "vout", 1)),
    "repeated column": dict(data=DEFAULT_DATA.replace("pin", "out", 1)),
    "short row": dict(data=short_row(DEFAULT_DATA)),
    "garbled row": dict(data=replace_line(DEFAULT_DATA, 40, FIRST_VALUE, FIRST_VALUE.replace("e", "x"))),
    "value not finite": dict(data=replace_line(DEFAULT_DATA, 40, FIRST_VALUE, "1e999")),
    "nan value": dict(data=replace_line(DEFAULT_DATA, 40, FIRST_VALUE, "nan")),
    "non-rising time": dict(data=falling_time(DEFAULT_DATA, 100)),
    "data short of window": dict(data=short_data()),
    "one period": periods_only(1),
    "20 periods": periods_only(20),
    "stop before start": dict(log=run_log(start=4e-7)),
    "silent pin": dict(data=silent_pin()),
    "no run.log": dict(log=False),
    "missing fclk": dict(log=re.sub(r"(?m)^fclk = .*\n", "", run_log())),
    "missing window_start": dict(log=re.sub(r"(?m)^window_start = .*\n", "", run_log())),
    "missing window_stop": dict(log=re.sub(r"(?m)^window_stop = .*\n", "", run_log())),
    "garbled fclk": dict(log=run_log().replace("fclk = 3E+08", "fclk = 3E+0.8")),
    "fclk twice": dict(log=run_log() + "fclk = 3E+08\n"),
    "no analysis time": dict(log=re.sub(r"(?m)^Total analysis time.*\n", "", run_log())),
    "analysis time twice": dict(log=run_log() + "Total analysis time (seconds) = 12.5\n"),
    "garbled analysis time": dict(log=analysis_time("48..1")),
    "negative analysis time": dict(log=analysis_time("-48.1")),
    "SIGNOFF_FCLK unset": dict(fclk=None),
    "SIGNOFF_FCLK garbled": dict(fclk="300 MHz"),
    "SIGNOFF_FCLK 0.2 % off": dict(fclk="3.006e+08"),
    "SIGNOFF_FCLK other clock": dict(fclk="1e+08"),
    "SIGNOFF_DIR unset": dict(signoff_dir=False),
    "SIGNOFF_CORNER unset": dict(corner=None),
    "no predictions": dict(table=False),
    "garbled predictions": dict(table=predictions()[:-2]),
    "no npath table": dict(table=json.dumps({"ota": {"tt": {}}})),
    "unknown corner": dict(corner="ff_hot"),
    "clock key garbled": dict(table=predictions({**PREDICTED, "gain_3x0_db": 10.2})),
    "clock key zero": dict(table=predictions({**PREDICTED, "gain_0_db": 10.2})),
    "clock key negative": dict(table=predictions({**PREDICTED, "gain_-300_db": 10.2})),
    "clock key infinite": dict(table=predictions({**PREDICTED, "gain_1e999_db": 10.2})),
    "key not a number": dict(table=predictions({**PREDICTED, "gain_300_db": "10.2"})),
    "key true": dict(table=predictions({**PREDICTED, "gain_300_db": True})),
    "no argument": dict(arguments=[]),
}


@pytest.mark.parametrize("name", FAILURES)
def test_failure(tmp_path, name):
    print(f"\n  {name}:")
    done, figures = run_post(tmp_path, **FAILURES[name])
    check_refused(done, "gain")
