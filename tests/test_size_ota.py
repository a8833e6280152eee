# OTA sizing command

import difflib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from atalaya import design, kit, mos, ota
from conftest import CASES, DESIGN, ROOT, apply_case, copy_project

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
PROCESSES = "tt,ss,ff,sf,fs"
LOCKED = ("tt", "ss_hot", "ff_cold", "sf", "fs")
DEFAULT = ("--dc-gain", "50", "--pm", "60", "--load", "1p")
FIGURES = ("dc_gain_db", "ugb_mhz", "pm_deg", "swing_v", "idd_ma")
TIMEOUT = 600


def start(root, *words):
    """Start atalaya size ota in root as a user would, with the copy's own package."""
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.Popen([sys.executable, "-m", "atalaya.cli", "size", "ota", *words], cwd=root,
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)


def finish(process):
    try:
        stdout, stderr = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        raise
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def size_ota(root, *words):
    return finish(start(root, *words))


def written_files(root):
    """Bytes of the design file and of predictions.json, None for a file that is absent."""
    folder = root / "designs" / DESIGN
    return tuple((folder / name).read_bytes() if (folder / name).is_file() else None
                 for name in ("design.toml", "predictions.json"))


def with_tables(target, built):
    root = copy_project(target)
    (root / "build").symlink_to(built / "build", target_is_directory=True)
    return root


def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def size_cases():
    with open(CASES / "size_errors.toml", "rb") as handle:
        return tomllib.load(handle)["case"]


# Shared runs

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A copy of the project with the tables of both devices at every locked corner."""
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the tables can't be built"
    root = copy_project(tmp_path_factory.mktemp("size_ota") / "project")
    print(f"\nsize ota: building tables of {', '.join(DEVICES)} at {PROCESSES} in {root}")
    environment = dict(os.environ, PYTHONPATH=str(root))
    done = subprocess.run([sys.executable, "-m", "atalaya.cli", "lut", "--device", ",".join(DEVICES),
                           "--corners", PROCESSES, "--root", str(root)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode == 0, f"atalaya lut failed:\n{done.stdout}\n{done.stderr}"
    return root


@pytest.fixture(scope="session")
def runs(built, tmp_path_factory):
    """Every full sizing run of this file, started side by side to save time.

    The refusals run in a copy of their own, so they never read a design file that the
    default run is replacing.
    """
    spare = with_tables(tmp_path_factory.mktemp("size_refusals") / "project", built)
    stale = with_tables(tmp_path_factory.mktemp("size_stale") / "project", built)
    (stale / "designs" / DESIGN / "predictions.json").write_text("{garbled\n")
    found = {"spare_root": spare, "spare_before": written_files(spare),
             "stale_root": stale, "stale_before": written_files(stale)}

    # start the refusals next to the first default run
    print("\nsize ota: default request twice, refusals alongside")
    waiting = {
        "gain": start(spare, "--dc-gain", "65", "--pm", "60", "--load", "1p"),
        "phase": start(spare, "--dc-gain", "50", "--pm", "89", "--load", "1p"),
        "gm": start(spare, *DEFAULT, "--gm", "10m"),
        "stale": start(stale, "--dc-gain", "50", "--pm", "60", "--load", "2p"),
    }
    found["first"] = size_ota(built, *DEFAULT)
    found["written"] = written_files(built)
    found.update((name, finish(process)) for name, process in waiting.items())

    # ask 0.5 dB past the best worst-corner gain that the 65 dB run reported
    reached = [float(value) for value in re.findall(r"misses DC gain ([\d.]+) dB", found["gain"].stdout)]
    assert reached, f"the 65 dB run reported no candidate's DC gain:\n{found['gain'].stdout}"
    found["reachable"] = max(reached)
    edge = start(spare, "--dc-gain", f"{found['reachable'] + 0.5 - ota.GAIN_MARGIN:.2f}", "--pm", "60",
                 "--load", "1p")
    found["second"] = size_ota(built, *DEFAULT)
    found["rewritten"] = written_files(built)
    found["edge"] = finish(edge)
    return found


@pytest.fixture(scope="session")
def typical(built, runs):
    assert runs["first"].returncode == 0, runs["first"].stderr
    tables = mos.Tables(built)
    corner = kit.locked_corners(DESIGN, built)["tt"]
    return design.load(DESIGN, built), tables, corner


# Hand calculation at tt

def test_dc_gain_matches_hand_calculation(typical):
    data, tables, corner = typical
    stack = ota.Stack(data, tables, corner)
    point = stack.points

    # find Rn = ro_ncas + Rsn + (gm + gmb)_ncas ro_ncas Rsn, with Rsn = ro_load || ro_cmload
    sn = parallel(point["load"].ro, point["cmload"].ro)
    ncas = point["ncas"]
    r_n = ncas.ro + sn + (ncas.gm + ncas.gmbs) * ncas.ro * sn

    # find the booster gain Ab = gm_booster Rgn of a folded cascode, Rfn = ro_booster || ro_bsource
    fn = parallel(point["booster"].ro, point["bsource"].ro)
    fold = point["bfold"]
    gn = parallel(point["bload"].ro, fold.ro + fn + (fold.gm + fold.gmbs) * fold.ro * fn)
    boost = point["booster"].gm * gn

    # find Rp = ro_pcas + ro_in + (gm_pcas (1 + Ab) + gmb_pcas) ro_pcas ro_in
    pcas, pair = point["pcas"], point["input"]
    r_p = pcas.ro + pair.ro + (pcas.gm * (1 + boost) + pcas.gmbs) * pcas.ro * pair.ro

    # compare A0 = gm_in (Rn || Rp || Rs) with the half circuit at 1 Hz
    r_s = stack.sense()[0]
    hand = 20 * math.log10(pair.gm * parallel(r_n, r_p, r_s))
    model = 20 * math.log10(abs(stack.response([1.0])[0]))
    print(f"\ntt: Rn {r_n / 1e3:.0f} k, Rp {r_p / 1e3:.0f} k, Rs {r_s / 1e3:.0f} k, Ab {boost:.1f}, "
          f"A0 by hand {hand:.2f} dB, from the half circuit {model:.2f} dB")
    assert abs(hand - model) < 0.5


def test_ugb_matches_hand_calculation(typical):
    data, tables, corner = typical
    stack = ota.Stack(data, tables, corner)
    point = stack.points
    pcas, pair = point["pcas"], point["input"]

    # sum the load, sense bypass, cascode drain junctions and their cgd at the output
    bypass = stack.sense()[1]
    output = (stack.load + bypass + stack.mos("pcas").drain_junction(stack.vdd - stack.vcm)
              + stack.mos("ncas").drain_junction(stack.vcm) + pcas.cgd + point["ncas"].cgd)

    # Add the wiring to ground, to the cascode gate and to the NMOS cascode source, all near AC
    # ground at the UGB, and twice the wiring to the other output. The wiring to the pair drain
    # is left out, because the cascode returns its current to the output.
    wires = stack.wiring()
    output += sum(wires.get(("out", end, 1), 0.0) for end in ("ground", "gn", "sn"))
    output += 2 * wires.get(("out", "out", -1), 0.0)

    # Count only the pair current that the unboosted pcas source takes from the pair's ro and
    # the pair drain's capacitance. The booster has run out of gain below the UGB, and with
    # gm ro near 8 the pair's own ro takes about a tenth of the signal current there.
    plain = pair.gm / (2 * math.pi * output) / 1e6
    drain = (stack.junctions()["dn"] + wires.get(("dn", "ground", 1), 0.0) + pcas.charge[2, 2]
             + pair.charge[1, 1])
    source = pcas.gm + pcas.gmbs + pcas.gds
    share = abs(source / (source + 1 / pair.ro + 2j * math.pi * plain * 1e6 * drain))
    hand = plain * share
    model = stack.figures()["ugb_mhz"]
    print(f"\ntt: Cout {output * 1e15:.0f} fF, UGB gm/(2 pi Cout) {plain:.0f} MHz, pair drain "
          f"{drain * 1e15:.0f} fF, with the {share:.3f} share {hand:.0f} MHz, from the half "
          f"circuit {model:.0f} MHz")
    assert abs(hand / model - 1) < 0.15


def test_doubled_load_halves_ugb(typical):
    data, tables, corner = typical
    doubled = dict(data, ota=dict(data["ota"], load=2 * data["ota"]["load"]))
    single = ota.Stack(data, tables, corner).figures()
    double = ota.Stack(doubled, tables, corner).figures()
    ratio = double["ugb_mhz"] / single["ugb_mhz"]
    change = double["dc_gain_db"] - single["dc_gain_db"]
    print(f"\ntt: doubled load, UGB ratio {ratio:.3f}, DC gain change {change:+.4f} dB")
    assert 0.45 <= ratio <= 0.65
    assert abs(change) < 0.1


# Requests at the limits

def test_default_request_is_met(runs):
    done = runs["first"]
    print(f"\nsize ota {' '.join(DEFAULT)}: exit {done.returncode}")
    assert done.returncode == 0, done.stderr
    assert f"wrote designs/{DESIGN}/design.toml" in done.stdout


@pytest.mark.parametrize("run, says", [("gain", "DC gain"), ("edge", "DC gain"),
                                       ("phase", "phase margin"), ("gm", "gm")])
def test_request_past_the_limit_is_refused(runs, run, says):
    done = runs[run]
    message = done.stderr.strip().splitlines()
    print(f"\n{run}: exit {done.returncode}, {message[0] if message else 'no message'}")
    if run == "edge":
        print(f"best worst-corner DC gain of any choice {runs['reachable']:.3g} dB")
    assert done.returncode != 0
    assert re.search(rf"\b{says}\b", done.stderr), done.stderr
    assert written_files(runs["spare_root"]) == runs["spare_before"]


# Worst corner and misses

def candidate(figures):
    return ota.Candidate(choice={}, design={}, figures=figures)


@pytest.mark.parametrize("values, corner", [({"a": 1, "b": 2}, "a"), ({"a": 2, "b": 1}, "b")])
def test_worst_picks_the_least_corner(values, corner):
    figures = {name: {"dc_gain_db": value} for name, value in values.items()}
    found = candidate(figures).worst("dc_gain_db")
    print(f"\n{values}: worst {found}")
    assert found == (corner, 1)


REQUEST = ota.Request(dc_gain_db=50, pm_deg=60, load=1e-12, gm=2.5e-3)
LIMITS = {"dc_gain_db": ("DC gain", 50 + ota.GAIN_MARGIN), "pm_deg": ("phase margin", 60 + ota.PM_MARGIN),
          "swing_v": ("swing", ota.SWING + ota.SWING_MARGIN), "gm_ms": ("gm", 2.5)}


@pytest.mark.parametrize("corner", ["a", "b"])
@pytest.mark.parametrize("name", list(LIMITS))
def test_misses_names_the_binding_corner(name, corner):
    label, limit = LIMITS[name]
    passing = {key: value + 0.01 for key, (_, value) in LIMITS.items()}

    # put the value under test in one corner, with both corners over every other limit
    def misses(value):
        figures = {key: dict(passing) for key in ("a", "b")}
        figures[corner][name] = value
        return candidate(figures).misses(REQUEST)

    under, over = misses(limit - 0.001), misses(limit + 0.001)
    print(f"\n{name} at {corner}: just under gives {under}, just over gives {over}")
    assert len(under) == 1 and under[0].startswith(label) and f" at {corner}," in under[0]
    assert over == []


# Missing or garbled input

def check_refused(root, says):
    before = written_files(root)
    done = size_ota(root, *DEFAULT)
    message = done.stderr.strip().splitlines()
    print(f"\nexit {done.returncode}, {message[0] if message else 'no message'}")
    assert done.returncode != 0
    assert "atalaya size ota: error:" in done.stderr and says in done.stderr, done.stderr
    assert written_files(root) == before


def test_absent_tables_are_refused(tmp_path):
    check_refused(copy_project(tmp_path / "project"), "no such table; run atalaya lut first")


def test_truncated_table_is_refused(tmp_path, built):
    root = copy_project(tmp_path / "project")

    # link every table but one, which is cut to half its length
    for device in DEVICES:
        folder = root / "build" / "lut" / device
        folder.mkdir(parents=True)
        for table in (built / "build" / "lut" / device).glob("*.npz"):
            (folder / table.name).symlink_to(table)
    cut = root / "build" / "lut" / "nfet_01v8_lvt" / "ss_hot.npz"
    whole = cut.read_bytes()
    cut.unlink()
    cut.write_bytes(whole[:len(whole) // 2])
    check_refused(root, "not a readable table")


@pytest.mark.parametrize("case", size_cases(), ids=lambda case: case["name"])
def test_broken_design_is_refused(tmp_path, built, case):
    root = with_tables(tmp_path / "project", built)
    apply_case(root, case)
    check_refused(root, case["says"])


def test_garbled_predictions_leave_design_alone(runs):
    done = runs["stale"]
    print(f"\ngarbled predictions.json, --load 2p: exit {done.returncode}")
    assert done.returncode != 0
    assert "not valid JSON" in done.stderr
    assert written_files(runs["stale_root"]) == runs["stale_before"]


# Determinism and round trip

def test_second_run_writes_the_same_files(runs):
    print(f"\nsecond run: exit {runs['second'].returncode}")
    assert runs["second"].returncode == 0, runs["second"].stderr
    assert runs["rewritten"] == runs["written"]


def test_written_design_loads_and_matches_the_committed_one(built, runs):
    data = design.load(DESIGN, built)
    written = runs["written"][0].decode()
    committed = (ROOT / "designs" / DESIGN / "design.toml").read_text()
    print(f"\nwritten design loads, choice {data['ota']['choice']}")
    difference = "".join(difflib.unified_diff(committed.splitlines(True), written.splitlines(True),
                                              "committed", "written"))
    assert written == committed, f"rerun atalaya size ota {' '.join(DEFAULT)}:\n{difference}"


# Predictions

def test_predictions_cover_every_locked_corner(built, runs):
    predictions = json.loads(runs["written"][1])
    block = predictions["ota"]
    assert list(kit.locked_corners(DESIGN, built)) == list(LOCKED)
    assert sorted(block) == sorted(LOCKED)
    assert predictions["generated_by"]["ota"] == "atalaya size ota " + " ".join(DEFAULT)
    for corner in LOCKED:
        missing = [name for name in FIGURES if name not in block[corner]]
        print(f"{corner}: " + ", ".join(f"{name} {block[corner].get(name)}" for name in FIGURES))
        assert not missing, f"{corner} has no {', '.join(missing)}"
        assert block[corner]["swing_v"] >= 0.15
