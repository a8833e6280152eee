# OTA characterisation study

import argparse
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import design as design_file
from . import kit
from . import mos
from .measure import loop_figures
from . import ota
from .circuit import Cell

KIT = kit.KIT

# devices that must stay saturated over the output swing
STACK = ("tail", "inp", "inn", "pcasn", "pcasp", "ncasn", "ncasp",
         "loadn", "loadp", "cmloadn", "cmloadp", "cmtail", "cmsense", "cmref",
         "btail", "boostn", "boostp", "bsourcen", "bsourcep", "bfoldn", "bfoldp",
         "bloadn", "bloadp")

# Differential output targets, +-0.15 V on each output around its common mode.
SWING = 0.3
SWING_TOLERANCE = 1e-5
INPUT_RANGE = 0.05

# Breaking the loop at the cmsense gate takes that gate's load off the sense node, so a
# fixed replica goes back on it. Note that 55 fF is about three times the gate's cgg at tt
# (18.4 fF), which puts the UGB about 12% lower and the margin about 2.5 deg higher.
SENSE_REPLICA = 55e-15

WORKERS = 2
TIMEOUT = 300

# any of these in ngspice's output fails the run, whatever its exit status
FAILURE = re.compile(r"error|fatal|singular matrix|timestep too small|aborted|"
                     r"no such (vector|variable)|iteration limit", re.IGNORECASE)
BARE_FIGURE = re.compile(r"(\w+) = (\S+)")
DEVICE_PATH = "m.xdut.x{name}.m{model}"

# crossings of the specification's ranges that the locked corners do not cover
CROSSINGS = {
    "ss_cold_low": ("ss", -40, 1.425, "nom", "nom"),
    "ff_hot_low": ("ff", 85, 1.425, "nom", "nom"),
    "tt_hot_lowres_high": ("tt", 85, 1.575, "low", "low"),
    "ss_hot_lowpass": ("ss", 85, 1.5, "low", "low"),
    "ff_cold_highpass": ("ff", -40, 1.5, "high", "high"),
    "fs_cold_low": ("fs", -40, 1.425, "nom", "nom"),
    "fs_hot_high": ("fs", 85, 1.575, "nom", "nom"),
    "sf_cold_low": ("sf", -40, 1.425, "nom", "nom"),
    "sf_hot_high": ("sf", 85, 1.575, "nom", "nom"),
    "ff_hot_high": ("ff", 85, 1.575, "nom", "nom"),
    "ss_cold_high": ("ss", -40, 1.575, "nom", "nom"),
}


StudyError = kit.KitError
Corner = kit.Corner


def progress(line):
    print(f"study: {line}", file=sys.stderr, flush=True)


# Design, kit and corners

def check_kit(design):
    kit = design.get("design", {}).get("kit")
    if kit != KIT:
        raise StudyError(f"kit {kit!r} is not supported, the study runs on {KIT!r} only")


def load(name="npath300", root="."):
    """The design file, checked, and the locked corners of its limits file."""
    try:
        design = design_file.load(name, root)
    except design_file.DesignError as error:
        raise StudyError(str(error)) from None
    check_kit(design)
    return design, locked_corners(name, root)


def locked_corners(name, root="."):
    return kit.locked_corners(name, root)


def crossing_corners():
    return {name: Corner(name, *values) for name, values in CROSSINGS.items()}


def pick(known, names, kind):
    """Corners named in a comma list, in the list's order; an unknown name is an error."""
    if names is None:
        return list(known.values())
    chosen = []
    for name in [part.strip() for part in names.split(",")]:
        if name not in known:
            raise StudyError(f"unknown {kind} {name!r}; known: {', '.join(known)}")
        chosen.append(known[name])
    return chosen


def models(corner):
    return kit.header(corner)


def common_mode(design, corner):
    """VCM at the corner's supply, as the divider of vdda gives it."""
    return design["design"]["vcm"] / design["design"]["vdd"] * corner.vdd


# Running ngspice

def ngspice(deck, label, report=progress, files=()):
    """Run one deck in its own folder; returns stdout and the text of the named output files."""
    output = kit.ngspice(deck, label, files=files, timeout=TIMEOUT)
    report(label)
    return output


def check_output(label, status, output):
    kit.check_output(label, status, output)


def figures(output, names, label="ngspice", prefix="study"):
    """The values of the 'study NAME = NUMBER' lines; each name exactly once, nothing else.

    With prefix None the lines read are those that begin with one of the names, as the
    emitted benches print them.
    """
    if prefix is None:
        begins = re.compile("(?:" + "|".join(re.escape(name) for name in names) + r")\b").match
        shape = BARE_FIGURE
    else:
        begins = lambda text: text.startswith(prefix)
        shape = re.compile(re.escape(prefix) + r" (\w+) = (\S+)")
    found = {}
    for line in output.splitlines():
        text = line.strip()
        if not begins(text):
            continue
        match = shape.fullmatch(text)
        if not match:
            raise StudyError(f"{label}: unparsed line {text!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{label}: unparsed number in {text!r}") from None
        if not math.isfinite(number):
            raise StudyError(f"{label}: {name} is {value}")
        if name in found:
            raise StudyError(f"{label}: {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{label}: no figure for {', '.join(missing)}")
    extra = [name for name in found if name not in names]
    if extra:
        raise StudyError(f"{label}: unexpected figure {', '.join(extra)}")
    return found


def response(text, label="ngspice"):
    """Frequency and complex response from wrdata of one complex vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StudyError(f"{label}: unparsed response line {number}: {line.strip()!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise StudyError(f"{label}: unparsed response line {number}: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise StudyError(f"{label}: response has {len(rows)} points")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# Swing search

def bisect(function, target, low, high, tolerance, steps=60):
    """x in [low, high] with |function(x) - target| <= tolerance; the ends must bracket target."""
    error_low = function(low) - target
    if abs(error_low) <= tolerance:
        return low
    error_high = function(high) - target
    if abs(error_high) <= tolerance:
        return high
    if (error_low < 0) == (error_high < 0):
        raise StudyError(f"{target:+g} is not crossed between {low:+g} ({error_low + target:+g}) "
                         f"and {high:+g} ({error_high + target:+g})")
    for _ in range(steps):
        middle = (low + high) / 2
        error = function(middle) - target
        if abs(error) <= tolerance:
            return middle
        if (error < 0) == (error_low < 0):
            low, error_low = middle, error
        else:
            high = middle
    raise StudyError(f"{target:+g} not reached within {tolerance:g} after {steps} steps")


def worst(margins):
    """The device with the least margin, and that margin."""
    if not margins:
        raise StudyError("no margins to pick from")
    for name, value in margins.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"margin of {name} is {value!r}")
    name = min(margins, key=margins.get)
    return name, margins[name]


def device_paths(cell):
    models = {device.name: device.model for device in cell.devices}
    missing = [name for name in STACK if name not in models]
    if missing:
        raise StudyError(f"the OTA has no device {', '.join(missing)}")
    return {name: DEVICE_PATH.format(name=name, model=models[name]) for name in STACK}


def bias(design, corner, vcm):
    """Supply, common-mode reference, reference current and enable of every study deck."""
    return (f"vdd vdda 0 {corner.vdd:.6g}\n"
            f"vcm vcm 0 {vcm:.9g}\n"
            f"iref vdda iref {design['ota']['iref']:.6g}\n"
            f"ven en 0 {corner.vdd:.6g}")


def operating_point(design, corner, differential, report=progress, label=None):
    """Outputs and stack headroom with the inputs split by differential around VCM."""
    cell = ota.cell(design)
    vcm = common_mode(design, corner)
    paths = device_paths(cell)
    lines = []
    for name, path in paths.items():
        lines.append(f"let vds_{name} = abs(@{path}[vds])")
        lines.append(f"let vdsat_{name} = abs(@{path}[vdsat])")
        lines.append(f'echo "study vds_{name} = $&vds_{name}"')
        lines.append(f'echo "study vdsat_{name} = $&vdsat_{name}"')
    deck = f"""OTA swing operating point
{models(corner)}
{cell.spice()}
{bias(design, corner, vcm)}
vip inp 0 {vcm + differential / 2:.12g}
vin inn 0 {vcm - differential / 2:.12g}
xdut vdda 0 inp inn outp outn vcm iref en ota
.control
op
let outp = v(outp)
let outn = v(outn)
echo "study outp = $&outp"
echo "study outn = $&outn"
{chr(10).join(lines)}
.endc
.end
"""
    label = label or f"{corner.name} op at {differential * 1e3:+.6f} mV"
    output, _ = ngspice(deck, label, report=lambda line: None)
    names = ["outp", "outn"] + [f"{kind}_{name}" for name in STACK for kind in ("vds", "vdsat")]
    values = figures(output, names, label)
    point = {
        "input": differential,
        "outp": values["outp"],
        "outn": values["outn"],
        "vds": {name: values[f"vds_{name}"] for name in STACK},
        "vdsat": {name: values[f"vdsat_{name}"] for name in STACK},
    }
    point["margin"] = {name: point["vds"][name] - point["vdsat"][name] for name in STACK}
    report(f"{label}: outp-outn {point['outp'] - point['outn']:+.6f} V")
    return point


def swing(design, corner, target, report=progress):
    """The operating point where outp-outn reaches target, with its worst stack margin."""
    check_kit(design)
    points = {}

    def difference(differential):
        label = f"{corner.name} swing {target:+.2f} V, input {differential * 1e3:+.6f} mV"
        point = operating_point(design, corner, differential, report, label)
        points[differential] = point
        return point["outp"] - point["outn"]

    found = bisect(difference, target, -INPUT_RANGE, INPUT_RANGE, SWING_TOLERANCE)
    point = points[found]
    point["target"] = target
    point["worst"] = worst(point["margin"])
    return point


def headroom(design, corner, report=progress):
    """Swing points at both output targets."""
    return [swing(design, corner, sign * SWING, report) for sign in (1, -1)]


# Common-mode loop

def cm_break(cell):
    """A copy of the OTA whose cmsense gate and sense node are pins."""
    broken = Cell("ota_cmbreak", list(cell.ports) + ["sense", "senseg"])
    found = 0
    for device in cell.devices:
        nets = dict(device.nets)
        if device.name == "cmsense":
            if nets.get("g") != "sense":
                raise StudyError(f"cmsense gate is on {nets.get('g')!r}, not on sense")
            nets["g"] = "senseg"
            found += 1
        broken.devices.append(type(device)(device.name, device.model, nets, device.w, device.l,
                                           device.nf, device.group))
    if found != 1:
        raise StudyError(f"the OTA has {found} cmsense devices, the loop needs one")
    return broken


def cm_loop(design, corner, report=progress):
    """Common-mode loop gain T = -v(sense)/v(senseg): T0 in dB, UGB in Hz and PM in deg."""
    check_kit(design)
    cell = cm_break(ota.cell(design))
    vcm = common_mode(design, corner)
    load = design["ota"]["load"]
    deck = f"""OTA common-mode loop gain
{models(corner)}
{cell.spice()}
{bias(design, corner, vcm)}
vip inp 0 {vcm:.9g}
vin inn 0 {vcm:.9g}
xdut vdda 0 inp inn outp outn vcm iref en sense senseg ota_cmbreak
cloadp outp 0 {load:.6g}
cloadn outn 0 {load:.6g}

* break the loop at the cmsense gate, closed at DC through the inductor
lbreak sense senseg 1g
cbreak senseg drive 1
vdrive drive 0 dc 0 ac 1
creplica sense 0 {SENSE_REPLICA:.6g}

.control
ac dec 40 10 10g
let loop = -v(sense) / v(senseg)
wrdata loop.txt loop
.endc
.end
"""
    label = f"{corner.name} common-mode loop"
    _, written = ngspice(deck, label, report, files=["loop.txt"])
    frequency, gain = response(written["loop.txt"], label)
    t0, ugb, pm = loop_figures(frequency, gain, label)
    return {"t0_db": t0, "ugb_hz": ugb, "pm_deg": pm}


# Open loop and crossings

def open_loop_deck(design, corner, operating_point=()):
    """The open-loop deck: inputs at VCM with a differential AC drive, the design's load, the
    operating point's own lines, and the differential gain written to gain.txt."""
    cell = ota.cell(design)
    vcm = common_mode(design, corner)
    load = design["ota"]["load"]
    lines = "\n".join(operating_point)
    return f"""OTA open-loop gain
{models(corner)}
{cell.spice()}
{bias(design, corner, vcm)}
vip inp 0 dc {vcm:.9g} ac 0.5
vin inn 0 dc {vcm:.9g} ac -0.5
xdut vdda 0 inp inn outp outn vcm iref en ota
cloadp outp 0 {load:.6g}
cloadn outn 0 {load:.6g}
.control
op
{lines}
ac dec 40 1 10g
let gain = v(outp) - v(outn)
wrdata gain.txt gain
.endc
.end
"""


def open_loop(design, corner, report=progress):
    """Differential gain, UGB and PM with the inputs at VCM, output common mode and supply current."""
    check_kit(design)
    deck = open_loop_deck(design, corner, ['let cm = (v(outp) + v(outn)) / 2', 'let idd = -i(vdd)',
                                           'echo "study cm = $&cm"', 'echo "study idd = $&idd"'])
    label = f"{corner.name} open loop"
    output, written = ngspice(deck, label, report, files=["gain.txt"])
    values = figures(output, ["cm", "idd"], label)
    frequency, gain = response(written["gain.txt"], label)
    gain_db, ugb, pm = loop_figures(frequency, gain, label)
    return {"gain_db": gain_db, "ugb_hz": ugb, "pm_deg": pm, "cm": values["cm"], "idd": values["idd"]}


def crossing(design, corner, report=progress):
    """Open-loop figures and the least stack margin over both swing targets."""
    result = open_loop(design, corner, report)
    points = headroom(design, corner, report)
    least = {name: min(point["margin"][name] for point in points) for name in STACK}
    result["worst"] = worst(least)
    return result


# Tables

def run_all(function, design, corners, report=progress, workers=WORKERS):
    """Run function at every corner on at most workers threads, in the corners' order."""
    if workers < 1 or workers > WORKERS:
        raise StudyError(f"workers must be 1 to {WORKERS}")
    lock = threading.Lock()

    def locked(line):
        with lock:
            report(line)

    # stop the corners still waiting once one run fails
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, design, corner, locked) for corner in corners]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def saturated(margin):
    return "yes" if margin >= 0 else "no"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def corner_cells(corner, vcm):
    return [corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:.3f}", f"{vcm:.3f}",
            corner.res, corner.cap]


def headroom_table(design, corners, results):
    header = ["corner", "process", "temp (C)", "vdda (V)", "vcm (V)", "res", "cap",
              "outp-outn (V)", "input (mV)", "outp (V)", "outn (V)", "worst device",
              "vds (V)", "vdsat (V)", "margin (mV)", "saturated"]
    rows = []
    for corner, points in zip(corners, results):
        for point in points:
            name, margin = point["worst"]
            rows.append(corner_cells(corner, common_mode(design, corner)) + [
                f"{point['outp'] - point['outn']:+.4f}", f"{point['input'] * 1e3:+.4f}",
                f"{point['outp']:.3f}", f"{point['outn']:.3f}", name,
                f"{point['vds'][name]:.3f}", f"{point['vdsat'][name]:.3f}",
                f"{margin * 1e3:+.0f}", saturated(margin)])
    return markdown(header, rows)


def cm_loop_table(design, corners, results):
    header = ["corner", "process", "temp (C)", "vdda (V)", "vcm (V)", "res", "cap",
              "T0 (dB)", "UGB (MHz)", "PM (deg)"]
    rows = [corner_cells(corner, common_mode(design, corner)) + [
        f"{result['t0_db']:.1f}", f"{result['ugb_hz'] / 1e6:.1f}", f"{result['pm_deg']:.1f}"]
        for corner, result in zip(corners, results)]
    return markdown(header, rows)


def crossing_table(design, corners, results):
    header = ["crossing", "process", "temp (C)", "vdda (V)", "vcm (V)", "res", "cap",
              "gain (dB)", "UGB (MHz)", "PM (deg)", "output cm (V)", "idd (mA)",
              "worst device", "margin (mV)", "saturated"]
    rows = []
    for corner, result in zip(corners, results):
        name, margin = result["worst"]
        rows.append(corner_cells(corner, common_mode(design, corner)) + [
            f"{result['gain_db']:.1f}", f"{result['ugb_hz'] / 1e6:.1f}", f"{result['pm_deg']:.1f}",
            f"{result['cm']:.3f}", f"{result['idd'] * 1e3:.3f}", name, f"{margin * 1e3:+.0f}",
            saturated(margin)])
    return markdown(header, rows)


# Core crossings: the bias cell and four OTAs, run by signoff sim on the extracted cells at a
# locked corner's process and passives with the crossing's temperature and supply
CORE_CROSSINGS = {
    "ss_cold_low": ("ss_hot", -40, 1.425),
    "ff_hot_low": ("ff_cold", 85, 1.425),
    "ff_hot_high": ("ff_cold", 85, 1.575),
}
CORE_ROWS = ("core_ref_startup", "core_vcm_startup", "core_cm_startup", "core_pin_startup",
             "core_supply_current", "core_power_down")
SIGNOFF_TIMEOUT = 1800


def core_crossing(name, root, crossing, report=progress):
    """The core rows at one crossing, from the values.csv that signoff sim leaves."""
    import csv
    import shutil
    import subprocess
    from pathlib import Path

    corner, temp, vdd = CORE_CROSSINGS[crossing]
    executable = shutil.which("signoff")
    if not executable:
        raise StudyError("signoff is not on PATH")
    out = Path(root) / "build" / "study" / "core" / crossing
    command = [executable, "sim", f"signoff/{name}.toml", "core_startup", "core_supply",
               "--corner", corner, "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}",
               "--out", str(out.resolve()), "-j", "1"]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True,
                              timeout=SIGNOFF_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{crossing}: signoff sim ran past {SIGNOFF_TIMEOUT} s") from None
    if done.returncode not in (0, 1):
        raise StudyError(f"{crossing}: signoff sim exited with {done.returncode}: "
                         f"{kit.tail(done.stdout + done.stderr)}")
    table = out / "spec" / "values.csv"
    if not table.is_file():
        raise StudyError(f"{crossing}: signoff sim left no {table}")
    values = {}
    with open(table, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in CORE_ROWS:
                try:
                    values[row["row"]] = float(row["value"])
                except (TypeError, ValueError):
                    raise StudyError(f"{crossing}: unparsed value {row!r}") from None
    report(f"{crossing}: {len(values)} of {len(CORE_ROWS)} rows measured")
    return {"corner": corner, "temp": temp, "vdd": vdd, "values": values}


def core_table(results):
    header = ["crossing", "corner", "temp (C)", "vdda (V)", "reference (ns)", "VCM (ns)",
              "output cm (ns)", "pins (ns)", "supply (mA)", "power-down (uA)"]
    rows = []
    for crossing, result in results.items():
        cells = [crossing, result["corner"], f"{result['temp']:g}", f"{result['vdd']:.3f}"]
        for row, digits in zip(CORE_ROWS, (0, 0, 0, 0, 3, 3)):
            value = result["values"].get(row)
            cells.append("void" if value is None else f"{value:.{digits}f}")
        rows.append(cells)
    return markdown(header, rows)


def core(name="npath300", root=".", names=None, report=progress):
    chosen = list(CORE_CROSSINGS) if names is None else [part.strip() for part in names.split(",")]
    for crossing in chosen:
        if crossing not in CORE_CROSSINGS:
            raise StudyError(f"unknown crossing {crossing!r}; known: {', '.join(CORE_CROSSINGS)}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {crossing: pool.submit(core_crossing, name, root, crossing, report)
                   for crossing in chosen}
        results = {crossing: future.result() for crossing, future in futures.items()}
    return core_table(results)


# Predictions beside the OTA testbench at several loads

LOAD_CORNERS = "tt,ss_hot,ff_cold"
LOADS = "0.3p,1p,3p"
NETLISTS = ("extracted", "schematic")
BENCH_FIGURES = ("dc_gain_db", "ugb_mhz", "pm_deg")

# targets of the OTA model, held by this study alone
GAIN_TOLERANCE = 0.3
UGB_TOLERANCE = 5.0
PM_TOLERANCE = 1.5

# Loads outside 1 fF to 1 nF are refused, because a plain "1" would otherwise run as 1 F.
LOAD_RANGE = (1e-15, 1e-9)
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
LOAD_VALUE = re.compile(r"([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:e([+-]?[0-9]+))?([fpn]?)", re.IGNORECASE)
LOAD_LINE = re.compile(r"^([ \t]*cload\S*[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)([ \t]*)$",
                       re.IGNORECASE | re.MULTILINE)
SUPPLY_LINE = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
OTA_SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+ota[ \t]", re.IGNORECASE | re.MULTILINE)
OUT_OF_SHAPE = "response out of shape"

# error name, figure, unit and tolerance of each summary line
ERRORS = (
    ("gain_db", "DC gain", "dB", GAIN_TOLERANCE),
    ("ugb_pct", "UGB", "%", UGB_TOLERANCE),
    ("pm_deg", "PM", "deg", PM_TOLERANCE),
)


def parse_load(text):
    """A capacitance in farads from a number with an optional f, p or n suffix."""
    match = LOAD_VALUE.fullmatch(text.strip())
    if not match:
        raise StudyError(f"load {text!r} is not a number with an optional f, p or n suffix")
    mantissa, exponent, suffix = match.groups()
    value = float(f"{mantissa}e{exponent or 0}") * SUFFIXES[suffix.lower()]
    low, high = LOAD_RANGE
    if not low <= value <= high:
        raise StudyError(f"load {text!r} is {value:g} F, outside {low:g} to {high:g} F")
    return value


def parse_loads(text):
    loads = [parse_load(part) for part in text.split(",")]
    if len({f"{value:.6g}" for value in loads}) != len(loads):
        raise StudyError(f"loads {text!r} name a value twice")
    return loads


def load_deck(bench, header, netlist, capacitance, vdd):
    """The bench with both loads and the supply set, and the models and netlist after its title."""
    edited, count = LOAD_LINE.subn(lambda match: f"{match[1]}{capacitance:.6g}{match[3]}", bench)
    if count != 2:
        raise StudyError(f"the bench has {count} Cload lines, the study needs exactly 2")
    edited, count = SUPPLY_LINE.subn(f".param vdd={vdd:.6g}", edited)
    if count != 1:
        raise StudyError(f"the bench has {count} .param vdd lines, the study needs exactly 1")
    if not OTA_SUBCKT.search(netlist):
        raise StudyError("the netlist has no .subckt ota")

    # the title line of a SPICE deck stays first
    title, newline, body = edited.partition("\n")
    if not newline or not title.strip():
        raise StudyError("the bench has no title line")
    return f"{title}\n{header.rstrip()}\n{netlist.rstrip()}\n{body}"


def bench_figures(output, label):
    for line in output.splitlines():
        if OUT_OF_SHAPE in line:
            raise StudyError(f"{label}: {line.strip()}")
    return figures(output, BENCH_FIGURES, label, prefix=None)


def load_errors(predicted, simulated):
    """Predicted minus simulated: gain in dB, UGB in percent of the simulated UGB, PM in deg."""
    if simulated["ugb_mhz"] <= 0:
        raise StudyError(f"simulated UGB is {simulated['ugb_mhz']:g} MHz")
    return {
        "gain_db": predicted["dc_gain_db"] - simulated["dc_gain_db"],
        "ugb_pct": 100 * (predicted["ugb_mhz"] - simulated["ugb_mhz"]) / simulated["ugb_mhz"],
        "pm_deg": predicted["pm_deg"] - simulated["pm_deg"],
    }


def within(error, tolerance):
    return abs(error) <= tolerance


def largest_error(results, key):
    """The result whose error named key has the largest magnitude, and that error."""
    if not results:
        raise StudyError("no results to pick from")
    for result in results:
        value = result["errors"][key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{key} error at {result['corner']} is {value!r}")
    result = max(results, key=lambda result: abs(result["errors"][key]))
    return result, result["errors"][key]


def error_lines(results):
    lines = []
    for key, name, unit, tolerance in ERRORS:
        result, error = largest_error(results, key)
        verdict = "within" if within(error, tolerance) else "outside"
        lines.append(f"{name}: largest error {error:+.2f} {unit} at {result['corner']}, "
                     f"{result['load'] * 1e12:g} pF, {verdict} {tolerance:g} {unit}")
    return lines


def loads_table(results):
    header = ["corner", "load (pF)",
              "gain pred (dB)", "gain sim (dB)", "gain error (dB)",
              "UGB pred (MHz)", "UGB sim (MHz)", "UGB error (%)",
              "PM pred (deg)", "PM sim (deg)", "PM error (deg)"]
    rows = []
    for result in results:
        predicted, simulated, errors = result["predicted"], result["simulated"], result["errors"]
        rows.append([
            result["corner"], f"{result['load'] * 1e12:g}",
            f"{predicted['dc_gain_db']:.2f}", f"{simulated['dc_gain_db']:.2f}", f"{errors['gain_db']:+.2f}",
            f"{predicted['ugb_mhz']:.1f}", f"{simulated['ugb_mhz']:.1f}", f"{errors['ugb_pct']:+.1f}",
            f"{predicted['pm_deg']:.2f}", f"{simulated['pm_deg']:.2f}", f"{errors['pm_deg']:+.2f}"])
    return markdown(header, rows) + "\n" + "\n".join(error_lines(results)) + "\n"


def extract(name, root, report=progress):
    """The extracted OTA netlist, freshly written by signoff extract."""
    from . import wiring

    report(f"extracting ota with signoff/{name}.toml")
    try:
        return wiring.extract(name, root)
    except wiring.WiringError as error:
        raise StudyError(str(error)) from None


def ota_netlist(name, root, kind, report=progress):
    if kind == "extracted":
        return extract(name, root, report)
    if kind != "schematic":
        raise StudyError(f"unknown netlist {kind!r}; known: {', '.join(NETLISTS)}")
    path = Path(root) / "build" / "netlist" / "ota.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run make build first")
    return path


def predict(design, tables, corner, capacitance):
    loaded = dict(design, ota=dict(design["ota"], load=capacitance))
    try:
        return ota.Stack(loaded, tables, corner).figures()
    except (ota.SizingError, mos.TableError) as error:
        raise StudyError(f"{corner.name}, {capacitance * 1e12:g} pF prediction: {error}") from None


def loads(name="npath300", root=".", names=None, load_list=None, netlist="extracted",
          report=progress):
    """Predicted and simulated OTA figures at every chosen corner and load."""
    design, locked = load(name, root)
    corners = pick(locked, names or LOAD_CORNERS, "corner")
    capacitances = parse_loads(load_list or LOADS)
    bench_path = Path(root) / "designs" / name / "benches" / "ota.sp"
    if not bench_path.is_file():
        raise StudyError(f"{bench_path} is missing; run atalaya emit --design {name} first")
    bench = bench_path.read_text()
    cell = ota_netlist(name, root, netlist, report).read_text()

    # predict and build every deck before the first run, so a bad table or bench fails at once
    tables = mos.Tables(root)
    jobs = []
    for corner in corners:
        header = models(corner)
        for capacitance in capacitances:
            label = f"{corner.name} {netlist} ota at {capacitance * 1e12:g} pF"
            jobs.append({"corner": corner, "load": capacitance, "label": label,
                         "predicted": predict(design, tables, corner, capacitance),
                         "deck": load_deck(bench, header, cell, capacitance, corner.vdd)})

    def simulate(design, job, report):
        output, _ = ngspice(job["deck"], job["label"], report)
        return bench_figures(output, job["label"])

    simulated = run_all(simulate, design, jobs, report)
    results = [{"corner": job["corner"].name, "load": job["load"], "predicted": job["predicted"],
                "simulated": measured, "errors": load_errors(job["predicted"], measured)}
               for job, measured in zip(jobs, simulated)]
    return loads_table(results)


STUDIES = {
    "headroom": (headroom, headroom_table, "corner"),
    "cmloop": (cm_loop, cm_loop_table, "corner"),
    "crossings": (crossing, crossing_table, "crossing"),
}


def study(kind, name="npath300", root=".", names=None, report=progress):
    """The markdown table of one study over the locked corners or the crossings."""
    if kind == "core":
        return core(name, root, names, report)
    if kind == "loads":
        return loads(name, root, names, report=report)
    if kind not in STUDIES:
        raise StudyError(f"unknown study {kind!r}; known: {', '.join(STUDIES)}, core, loads")
    function, table, corner_kind = STUDIES[kind]
    design, locked = load(name, root)
    known = crossing_corners() if corner_kind == "crossing" else locked
    corners = pick(known, names, corner_kind)
    results = run_all(function, design, corners, report)
    return table(design, corners, results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atalaya.study",
                                     description="OTA headroom, common-mode loop, crossing and "
                                                 "load study")
    parser.add_argument("kind", choices=list(STUDIES) + ["core", "loads", "substitution"])
    parser.add_argument("--design", default="npath300", help="folder name under designs/")
    parser.add_argument("--root", default=".", help="project root (default: .)")
    parser.add_argument("--corners", help="comma list of locked corners, or crossings for "
                                          f"the crossings study (default: all, {LOAD_CORNERS} "
                                          "for loads)")
    parser.add_argument("--loads", help=f"loads study: comma list of capacitances on each output "
                                        f"with an optional f, p or n suffix (default: {LOADS})")
    parser.add_argument("--netlist", choices=NETLISTS,
                        help="loads study: OTA netlist to simulate (default: extracted)")
    parser.add_argument("--clocks", help="substitution study: comma list of clock frequencies "
                                         "in Hz (default: 300e6,500e6)")
    parser.add_argument("--cases", help="substitution study: comma list of case numbers or "
                                        "names (default: all of them)")
    arguments = parser.parse_args(argv)
    if arguments.kind != "loads" and (arguments.loads or arguments.netlist):
        parser.error("--loads and --netlist belong to the loads study")
    if arguments.kind != "substitution" and (arguments.clocks or arguments.cases):
        parser.error("--clocks and --cases belong to the substitution study")
    try:
        if arguments.kind == "substitution":
            from . import substitution
            text, ok = substitution.run(arguments.design, arguments.root,
                                        arguments.corners or "tt", arguments.clocks,
                                        arguments.cases)
            print(text, end="")
            return 0 if ok else 1
        if arguments.kind == "loads":
            text = loads(arguments.design, arguments.root, arguments.corners, arguments.loads,
                         arguments.netlist or "extracted")
        else:
            text = study(arguments.kind, arguments.design, arguments.root, arguments.corners)
    except StudyError as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
