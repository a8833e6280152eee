# Switch edges from the tables

import bisect
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

from . import driver, kit, mos

NFET_DEVICE = "nfet_01v8_lvt"
PFET_DEVICE = "pfet_01v8_lvt"
PHASES = 8

# The testbenches drive each phase with an ideal source that turns in T/200.
INPUT_EDGE = 1 / 200

# Each edge window is cut into this many intervals of equal length. The window runs from
# where the first switch leaves 2% of its swing in conductance to where the last one is
# within 2% of its end.
STAIRS = 4
WINDOW_LEVELS = (0.02, 0.98)

# mean conductance of an interval from this many points
SAMPLES = 16

# points of the simulated edge after the input starts to turn
EDGE_POINTS = 2001
EDGE_SPAN = 2.5e-9

# metal 3 wiring of the floorplan, at the rule's least width
WIRE_LAYER = "metal3"
WIRE_WIDTH = 0.3


class EdgeError(Exception):
    pass


# Wiring

def wire_capacitance(layer=WIRE_LAYER, width=WIRE_WIDTH):
    """Capacitance to substrate of a um of wire, from the area and fringe terms of Magic's
    first extraction style in the kit's technology file."""
    path = kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    if not path.is_file():
        raise EdgeError(f"{path} is missing; set PDK_ROOT")
    area = perimeter = None
    in_extract = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["extract"]:
            in_extract = True
        elif in_extract and words[:1] == ["style"] and area is not None:
            break
        if not in_extract or len(words) < 4 or words[2] != layer:
            continue
        if words[0] == "defaultareacap" and area is None:
            area = float(words[3])
        elif words[0] == "defaultperimeter" and perimeter is None:
            perimeter = float(words[3])
    if area is None or perimeter is None:
        raise EdgeError(f"{path}: no defaultareacap and defaultperimeter for {layer}")

    # Magic gives aF per um2 and aF per um of edge
    return (area * width + 2 * perimeter) * 1e-18


# Driver chain

@dataclass
class Currents:
    """Drain current of a sized device over vgs and vds, both from the table's axes."""
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray

    @classmethod
    def of(cls, device):
        table = device.table
        vds = table.axes[3]
        rows = [device.w * table.curve(float(value), 0.0, device.l, device.finger, ("id",))["id"]
                for value in vds]
        return cls(table.axes[4], vds, np.array(rows))

    def __call__(self, vgs, vds):
        vgs = min(max(vgs, self.vgs[0]), self.vgs[-1])
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        i = min(max(bisect.bisect_right(self.vds, vds) - 1, 0), len(self.vds) - 2)
        j = min(max(bisect.bisect_right(self.vgs, vgs) - 1, 0), len(self.vgs) - 2)
        a = (vds - self.vds[i]) / (self.vds[i + 1] - self.vds[i])
        b = (vgs - self.vgs[j]) / (self.vgs[j + 1] - self.vgs[j])
        block = self.current[i:i + 2, j:j + 2]
        return ((1 - a) * ((1 - b) * block[0, 0] + b * block[0, 1])
                + a * ((1 - b) * block[1, 0] + b * block[1, 1]))


def stages(design, tables, corner):
    """The inverters of the clock driver as drawn, first to last."""
    chain = design["npath"]["driver"]
    n = tables.get(NFET_DEVICE, corner.name)
    p = tables.get(PFET_DEVICE, corner.name)
    found = []
    for k in range(int(chain["stages"])):
        scale = chain["taper"] ** k
        sizes = [driver.stage_size(chain[f"first_{kind}"] * scale, chain["length"]) for kind in "np"]
        found.append((mos.Mos(n, sizes[0]["w"], sizes[0]["l"], sizes[0]["nf"]),
                      mos.Mos(p, sizes[1]["w"], sizes[1]["l"], sizes[1]["nf"])))
    return found


@dataclass
class GateLoad:
    """What a phase line carries: a fixed capacitance and the gates of the switches, whose
    capacitance rises as their channels form."""
    fixed: float
    gate: np.ndarray
    values: np.ndarray

    def __call__(self, voltage):
        return self.fixed + float(np.interp(voltage, self.gate, self.values))


def node_capacitances(chain, vdd, load, junctions=True):
    """Each stage's output: the next stage's gates at mid-rail and its own drain junctions,
    and on the last stage the load, a capacitance or a GateLoad."""
    found = []
    for k, (n, p) in enumerate(chain):
        own = n.drain_junction(vdd / 2) + p.drain_junction(vdd / 2) if junctions else 0.0
        if k + 1 < len(chain):
            following = sum(device.point(vdd / 2, vdd / 2, 0.0).cgg for device in chain[k + 1]) \
                - overlaps(chain[k + 1], vdd)
            found.append(GateLoad(own + following, np.array([0.0, vdd]), np.zeros(2)))
        elif isinstance(load, GateLoad):
            found.append(GateLoad(own + load.fixed, load.gate, load.values))
        else:
            found.append(GateLoad(own + load, np.array([0.0, vdd]), np.zeros(2)))
    return found


def overlaps(stage, vdd):
    """Gate-drain overlap capacitance of one inverter, from its input to its output."""
    return sum(device.w * device.table.value("cgdo", vdd / 2, vdd / 2, 0.0, device.l, device.finger)
               for device in stage)


def chain_edge(chain, capacitances, vdd, input_edge, rising):
    """Output of the chain for an input that turns in input_edge from t = 0, sampled on the
    points of EDGE_POINTS over EDGE_SPAN. Each inverter's gate-drain overlap couples its
    input to its output."""
    currents = [(Currents.of(n), Currents.of(p)) for n, p in chain]
    couplings = [overlaps(stage, vdd) for stage in chain]
    count = len(chain)
    sweep = vdd / input_edge if rising else -vdd / input_edge

    def source(t):
        share = min(max(t / input_edge, 0.0), 1.0)
        return vdd * share if rising else vdd * (1 - share)

    def slope(t, state):
        # the chain's capacitance matrix is tridiagonal, so it is solved by elimination
        diagonal, current = [0.0] * count, [0.0] * count
        before = source(t)
        for k in range(count):
            pull_down, pull_up = currents[k]
            out = state[k]
            current[k] = pull_up(vdd - before, vdd - out) - pull_down(before, out)
            diagonal[k] += capacitances[k](out) + couplings[k]
            if k:
                diagonal[k - 1] += couplings[k]
            before = out
        if 0 < t < input_edge:
            current[0] += couplings[0] * sweep
        for k in range(1, count):
            share = -couplings[k] / diagonal[k - 1]
            diagonal[k] += share * couplings[k]
            current[k] -= share * current[k - 1]
        change = [0.0] * count
        for k in reversed(range(count)):
            following = couplings[k + 1] * change[k + 1] if k + 1 < count else 0.0
            change[k] = (current[k] + following) / diagonal[k]
        return change

    # each inverter starts at the rail that the input's former level gives it, and the input's
    # own turn is taken in steps of a tenth of it
    start = np.array([vdd * ((k % 2 == 0) == rising) for k in range(count)], dtype=float)
    times = np.linspace(0.0, EDGE_SPAN, EDGE_POINTS)
    turning = solve_ivp(slope, (0.0, input_edge), start, rtol=1e-4, atol=1e-5,
                        max_step=input_edge / 10)
    solved = solve_ivp(slope, (input_edge, EDGE_SPAN), turning.y[:, -1], dense_output=True,
                       rtol=1e-4, atol=1e-5)
    if not (turning.success and solved.success):
        raise EdgeError(f"the driver's edge did not integrate: {solved.message}")
    early = times < input_edge
    out = np.concatenate([np.interp(times[early], turning.t, turning.y[-1]),
                          solved.sol(times[~early])[-1]])
    settled = vdd if rising == (count % 2 == 0) else 0.0
    if abs(out[-1] - settled) > 0.01 * vdd:
        raise EdgeError(f"the driver's output is still {abs(out[-1] - settled) * 1e3:.0f} mV from "
                        f"its rail {EDGE_SPAN * 1e9:g} ns after the input turned")
    return times, out


@dataclass
class GateWave:
    """The switch gate line of phase 0 over one period, from the driver's two edges."""
    period: float
    vdd: float
    times: np.ndarray
    rising: np.ndarray
    falling: np.ndarray

    def __call__(self, t):
        """Gate voltage at times t, phase 0 rising at its input at t = 0 of each period."""
        within = np.mod(np.asarray(t, dtype=float), self.period)
        half = self.period / 2
        first = np.interp(within, self.times, self.rising, right=self.rising[-1])
        second = np.interp(within - half, self.times, self.falling, right=self.falling[-1])
        return np.where(within < half, first, second)

    def crossing(self, level, rising=True):
        """Time after the input's start where the line passes level on that edge."""
        wave = self.rising if rising else self.falling
        above = wave >= level if rising else wave <= level
        if not above.any():
            raise EdgeError(f"the gate line never reaches {level:.3f} V")
        k = int(np.argmax(above))
        if k == 0:
            return 0.0
        share = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
        return float(self.times[k - 1] + share * (self.times[k] - self.times[k - 1]))


def gate_wave(design, tables, corner, fclk, load, junctions=True):
    """Gate line of one phase, its driver drawn from the design and loaded by load farads."""
    chain = stages(design, tables, corner)
    if len(chain) % 2:
        raise EdgeError(f"the driver has {len(chain)} stages; an odd chain inverts its phase")
    vdd = corner.vdd
    period = 1 / fclk
    capacitances = node_capacitances(chain, vdd, load, junctions)
    times, rising = chain_edge(chain, capacitances, vdd, period * INPUT_EDGE, True)
    _, falling = chain_edge(chain, capacitances, vdd, period * INPUT_EDGE, False)
    if times[-1] > period / 2 and (rising[np.searchsorted(times, period / 2)] < 0.98 * vdd
                                  or falling[np.searchsorted(times, period / 2)] > 0.02 * vdd):
        raise EdgeError(f"the driver's output does not reach its rail within T/2 at "
                        f"{fclk / 1e6:g} MHz")
    return GateWave(period, vdd, times, rising, falling)


# Switch conductance

@dataclass
class Conductance:
    """Channel conductance at zero drain-source voltage against the gate voltage, with the
    source at a fixed level."""
    gate: np.ndarray
    values: np.ndarray

    @classmethod
    def of(cls, table, size, source):
        device = mos.Mos(table, size["w"], size["l"], int(size["nf"]))
        curve = table.curve(0.0, source, device.l, device.finger, ("gds",))
        return cls(curve["vgs"] + source, device.w * curve["gds"])

    def __call__(self, gate):
        return np.interp(gate, self.gate, self.values, left=0.0, right=self.values[-1])


@dataclass
class Terminal:
    """Capacitance of one switch terminal to AC ground against the gate voltage: its junction,
    its gate overlap and its half of the channel, at zero drain-source voltage with the source
    at a fixed level."""
    gate: np.ndarray
    values: np.ndarray

    @classmethod
    def of(cls, table, size, source, junctions=True):
        device = mos.Mos(table, size["w"], size["l"], int(size["nf"]))
        curve = table.curve(0.0, source, device.l, device.finger, ("cgs", "cgso"))
        junction = device.drain_junction(source) if junctions else 0.0
        return cls(curve["vgs"] + source, device.w * (curve["cgs"] + curve["cgso"]) + junction)

    @property
    def off(self):
        return float(self.values[0])

    def __call__(self, gate):
        return np.interp(gate, self.gate, self.values)


def gate_load(table, switches, source, fixed, vdd):
    """The gates of two weight-1 switches, four side switches and four up-conversion devices
    against the line's voltage, each at zero drain-source voltage with its source at source.
    Below the source the gate keeps its value at zero vgs."""
    quantities = ("cgg", "cgso", "cgdo")
    gate = np.linspace(0.0, vdd, 61)
    total = np.zeros_like(gate)
    for kind, count in (("down", 2), ("side", 4), ("up", 4)):
        device = mos.Mos(table, switches[kind]["w"], switches[kind]["l"], int(switches[kind]["nf"]))
        curve = table.curve(0.0, source, device.l, device.finger, quantities)
        values = device.w * mos.gate_capacitance(curve)
        total += count * np.interp(gate - source, curve["vgs"], values)
    return GateLoad(fixed, gate, total)


def series(first, second):
    total = first + second
    return np.divide(first * second, total, out=np.zeros_like(total), where=total > 0)


# Staircase

@dataclass
class Staircase:
    """Interval starts over one period and each switch's mean conductance in them."""
    period: float
    starts: tuple
    wave: GateWave
    curves: dict
    terminals: dict
    delay: float
    window: tuple
    cache: dict = field(default_factory=dict)

    def gates(self, phase):
        """Gate voltage of a phase at SAMPLES points in each interval."""
        ends = self.starts[1:] + (self.period,)
        share = (np.arange(SAMPLES) + 0.5) / SAMPLES
        times = np.array([start + share * (end - start) for start, end in zip(self.starts, ends)])
        return self.wave(times - phase * self.period / PHASES)

    def conductances(self, kind, phases):
        """Mean conductance in each interval of a switch of that kind whose gate follows the
        phases given, in series where there are two."""
        key = ("conductance", kind, tuple(phases))
        if key not in self.cache:
            curve = self.curves[kind]
            parts = [curve(self.gates(phase)) for phase in phases]
            values = parts[0] if len(parts) == 1 else series(*parts)
            self.cache[key] = tuple(float(value) for value in values.mean(axis=1))
        return self.cache[key]

    def capacitances(self, kind, phase, channel=1.0):
        """Mean capacitance in each interval at one terminal of a switch of that kind: its
        capacitance when off, and channel times its half of the channel's."""
        key = ("capacitance", kind, phase, channel)
        if key not in self.cache:
            terminal = self.terminals[kind]
            values = terminal.off + channel * (terminal(self.gates(phase)) - terminal.off)
            self.cache[key] = tuple(float(value) for value in values.mean(axis=1))
        return self.cache[key]


def edge_window(wave, curves):
    """Span after an input edge in which any switch is between WINDOW_LEVELS of its swing."""
    low, high = WINDOW_LEVELS
    begins, ends = [], []
    for curve in curves.values():
        for values in (wave.rising, wave.falling):
            conductance = curve(values)
            swing = conductance.max() - conductance.min()
            if swing <= 0:
                continue
            share = (conductance - conductance.min()) / swing
            moving = np.flatnonzero((share > low) & (share < high))
            if moving.size:
                begins.append(wave.times[moving[0]])
                ends.append(wave.times[min(moving[-1] + 1, len(wave.times) - 1)])
    if not begins:
        raise EdgeError("no switch turns on the gate line")
    return min(begins), max(ends)


def staircase(wave, curves, terminals, fclk, stairs=STAIRS):
    """Intervals of one period: each phase edge's window cut into stairs, then a flat part."""
    period = 1 / fclk
    step = period / PHASES
    begin, end = edge_window(wave, curves)
    span = min(end - begin, step * (1 - 1e-6))
    points = {0.0}
    for phase in range(PHASES):
        origin = phase * step + begin
        points.update((origin + k * span / stairs) % period for k in range(stairs + 1))
    starts = sorted(points)

    # merge starts closer than a femtosecond, which only the wrap at 0 can make
    merged = [starts[0]]
    for value in starts[1:]:
        if value - merged[-1] > 1e-15 and period - value > 1e-15:
            merged.append(value)
    delay = wave.crossing(wave.vdd / 2, rising=True)
    return Staircase(period, tuple(merged), wave, curves, terminals, delay, (begin, end))


FOUND = {}


def switch_staircase(design, tables, corner, fclk, wiring, stairs=STAIRS, vddd=None, junctions=True):
    """The drawn switches' conductances over one period, driven by the drawn driver into their
    gates and wiring farads of phase line. Without junctions the devices carry none, as on
    the schematic. A staircase once found is kept for the run."""
    key = (id(tables), corner.name, fclk, wiring, stairs, vddd, junctions, design["design"]["vcm"],
           design["design"]["vdd"], repr(sorted(design["npath"]["driver"].items())),
           repr(sorted((kind, sorted(size.items()))
                       for kind, size in design["npath"]["switches"].items())))
    if key not in FOUND:
        FOUND[key] = find_staircase(design, tables, corner, fclk, wiring, stairs, vddd, junctions)
    return FOUND[key]


def find_staircase(design, tables, corner, fclk, wiring, stairs, vddd, junctions):
    n = tables.get(NFET_DEVICE, corner.name)
    vcm = design["design"]["vcm"] / design["design"]["vdd"] * corner.vdd
    switches = design["npath"]["switches"]
    curves = {kind: Conductance.of(n, switches[kind], vcm) for kind in ("down", "side", "up")}
    terminals = {kind: Terminal.of(n, switches[kind], vcm, junctions)
                 for kind in ("down", "side", "up")}
    load = gate_load(n, switches, vcm, wiring, corner.vdd)
    wave = gate_wave(design, tables, corner, fclk, load, junctions)
    if vddd is not None:
        wave = GateWave(wave.period, vddd, wave.times, wave.rising * vddd / wave.vdd,
                        wave.falling * vddd / wave.vdd)
    return staircase(wave, curves, terminals, fclk, stairs)
