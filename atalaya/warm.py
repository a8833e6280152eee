# Warm start of the gain testbench

import argparse
import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import design as design_file
from . import filter, kit, lptv, lut, mos, npath, ota, path
from .tone_study import StudyError, deck_body, netlist

# clocks of the gain testbench, and its differential tone at t = 0: amplitude times sin
CLOCKS = (100e6, 300e6, 500e6)
AMPLITUDE = filter.GAIN_BENCH["amplitude"]

# hierarchy of the testbench: the filter instance, and the branch of each offset in a path
BENCH_INSTANCE = "xdut"
BRANCHES = {-1: "ba", 0: "bb", 1: "bc"}
SIDES = ("p", "n")

# Values are written to 0.1 uV, so that emission gives the same file on every run.
DIGITS = 7
TEMPLATE = "warm.ic.j2"
DEVICES = (npath.NFET_DEVICE, npath.PFET_DEVICE)
IC_LINE = re.compile(r"^\.ic v\(([a-z0-9_.]+)\)=(\S+)$")


class WarmError(Exception):
    pass


def progress(line):
    print(f"warm: {line}", flush=True)


# Node names

def names(paths=npath.PATHS):
    """The model's node name for each node of the testbench that the warm start sets."""
    mapping = {f"pin{side}": f"in{side}" for side in SIDES}
    for number in range(paths):
        where = f"{BENCH_INSTANCE}.xpath{number}"
        for side in SIDES:
            mapping[f"vg{number}{side}"] = f"{where}.vg{side}"
            mapping[f"o{number}{side}"] = f"{where}.o{side}"
            for offset, branch in BRANCHES.items():
                mapping[f"m{number}{offset}{side}"] = f"{where}.x{branch}.m{side}"
    return mapping


def string(cell, start):
    """The nets of the resistor string that runs from start, in order."""
    chain = [start]
    resistors = [device for device in cell.devices if device.kind == "res"]
    while True:
        following = [device for device in resistors if device.nets["p"] == chain[-1]]
        if len(following) != 1:
            return chain
        chain.append(following[0].nets["n"])
        if len(chain) > len(resistors) + 1:
            raise WarmError(f"{cell.name}: the resistor string from {start} closes on itself")


def expect(label, found, wanted):
    if found != wanted:
        raise WarmError(f"{label} is {found!r} in the drawn cells where the model has {wanted!r}, "
                        f"so the warm start would set the wrong nodes")


def check_drawing(design, split_side):
    """Refuse a drawing whose nodes do not stand where the model's nodes do."""
    top = filter.cell(design)
    devices = {device.name: device for device in top.devices}
    phases = npath.PHASES

    # check that each driver keeps its phase and path k takes phases k - 1, k and k + 1
    if int(design["npath"]["driver"]["stages"]) % 2:
        raise WarmError("the clock driver has an odd number of stages, so it inverts its phase")
    for k in range(phases):
        driver = devices.get(f"drv{k}")
        expect(f"npath300.drv{k} nets", driver and (driver.nets["in"], driver.nets["out"]),
               (f"ph{k}", f"g{k}"))
    for number in range(npath.PATHS):
        instance = devices.get(f"path{number}")
        if instance is None or instance.cell is None or instance.cell.name != "path":
            raise WarmError(f"npath300 has no path instance path{number}")
        wanted = {"pinp": "inp", "pinn": "inn"}
        for port, offset in zip(("pa", "pb", "pc", "pan", "pbn", "pcn"), (-1, 0, 1, 3, 4, 5)):
            wanted[port] = f"g{(number + offset) % phases}"
        expect(f"npath300.path{number} nets", {port: instance.nets[port] for port in wanted},
               wanted)

    # check the OTA, branches and feedback inside a path
    unit = path.cell(design)
    inside = {device.name: device for device in unit.devices}
    amplifier = inside.get("ota")
    expect("path.ota nets", amplifier and {port: amplifier.nets[port]
                                           for port in ("inp", "inn", "outp", "outn")},
           {"inp": "vgp", "inn": "vgn", "outp": "op", "outn": "on"})
    for offset, name in BRANCHES.items():
        phase = ("pa", "pb", "pc")[offset + 1]
        branch = inside.get(name)
        expect(f"path.{name} nets", branch and {port: branch.nets[port] for port in
                                                ("pinp", "pinn", "vgp", "vgn", "ph", "phb")},
               {"pinp": "pinp", "pinn": "pinn", "vgp": "vgp", "vgn": "vgn", "ph": phase,
                "phb": phase + "n"})
    for side, other in (("p", "n"), ("n", "p")):
        expect(f"path RF string from o{other}", string(unit, f"o{other}")[-1], f"vg{side}")

    # check that the OTA's inp device pulls outn down, as the model's vg p lifts o p
    core = ota.cell(design).devices
    drains = [device.nets["d"] for device in core
              if device.kind == "pfet" and device.nets["g"] == "inp"]
    cascodes = [device.nets["d"] for device in core
                if device.kind == "pfet" and [device.nets["s"]] == drains]
    expect("the output that the OTA's inp device drives", cascodes, ["outn"])

    # check the switches and the midpoint split of each branch
    for offset, name in BRANCHES.items():
        cell = inside[name].cell
        share = split_side if offset else 0.5
        switches = {device.name: device for device in cell.devices if device.kind == "nfet"}
        for side, other in (("p", "n"), ("n", "p")):
            for switch, pin, gate in (("s", side, "ph"), ("x", other, "phb")):
                device = switches.get(f"m{switch}{side}")
                expect(f"{cell.name}.m{switch}{side} nets", device and
                       (device.nets["d"], device.nets["g"], device.nets["s"]),
                       (f"pin{pin}", gate, f"a{side}"))
            chain = string(cell, f"a{side}")
            expect(f"{cell.name} string from a{side}", (chain[-1], f"m{side}" in chain),
                   (f"vg{side}", True))
            drawn = chain.index(f"m{side}") / (len(chain) - 1)
            if abs(drawn - share) > 1e-9:
                raise WarmError(f"{cell.name}: m{side} sits {drawn:.4f} of the string from the "
                                f"switch, where the model puts {share:.4f}")


# State

def common_mode(design, corner):
    """VCM at a corner: the design's, scaled with the supply as the bias cell's divider does."""
    return design["design"]["vcm"] / design["design"]["vdd"] * corner.vdd


def model(design, tables, corner, fclk):
    """The filter's periodic model in the schematic view, which the testbenches run on while
    the filter is drawn as a schematic only, built only through npath's public functions."""
    values = npath.corner_values(design, tables, corner, view=npath.SCHEMATIC)
    check_drawing(design, values["split_side"])
    macro = npath.macromodel(design, tables, corner, fclk, npath.SCHEMATIC)
    return npath.Model(values, macro, fclk)


def phasors(solved, amplitude=AMPLITUDE):
    """Complex node voltages at t = 0 for the input amplitude e^(j omega t), by testbench name."""
    starts, _ = solved.solver.steady_state(2 * math.pi * solved.fclk)
    nodes = solved.network.nodes
    found = {}
    for node, name in names().items():
        if node not in nodes:
            raise WarmError(f"the periodic model has no node {node}")
        found[name] = amplitude * complex(starts[0][nodes.index(node)])
    return found


def levels(solved, vcm, amplitude=AMPLITUDE):
    """Node voltages at t = 0 for the testbench's tone, amplitude times sin(omega t).

    The CMFB holds the OTA outputs at the bias cell's vcm, and pins, virtual grounds and
    midpoints carry no DC current, so every node sits there. On the schematic that vcm lies a
    few mV under the design's VCM, which is taken here; the error is common mode only.
    """
    return checked({name: vcm + value.imag for name, value in phasors(solved, amplitude).items()})


def state(design, tables, corner, fclk):
    return levels(model(design, tables, corner, fclk), common_mode(design, corner))


def checked(values):
    """The values, refused unless they hold every node once and each is a finite voltage."""
    wanted = set(names().values())
    missing = sorted(wanted - set(values))
    extra = sorted(set(values) - wanted)
    if missing or extra:
        raise WarmError(f"the warm start lacks {', '.join(missing) or 'nothing'} and has "
                        f"{', '.join(extra) or 'nothing'} beyond the {len(wanted)} nodes")
    for name, value in values.items():
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value):
            raise WarmError(f"the warm start of {name} is {value!r}, not a finite voltage")
    return values


# .ic files

def file_name(corner_name, fclk):
    return f"{corner_name}_{fclk / 1e6:g}mhz.ic"


def render(values, corner_name, fclk, vcm, command):
    from . import emit

    checked(values)
    order = sorted(names().values(), key=lambda name: (name.count("."), name))
    context = {"corner": corner_name, "fclk_mhz": f"{fclk / 1e6:g}", "command": command,
               "amplitude_mv": f"{AMPLITUDE * 1e3:g}", "vcm": f"{vcm:g}",
               "values": [(name, f"{values[name]:.{DIGITS}f}") for name in order]}
    return emit.render_template(emit.environment(), TEMPLATE, context, "the warm start")


def parse(text, label="warm start"):
    """Node voltages of an .ic file, refused if a line is not one node and one number."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise WarmError(f"{label} line {number}: {line.strip()!r} is not '.ic v(node)=volts'")
        try:
            value = float(match[2])
        except ValueError:
            raise WarmError(f"{label} line {number}: {match[2]!r} is not a number") from None
        if match[1] in values:
            raise WarmError(f"{label} line {number}: {match[1]} is set a second time")
        values[match[1]] = value
    try:
        return checked(values)
    except WarmError as error:
        raise WarmError(f"{label}: {error}") from None


def folder(name):
    return Path("designs") / name / "benches" / "warm"


def tables_present(root, corners):
    """Whether the gm/ID tables exist, refused when only some of them do."""
    files = [lut.table_path(root, device, corner) for device in DEVICES for corner in corners]
    found = [file.is_file() for file in files]
    if any(found) and not all(found):
        missing = [str(file) for file, there in zip(files, found) if not there]
        raise WarmError(f"{', '.join(missing)} missing beside the other tables; run make size")
    return all(found)


def outputs(name, root, command, report):
    """The warm start of every corner and clock, as {relative path: text}."""
    design = design_file.load(name, root)
    try:
        corners = kit.locked_corners(name, root)
    except kit.KitError as error:
        raise WarmError(str(error)) from None

    # Emission in a copy of the project without build/ has no tables. The files are then left
    # as they are, and the line says so, because CI's make emit runs after the tables are made.
    if not tables_present(root, corners):
        report(f"no gm/ID tables under {lut.FOLDER}, so the warm starts under {folder(name)} "
               f"are not rendered; run make size first")
        return {}
    tables = mos.Tables(root)
    found = {}
    for corner in corners.values():
        vcm = common_mode(design, corner)
        for fclk in CLOCKS:
            try:
                values = state(design, tables, corner, fclk)
            except (npath.NpathError, mos.TableError, lptv.ModelError, ota.SizingError) as error:
                raise WarmError(f"{corner.name}, {fclk / 1e6:g} MHz: {error}") from None
            found[folder(name) / file_name(corner.name, fclk)] = render(
                values, corner.name, fclk, vcm, command)
    return found


# Study: warm starts against the full settle on the schematic

POST = Path(__file__).resolve().parents[1] / "benches" / "post"
STUDY_CORNERS = "tt,ss_hot"
STUDY_FCLK = 300e6
WARM_NS = (50, 100, 150)
FULL_NS = filter.GAIN_BENCH["settle_ns"]
NODES_FILE = "nodes.txt"

# An .ic value must read back at t = 0 within this, or its node was not found. The check run
# sets every node this far apart from the next, far beyond the tolerance.
READBACK = 1e-6
CHECK_SPACING = 2e-4

SETTLE_LINE = re.compile(r"^\.param settle=\{ceil\((\S+)e-9\*fclk\)\*period\}$", re.M)
PINS_LINE = re.compile(r"^\.ic v\(inp\)=\S+ v\(inn\)=\S+$", re.M)
PARAMETER_LINE = r"(?m)^\.param {}=(\S+)$"
SAVE_LINE = "save inp inn outp outn tfclk tstart tstop"
WRITE_LINE = "wrdata gain.txt pin out"
INSTANCE_LINE = re.compile(rf"^{BENCH_INSTANCE} vdda vddd vss inp inn outp outn .* npath300$",
                           re.M | re.I)


def post_modules():
    """The gain post script's own code, so the study measures exactly as it does."""
    if str(POST) not in sys.path:
        sys.path.insert(0, str(POST))
    import gain
    import tones
    return gain, tones


def ic_lines(values):
    return "".join(f".ic v({name})={value:.{DIGITS}f}\n" for name, value in values.items())


def substitute(pattern, replacement, text, what):
    edited, count = re.subn(pattern, lambda match: replacement, text)
    if count != 1:
        raise WarmError(f"the gain testbench holds {count} {what}, not one")
    return edited


def study_deck(body, settle_ns, fclk, vdd, values=None):
    """The emitted gain testbench with its settling, clock and supply set, the warm start's .ic
    lines in place of its own, and every warm-started node written out."""
    if not INSTANCE_LINE.search(body):
        raise WarmError(f"the gain testbench has no line {BENCH_INSTANCE} ... npath300, so its "
                        f"node names are not those of the warm start")
    text = substitute(SETTLE_LINE, f".param settle={{ceil({settle_ns:g}e-9*fclk)*period}}", body,
                      "settle lines")
    text = substitute(PARAMETER_LINE.format("fclk"), f".param fclk={fclk:.12g}", text,
                      "fclk lines")
    text = substitute(PARAMETER_LINE.format("vdd"), f".param vdd={vdd:.12g}", text, "vdd lines")
    if values is not None:
        text = substitute(PINS_LINE, ic_lines(checked(values)).rstrip("\n"), text,
                          ".ic lines of the pins")

    # write every warm-started node
    nodes = sorted(names().values())
    saved = [node for node in nodes if node not in SAVE_LINE.split()]
    text = substitute(re.escape(SAVE_LINE), " ".join([SAVE_LINE] + saved), text, "save lines")
    return substitute(re.escape(WRITE_LINE), WRITE_LINE + f"\nwrdata {NODES_FILE} "
                      + " ".join(f"v({node})" for node in nodes), text, "wrdata lines")


def read_nodes(file):
    """Times and node voltages that the study deck wrote, by node name."""
    nodes = sorted(names().values())
    try:
        lines = Path(file).read_text(errors="replace").splitlines()[1:]
        if len(lines) < 2:
            raise ValueError(f"{len(lines)} data rows")
        table = np.loadtxt(lines, ndmin=2)
    except (OSError, ValueError) as error:
        raise WarmError(f"{file}: not a table of numbers: {error}") from None
    if table.shape[1] != len(nodes) + 1 or len(table) < 2:
        raise WarmError(f"{file} holds {table.shape[1]} columns and {len(table)} rows, not time "
                        f"and {len(nodes)} nodes")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise WarmError(f"{file}: a value is not finite or the time does not rise")
    return table[:, 0], {node: table[:, column + 1] for column, node in enumerate(nodes)}


def readback(expected, found, tolerance=READBACK):
    """The nodes whose value at t = 0 misses its .ic value by more than the tolerance."""
    misses = []
    for name, value in expected.items():
        if name not in found:
            misses.append(f"{name} not written")
        elif not abs(found[name] - value) <= tolerance:
            misses.append(f"{name} {found[name]:.7f} V against {value:.7f} V")
    return misses


def sampled(times, voltages, begin, count, fclk):
    """Each node's mean over the period starts of the window, at t = begin + k / fclk."""
    instants = begin + np.arange(count) / fclk
    return {node: float(np.mean(np.interp(instants, times, value)))
            for node, value in voltages.items()}


def mean_over(times, voltages, begin, end, points=4000):
    """Each node's time mean from begin to end, on straight lines through the samples."""
    grid = np.linspace(begin, end, points + 1)
    found = {}
    for node, value in voltages.items():
        level = np.interp(grid, times, value)
        found[node] = float((level.sum() - (level[0] + level[-1]) / 2) / points)
    return found


def differences(values):
    """p minus n of every pair of warm-started nodes, by the pair's p name."""
    return {name: values[name] - values[name[:-1] + "n"] for name in values
            if name.endswith("p") and name[:-1] + "n" in values}


def phase_fit(model_phasors, simulated):
    """The complex factor c with simulated = Im(c m) over the nodes, by least squares.

    Its angle is how far the simulation lags the model's state, so a model that is early
    gives a positive angle. Returns c and the rms residual over the rms of simulated.
    """
    keys = sorted(simulated)
    if len(keys) < 2 or set(keys) - set(model_phasors):
        raise WarmError("the fit needs at least two nodes, each with a model phasor")
    phasor = np.array([model_phasors[key] for key in keys])
    observed = np.array([simulated[key] for key in keys])
    matrix = np.column_stack([phasor.imag, phasor.real])
    solution, *_ = np.linalg.lstsq(matrix, observed, rcond=None)
    factor = complex(solution[0], solution[1])
    residual = observed - matrix @ solution
    scale = math.sqrt(np.mean(observed ** 2))
    if scale == 0:
        raise WarmError("the simulated state is zero at every node")
    return factor, math.sqrt(np.mean(residual ** 2)) / scale


def measure(folder, modules):
    """Gain, settling bound and CPU of one run, as the gain post script takes them."""
    gain, tones = modules
    log = folder / "run.log"
    try:
        logged = tones.read_window(log, WarmError)
        cpu = tones.read_cpu(log, 1, WarmError)
        data, waveforms = gain.read_waveforms(folder)
        begin, end, count = tones.span(data, waveforms["time"], logged, tones.PARTS, WarmError)
        fclk = logged["fclk"]
        value, _, _ = gain.gain_over(data, waveforms, fclk, begin, end)
        pieces = [gain.gain_over(data, waveforms, fclk, low, high)[0]
                  for low, high in tones.parts(begin, end)]
    except gain.PostError as error:
        raise WarmError(f"{folder}: {error}") from None
    bound, _ = tones.remaining(pieces)
    return {"gain_db": tones.db(abs(value)), "bound_db": tones.spread_db(bound, value),
            "cpu_s": cpu, "begin": begin, "count": count, "fclk": fclk,
            "settled": tones.spread_db(bound, value) <= gain.SETTLED_DB}


def ignored(folder):
    """The .ic nodes that ngspice's log says it did not find."""
    text = (folder / "run.log").read_text(errors="replace")
    return re.findall(r"IC on non-existent node - (\S+?),", text)


def check_names(root, corner, fclk, body, head, vcm):
    """One short run with every node set apart from the others, read back at t = 0."""
    ordered = sorted(names().values())
    values = {name: vcm + CHECK_SPACING * (index + 1) for index, name in enumerate(ordered)}
    where = Path(root) / "build" / "warm" / f"names_{corner.name}"
    progress(f"checking the {len(values)} node names in {where}")
    kit.ngspice(head + study_deck(body, 0, fclk, corner.vdd, values), "names", folder=where,
                files=["gain.txt", NODES_FILE], timeout=3600)
    times, voltages = read_nodes(where / NODES_FILE)
    misses = [f"{node} not found" for node in ignored(where)]
    misses += readback(values, {node: value[0] for node, value in voltages.items()})
    if misses:
        raise WarmError(f"{len(misses)} .ic nodes did not read back at t = 0, so ngspice did not "
                        f"find them: {'; '.join(misses[:5])}")
    progress(f"every node read back within {READBACK * 1e6:g} uV")


CONTROL_BLOCK = re.compile(r"(?s)^\.control\n.*?^\.endc$", re.M)
LEVEL_LINE = re.compile(r"^v\(([\w.]+)\) = (\S+)$", re.M)
LEVEL_NODES = ("xdut.vcm", "xdut.xpath0.op", "xdut.xpath0.on", "xdut.xpath0.vgp", "inp")


def operating_deck(body):
    """The gain testbench with an operating point in place of its transient, nothing forced."""
    printed = "".join(f"print v({node})\n" for node in LEVEL_NODES)
    text = substitute(CONTROL_BLOCK, f".control\nop\n{printed}.endc", body, "control blocks")
    return substitute(PINS_LINE, "", text, ".ic lines of the pins")


def operating_point(root, corner, body, head):
    """The bias cell's vcm and the DC levels of path 0 in an operating point of the testbench,
    with no node forced."""
    text = operating_deck(body)
    where = Path(root) / "build" / "warm" / f"op_{corner.name}"
    progress(f"operating point of {corner.name} in {where}")
    output, _ = kit.ngspice(head + text, "operating point", folder=where)
    found = {name: float(value) for name, value in LEVEL_LINE.findall(output)}
    missing = [node for node in LEVEL_NODES if node not in found]
    if missing:
        raise WarmError(f"the operating point printed no {', '.join(missing)}")
    return found


def study(root, corner_names, fclk, warm_ns, workers):
    design = design_file.load("npath300", root)
    corners = kit.select(kit.locked_corners("npath300", root), corner_names)
    tables = mos.Tables(root)
    title, body = deck_body(root, "gain")
    included = f".include {netlist(root)}\n"
    if netlist(root).stat().st_mtime < design_file.path("npath300", root).stat().st_mtime:
        raise WarmError(f"{netlist(root)} is older than the design file; run make netlist")

    # read the committed warm starts, refused if the model now gives other values
    states, models = {}, {}
    for corner in corners:
        file = Path(root) / folder("npath300") / file_name(corner.name, fclk)
        if not file.is_file():
            raise WarmError(f"{file} is missing; run atalaya emit")
        states[corner.name] = parse(file.read_text(), str(file))
        models[corner.name] = model(design, tables, corner, fclk)
        fresh = levels(models[corner.name], common_mode(design, corner))
        stale = [name for name in fresh if abs(fresh[name] - states[corner.name][name])
                 > 0.5 * 10 ** -DIGITS + 1e-12]
        if stale:
            raise WarmError(f"{file} differs from the model at {', '.join(stale[:3])}; run "
                            f"atalaya emit")

    # check the node names, then take the DC levels with nothing forced
    check_names(root, corners[0], fclk, body,
                f"{title} (warm study, node names)\n" + kit.header(corners[0]) + included,
                common_mode(design, corners[0]))
    operating = {}
    for corner in corners:
        head = f"{title} (warm study, operating point)\n" + kit.header(corner) + included
        operating[corner.name] = operating_point(root, corner, body, head)

    # run the full settle cold, and each short settle cold, from the model's own state and
    # from another corner's
    first = []
    for index, corner in enumerate(corners):
        other = corners[(index + 1) % len(corners)]
        first.append((corner, "cold", FULL_NS, None))
        first += [(corner, "cold", settle, None) for settle in warm_ns]
        first += [(corner, corner.name, settle, states[corner.name]) for settle in warm_ns]
        if other is not corner:
            first.append((corner, other.name, min(warm_ns), states[other.name]))
    results = launch(root, title, included, fclk, first, models, design, workers)

    # Run the model's state turned and scaled by the full settle's own fit. It shows what a
    # model in phase with the schematic would give, and it is no start the testbench may use.
    fitted = []
    for corner, start, settle, found in results:
        if start == "cold" and settle == FULL_NS:
            vcm = common_mode(design, corner)
            turned = {name: vcm + (found["factor"] * value).imag
                      for name, value in phasors(models[corner.name]).items()}
            fitted.append((corner, "fitted", min(warm_ns), checked(turned)))
    results += launch(root, title, included, fclk, fitted, models, design, workers)
    return results, operating


def launch(root, title, included, fclk, runs, models, design, workers):
    """Run each entry on one thread, at most workers at once, and measure it."""
    modules = post_modules()
    _, body = deck_body(root, "gain")

    def run(entry):
        corner, start, settle, values = entry
        where = Path(root) / "build" / "warm" / f"{corner.name}_{start}_{settle:g}ns"
        text = (f"{title} (warm study, {corner.name}, start {start}, {settle:g} ns)\n"
                + kit.header(corner) + included
                + study_deck(body, settle, fclk, corner.vdd, values))
        progress(f"running {corner.name} from {start} with {settle:g} ns in {where}")
        kit.ngspice(text, where.name, folder=where, files=["gain.txt", NODES_FILE], timeout=3600)
        return where

    with ThreadPoolExecutor(max_workers=workers) as pool:
        folders = list(pool.map(run, runs))

    # measure each run, and read its nodes back at t = 0 and over the window
    results = []
    for (corner, start, settle, values), where in zip(runs, folders):
        found = measure(where, modules)
        times, voltages = read_nodes(where / NODES_FILE)
        first = {node: value[0] for node, value in voltages.items()}
        if values is not None:
            misses = [f"{node} not found" for node in ignored(where)] + readback(values, first)
            if misses:
                raise WarmError(f"{where}: {len(misses)} .ic values did not hold at t = 0: "
                                f"{'; '.join(misses[:5])}")
        window = sampled(times, voltages, found["begin"], found["count"], fclk)
        model_pairs = differences(phasors(models[corner.name]))
        simulated_pairs = differences(window)
        found["factor"], found["residual"] = phase_fit(model_pairs, simulated_pairs)
        found["output_factor"], _ = phase_fit(
            {key: value for key, value in model_pairs.items() if key.endswith(".op")},
            {key: value for key, value in simulated_pairs.items() if key.endswith(".op")})
        vcm = common_mode(design, corner)
        found["operating"] = {name: value - vcm for name, value in first.items()}
        mean = mean_over(times, voltages, found["begin"], found["begin"] + found["count"] / fclk)
        found["window_cm"] = {name: value - vcm for name, value in mean.items()}
        results.append((corner, start, settle, found))
    return results


def label(start):
    if start == "cold":
        return "cold"
    if start == "fitted":
        return "model turned by the fit"
    return f"model, {start}"


def report(results):
    """The table of every run against the full settle of its corner, and the model's phase."""
    full = {corner.name: found for corner, start, settle, found in results
            if start == "cold" and settle == FULL_NS}
    missing = sorted({corner.name for corner, _, _, _ in results} - set(full))
    if missing:
        raise WarmError(f"no full settle of {', '.join(missing)} to compare with")
    lines = ["| corner | start | settling (ns) | gain (dB) | against the full settle (dB) | "
             "settling bound (dB) | settled | CPU (s) |", "|---|---|---|---|---|---|---|---|"]
    for corner, start, settle, found in results:
        lines.append(f"| {corner.name} | {label(start)} | {settle:g} | {found['gain_db']:.4f} | "
                     f"{found['gain_db'] - full[corner.name]['gain_db']:+.4f} | "
                     f"{found['bound_db']:.4f} | {'yes' if found['settled'] else 'no'} | "
                     f"{found['cpu_s']:.1f} |")

    # fit the simulated baseband state to the model's, at the period starts of the window
    lines += ["", "| corner | start | settling (ns) | all pairs, size and angle | OTA outputs | "
              "fit residual |", "|---|---|---|---|---|---|"]
    for corner, start, settle, found in results:
        factor, output = found["factor"], found["output_factor"]
        lines.append(f"| {corner.name} | {label(start)} | {settle:g} | {abs(factor):.3f}, "
                     f"{math.degrees(cmath.phase(factor)):+.1f} deg | {abs(output):.3f}, "
                     f"{math.degrees(cmath.phase(output)):+.1f} deg | {found['residual']:.3f} |")

    # list the common mode of each pair in the full settle, at t = 0 and over its window
    lines.append("")
    groups = (("OTA outputs", (".op", ".on")), ("virtual grounds", (".vgp", ".vgn")),
              ("midpoints", (".mp", ".mn")), ("pins", ("inp", "inn")))
    for corner, start, settle, found in results:
        if start != "cold" or settle != FULL_NS:
            continue
        for when, levels_found in (("operating point", found["operating"]),
                                   ("window mean", found["window_cm"])):
            parts = []
            for name, (plus, minus) in groups:
                chosen = [(value + levels_found[node[:-len(plus)] + minus]) / 2
                          for node, value in levels_found.items() if node.endswith(plus)]
                parts.append(f"{name} {min(chosen) * 1e3:+.2f} to {max(chosen) * 1e3:+.2f} mV")
            lines.append(f"{corner.name} full settle, {when}, from VCM: " + ", ".join(parts))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atalaya.warm",
                                     description="gain testbench from the model's state against "
                                                 "its full settle")
    parser.add_argument("--root", default=".")
    parser.add_argument("--corners", default=STUDY_CORNERS)
    parser.add_argument("--fclk", type=float, default=STUDY_FCLK)
    parser.add_argument("--settle", default=",".join(f"{value:g}" for value in WARM_NS),
                        help="comma list of warm settling times in ns")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        warm_ns = [float(word) for word in options.settle.split(",")]
        if not warm_ns or min(warm_ns) < 0 or not 1 <= options.workers <= 2:
            raise WarmError("give settling times of 0 ns or more and one or two workers")
        results, operating = study(options.root, options.corners, options.fclk, warm_ns,
                                   options.workers)
        design = design_file.load("npath300", options.root)
        corners = kit.locked_corners("npath300", options.root)
    except (WarmError, StudyError, kit.KitError, npath.NpathError, mos.TableError, OSError,
            ValueError) as error:
        print(f"warm: error: {error}", file=sys.stderr)
        return 1
    print("\n" + report(results), end="")
    for name, found in operating.items():
        vcm = common_mode(design, corners[name])
        print(f"{name} operating point, nothing forced, from VCM: "
              + ", ".join(f"{node} {(found[node] - vcm) * 1e3:+.2f} mV" for node in LEVEL_NODES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
