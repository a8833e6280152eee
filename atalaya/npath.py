# N-path filter sizing and model

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import edges, kit, lptv, mos
from .measure import FigureError, loop_figures as crossing_figures

NFET_DEVICE = "nfet_01v8_lvt"
PHASES = 8
PATHS = 4
WEIGHTS = {-1: 1 / math.sqrt(2), 0: 1.0, 1: 1 / math.sqrt(2)}

# Testbench conditions of every filter prediction
SOURCE = 50.0
COUPLING = 10e-12
PIN_LOAD = 50e-15
VDDD_LOW = 1.425

# Switches: minimum length, the share of each branch that the on-resistance may take at the
# slowest corner, and the overdrive that down-conversion must keep at VCM with vddd at 1.425 V
SWITCH_L = 0.35
SWITCH_FINGER = 5.0
UP_FINGER = 2.5
UP_WIDTHS = (2.5, 5.0, 7.5, 10.0, 15.0, 20.0)
RON_SHARE = 0.1
OVERDRIVE = 0.25

# Impedance level from the loop gain: R1 + Ron of the weight-1 branch, and the second pole
BRANCH = 10e3
SECOND_POLES = (20e6, 17e6, 15e6, 13e6, 11e6)
ATTENUATION = 30.0

# Weight resistors as identical unit segments, 12 in a side of the weight-1 branch and 17 in a
# side of a weight-1/sqrt(2) branch, 0.17% from sqrt(2). The midpoint of the 17 falls after 8.
UNITS = (12, 17)
RES_WIDTH = 1.41
FEEDBACK_WIDTH = 0.35
FEEDBACK_SEGMENTS = 8


# Clock drivers: an even number of inverters, so each keeps its phase, tapered by about four
# from a first stage of 1 um NMOS and 2 um PMOS
DRIVER_FIRST = {"n": 1.0, "p": 2.0}
DRIVER_TAPER = 4.0
PFET_DEVICE = "pfet_01v8_lvt"

# Wiring that the floorplan allows each output net and each phase line, in metal 3. The
# up-conversion pairs sit around the output pins in the middle of the four paths, and each
# phase line runs from its driver on one edge to three paths.
FLOORPLAN = {"output_net_um": 400.0, "phase_line_um": 600.0}


class NpathError(Exception):
    pass


@dataclass
class Macromodel:
    """The OTA as a transconductor with one further pole, from the tables at a corner."""
    gm: float
    rout: float
    cout: float
    cin: float
    pole: float


# Views of the filter. The layout view holds the devices' junctions, the OTA's drawn wiring
# and the floorplan's wiring, as the extracted filter will. The schematic view leaves them
# out, as the emitted schematics do (their devices carry no junction areas).
LAYOUT = "layout"
SCHEMATIC = "schematic"
VIEWS = (LAYOUT, SCHEMATIC)


def check_view(view):
    view = LAYOUT if view is None else view
    if view not in VIEWS:
        raise NpathError(f"view {view!r} is neither {LAYOUT} nor {SCHEMATIC}")
    return view


def macromodel(design, tables, corner, fclk, view=None):
    """The OTA's macromodel fitted to its own half circuit at the clock frequency.

    gm and rout are the Norton form's at low frequency. The further pole takes the phase of the
    Norton transconductance at fclk, and cout the output admittance's capacitance there, which
    holds what the cascode couplings and the wiring add. Near fclk the path's loop crosses over.
    """
    view = check_view(view)
    key = (id(tables), id(design["ota"]), corner.name, fclk, view)
    if key not in FITTED:
        FITTED[key] = fit_macromodel(design, tables, corner, fclk, view)
    return FITTED[key]


# Fits made in this run, by the tables, the OTA's table in the design, the corner and fclk.
# The sizing copies the design without touching its OTA, so one OTA keeps one entry.
FITTED = {}


def fit_macromodel(design, tables, corner, fclk, view):
    port = ota_port(design, tables, corner, np.array([FIT_LOW, fclk]), view)
    lag = -float(np.angle(port.gm[1]))
    if not 0 < lag < math.pi / 2:
        raise NpathError(f"{corner.name}: the OTA's transconductance lags {math.degrees(lag):.1f} deg "
                         f"at {fclk / 1e6:g} MHz, which one pole can't fit")
    return Macromodel(gm=float(abs(port.gm[0])), rout=1 / float(port.admittance[0].real),
                      cout=float(port.admittance[1].imag) / (2 * math.pi * fclk), cin=port.cin,
                      pole=fclk / math.tan(lag))


def phase_high(phase, interval):
    """Phase k is high in the four intervals k to k + 3 of the eight."""
    return (interval - phase) % PHASES < PHASES // 2


def branch(values, offset, weight):
    """Resistance, switch resistance and midpoint capacitance of one branch side.

    The drawn side branches are given as r_side, ron_side and cmid_side; without them a side
    branch is the weight-1 branch scaled by its exact weight.
    """
    if offset == 0:
        return values["r1"], values["ron"], values["cmid"]
    if "r_side" in values:
        return values["r_side"], values["ron_side"], values["cmid_side"]
    return values["r1"] / weight, values["ron"] / weight, values["cmid"] * weight


def build(values, macro, fclk, ideal=False):
    """The four paths, the pins, the source and the output load as one switched network.

    values holds the resistances, capacitances and switch resistances at one corner. With
    ideal, the OTA is a transconductor of a thousand times its gm with no capacitance. Where
    values holds the drivers' edges, each switch follows its gate line's conductance in a
    staircase of short intervals; otherwise it is ideal in its eighths of the period.
    """
    stairs = values["edges"](fclk) if "edges" in values else None
    if stairs is None:
        network = lptv.Network(period=1 / fclk, intervals=PHASES)
    else:
        network = lptv.Network(period=1 / fclk, intervals=len(stairs.starts), starts=stairs.starts)

    def connect(a, b, resistance, kind, phases, closed):
        """A switch, or with edges the drawn device whose terminals carry their junction,
        overlap and channel. An up-conversion pair is two devices about a middle node."""
        if stairs is None:
            network.switch(a, b, resistance, closed)
        elif kind == "up":
            up_pair(network, stairs, a, b, phases)
        else:
            network.conductance(a, b, stairs.conductances(kind, phases))
            for node in (a, b):
                network.charge(node, "0", stairs.capacitances(kind, phases[0]))

    # source and coupling, 100 ohm differential
    # with edges every switch terminal carries its own capacitance
    fixed = {"pin": values["pin_cap"], "out": values["out_cap"], "o": values.get("o_cap", 0.0)}
    if stairs is not None:
        fixed = {"pin": 0.0, "out": values["out_load"], "o": 0.0}
    for side, weight in (("p", 0.5), ("n", -0.5)):
        network.source(f"src{side}", SOURCE, weight)
        network.capacitor(f"src{side}", f"pin{side}", values["coupling"])
        network.capacitor(f"pin{side}", "0", fixed["pin"])
        network.capacitor(f"out{side}", "0", fixed["out"])
    for path in range(PATHS):
        vg = {side: f"vg{path}{side}" for side in "pn"}
        out = {side: f"o{path}{side}" for side in "pn"}

        # down-conversion branches on phases path - 1, path and path + 1
        for offset, weight in WEIGHTS.items():
            phase = (path + offset) % PHASES
            resistance, switch, midpoint = branch(values, offset, weight)
            for side, other in (("p", "n"), ("n", "p")):
                node = f"a{path}{offset}{side}"
                straight = [phase_high(phase, k) for k in range(PHASES)]
                crossed = [phase_high(phase + 4, k) for k in range(PHASES)]
                kind = "side" if offset else "down"
                connect(f"pin{side}", node, switch, kind, (phase,), straight)
                connect(f"pin{other}", node, switch, kind, ((phase + 4) % PHASES,), crossed)
                middle = f"m{path}{offset}{side}"
                share = values.get("split_side", 0.5) if offset else 0.5
                network.resistor(node, middle, resistance * share)
                network.resistor(middle, vg[side], resistance * (1 - share))
                network.capacitor(middle, "0", midpoint)

        # feedback, from each output to the opposite input
        for side, other in (("p", "n"), ("n", "p")):
            network.resistor(out[other], vg[side], values["rf"])
            network.capacitor(out[other], vg[side], values["cf"])

        # OTA: vg p rising pulls outn down and lifts outp, through one further pole at node x
        gm = macro.gm * (1000 if ideal else 1)
        for side, other in (("p", "n"), ("n", "p")):
            x = f"x{path}{side}"
            network.transconductor(x, "0", vg[other], vg[side], gm / 2)
            network.resistor(x, "0", 1.0)
            if not ideal:
                network.capacitor(x, "0", 1 / (2 * math.pi * macro.pole))
            network.transconductor("0", out[side], x, "0", 1.0)
            network.resistor(out[side], "0", macro.rout)
            if not ideal:
                network.capacitor(out[side], "0", macro.cout)
                network.capacitor(vg[side], "0", macro.cin)

        # up-conversion: straight in window path while phases path and path + 5 are both high,
        # crossed in window path + 4 while phases path + 4 and path + 1 are
        for side, other in (("p", "n"), ("n", "p")):
            straight = [k == path for k in range(PHASES)]
            crossed = [k == path + 4 for k in range(PHASES)]
            connect(out[side], f"out{side}", values["ron_up"], "up",
                    (path, (path + 5) % PHASES), straight)
            connect(out[side], f"out{other}", values["ron_up"], "up",
                    ((path + 4) % PHASES, (path + 1) % PHASES), crossed)
            network.capacitor(out[side], "0", fixed["o"])
    return network


def up_pair(network, stairs, a, b, phases):
    """An up-conversion pair from a to b, its first device on phases[0] and its second on
    phases[1].

    The gate edges are slow against each device's own time constant, so a channel fills
    from and empties into the side that a conducting path holds, not the middle node, which
    floats between the pair's two windows. Each channel is drawn whole at its outer
    terminal, and the middle node keeps the devices' capacitance when off.
    """
    middle = f"{a}_{b}"
    for first, second, phase in ((a, middle, phases[0]), (middle, b, phases[1])):
        network.conductance(first, second, stairs.conductances("up", (phase,)))
        outer = a if first == a else b
        network.charge(outer, "0", stairs.capacitances("up", phase, channel=2.0))
        network.capacitor(middle, "0", stairs.capacitances("up", phase, channel=0.0)[0])


def transfers(network, frequency, orders, fclk):
    """Pin-referred transfers of a tone at frequency to the output at frequency + n fclk."""
    solver = lptv.Solver(network)
    probes = [network.probe("outp", "outn"), network.probe("pinp", "pinn")]
    found = solver.harmonics(2 * math.pi * frequency, probes, sorted(set(orders) | {0}))
    pin = found[0][1]
    if abs(pin) == 0:
        raise NpathError("no signal reaches the pins")
    return {order: found[order][0] / pin for order in orders}


def ideal_gain(r1, ron, rf):
    """Passband gain with an ideal OTA: (4/pi) sinc(pi/8) RF / (R1 + Ron)."""
    angle = math.pi / 8
    return 4 / math.pi * math.sin(angle) / angle * rf / (r1 + ron)


# Figures

def db(value):
    return 20 * math.log10(abs(value))


# band edges are found to this many hertz, first inside a guess that holds every band
# of the specification
EDGE_TOLERANCE = 1e3
EDGE_GUESS = 15e6


class Model:
    """The filter at one corner: its network, solved once, and its figures."""

    def __init__(self, values, macro, fclk, ideal=False):
        self.values = values
        self.macro = macro
        self.fclk = fclk
        self.network = build(values, macro, fclk, ideal)
        self.solver = lptv.Solver(self.network)
        self.probes = [self.network.probe("outp", "outn"), self.network.probe("pinp", "pinn")]

    def transfer(self, frequency, orders=(0,)):
        found = self.solver.harmonics(2 * math.pi * frequency, self.probes,
                                      sorted(set(orders) | {0}))
        pin = found[0][1]
        return {order: found[order][0] / pin for order in orders}

    def gain(self, frequency=None):
        return abs(self.transfer(frequency or self.fclk)[0])

    def rejection(self, harmonic):
        """Gain at fclk over the larger transfer of a tone at harmonic fclk, to itself or to fclk."""
        found = self.transfer(harmonic * self.fclk, (0, 1 - harmonic))
        return db(self.gain() / max(abs(found[0]), abs(found[1 - harmonic])))

    def edge(self, sign, passband):
        """Offset from fclk where the gain has fallen by 3 dB, on one side."""
        target = passband / math.sqrt(2)
        low, high = 0.0, 60e6
        if self.gain(self.fclk + sign * high) > target:
            raise NpathError(f"the gain is still within 3 dB at {high / 1e6:g} MHz from fclk")
        if self.gain(self.fclk + sign * EDGE_GUESS) < target:
            high = EDGE_GUESS
        return brentq(lambda offset: self.gain(self.fclk + sign * offset) - target, low, high,
                      xtol=EDGE_TOLERANCE)

    def band(self):
        passband = self.gain()
        bandwidth = self.edge(1, passband) + self.edge(-1, passband)
        return {"bw_mhz": bandwidth / 1e6, "att50_db": db(passband / self.gain(self.fclk + 50e6))}

    def figures(self):
        return {"gain_db": db(self.gain()), **self.band(), "hr3_db": self.rejection(3),
                "hr5_db": self.rejection(5)}


def loop_figures(values, macro, fclk):
    """Half-circuit loop gain T0, the output loading |Zout Y| and the loop gain at 2 and 4 fclk."""
    r_vg = (values["r1"] + values["ron"]) / (1 + math.sqrt(2))
    beta = r_vg / (r_vg + values["rf"])
    zout = 1 / (macro.gm * beta + 1 / (values["rf"] + r_vg))
    load = 2 * fclk * values["out_cap"] * (1 - complex(math.cos(math.pi / 4), math.sin(math.pi / 4)))

    def loop(frequency):
        s = 2j * math.pi * frequency

        # each branch from the virtual ground: a half, then the midpoint capacitor beside the rest
        branches = 0
        for weight in WEIGHTS.values():
            half = values["r1"] / weight / 2
            rest = half + values["ron"] / weight
            midpoint = 1 / (s * values["cmid"] * weight) if values["cmid"] > 0 else math.inf
            branches += 1 / (half + 1 / (1 / rest + 1 / midpoint))
        vg = 1 / (branches + s * macro.cin)
        feedback = 1 / (1 / values["rf"] + s * values["cf"])
        node = 1 / (1 / macro.rout + s * macro.cout + 1 / (feedback + vg))
        return macro.gm / (1 + s / (2 * math.pi * macro.pole)) * node * vg / (vg + feedback)

    return {"t0": macro.gm * r_vg, "zout_y": abs(zout * load),
            "loop_2f": abs(loop(2 * fclk)), "loop_4f": abs(loop(4 * fclk))}


# Held-state loop

# The clocks held in one interval leave path 0's up-conversion pair on (intervals 0 and 4) or
# off (1 to 3 and 5 to 7), as loop_pm_state says.
PAIR_ON = 0
PAIR_OFF = 1

# frequency at which the macromodel takes the OTA's DC transconductance and output resistance
FIT_LOW = 1e3

# search range, 100 kHz to 10 GHz at 40 points a decade
LOOP_FREQUENCIES = np.logspace(5, 10, 201)
PROBE_LOAD = 1e-12


@dataclass
class OtaPort:
    """The OTA half circuit as the filter sees it, at each of the frequencies."""
    frequencies: np.ndarray
    gm: np.ndarray
    admittance: np.ndarray
    cin: float


def ota_port(design, tables, corner, frequencies=LOOP_FREQUENCIES, view=None):
    """Short-circuit transconductance and output admittance from the OTA's own network.

    The macromodel's output capacitance leaves out what the boosted cascodes add at the output,
    and its one further pole fits the phase but not the magnitude, so the held loop solves the
    half circuit twice, bare and with a probe load, and takes the Norton form from the two.
    """
    from . import ota

    view = check_view(view)
    frequencies = np.asarray(frequencies, dtype=float)
    responses = []
    for load in (0.0, PROBE_LOAD):
        stack = ota.Stack(dict(design, ota=dict(design["ota"], load=load)), tables, corner)
        drawn = view == LAYOUT
        responses.append(stack.response(frequencies, junctions=drawn, wiring=drawn))
    bare, loaded = responses
    s = 2j * np.pi * frequencies
    gm = s * PROBE_LOAD / (1 / loaded - 1 / bare)
    return OtaPort(frequencies, gm, gm / bare, stack.points["input"].cgg)


def held_capacitances(design, tables, corner):
    """Terminal capacitance of an up-conversion device held on and held off, and the pin load."""
    n = tables.get(NFET_DEVICE, corner.name)
    vcm = design["design"]["vcm"] / design["design"]["vdd"] * corner.vdd
    switch = mos.Mos(n, **device(design["npath"]["switches"]["up"]))
    junction = switch.drain_junction(vcm)
    on = switch.point(corner.vdd - vcm, 0.0, vcm)
    off = switch.point(0.0, 0.0, vcm)
    return {"up_on": junction + (on.cgs + on.cgd) / 2, "up_off": junction + (off.cgs + off.cgd) / 2,
            "out_load": PIN_LOAD}


def pair_admittance(values, held, s, state):
    """What the up-conversion devices of path 0 hang on one OTA output in a held state."""
    half = values["ron_up"] / 2
    on, off = held["up_on"], held["up_off"]

    # pair on: both devices conduct into the output pin, with the other seven devices there off
    if state == PAIR_ON:
        pin = s * (held["out_load"] + on + (2 * PATHS - 1) * off)
        middle = s * 2 * on + 1 / (half + 1 / pin)
    elif state == PAIR_OFF:
        middle = s * (on + off)
    else:
        raise NpathError(f"held state {state!r} is neither {PAIR_ON} (pair on) nor {PAIR_OFF} (pair off)")

    # output terminals of both first devices
    return s * (on + off) + 1 / (half + 1 / middle)


def held_loop(values, port, held, state):
    """Half-circuit return ratio of the OTA with every switch static, pins at AC ground."""
    s = 2j * np.pi * port.frequencies

    # branches from the virtual ground, the drawn midpoint split included
    branches = 0
    for offset, weight in WEIGHTS.items():
        resistance, switch, midpoint = branch(values, offset, weight)
        share = values.get("split_side", 0.5) if offset else 0.5
        far = resistance * share + switch
        branches = branches + 1 / (resistance * (1 - share) + 1 / (1 / far + s * midpoint))
    virtual = 1 / (branches + s * port.cin)

    # output node: the OTA's own admittance, the pair and the feedback into the virtual ground
    feedback = 1 / (1 / values["rf"] + s * values["cf"])
    output = port.admittance + pair_admittance(values, held, s, state) + 1 / (feedback + virtual)
    return port.gm / output * virtual / (virtual + feedback)


def held_margin(values, port, held, state, label):
    """Crossing of |T| = 1 in Hz and phase margin in degrees of one held state."""
    name = f"{label}, held loop with the {'pair on' if state == PAIR_ON else 'pair off'}"
    gains = held_loop(values, port, held, state)
    if not np.all(np.isfinite(gains)):
        raise NpathError(f"{name}: the loop gain is not finite at every frequency")
    try:
        _, ugb, margin = crossing_figures(port.frequencies, gains, name)
    except FigureError as error:
        raise NpathError(f"{error}, in {port.frequencies[0] / 1e6:g} MHz to "
                         f"{port.frequencies[-1] / 1e6:g} MHz") from None
    return ugb, margin


def worse_state(margins):
    """The held state of least phase margin, pair on if they are equal."""
    return min((PAIR_ON, PAIR_OFF), key=lambda state: margins[state][1])


def held_figures(values, port, held, label):
    margins = {state: held_margin(values, port, held, state, label) for state in (PAIR_ON, PAIR_OFF)}
    state = worse_state(margins)
    ugb, margin = margins[state]
    return {"loop_ugb_mhz": ugb / 1e6, "loop_pm_deg": margin, "loop_pm_state": state}


# Corner values from the drawn sizes

def switch_resistance(table, size, vgs, vsb):
    """On-resistance of a switch at zero drain-source voltage."""
    device = mos.Mos(table, size["w"], size["l"], int(size["nf"]))
    return 1 / device.point(vgs, 0.0, vsb).gds


def capacitor(table, mim):
    return mim["count"] * table.mim(mim["side"], mim["side"])


def corner_values(design, tables, corner, vddd=None, view=None):
    """Resistances, switch resistances and capacitances of the drawn filter at a corner, in
    the layout view unless the schematic view is asked for."""
    view = check_view(view)
    n = tables.get(NFET_DEVICE, corner.name)
    sizes = design["npath"]
    vddd = corner.vdd if vddd is None else vddd
    vcm = design["design"]["vcm"] / design["design"]["vdd"] * corner.vdd
    switches, resistors, capacitors = sizes["switches"], sizes["resistors"], sizes["capacitors"]
    unit = n.resistance(resistors["width"], resistors["unit_length"])
    main_units, side_units = (int(count) for count in resistors["units"])
    values = {
        "r1": main_units * unit,
        "r_side": side_units * unit,
        "split_side": (side_units // 2) / side_units,
        "ron": switch_resistance(n, switches["down"], vddd - vcm, vcm),
        "ron_side": switch_resistance(n, switches["side"], vddd - vcm, vcm),
        "ron_up": 2 * switch_resistance(n, switches["up"], vddd - vcm, vcm),
        "rf": int(resistors["rf_segments"]) * n.resistance(resistors["rf_width"],
                                                            resistors["rf_length"]),
        "cf": capacitor(n, capacitors["cf"]),
        "cmid": capacitor(n, capacitors["cmid"]),
        "cmid_side": capacitor(n, capacitors["cmid_side"]),
        "coupling": COUPLING,
    }

    # Each switch terminal carries its junction and half of the gate capacitance, on for half
    # of each period, so the mean of the on and off gate capacitance. The pins see two switches
    # of each of the twelve branches, each output pin eight up-conversion devices, and each
    # path output two.
    down = terminal_capacitance(n, switches["down"], vddd, vcm)
    side = terminal_capacitance(n, switches["side"], vddd, vcm)
    up = terminal_capacitance(n, switches["up"], vddd, vcm)
    values["pin_cap"] = PATHS * 2 * (down + 2 * side)
    values["out_cap"] = PIN_LOAD + PATHS * 2 * up
    values["o_cap"] = 2 * up

    # wiring of the floorplan in the layout view, then the drivers' edges
    if "floorplan" in sizes and "driver" in sizes:
        wire = edges.wire_capacitance() if view == LAYOUT else 0.0
        values["out_wire"] = sizes["floorplan"]["output_net_um"] * wire
        values["out_cap"] += values["out_wire"]
        values["out_load"] = PIN_LOAD + values["out_wire"]
        values["phase_wire"] = sizes["floorplan"]["phase_line_um"] * wire
        values["edges"] = Edges(design, tables, corner, values["phase_wire"], vddd, view == LAYOUT)
    return values


class Edges:
    """The drawn drivers' edges at a corner, as a staircase of switch conductances at each clock."""

    def __init__(self, design, tables, corner, wiring, vddd, junctions=True):
        self.design, self.tables, self.corner, self.wiring = design, tables, corner, wiring
        self.vddd, self.junctions = vddd, junctions
        self.found = {}

    def __call__(self, fclk):
        if fclk not in self.found:
            try:
                self.found[fclk] = edges.switch_staircase(self.design, self.tables, self.corner, fclk,
                                                          self.wiring, vddd=self.vddd,
                                                          junctions=self.junctions)
            except edges.EdgeError as error:
                raise NpathError(f"{self.corner.name}: {error}") from None
        return self.found[fclk]


def terminal_capacitance(table, size, vddd, vcm):
    switch = mos.Mos(table, **device(size))
    on = switch.point(vddd - vcm, 0.0, vcm).cgg
    off = switch.point(0.0, 0.0, vcm).cgg
    return switch.drain_junction(vcm) + (on + off) / 4


def device(size):
    return {"w": size["w"], "l": size["l"], "nf": int(size["nf"])}


# Sizing

@dataclass
class Request:
    fclk: float
    gain_db: float
    bw: float

    def check(self):
        if not 50e6 <= self.fclk <= 1e9:
            raise NpathError(f"fclk = {self.fclk:g} Hz lies outside 50 MHz to 1 GHz")
        grid = self.fclk / CLOCK_GRID
        if abs(grid - round(grid)) > 1e-9 * grid:
            raise NpathError(f"fclk = {self.fclk:g} Hz is no whole multiple of {CLOCK_GRID / 1e6:g} MHz, "
                             f"the grid of the sweep testbench's coherent window")
        if not BANDWIDTH[0] <= self.bw <= BANDWIDTH[1]:
            raise NpathError(f"bandwidth {self.bw / 1e6:g} MHz lies outside the specification's "
                             f"{BANDWIDTH[0] / 1e6:g} to {BANDWIDTH[1] / 1e6:g} MHz")
        if not GAIN_LIMIT <= self.gain_db <= 30:
            raise NpathError(f"gain {self.gain_db:g} dB lies outside {GAIN_LIMIT:g} to 30 dB")


STRETCH_CLOCK = 500e6

# the sweep testbench puts its tones on this grid, so fclk must be a whole multiple of it
CLOCK_GRID = 2e6

# the specification's binding rows, and the margin kept over the gain row at every corner
BANDWIDTH = (4e6, 12e6)
GAIN_LIMIT = 8.0
GAIN_MARGIN = 0.5
REJECTION = 30.0
T0_LIMIT = 8.0
SETTLING = math.log(100)
SWING = 0.15


def snap(value, step=0.01):
    return round(round(value / step) * step, 4)


def fingers(width, finger):
    count = max(1, math.ceil(width / finger - 1e-9))
    return {"w": snap(count * finger), "l": SWITCH_L, "nf": count}


def mim(capacitance, table):
    """Side and count of square MIMs for a capacitance, no side over the generator's 30 um."""
    largest = table.mim(30, 30)
    count = max(1, math.ceil(capacitance / largest))
    side = math.sqrt(capacitance / count / table.mim_area)
    for _ in range(20):
        side = side * math.sqrt(capacitance / count / table.mim(side, side))
    return {"side": snap(side, 0.1), "count": count}


def resistor_length(table, width, resistance):
    sheet, end = table.resistor(width)
    length = (resistance - end) * width / sheet
    if length < width:
        raise NpathError(f"a {resistance:.4g} ohm segment {width:g} um wide would be only "
                         f"{length:.3g} um long")
    return snap(length)


def size(design, tables, corners, request, report=lambda line: None):
    """Switches, weight resistors, RF, CF and the second pole, and the predictions."""
    request.check()
    typical = next(corner for corner in corners if corner.process == "tt")
    n = tables.get(NFET_DEVICE, typical.name)
    vcm = design["design"]["vcm"]
    period = 1 / request.fclk

    # down-conversion switch: on-resistance at the slowest corner, overdrive at vddd 1.425 V
    worst, where = slowest_switch(tables, corners, vcm / design["design"]["vdd"])
    down = fingers(worst / (RON_SHARE * BRANCH), SWITCH_FINGER)
    side = {"w": snap(down["w"] / math.sqrt(2)), "l": SWITCH_L, "nf": down["nf"]}

    up = None

    # weight resistors, with the typical switch resistance subtracted
    on = switch_resistance(n, down, typical.vdd - vcm, vcm)
    main_units, side_units = UNITS
    unit = (BRANCH - on) / main_units
    resistors = {"width": RES_WIDTH, "unit_length": resistor_length(n, RES_WIDTH, unit),
                 "units": [main_units, side_units], "rf_width": FEEDBACK_WIDTH,
                 "rf_segments": FEEDBACK_SEGMENTS}

    # Up-conversion pairs and drivers together, at the slowest corner: a wider pair settles the
    # pin faster in its window but loads the pin and the phase line, and a stronger driver
    # opens the window sooner.
    slow = next(corner for corner in corners if corner.name == where)
    up, chain = pairs_and_drivers(design, tables, typical, slow, request, down, side, resistors,
                                  on, report)
    trial = dict(design)
    settling = settling_time(trial, tables, corners, up, vcm)
    report(f"up-conversion pairs of {up['w']:g} um settle the pin with tau up to "
           f"{settling * 1e12:.0f} ps, against {period / PHASES / SETTLING * 1e12:.0f} ps for 1% in T/8")

    # Second pole: the highest on the list that gives the attenuation row at the fast corner
    # with the bandwidth inside its rows at every corner. A lower pole attenuates more, so
    # the list is searched by halves.
    macros = {corner.name: macromodel(design, tables, corner, request.fclk) for corner in corners}
    tried = {}

    def trial(index):
        pole = SECOND_POLES[index]
        sized = place(dict(design), tables, typical, request, macros[typical.name], pole, down, side, up,
                      dict(resistors), on, report, chain=chain)
        spans = {}
        for corner in corners:
            model = Model(corner_values(sized, tables, corner), macros[corner.name], request.fclk)
            passband = model.gain()
            spans[corner.name] = (model.edge(1, passband) + model.edge(-1, passband),
                                  db(passband / model.gain(request.fclk + 50e6)))
        inside = all(BANDWIDTH[0] <= width <= BANDWIDTH[1] for width, _ in spans.values())
        least = min(attenuation for _, attenuation in spans.values())
        report(f"second pole {pole / 1e6:g} MHz: bandwidth {min(w for w, _ in spans.values()) / 1e6:.2f} "
               f"to {max(w for w, _ in spans.values()) / 1e6:.2f} MHz, attenuation at 50 MHz at least "
               f"{least:.1f} dB")
        tried[index] = (sized, inside, least, pole)
        return inside and least >= ATTENUATION

    low, high = 0, len(SECOND_POLES) - 1
    while low <= high:
        middle = (low + high) // 2
        if trial(middle):
            high = middle - 1
        else:
            low = middle + 1
    best = None
    for index in sorted(tried):
        sized, inside, least, pole = tried[index]
        meets = inside and least >= ATTENUATION
        if meets:
            best = (sized, least, pole)
            break
        if inside and (best is None or least > best[1]):
            best = (sized, least, pole)
    if best is None:
        raise NpathError("no second pole keeps the bandwidth inside its rows at every corner")
    sized, least, pole = best
    sized["npath"]["second_pole"] = pole
    report("driver: {stages} inverters tapered by {taper:g} into {load_ff:g} fF".format(
        **sized["npath"]["driver"]))
    if least < ATTENUATION:
        report(f"the attenuation at 50 MHz reaches only {least:.1f} dB, under the {ATTENUATION:g} dB "
               f"stretch row; sized for the binding rows")
    return sized


def slowest_switch(tables, corners, share):
    """The largest on-resistance of a um of switch over the corners, with vddd at 1.425 V and
    the source at VCM, and the corner where it falls. A corner without the overdrive is refused."""
    worst, where = None, None
    for corner in corners:
        table = tables.get(NFET_DEVICE, corner.name)
        cvcm = share * corner.vdd
        point = table.values(("gds", "vth"), VDDD_LOW - cvcm, 0.0, cvcm, SWITCH_L, SWITCH_FINGER)
        overdrive = VDDD_LOW - cvcm - point["vth"]
        if overdrive < OVERDRIVE:
            raise NpathError(f"switch overdrive {overdrive:.3f} V at {corner.name} with vddd at "
                             f"{VDDD_LOW} V, under {OVERDRIVE} V")
        if worst is None or 1 / point["gds"] > worst:
            worst, where = 1 / point["gds"], corner.name
    return worst, where


def settling_time(design, tables, corners, up, vcm):
    """The longest time constant of an output pin through a pair, at VCM + 0.15 V."""
    longest = 0.0
    for corner in corners:
        table = tables.get(NFET_DEVICE, corner.name)
        level = vcm / design["design"]["vdd"] * corner.vdd + SWING
        pair = 2 * switch_resistance(table, up, corner.vdd - level, level)
        load = PIN_LOAD + PATHS * 2 * terminal_capacitance(table, up, corner.vdd, level)
        longest = max(longest, pair * load)
    return longest


def place(design, tables, typical, request, macro, pole, down, side, up, resistors, on, report,
          steps=8, chain=None):
    """Midpoint capacitors for a second pole, then RF and CF for the gain and bandwidth at tt."""
    n = tables.get(NFET_DEVICE, typical.name)
    main_units, side_units = UNITS
    drawn = main_units * n.resistance(RES_WIDTH, resistors["unit_length"])
    thevenin = 1 / (2 / drawn + 1 / (drawn / 2 + on))
    midpoint = 1 / (2 * math.pi * pole * thevenin)
    capacitors = {"cmid": mim(midpoint, n), "cmid_side": mim(midpoint / math.sqrt(2), n)}
    rf = 10 ** (request.gain_db / 20) / ideal_gain(drawn, on, 1.0)
    cf = 1 / (math.pi * rf * request.bw)
    sized = design
    for _ in range(max(steps, 1)):
        resistors["rf_length"] = resistor_length(n, FEEDBACK_WIDTH, rf / FEEDBACK_SEGMENTS)
        capacitors["cf"] = mim(cf, n)
        sized["npath"] = {"fclk": request.fclk, "switches": {"down": down, "side": side, "up": up},
                          "resistors": dict(resistors), "capacitors": dict(capacitors),
                          "floorplan": dict(FLOORPLAN)}
        if chain is not None:
            sized["npath"]["driver"] = driver(tables, typical, sized["npath"]["switches"],
                                              design["design"]["vcm"], *chain)
        if steps == 0:
            return sized
        model = Model(corner_values(sized, tables, typical), macro, request.fclk)
        passband = model.gain()
        gain = db(passband)
        bandwidth = model.edge(1, passband) + model.edge(-1, passband)
        if abs(gain - request.gain_db) < 0.02 and abs(bandwidth / request.bw - 1) < 0.01:
            break
        rf *= 10 ** ((request.gain_db - gain) / 20)
        cf *= bandwidth / request.bw
    else:
        if steps == 1:
            return sized
        raise NpathError(f"gain {request.gain_db:g} dB and {request.bw / 1e6:g} MHz not reached at "
                         f"{typical.name}: {gain:.2f} dB and {bandwidth / 1e6:.2f} MHz after eight "
                         f"steps of RF and CF, so the OTA's loop gain can't give the request")
    report(f"second pole {pole / 1e6:g} MHz: RF {rf / 1e3:.2f} kOhm, CF {cf * 1e12:.3f} pF give "
           f"{gain:.2f} dB and {bandwidth / 1e6:.2f} MHz at {typical.name}")
    return sized


def gate_capacitance(table, size, vgs, vsb):
    device = mos.Mos(table, size["w"], size["l"], int(size["nf"]))
    return device.point(vgs, 0.0, vsb).cgg


def driver(tables, typical, switches, vcm, stages=None, fanout=None):
    """Stages of the tapered inverter chain that drives one phase's switch gates and its share
    of the floorplan's phase line. The last stage drives fanout times its own gate capacitance,
    and each stage before it is smaller by the same taper."""
    n = tables.get(NFET_DEVICE, typical.name)
    p = tables.get(PFET_DEVICE, typical.name)
    vdd = typical.vdd

    # each phase drives two weight-1 switches, four side switches and four up-conversion devices
    load = (2 * gate_capacitance(n, switches["down"], vdd - vcm, vcm)
            + 4 * gate_capacitance(n, switches["side"], vdd - vcm, vcm)
            + 4 * gate_capacitance(n, switches["up"], vdd - vcm, vcm)
            + FLOORPLAN["phase_line_um"] * edges.wire_capacitance())
    first = (mos.Mos(n, DRIVER_FIRST["n"], SWITCH_L, 1).point(vdd / 2, vdd / 2, 0.0).cgg
             + mos.Mos(p, DRIVER_FIRST["p"], SWITCH_L, 1).point(vdd / 2, vdd / 2, 0.0).cgg)
    if stages is None:
        stages = max(2, 2 * round(math.log(load / first) / math.log(DRIVER_TAPER) / 2))
    if fanout is None:
        fanout = (load / first) ** (1 / stages)
    taper = (load / fanout / first) ** (1 / (stages - 1))
    return {"stages": stages, "taper": round(taper, 3), "load_ff": round(load * 1e15, 2),
            "first_n": DRIVER_FIRST["n"], "first_p": DRIVER_FIRST["p"], "length": SWITCH_L}


# driver chains tried, as stages and the fanout of the last stage (None for an equal taper),
# and the up-conversion width that the first choice of chain is made at
CHAINS = ((2, None), (4, None), (4, 2.0), (4, 1.0), (6, None), (6, 2.0))
FIRST_UP = 5.0
PAIR_TIE = 0.05


def pairs_and_drivers(design, tables, typical, slow, request, down, side, resistors, on, report):
    """Up-conversion width and driver chain with the most gain at fclk at the slowest corner.

    The chain is chosen at a first width, then the width with that chain.
    Candidates go from the smallest, and a larger one is taken only for PAIR_TIE dB more.
    Returns the pair's size and the chain as (stages, fanout).
    """
    macro = macromodel(design, tables, slow, request.fclk)
    trial = dict(design)
    found = {}

    def gain(width, chain):
        if (width, chain) not in found:
            candidate = fingers(width, UP_FINGER)
            place(trial, tables, typical, request, macro, SECOND_POLES[0], down, side, candidate,
                  dict(resistors), on, lambda line: None, steps=0, chain=chain)
            found[width, chain] = db(Model(corner_values(trial, tables, slow), macro,
                                           request.fclk).gain())
            report(f"up-conversion pairs of {candidate['w']:g} um, {chain[0]} driver stages "
                   f"{'tapered evenly' if chain[1] is None else f'with a fanout of {chain[1]:g}'}: "
                   f"{found[width, chain]:.2f} dB at {slow.name} before RF is set")
        return found[width, chain]

    def best(options, score):
        chosen = options[0]
        for option in options[1:]:
            if score(option) > score(chosen) + PAIR_TIE:
                chosen = option
        return chosen

    chain = best(CHAINS, lambda option: gain(FIRST_UP, option))
    width = best(UP_WIDTHS, lambda option: gain(option, chain))
    up = fingers(width, UP_FINGER)
    report(f"up-conversion pairs of {up['w']:g} um and {chain[0]} driver stages, "
           f"{gain(width, chain):.2f} dB at {slow.name} before RF is set")
    return up, chain


def gain_key(clock):
    """Prediction key of the gain at a clock, the clock in MHz as gain_300_db or gain_137.5_db."""
    return f"gain_{clock / 1e6:g}_db"


def gain_clocks(figures):
    """The clock in Hz of every gain key among a corner's figures, by key."""
    clocks = {}
    for key in figures:
        if not (key.startswith("gain_") and key.endswith("_db")):
            continue
        try:
            megahertz = float(key[len("gain_"):-len("_db")])
        except ValueError:
            continue
        if math.isfinite(megahertz) and megahertz > 0:
            clocks[key] = megahertz * 1e6
    return clocks


def predict(design, tables, corner, fclk, clocks, view=None):
    """Every filter prediction at one corner, with the gain at fclk and at each of the clocks.

    The schematic view gives the gains and the band, which its testbenches measure; the
    loop's held-state figures come from the layout view only.
    """
    view = check_view(view)
    macro = macromodel(design, tables, corner, fclk, view)
    values = corner_values(design, tables, corner, view=view)

    # Find the gain at each clock with the macromodel fitted there. Where a clock of the limits
    # rounds to the same key as fclk, the gain at fclk itself is kept.
    frequencies = {gain_key(clock): clock for clock in clocks}
    frequencies[gain_key(fclk)] = fclk
    found = {}
    for name, frequency in sorted(frequencies.items(), key=lambda item: item[1]):
        clocked = macro if frequency == fclk else macromodel(design, tables, corner, frequency, view)
        found[name] = db(Model(values, clocked, frequency).gain())
    model = Model(values, macro, fclk)
    if view == SCHEMATIC:
        found.update(model.band())
        return found
    found.update(model.figures())
    del found["gain_db"]
    found.update(loop_figures(values, macro, fclk))
    found.update(held_figures(values, ota_port(design, tables, corner),
                              held_capacitances(design, tables, corner), corner.name))
    return found


# Command

PREDICTION_DIGITS = 3

# predictions.json block of the schematic view, beside npath
SCHEMATIC_BLOCK = "npath_schematic"


def binding_clocks(rows, fclk, label):
    """Clocks of the binding gain row, or fclk alone where its at table names none."""
    row = rows.get("gain")
    if row is None or row.stretch:
        raise NpathError(f"{label}: no binding row named gain on the gain testbench's figures; "
                         f"nothing written")
    return row.clocks or (fclk,)


def run_size(name, root, request, command, report=lambda line: None):
    """Size the N-path part, write it into the design file and write its predictions."""
    from . import design as design_file

    try:
        data = design_file.load(name, root)
    except design_file.DesignError as error:
        hint = "; run atalaya size ota first" if " ota." in str(error) else ""
        raise NpathError(f"{error}{hint}") from None
    corners = list(kit.locked_corners(name, root).values())
    rows = kit.clocked_rows(name, root)
    binding = binding_clocks(rows, request.fclk, f"signoff/{name}.limits.toml")
    clocks = kit.every_clock(rows)
    tables = mos.Tables(root)
    sized = size(data, tables, corners, request, report)
    predictions, schematic = {}, {}
    for corner in corners:
        figures = predict(sized, tables, corner, request.fclk, clocks)
        predictions[corner.name] = {key: round(float(value), PREDICTION_DIGITS)
                                    for key, value in figures.items()}
        report(f"{corner.name}: " + ", ".join(f"{key} {value:.2f}"
                                              for key, value in predictions[corner.name].items()))
        figures = predict(sized, tables, corner, request.fclk, clocks, SCHEMATIC)
        schematic[corner.name] = {key: round(float(value), PREDICTION_DIGITS)
                                  for key, value in figures.items()}
        report(f"{corner.name}, schematic view: " + ", ".join(
            f"{key} {value:.2f}" for key, value in schematic[corner.name].items()))

    # report the stretch row's clock
    stretch = gain_key(STRETCH_CLOCK)
    if all(stretch in figures for figures in predictions.values()):
        least = min(predictions, key=lambda corner: predictions[corner][stretch])
        report(f"gain at {STRETCH_CLOCK / 1e6:g} MHz at least {predictions[least][stretch]:.2f} dB at "
               f"{least}, against the {GAIN_LIMIT:g} dB stretch row")

    # refuse a sizing that misses a binding row at any corner
    for corner, figures in predictions.items():
        gains = [(gain_key(clock), GAIN_LIMIT + GAIN_MARGIN, f"gain at {clock / 1e6:g} MHz")
                 for clock in binding]
        for key, limit, label in gains + [("hr3_db", REJECTION, "HR3"), ("hr5_db", REJECTION, "HR5"),
                                          ("t0", T0_LIMIT, "loop gain T0")]:
            if figures[key] < limit:
                raise NpathError(f"{label} {figures[key]:.2f} at {corner}, under the {limit:g} "
                                 f"that the specification and its margin need; nothing written")
        if not BANDWIDTH[0] <= figures["bw_mhz"] * 1e6 <= BANDWIDTH[1]:
            raise NpathError(f"bandwidth {figures['bw_mhz']:.2f} MHz at {corner}, outside the "
                             f"specification's rows; nothing written")

    # check both files before either is replaced
    written = dict(data, npath=sized["npath"])
    try:
        design_file.write(name, root, written, command, check_only=True)
        file, text = design_file.predictions_text(name, root, "npath", predictions, command,
                                                  {SCHEMATIC_BLOCK: schematic})
        design_file.write(name, root, written, command)
        design_file.replace_file(file, text)
    except design_file.DesignError as error:
        raise NpathError(str(error)) from None
    return sized, predictions, schematic


def prediction_table(predictions):
    clocks = {}
    for figures in predictions.values():
        clocks.update(gain_clocks(figures))
    gains = sorted(clocks, key=clocks.get)
    names = ("t0", *gains, "bw_mhz", "att50_db", "hr3_db", "hr5_db", "zout_y", "loop_2f",
             "loop_4f", "loop_ugb_mhz", "loop_pm_deg")
    header = ("corner", "T0", *(f"G{clocks[key] / 1e6:g} (dB)" for key in gains), "BW (MHz)",
              "att50 (dB)", "HR3 (dB)", "HR5 (dB)", "|Zout Y|", "T(2f)", "T(4f)", "UGB (MHz)",
              "PM (deg)", "held pair")
    lines = ["  ".join(f"{title:>10}" for title in header)]
    for corner, figures in predictions.items():
        if "loop_pm_state" not in figures:
            lines.append(f"{corner:>10}  " + "  ".join(
                f"{figures[key]:10.2f}" if key in figures else f"{'':>10}" for key in names))
            continue
        state = "on" if figures["loop_pm_state"] == PAIR_ON else "off"
        lines.append(f"{corner:>10}  " + "  ".join(f"{figures[key]:10.2f}" for key in names)
                     + f"  {state:>10}")
    return "\n".join(lines)
