# Periodic model of switched networks

import cmath
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

# Every node gets this much capacitance to ground, so that the state equations are regular.
# It is far below any node's own capacitance and moves no figure by more than a few mdB.
NODE_FLOOR = 0.1e-15
SWITCH_OFF = 1e-12


class ModelError(Exception):
    pass


@dataclass
class Network:
    """A linear network whose switches change state at the starts of its intervals.

    Without starts the period is cut into equal intervals. A switch holds a conductance in
    each interval, so an edge can be drawn as a staircase of short intervals.
    """
    period: float
    intervals: int
    starts: tuple = None
    nodes: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    switches: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    transconductors: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    varying: list = field(default_factory=list)
    charges: list = field(default_factory=list)

    def node(self, name):
        if name == "0":
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def resistor(self, a, b, value):
        if not value > 0:
            raise ModelError(f"resistor {a}-{b}: {value!r} ohm must be positive")
        self.resistors.append((self.node(a), self.node(b), float(value)))

    def __post_init__(self):
        if not (isinstance(self.intervals, int) and self.intervals >= 1):
            raise ModelError(f"{self.intervals!r} intervals: need a whole number of at least one")
        if self.starts is None:
            self.starts = tuple(k * self.period / self.intervals for k in range(self.intervals))
        self.starts = tuple(float(start) for start in self.starts)
        if len(self.starts) != self.intervals:
            raise ModelError(f"{len(self.starts)} interval starts for {self.intervals} intervals")
        ends = self.starts[1:] + (self.period,)
        if self.starts[0] != 0 or any(not end > start for start, end in zip(self.starts, ends)):
            raise ModelError("interval starts must begin at 0 and rise within the period")

    @property
    def lengths(self):
        return tuple(end - start for start, end in zip(self.starts, self.starts[1:] + (self.period,)))

    def switch(self, a, b, resistance, closed):
        closed = tuple(bool(state) for state in closed)
        if len(closed) != self.intervals:
            raise ModelError(f"switch {a}-{b}: {len(closed)} states for {self.intervals} intervals")
        if not resistance > 0:
            raise ModelError(f"switch {a}-{b}: on-resistance {resistance!r} must be positive")
        self.switches.append((self.node(a), self.node(b), float(resistance), closed))

    def charge(self, a, b, values):
        """A capacitor whose value in farads is given for each interval. Its charge, not its
        voltage, carries over from one interval to the next, as a channel's charge does when
        the gate moves."""
        values = tuple(float(value) for value in values)
        if len(values) != self.intervals:
            raise ModelError(f"capacitor {a}-{b}: {len(values)} values for {self.intervals} intervals")
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ModelError(f"capacitor {a}-{b}: values must be finite and not negative")
        self.charges.append((self.node(a), self.node(b), values))

    def conductance(self, a, b, values):
        """A switch whose conductance in siemens is given for each interval."""
        values = tuple(float(value) for value in values)
        if len(values) != self.intervals:
            raise ModelError(f"switch {a}-{b}: {len(values)} conductances for {self.intervals} intervals")
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ModelError(f"switch {a}-{b}: conductances must be finite and not negative")
        self.varying.append((self.node(a), self.node(b), values))

    def capacitor(self, a, b, value):
        if not value >= 0:
            raise ModelError(f"capacitor {a}-{b}: {value!r} F must not be negative")
        self.capacitors.append((self.node(a), self.node(b), float(value)))

    def transconductor(self, out_p, out_n, in_p, in_n, gm):
        """A current gm (v(in_p) - v(in_n)) drawn from out_p and delivered into out_n."""
        self.transconductors.append((self.node(out_p), self.node(out_n), self.node(in_p),
                                     self.node(in_n), float(gm)))

    def source(self, node, resistance, weight):
        """A Thevenin source of weight times the input, through resistance, into node."""
        if not resistance > 0:
            raise ModelError(f"source at {node}: {resistance!r} ohm must be positive")
        self.sources.append((self.node(node), float(resistance), float(weight)))

    def probe(self, plus, minus="0"):
        vector = np.zeros(len(self.nodes))
        for name, sign in ((plus, 1.0), (minus, -1.0)):
            if name != "0":
                if name not in self.nodes:
                    raise ModelError(f"probe node {name} is not in the network")
                vector[self.nodes.index(name)] += sign
        return vector


def stamp(matrix, a, b, value):
    for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if row is not None and column is not None:
            matrix[row, column] += sign * value


class Solver:
    """Periodic steady state of a network driven by one complex tone."""

    def __init__(self, network):
        self.network = network
        size = len(network.nodes)
        if size == 0:
            raise ModelError("the network has no nodes")
        capacitance = np.eye(size) * NODE_FLOOR
        for a, b, value in network.capacitors:
            stamp(capacitance, a, b, value)
        conductance = np.zeros((size, size))
        drive = np.zeros(size)
        for a, b, value in network.resistors:
            stamp(conductance, a, b, 1 / value)
        for out_p, out_n, in_p, in_n, gm in network.transconductors:
            for out, sign in ((out_p, 1.0), (out_n, -1.0)):
                if out is None:
                    continue
                for node, polarity in ((in_p, 1.0), (in_n, -1.0)):
                    if node is not None:
                        conductance[out, node] += sign * polarity * gm
        for node, resistance, weight in network.sources:
            conductance[node, node] += 1 / resistance
            drive[node] += weight / resistance
        self.size = size
        self.begins = np.array(network.starts)
        self.lengths = np.array(network.lengths)
        matrices, drives, capacities = [], [], []
        for interval, length in enumerate(self.lengths):
            total = conductance.copy()
            for a, b, resistance, closed in network.switches:
                stamp(total, a, b, 1 / resistance if closed[interval] else SWITCH_OFF)
            for a, b, values in network.varying:
                stamp(total, a, b, values[interval] + SWITCH_OFF)
            held = capacitance.copy()
            for a, b, values in network.charges:
                stamp(held, a, b, values[interval])
            inverse = np.linalg.inv(held)
            matrices.append(-inverse @ total)
            drives.append(inverse @ drive)
            capacities.append(held)
        transitions = expm(np.array(matrices) * self.lengths[:, None, None])

        # Keep each node's charge across a change of capacitance: the voltages jump by
        # C(next)^-1 C(this) at the end of each interval.
        capacities = np.array(capacities)
        jumps = np.linalg.solve(np.roll(capacities, -1, axis=0), capacities)

        # stacked for the solves of every interval at once, and the whole period's transition
        self.matrices = np.array(matrices)
        self.transitions = np.array(jumps) @ np.array(transitions)
        self.jumps = np.array(jumps)
        self.drives = np.array(drives)
        self.moved = np.einsum("kij,kj->ki", np.array(transitions), self.drives)
        self.within = np.array(transitions)
        self.chain = np.eye(size)
        for transition in self.transitions:
            self.chain = transition @ self.chain

    def steady_state(self, omega):
        """Node voltages at the start of each interval for the input e^(j omega t), and each
        interval's forced response (j omega - A)^-1 b to the drive b."""
        identity = np.eye(self.size)
        turns = np.exp(1j * omega * self.lengths)[:, None]
        right = np.stack([turns * self.drives - self.moved, self.drives], axis=2)
        solved = np.linalg.solve(1j * omega * identity - self.matrices, right)
        kicks = np.einsum("kij,kj->ki", self.jumps,
                          np.exp(1j * omega * self.begins)[:, None] * solved[:, :, 0])
        responses = solved[:, :, 1]
        forced = np.zeros(self.size, dtype=complex)
        for transition, kick in zip(self.transitions, kicks):
            forced = transition @ forced + kick
        period = self.network.period
        start = np.linalg.solve(cmath.exp(1j * omega * period) * identity - self.chain, forced)
        starts = [start]
        for transition, kick in zip(self.transitions[:-1], kicks[:-1]):
            starts.append(transition @ starts[-1] + kick)
        return starts, responses

    def harmonics(self, omega, probes, orders):
        """Complex amplitude of each probe at omega + n times the clock, for every order n.

        The integrals over each interval are taken in closed form, so a switched waveform
        with steps gives its small harmonics without sampling error. The integral of the
        transition and the forced response commute, so each interval needs one solve an order.
        """
        starts, responses = self.steady_state(omega)
        identity = np.eye(self.size)
        period = self.network.period
        clock = 2 * math.pi / period
        results = {order: np.zeros(len(probes), dtype=complex) for order in orders}
        rows = np.array(probes)
        both = np.stack([np.array(starts), responses], axis=2)
        moved = self.within @ both
        for order in orders:
            shifted = omega + order * clock
            if abs(shifted) < 1e-9 * clock:
                raise ModelError(f"order {order} of {omega / 2 / math.pi:g} Hz falls at DC")
            if order == 0:
                tones = self.lengths
            else:
                tones = (1 - np.exp(-1j * order * clock * self.lengths)) / (1j * order * clock)
            turns = np.exp(-1j * shifted * self.lengths)[:, None, None]
            solved = np.linalg.solve(self.matrices - 1j * shifted * identity, turns * moved - both)
            parts = solved[:, :, 0] + np.exp(1j * omega * self.begins)[:, None] * (
                tones[:, None] * responses - solved[:, :, 1])
            total = (np.exp(-1j * shifted * self.begins)[:, None] * parts).sum(axis=0)
            results[order] = rows @ total / period
        return results


# Transient check in ngspice

RECORD = "probes.txt"
STEPS_PER_PERIOD = 64

# Each switch control turns within this time, centred on its interval boundary. The switch
# changes state where the control crosses 0.5 V, so the boundary is held to about 0.5 ps.
EDGE = 1e-12


def number(value):
    return f"{value:.15g}"


def claim(base, taken):
    """A node name not yet in taken, which ngspice compares without case."""
    name = base
    while name.lower() in taken:
        name += "_"
    taken.add(name.lower())
    return name


def control_pulses(closed, step, period, starts=None):
    """Arguments of PULSE sources in series whose sum is 1 V exactly in the closed intervals.

    A run of closed intervals that holds interval 0 is drawn as a dip from 1 V over the
    open gap after it. No source then needs a negative delay, and every control is right
    from t = 0. Without starts the intervals are step long.
    """
    intervals = len(closed)
    starts = [k * step for k in range(intervals)] if starts is None else list(starts)

    def at(index):
        return starts[index % intervals] + period * (index // intervals)

    if all(closed):
        return ["dc 1"]
    if not any(closed):
        return ["dc 0"]
    pulses = []
    for start in range(intervals):
        if not closed[start] or closed[start - 1]:
            continue
        length = next(count for count in range(1, intervals)
                      if not closed[(start + count) % intervals])
        end = start + length
        if start == 0 or end > intervals:
            low, high, begin, width = 1, 0, end % intervals, intervals - length
        else:
            low, high, begin, width = 0, 1, start, length
        timing = [at(begin) - EDGE / 2, EDGE, EDGE, at(begin + width) - at(begin) - EDGE, period]
        pulses.append(f"pulse({low} {high} " + " ".join(number(value) for value in timing) + ")")
    return pulses


def conductance_wave(values, starts, period):
    """Points of a repeating PWL source that holds each interval's conductance in volts.

    Each step is centred on its interval start and takes EDGE, as the pulses do.
    """
    count = len(values)
    middle = (values[-1] + values[0]) / 2
    points = [(0.0, middle)]
    for index, value in enumerate(values):
        begin = starts[index] + (EDGE / 2 if index else 0.0)
        end = (starts[index + 1] if index + 1 < count else period) - EDGE / 2
        if index:
            points.append((begin, value))
        elif value != middle:
            points.append((EDGE / 2, value))
        points.append((end, value))
    points.append((period, middle))
    return "pwl(" + " ".join(f"{number(time)} {number(level)}" for time, level in points) + ") r=0"


def probe_expression(vector, names):
    terms = []
    for index in np.flatnonzero(vector):
        weight = vector[index]
        scale = "" if abs(weight) == 1 else f"{number(abs(weight))} * "
        terms.append(f"{'-' if weight < 0 else '+'} {scale}v({names[index]})")
    if not terms:
        raise ModelError("a probe holds no node")
    text = " ".join(terms)
    return text[2:] if text.startswith("+ ") else text


def deck(network, frequency, probes, settle, window, amplitude=1.0, title=None,
         steps=STEPS_PER_PERIOD):
    """ngspice transient deck of the network driven by the real tone amplitude cos(2 pi f t).

    The run settles for settle clock periods and then records the probes, which are vectors
    as network.probe gives them, over window periods into RECORD. The tone must make a whole
    number of cycles in the window. No time step is longer than the period over steps.
    """
    import jinja2
    from pathlib import Path

    # check the window
    if not (isinstance(settle, int) and isinstance(window, int) and settle >= 0 and window >= 1):
        raise ModelError(f"settle {settle!r} and window {window!r} must be whole clock periods, "
                         f"the window at least one")
    period = network.period
    cycles = frequency * window * period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise ModelError(f"{frequency / 1e6:g} MHz makes {cycles:g} cycles in {window} clock "
                         f"periods, not a whole number")
    step = period / network.intervals
    if any(value <= EDGE for value in network.lengths):
        raise ModelError(f"an interval is no longer than the {EDGE:g} s control edge")

    # name the nodes
    taken = {"0"}
    names = []
    for name in network.nodes:
        plain = "".join(c if c.isalnum() or c == "_" else "_" for c in name)
        names.append(claim(plain if plain[:1].isalpha() else f"n{plain}", taken))

    def node(index):
        return "0" if index is None else names[index]

    # list the elements
    sources = [{"drive": claim(f"tone{k}", taken), "node": node(index),
                "resistance": number(resistance), "amplitude": number(amplitude * weight)}
               for k, (index, resistance, weight) in enumerate(network.sources)]
    resistors = [(node(a), node(b), number(value)) for a, b, value in network.resistors]
    capacitors = [(node(a), node(b), number(value)) for a, b, value in network.capacitors]
    floors = [(name, number(NODE_FLOOR)) for name in names]
    transconductors = [(node(out_p), node(out_n), node(in_p), node(in_n), number(gm))
                       for out_p, out_n, in_p, in_n, gm in network.transconductors]

    # give every closed pattern one control and every on-resistance one model
    controls, models, switches = {}, {}, []
    for a, b, resistance, closed in network.switches:
        if closed not in controls:
            controls[closed] = claim(f"clock{len(controls)}", taken)
        if resistance not in models:
            models[resistance] = f"switch{len(models)}"
        switches.append((node(a), node(b), controls[closed], models[resistance]))
    clocks = []
    for closed, name in controls.items():
        pulses = control_pulses(closed, step, period, network.starts)
        chain = [name] + [claim(f"{name}_{k}", taken) for k in range(1, len(pulses))] + ["0"]
        clocks.append({"pattern": "".join("1" if state else "0" for state in closed),
                       "sources": [(chain[k], chain[k + 1], pulse)
                                   for k, pulse in enumerate(pulses)]})

    # give every conductance staircase one control, in volts for siemens
    staircases, conductances = {}, []
    for a, b, values in network.varying:
        if values not in staircases:
            staircases[values] = claim(f"stair{len(staircases)}", taken)
        conductances.append((node(a), node(b), staircases[values]))
    # and every capacitance staircase one control, in volts for picofarads
    charges = []
    for a, b, values in network.charges:
        scaled = tuple(value * 1e12 for value in values)
        if ("charge", scaled) not in staircases:
            staircases[("charge", scaled)] = claim(f"stair{len(staircases)}", taken)
        charges.append((node(a), node(b), staircases[("charge", scaled)],
                        claim(f"charge{len(charges)}", taken), claim(f"held{len(charges)}", taken)))
    stairs = [(name, conductance_wave(values[1] if values[:1] == ("charge",) else values,
                                      network.starts, period))
              for values, name in staircases.items()]

    # render the deck
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("network.sp.j2").render(
        title=title or f"Switched network, tone at {frequency / 1e6:g} MHz",
        frequency=number(frequency), sources=sources, resistors=resistors,
        capacitors=capacitors, floors=floors, transconductors=transconductors, clocks=clocks,
        switches=switches, stairs=stairs, conductances=conductances, floor=number(1 / SWITCH_OFF),
        charges=charges,
        models=[(name, number(value), number(1 / SWITCH_OFF))
                                   for value, name in models.items()],
        probes=[probe_expression(vector, names) for vector in probes], record=RECORD,
        step=number(period / steps),
        start=number(max(settle * period - max(network.lengths), 0.0)),
        stop=number((settle + window) * period + period / steps))


def read_record(text, count):
    """Time and probe columns of a wrdata file with one time column and names on top."""
    import io

    try:
        table = np.loadtxt(io.StringIO(text), skiprows=1, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{RECORD} is not a table of numbers: {error}") from None
    if table.shape[1] != count + 1 or len(table) < 2:
        raise ModelError(f"{RECORD} holds {table.shape[1]} columns and {len(table)} rows, "
                         f"not time and {count} probes")
    return table[:, 0], table[:, 1:]


def amplitudes(times, values, frequencies, start, stop):
    """Complex amplitude A of each column at each frequency, the column being Re(A e^(j 2 pi f t)).

    The record is taken as straight between its points and its Fourier integral over the
    window from start to stop is taken in closed form, so the uneven steps of a transient
    need no resampling. Every frequency must make a whole number of cycles in the window,
    which then needs no taper.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if np.any(np.diff(times) < 0):
        raise ModelError("the record goes back in time")
    if times[0] > start or times[-1] < stop:
        raise ModelError(f"the record from {times[0]:g} s to {times[-1]:g} s does not cover "
                         f"the window from {start:g} s to {stop:g} s")

    # cut the record at the window edges
    inside = (times > start) & (times < stop)
    ends = [[np.interp(edge, times, column) for column in values.T] for edge in (start, stop)]
    time = np.concatenate([[start], times[inside], [stop]])
    value = np.vstack([ends[0], values[inside], ends[1]])
    span = stop - start
    width = np.diff(time)
    slope = np.divide(np.diff(value, axis=0), width[:, None], out=np.zeros_like(value[1:]),
                      where=width[:, None] > 0)

    # integrate each straight piece against the tone
    found = np.zeros((len(frequencies), values.shape[1]), dtype=complex)
    for row, frequency in enumerate(frequencies):
        cycles = frequency * span
        if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6:
            raise ModelError(f"{frequency / 1e6:g} MHz makes {cycles:g} cycles in the window, "
                             f"not a whole positive number")
        rate = -2j * math.pi * frequency
        phase = np.exp(rate * time)
        rise = (phase[:-1] * np.expm1(rate * width))[:, None]
        pieces = (value[1:] * phase[1:, None] - value[:-1] * phase[:-1, None]) / rate \
            - slope * rise / rate ** 2
        pieces[width == 0] = 0
        found[row] = 2 * pieces.sum(axis=0) / span
    return found


def cosine_harmonics(solver, omega, probes, orders):
    """Solver.harmonics for the real input cos(omega t), as a transient records it.

    A tone at a multiple of half the clock reaches omega + n clock also from its image at
    -omega, through order n + 2 omega / clock, and the two parts are added.
    """
    clock = 2 * math.pi / solver.network.period
    ratio = 2 * omega / clock
    images = {}
    if abs(ratio - round(ratio)) < 1e-9:
        images = {order: -order - round(ratio) for order in orders}
    found = solver.harmonics(omega, probes, sorted(set(orders) | set(images.values())))
    return {order: found[order] + (np.conj(found[images[order]]) if order in images else 0)
            for order in orders}


def transient(network, frequency, probes, orders, settle, window, amplitude=1.0, folder=None,
              steps=STEPS_PER_PERIOD):
    """Harmonics as Solver.harmonics gives them, from an ngspice transient of the network.

    The tone is real, so every order must fall above DC, and the result is that of
    cosine_harmonics rather than of a complex tone.
    """
    from . import kit

    clock = 1 / network.period
    outputs = [frequency + order * clock for order in orders]
    if min(outputs) <= 0:
        raise ModelError(f"an order of {frequency / 1e6:g} MHz falls at or below DC, where a "
                         f"real tone can't be told from its image")
    text = deck(network, frequency, probes, settle, window, amplitude, steps=steps)
    _, files = kit.ngspice(text, f"transient at {frequency / 1e6:g} MHz", folder, files=[RECORD])
    times, values = read_record(files[RECORD], len(probes))
    start = settle * network.period
    found = amplitudes(times, values, outputs, start, start + window * network.period) / amplitude
    return {order: found[row] for row, order in enumerate(orders)}
