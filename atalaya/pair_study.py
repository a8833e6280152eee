# Up-conversion pairs against the transistor pairs

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import design as design_file
from . import edges, kit, lptv, mos, npath

DESIGN = "npath300"
FOLDER = Path("build") / "pair_study"
CLOCKS = "100e6,300e6,500e6"
CORNER = "tt"
WORKERS = 3
TIMEOUT = 1800

NFET_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
RECORD = "out.txt"

# path 0's OTA outputs sit this far either side of VCM, and the rest at VCM
INPUT = 0.01
SETTLE = 40
WINDOW = 20
STEPS = 200

# the model's input is a tone this slow, which stands for the DC input
BASEBAND = 1e3
SOURCE = 1.0

VARIANTS = {
    "outer": "each channel whole at its outer terminal, the middle node with the devices' "
             "capacitance when off (the model)",
    "halves": "each channel in halves at both of its terminals, as for a down-conversion switch",
    "lumped": "both devices as one conductance in series, with no middle node",
}


class StudyError(Exception):
    pass


def progress(line):
    print(f"pair study: {line}", file=sys.stderr, flush=True)


def pairs():
    """Every pair of the filter as (name, OTA output, pin, first phase, second phase)."""
    found = []
    for path in range(npath.PATHS):
        for side, other in (("p", "n"), ("n", "p")):
            found.append((f"us{path}{side}", f"o{path}{side}", f"out{side}", path,
                          (path + 5) % npath.PHASES))
            found.append((f"ux{path}{side}", f"o{path}{side}", f"out{other}",
                          (path + 4) % npath.PHASES, (path + 1) % npath.PHASES))
    return found


def level(path, side, vcm):
    if path != 0:
        return vcm
    return vcm + (INPUT if side == "p" else -INPUT)


def transistor_deck(design, corner, fclk, root):
    """ngspice deck of the drawn drivers and pairs, with path 0's outputs moved by INPUT."""
    netlist = Path(root) / "build" / "netlist" / "driver.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing; run make netlist first")
    vdd = corner.vdd
    vcm = design["design"]["vcm"] / design["design"]["vdd"] * vdd
    period = 1 / fclk
    edge = period * edges.INPUT_EDGE
    switches = design["npath"]["switches"]
    size = {kind: {"w": switches[kind]["w"], "l": switches[kind]["l"], "nf": int(switches[kind]["nf"])}
            for kind in switches}
    phases = [{"index": k, "low": 0 if k < 4 else vdd, "high": vdd if k < 4 else 0,
               "delay": (k % 4) * period / npath.PHASES} for k in range(npath.PHASES)]
    gates = [{"name": f"g{kind}{k}_{j}", "phase": k, "size": size[kind]}
             for k in range(npath.PHASES) for kind, count in (("down", 2), ("side", 4))
             for j in range(count)]
    outputs = [{"node": f"o{path}{side}", "level": level(path, side, vcm)}
               for path in range(npath.PATHS) for side in "pn"]
    drawn = [{"name": name, "source": source, "pin": pin, "middle": f"m{name}", "first": first,
              "second": second} for name, source, pin, first, second in pairs()]
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("pair_study.sp.j2").render(
        fclk_mhz=f"{fclk / 1e6:g}", header=kit.header(corner), driver=netlist.resolve(), vdd=vdd,
        vcm=vcm, phases=phases, edge=edge, width=period / 2 - edge, period=period, gates=gates,
        model=NFET_MODEL, outputs=outputs, pairs=drawn, up=size["up"], load=npath.PIN_LOAD,
        record=RECORD, step=period / STEPS, start=SETTLE * period,
        stop=(SETTLE + WINDOW) * period + period / STEPS)


def simulate(design, corner, fclk, root, folder):
    """Output at fclk over the differential input, from the transistor pairs."""
    text = transistor_deck(design, corner, fclk, root)
    _, files = kit.ngspice(text, f"pairs at {fclk / 1e6:g} MHz", folder, files=[RECORD],
                           timeout=TIMEOUT)
    times, values = lptv.read_record(files[RECORD], 1)
    start = SETTLE / fclk
    found = lptv.amplitudes(times, values, [fclk], start, start + WINDOW / fclk)[0, 0]
    return complex(found) / (2 * INPUT)


def model(design, tables, corner, fclk, variant):
    """The same up-conversion in the periodic model, schematic view, in one of the variants."""
    if variant not in VARIANTS:
        raise StudyError(f"unknown variant {variant!r}; known: {', '.join(VARIANTS)}")
    stairs = edges.switch_staircase(design, tables, corner, fclk, 0.0, junctions=False)
    network = lptv.Network(period=1 / fclk, intervals=len(stairs.starts), starts=stairs.starts)
    for path in range(npath.PATHS):
        for side in "pn":
            weight = (1.0 if side == "p" else -1.0) if path == 0 else 0.0
            network.source(f"o{path}{side}", SOURCE, weight)
    for _, source, pin, first, second in pairs():
        if variant == "outer":
            npath.up_pair(network, stairs, source, pin, (first, second))
        elif variant == "halves":
            middle = f"{source}_{pin}"
            for a, b, phase in ((source, middle, first), (middle, pin, second)):
                network.conductance(a, b, stairs.conductances("up", (phase,)))
                for node in (a, b):
                    network.charge(node, "0", stairs.capacitances("up", phase))
        else:
            network.conductance(source, pin, stairs.conductances("up", (first, second)))
            network.charge(source, "0", stairs.capacitances("up", first))
            network.charge(pin, "0", stairs.capacitances("up", second))
    for side in "pn":
        network.capacitor(f"out{side}", "0", npath.PIN_LOAD)
    solver = lptv.Solver(network)
    found = solver.harmonics(2 * math.pi * BASEBAND, [network.probe("outp", "outn")], [1])
    return complex(found[1][0])


def db(value):
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(cmath.phase(value))


def table(rows):
    header = ["fclk (MHz)", "transistor pairs (dB)", "phase (deg)"]
    for variant in VARIANTS:
        header += [f"{variant} (dB)", f"{variant} minus transistor (dB)", "phase (deg)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for fclk, simulated, models in rows:
        cells = [f"{fclk / 1e6:g}", f"{db(simulated):.2f}", f"{degrees(simulated):.1f}"]
        for variant in VARIANTS:
            value = models[variant]
            cells += [f"{db(value):.2f}", f"{db(value) - db(simulated):+.2f}",
                      f"{degrees(value) - degrees(simulated):+.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def study(root=".", corner_name=CORNER, clocks=CLOCKS, workers=WORKERS):
    design = design_file.load(DESIGN, root)
    corners = kit.locked_corners(DESIGN, root)
    if corner_name not in corners:
        raise StudyError(f"unknown corner {corner_name!r}; locked: {', '.join(corners)}")
    corner = corners[corner_name]
    try:
        frequencies = [float(word) for word in clocks.split(",")]
    except ValueError:
        raise StudyError(f"cannot read the clocks {clocks!r} as numbers") from None
    if not frequencies or any(not 50e6 <= value <= 1e9 for value in frequencies):
        raise StudyError(f"clocks {clocks!r} must lie within 50 MHz to 1 GHz")
    tables = mos.Tables(root)

    def run(fclk):
        folder = Path(root) / FOLDER / f"{corner.name}_{fclk / 1e6:g}mhz"
        progress(f"running the transistor pairs at {fclk / 1e6:g} MHz in {folder}")
        return simulate(design, corner, fclk, root, folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        simulated = list(pool.map(run, frequencies))
    rows = []
    for fclk, value in zip(frequencies, simulated):
        rows.append((fclk, value, {variant: model(design, tables, corner, fclk, variant)
                                   for variant in VARIANTS}))
    return table(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atalaya.pair_study",
                                     description="up-conversion pairs of the model against "
                                                 "the transistor pairs, alone with their drivers")
    parser.add_argument("--root", default=".")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--clocks", default=CLOCKS, help=f"comma list in Hz (default {CLOCKS})")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    try:
        print(study(arguments.root, arguments.corner, arguments.clocks, arguments.workers), end="")
    except (StudyError, kit.KitError, edges.EdgeError, npath.NpathError,
            design_file.DesignError, lptv.ModelError) as error:
        print(f"pair study: error: {error}", file=sys.stderr)
        return 1
    for variant, meaning in VARIANTS.items():
        print(f"{variant}: {meaning}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
