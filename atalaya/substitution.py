# Substitution study of the filter's gain

import math
import re
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_file
from . import emit, kit, mos, npath
from .tone_study import POST, deck_body

DESIGN = "npath300"
FOLDER = Path("build") / "substitution"
CLOCKS = "300e6,500e6"
CORNERS = "tt"
WORKERS = 3
TIMEOUT = 3600

NFET_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
OFF_RESISTANCE = 1e12
SHARP_EDGE = 1e-12

# driver levels that the edge times and delays are taken at, as shares of vddd
LOW, MIDDLE, HIGH = 0.1, 0.5, 0.9
RAMP = HIGH - LOW

# gain of the OTA macromodel at 1 kHz against gm rout
SIGN_TOLERANCE = 0.01

RECORD = "driver.txt"
SIGN = re.compile(r"^sign (\w+) = (\S+)$", re.M)


class SubstitutionError(kit.KitError):
    pass


def progress(line):
    print(f"substitution: {line}", file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Case:
    number: int
    name: str
    description: str
    drivers: str = ""
    down: bool = False
    up: bool = False
    ota: bool = False


CASES = (
    Case(1, "baseline", "the schematic as it is"),
    Case(2, "drivers", "ideal drivers with the measured edges and delay", drivers="measured"),
    Case(3, "sharp", "ideal drivers with 1 ps edges", drivers="sharp"),
    Case(4, "down", "ideal down-conversion switches", down=True),
    Case(5, "up", "ideal up-conversion pairs", up=True),
    Case(6, "ota", "OTA macromodel", ota=True),
    Case(7, "model", "cases 3 to 6 together", drivers="sharp", down=True, up=True, ota=True),
    Case(8, "balanced", "ideal drivers with 1 ps edges and one delay, the mean of the two",
         drivers="balanced"),
    Case(9, "ideal", "cases 8 and 4 to 6 together", drivers="balanced", down=True, up=True,
         ota=True),
)

# what the phase sources of each kind of ideal driver carry
DRIVERS = {"measured": "the edges and delays measured on the baseline",
           "sharp": "1 ps edges and the delays measured on the baseline",
           "balanced": "1 ps edges and the mean of the delays measured on the baseline"}

# Switch groups: the cell, how many NMOS switches it holds, the corner value of each switch's
# on-resistance and the share of it, and the nets on which the model puts the terminal
# capacitance. The model loads the pins and the path outputs, never the node between a switch
# and its resistor or the middle of an up-conversion pair.
GROUPS = {
    "branch": {"switches": 4, "ron": "ron", "share": 1.0, "size": "down",
               "loaded": ("pinp", "pinn")},
    "branch_side": {"switches": 4, "ron": "ron_side", "share": 1.0, "size": "side",
                    "loaded": ("pinp", "pinn")},
    "path": {"switches": 8, "ron": "ron_up", "share": 0.5, "size": "up",
             "loaded": ("op", "on", "outp", "outn")},
}
DRIVER_PORTS = ("in", "out", "vddd", "vss")
OTA_PORTS = ("vdda", "vss", "inp", "inn", "outp", "outn", "vcm", "iref", "en")


def render(template, context):
    try:
        return emit.render_template(emit.environment(), template, context,
                                    "the substitution study's deck")
    except emit.EmitError as error:
        raise SubstitutionError(str(error)) from None


def post_module():
    """The gain post script, so that every case is measured exactly as the testbench is."""
    if str(POST) not in sys.path:
        sys.path.insert(0, str(POST))
    import gain
    return gain


# Subcircuits of the netlist

def subcircuit(netlist, name):
    """Start and end offsets of the one .subckt NAME block, .ends line included."""
    starts = list(re.finditer(rf"^\.subckt[ \t]+{re.escape(name)}[ \t].*$", netlist,
                              re.M | re.I))
    if not starts:
        raise SubstitutionError(f"the netlist has no subckt {name}")
    if len(starts) > 1:
        raise SubstitutionError(f"the netlist holds subckt {name} {len(starts)} times")
    start = starts[0]
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(netlist, start.end())
    if not end:
        raise SubstitutionError(f"subckt {name} has no .ends")
    return start.start(), end.end()


def ports(netlist, name):
    start, end = subcircuit(netlist, name)
    return tuple(netlist[start:end].splitlines()[0].split()[2:])


def replace_subcircuit(netlist, name, block):
    start, end = subcircuit(netlist, name)
    return netlist[:start] + block.rstrip("\n") + netlist[end:]


def expect_ports(netlist, name, expected):
    found = ports(netlist, name)
    if found != tuple(expected):
        raise SubstitutionError(f"subckt {name} has ports {' '.join(found)}, the study's "
                                f"substitute has {' '.join(expected)}")


def switch_lines(block, name):
    """The NMOS lines of a subcircuit block, each as its line and its drain, gate, source, body."""
    found = []
    for line in block.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][:1] in "Xx" and words[5] == NFET_MODEL:
            found.append((line, {"name": words[0][1:], "drain": words[1], "gate": words[2],
                                 "source": words[3], "body": words[4]}))
    expected = GROUPS[name]["switches"]
    if len(found) != expected:
        raise SubstitutionError(f"subckt {name} holds {len(found)} NMOS switches, the study "
                                f"replaces {expected}")
    return found


def replace_switches(netlist, name, values):
    """The NMOS switches of one group replaced by ideal switches, every other line as it was."""
    group = GROUPS[name]
    start, end = subcircuit(netlist, name)
    block = netlist[start:end]
    switches = []
    lines = switch_lines(block, name)
    for _, switch in lines:
        loaded = [net for net in (switch["drain"], switch["source"]) if net in group["loaded"]]
        if len(loaded) != 1:
            raise SubstitutionError(f"switch {switch['name']} of subckt {name} has "
                                    f"{len(loaded)} terminals on {', '.join(group['loaded'])}, "
                                    f"not one")
        switches.append(dict(switch, terminal=loaded[0]))
    cell = values.switches[name]
    text = render("substitution_switches.j2", {
        "model": f"ideal_{name}", "threshold": f"{values.vdd / 2:g}", "ron": cell["ron"],
        "roff": OFF_RESISTANCE, "terminal": cell["terminal"], "gate": cell["gate"],
        "switches": switches}).rstrip("\n")

    # put the substitute in the first switch's place and drop the others
    kept, placed = [], False
    replaced = {line for line, _ in lines}
    for line in block.splitlines():
        if line in replaced:
            if not placed:
                kept.append(text)
                placed = True
            continue
        kept.append(line)
    return netlist[:start] + "\n".join(kept) + netlist[end:]


def substitute(netlist, case, values):
    """The netlist with the subcircuits of a case replaced."""
    if case.drivers:
        expect_ports(netlist, "driver", DRIVER_PORTS)
        netlist = replace_subcircuit(netlist, "driver",
                                     render("substitution_driver.j2", {"ports": DRIVER_PORTS}))
    if case.down:
        netlist = replace_switches(netlist, "branch", values)
        netlist = replace_switches(netlist, "branch_side", values)
    if case.up:
        netlist = replace_switches(netlist, "path", values)
    if case.ota:
        expect_ports(netlist, "ota", OTA_PORTS)
        netlist = replace_subcircuit(netlist, "ota", macromodel_text(values.macro, values.fclk))
    return netlist


def macromodel_text(macro, fclk, name="ota"):
    return render("substitution_ota.j2", {
        "name": name, "fclk_mhz": f"{fclk / 1e6:g}", "gm": macro.gm, "rout": macro.rout,
        "cout": macro.cout, "cin": macro.cin, "pole": macro.pole,
        "pole_capacitance": 1 / (2 * math.pi * macro.pole)})


def driven_net(netlist):
    """The net that the driver of ph0 drives inside the filter."""
    start, end = subcircuit(netlist, DESIGN)
    found = re.findall(r"^X\S+ ph0 (\S+) \S+ \S+ driver\s*$", netlist[start:end], re.M | re.I)
    if len(found) != 1:
        raise SubstitutionError(f"subckt {DESIGN} has {len(found)} drivers on ph0, not one")
    return found[0]


# Values of the model

@dataclass
class Values:
    vdd: float
    fclk: float
    macro: npath.Macromodel
    switches: dict


def switch_values(design, tables, corner):
    """On-resistance, terminal capacitance and mean gate capacitance of each switch group."""
    values = npath.corner_values(design, tables, corner)
    table = tables.get(npath.NFET_DEVICE, corner.name)
    vcm = design["design"]["vcm"] / design["design"]["vdd"] * corner.vdd
    found = {}
    for name, group in GROUPS.items():
        size = design["npath"]["switches"][group["size"]]
        device = mos.Mos(table, **npath.device(size))
        on = device.point(corner.vdd - vcm, 0.0, vcm).cgg
        off = device.point(0.0, 0.0, vcm).cgg
        found[name] = {"ron": values[group["ron"]] * group["share"],
                       "terminal": npath.terminal_capacitance(table, size, corner.vdd, vcm),
                       "gate": (on + off) / 2}
    return found


def model_gain(design, tables, corner, fclk):
    """The model's gain in the schematic view, which the substituted netlists are."""
    values = npath.corner_values(design, tables, corner, view=npath.SCHEMATIC)
    macro = npath.macromodel(design, tables, corner, fclk, npath.SCHEMATIC)
    return npath.db(npath.Model(values, macro, fclk).gain())


# Driver edges

def crossings(times, values, level, rising):
    """Times at which a waveform crosses a level in one direction, by straight lines."""
    found = []
    for k in range(len(times) - 1):
        before, after = values[k] - level, values[k + 1] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[k] + (times[k + 1] - times[k]) * before / (before - after))
    return found


def driver_edges(times, inputs, outputs, vdd):
    """10-90% rise and fall times of the driver output and its 50% delays, from its last edges."""
    timing = {}
    for rising, name in ((True, "rise"), (False, "fall")):
        middles = crossings(times, outputs, MIDDLE * vdd, rising)
        causes = crossings(times, inputs, MIDDLE * vdd, rising)
        lows = crossings(times, outputs, LOW * vdd, rising)
        highs = crossings(times, outputs, HIGH * vdd, rising)
        leaving, arriving = (lows, highs) if rising else (highs, lows)
        for middle in reversed(middles):
            before = [time for time in leaving if time <= middle]
            after = [time for time in arriving if time >= middle]
            cause = [time for time in causes if time <= middle]
            if before and after and cause:
                timing[name] = after[0] - before[-1]
                timing[f"{name}_delay"] = middle - cause[-1]
                break
        else:
            direction = "rising" if rising else "falling"
            raise SubstitutionError(f"the driver makes no whole {direction} edge from "
                                    f"{LOW:.0%} to {HIGH:.0%} of {vdd:g} V after a {direction} "
                                    f"input")
    return timing


def read_edges(folder, vdd, gain):
    table = gain.read_table(Path(folder) / RECORD, ("time", "drive_in", "drive_out"),
                            gain.PostError)
    return driver_edges(table["time"], table["drive_in"], table["drive_out"], vdd)


def driver_timing(measured, kind):
    """The edges and delays that the phase sources of a kind of ideal driver carry."""
    if kind == "measured":
        return dict(measured)
    timing = dict(measured, rise=SHARP_EDGE * RAMP, fall=SHARP_EDGE * RAMP)
    if kind == "balanced":
        delay = (measured["rise_delay"] + measured["fall_delay"]) / 2
        timing.update(rise_delay=delay, fall_delay=delay)
    return timing


def phase_lines(timing, what):
    """The eight phase sources with the driver's edges and delays, as the testbench orders them.

    Phases 4 to 7 start high, so their first edge falls. Each 50% point moves by the delay of
    its own edge, and the width at 50% by the difference of the two delays.
    """
    rise = timing["rise"] / RAMP
    fall = timing["fall"] / RAMP
    phases = []
    for index in range(8):
        starts_high = index >= 4
        if starts_high:
            first, second = fall, rise
            offset = timing["fall_delay"] - fall / 2
            extra = timing["rise_delay"] - timing["fall_delay"] - (rise + fall) / 2
        else:
            first, second = rise, fall
            offset = timing["rise_delay"] - rise / 2
            extra = timing["fall_delay"] - timing["rise_delay"] - (rise + fall) / 2
        phases.append({"index": index, "starts_high": starts_high, "slot": index % 4,
                       "offset": offset, "first": first, "second": second, "extra": extra})
    return render("substitution_phases.j2", {"phases": phases, "what": what})


# Testbench

def bench(body, fclk, phases=None, driven=None):
    """The gain testbench's body with its clock set, the phases of ideal drivers if given, and
    the driver of ph0 written to its own record."""
    body, count = re.subn(r"^\.param fclk=\S+$", f".param fclk={fclk:.12g}", body, flags=re.M)
    if count != 1:
        raise SubstitutionError(f"the gain testbench has {count} .param fclk lines, not one")
    if phases is not None:
        found = re.search(r"^(Vph\d ph\d 0 pulse\(.*\)\n)+", body, re.M)
        names = re.findall(r"^Vph(\d) ph\1 ", found[0] if found else "", re.M)
        if names != [str(index) for index in range(8)]:
            raise SubstitutionError("the gain testbench has no block of phase sources Vph0 to "
                                    "Vph7 in order")
        body = body[:found.start()] + phases.rstrip("\n") + "\n" + body[found.end():]
    if driven is not None:
        body, count = re.subn(r"^(save .*)$", rf"\1 ph0 xdut.{driven}", body, flags=re.M)
        if count != 1:
            raise SubstitutionError(f"the gain testbench has {count} save lines, not one")
        record = render("substitution_record.j2", {"source": "ph0", "driven": f"xdut.{driven}",
                                                   "record": RECORD}).rstrip("\n")
        body, count = re.subn(r"^(wrdata gain\.txt .*)$", lambda match: f"{match[1]}\n{record}",
                              body, flags=re.M)
        if count != 1:
            raise SubstitutionError(f"the gain testbench has {count} wrdata gain.txt lines, not one")
    return body


def measure(folder, fclk, gain):
    """Gain, settling bound and CPU of one run, as the gain post script takes them."""
    folder = Path(folder)
    log = folder / "run.log"
    logged = gain.read_window(log, gain.PostError)
    if abs(logged["fclk"] / fclk - 1) > gain.FCLK_TOLERANCE:
        raise SubstitutionError(f"{log}: the run's fclk {logged['fclk']:g} Hz is not the "
                                f"study's {fclk:g} Hz")
    cpu = gain.read_cpu(log, 1, gain.PostError)
    data, waveforms = gain.read_waveforms(folder)
    begin, end, _ = gain.span(data, waveforms["time"], logged, gain.PARTS, gain.PostError)
    value, _, _ = gain.gain_over(data, waveforms, logged["fclk"], begin, end)
    pieces = [gain.gain_over(data, waveforms, logged["fclk"], low, high)[0]
              for low, high in gain.parts(begin, end)]
    bound, _ = gain.remaining(pieces)
    return {"gain_db": gain.db(abs(value)), "bound_db": gain.spread_db(bound, value),
            "cpu_s": cpu}


def sign_check(folder, corner, design, values, source, gain):
    """Both the OTA and its macromodel must lift outp with inp; the macromodel by gm rout / 2."""
    macro = values.macro
    vcm = design["design"]["vcm"] / design["design"]["vdd"] * corner.vdd
    deck = render("substitution_sign.sp.j2", {
        "header": kit.header(corner), "netlist": source, "vdd": f"{corner.vdd:g}",
        "vcm": f"{vcm:.9g}", "iref": f"{design['ota']['iref']:g}",
        "macromodel": macromodel_text(macro, values.fclk, "ota_macromodel"),
        "macromodel_name": "ota_macromodel"})
    output, _ = kit.ngspice(deck, f"{folder} sign", folder=folder, timeout=TIMEOUT)
    found = {name: float(value) for name, value in SIGN.findall(output)}
    if set(found) != {"transistor", "macromodel"}:
        raise SubstitutionError(f"{folder}: the sign run printed {', '.join(found) or 'nothing'}")
    expected = macro.gm * macro.rout / 2
    if found["transistor"] <= 0 or found["macromodel"] <= 0:
        raise SubstitutionError(f"outp over the differential input reads {found['transistor']:.4g} "
                                f"for the OTA and {found['macromodel']:.4g} for the macromodel; "
                                f"both must be positive")
    if abs(found["macromodel"] / expected - 1) > SIGN_TOLERANCE:
        raise SubstitutionError(f"the macromodel gives {found['macromodel']:.4g} at 1 kHz, not "
                                f"gm rout / 2 = {expected:.4g}")
    return found


# Study

@dataclass
class Job:
    corner: kit.Corner
    fclk: float
    case: Case
    folder: Path


def pick_cases(names):
    """Cases named by number or name in a comma list, in the study's order."""
    if names is None or not names.strip():
        return list(CASES)
    chosen = set()
    for word in (part.strip() for part in names.split(",")):
        matches = [case for case in CASES if word in (case.name, str(case.number))]
        if not matches:
            raise SubstitutionError(f"unknown case {word!r}; known: " + ", ".join(
                f"{case.number} {case.name}" for case in CASES))
        chosen.add(matches[0].number)
    return [case for case in CASES if case.number in chosen]


def parse_clocks(text):
    clocks = []
    for word in (text or CLOCKS).split(","):
        try:
            clock = float(word)
        except ValueError:
            raise SubstitutionError(f"clock {word.strip()!r} is not a number of Hz") from None
        if not math.isfinite(clock) or not 50e6 <= clock <= 1e9:
            raise SubstitutionError(f"clock {word.strip()!r} lies outside 50 MHz to 1 GHz")
        clocks.append(clock)
    if len(set(clocks)) != len(clocks):
        raise SubstitutionError(f"clocks {text!r} name a clock twice")
    return clocks


def run(name=DESIGN, root=".", corners=None, clocks=None, cases=None, report=progress):
    """Every case at every corner and clock; the markdown tables and whether all cases held."""
    gain = post_module()
    try:
        design = design_file.load(name, root)
    except design_file.DesignError as error:
        raise SubstitutionError(str(error)) from None
    chosen = kit.select(kit.locked_corners(name, root), corners or CORNERS)
    clocks = parse_clocks(clocks)
    cases = pick_cases(cases)
    if any(case.drivers for case in cases) and cases[0].name != "baseline":
        cases.insert(0, CASES[0])
    title, body = deck_body(root, "gain")
    source = (Path(root) / "build" / "netlist" / f"{name}.spice").resolve()
    if not source.is_file():
        raise SubstitutionError(f"{source} is missing; run make netlist first")
    netlist = source.read_text()
    driven = driven_net(netlist)

    # compute the model figures and every netlist before the first run, so that a bad input
    # fails at once
    tables = mos.Tables(root)
    values, models, jobs = {}, {}, []
    try:
        for corner in chosen:
            switches = switch_values(design, tables, corner)
            for fclk in clocks:
                macro = npath.macromodel(design, tables, corner, fclk)
                values[corner.name, fclk] = Values(corner.vdd, fclk, macro, switches)
                models[corner.name, fclk] = model_gain(design, tables, corner, fclk)
                for case in cases:
                    substitute(netlist, case, values[corner.name, fclk])
                    folder = (Path(root) / FOLDER / corner.name / f"{fclk / 1e6:g}MHz"
                              / f"{case.number}_{case.name}")
                    jobs.append(Job(corner, fclk, case, folder))
    except (npath.NpathError, mos.TableError) as error:
        raise SubstitutionError(str(error)) from None

    # Queue the baselines first. A case of ideal drivers waits for its baseline's edges, and
    # it must never hold a worker that the baseline still needs.
    jobs.sort(key=lambda job: (bool(job.case.drivers), job.case.name != "baseline"))
    lock = threading.Lock()

    def say(line):
        with lock:
            report(line)

    def one(job, baseline=None):
        corner, fclk, case = job.corner, job.fclk, job.case
        label = f"{corner.name}, {fclk / 1e6:g} MHz, case {case.number} ({case.name})"
        found = {"edges": None, "timing": None, "sign": None}
        try:
            if job.folder.exists():
                shutil.rmtree(job.folder)
            job.folder.mkdir(parents=True)
            phases = None
            if case.drivers:
                measured = baseline.result()
                if measured["edges"] is None:
                    raise SubstitutionError(f"the baseline gave no driver edges: "
                                            f"{measured.get('failure', 'no reason given')}")
                timing = measured["edges"]
                timing = driver_timing(timing, case.drivers)
                found["timing"] = timing
                phases = phase_lines(timing, DRIVERS[case.drivers])
            if case.ota:
                found["sign"] = sign_check(job.folder / "sign", corner, design,
                                           values[corner.name, fclk], source, gain)
            text = substitute(netlist, case, values[corner.name, fclk])
            copy = job.folder / f"{name}.spice"
            copy.write_text(text)
            deck = render("substitution_deck.sp.j2", {
                "title": title, "number": case.number, "description": case.description,
                "corner": corner.name, "fclk_mhz": f"{fclk / 1e6:g}",
                "header": kit.header(corner).rstrip("\n"), "netlist": copy.resolve(),
                "body": bench(body, fclk, phases, driven)})
            say(f"running {label} in {job.folder}")
            kit.ngspice(deck, label, folder=job.folder, files=["gain.txt", RECORD],
                        timeout=TIMEOUT)
            found.update(measure(job.folder, fclk, gain))
            found["edges"] = read_edges(job.folder, corner.vdd, gain)
            if found["bound_db"] > gain.SETTLED_DB:
                found["failure"] = (f"not settled, the gain may still move by "
                                    f"{found['bound_db']:.3f} dB, over {gain.SETTLED_DB:g} dB")
            say(f"{label}: " + (f"failed, {found['failure']}" if "failure" in found else
                                f"{found['gain_db']:.3f} dB within {found['bound_db']:.4f} dB, "
                                f"{found['cpu_s']:.0f} s"))
        except (kit.KitError, gain.PostError, OSError, ValueError) as error:
            found["failure"] = str(error)
            say(f"{label}: failed, {error}")
        return found

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {}
        for job in jobs:
            baseline = futures.get((job.corner.name, job.fclk, "baseline"))
            futures[job.corner.name, job.fclk, job.case.name] = pool.submit(one, job, baseline)
        results = {key: future.result() for key, future in futures.items()}
    text = tables_text(chosen, clocks, cases, results, models, values)
    ok = all("failure" not in result for result in results.values())
    return text, ok


# Tables

def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")


def tables_text(corners, clocks, cases, results, models, values):
    lines = []
    for corner in corners:
        lines += [f"Substitution study at {corner.name}", "",
                  "| case | fclk (MHz) | simulated gain (dB) | settling bound (dB) | "
                  "model gain (dB) | model minus simulation (dB) | CPU (s) |",
                  "|---|---|---|---|---|---|---|"]
        for case in cases:
            for fclk in clocks:
                result = results[corner.name, fclk, case.name]
                model = models[corner.name, fclk]
                head = f"| {case.number} {cell(case.description)} | {fclk / 1e6:g} | "
                if "failure" in result:
                    lines.append(head + f"failed: {cell(result['failure'])} | | {model:.3f} | | |")
                    continue
                lines.append(head + f"{result['gain_db']:.3f} | {result['bound_db']:.4f} | "
                             f"{model:.3f} | {model - result['gain_db']:+.3f} | "
                             f"{result['cpu_s']:.0f} |")

        # list the driver's edges as measured in each run and as given to the sources
        lines += ["", f"Driver of ph0 at {corner.name}, measured in each run (10-90% edges, "
                  "50% delays from ph0)", "",
                  "| case | fclk (MHz) | rise (ps) | fall (ps) | delay, rising (ps) | "
                  "delay, falling (ps) | given to the sources |", "|---|---|---|---|---|---|---|"]
        for case in cases:
            for fclk in clocks:
                result = results[corner.name, fclk, case.name]
                edges, timing = result["edges"], result["timing"]
                given = "" if timing is None else ", ".join(
                    f"{key.replace('_', ' ')} {timing[key] * 1e12:.1f}"
                    for key in ("rise", "fall", "rise_delay", "fall_delay"))
                if edges is None:
                    measured = "| | | |"
                else:
                    measured = " | ".join(f"{edges[key] * 1e12:.1f}" for key in
                                          ("rise", "fall", "rise_delay", "fall_delay")) + " |"
                lines.append(f"| {case.number} | {fclk / 1e6:g} | {measured} {given} |")

        # add the sign checks of the macromodel
        signs = [(fclk, results[corner.name, fclk, case.name]["sign"]) for case in cases
                 for fclk in clocks if results[corner.name, fclk, case.name]["sign"]]
        if signs:
            lines += ["", f"OTA at 1 kHz, outp over the differential input, at {corner.name}", ""]
            for fclk, sign in dict(signs).items():
                macro = values[corner.name, fclk].macro
                lines.append(f"- fclk {fclk / 1e6:g} MHz: OTA {sign['transistor']:+.1f}, "
                             f"macromodel {sign['macromodel']:+.1f} (gm rout / 2 = "
                             f"{macro.gm * macro.rout / 2:.1f}), outp follows inp in both")
        lines.append("")
    return "\n".join(lines)
