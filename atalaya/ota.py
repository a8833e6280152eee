# Telescopic OTA cell

import itertools
import math
import tomllib
from dataclasses import dataclass

import numpy as np

from . import kit, mos
from .circuit import Cell, NFET, PFET, RES, MIM
from .measure import FigureError, loop_figures

PORTS = ["vdda", "vss", "inp", "inn", "outp", "outn", "vcm", "iref", "en"]

# the input pair and the CMFB pair are drawn common-centroid
MATCHED = ("pair", "cmpair")
BENCHES = {"ota": "ota_bench.sp.j2"}


def bench_context(design, bench):
    return {}


def cell(design):
    """Build the OTA netlist from the [ota] table of a design file."""
    size = design["ota"]["devices"]
    sense = design["ota"]["sense"]
    ota = Cell("ota", list(PORTS))

    def nfet(name, d, g, s, role, group=""):
        ota.add(name, NFET, (d, g, s, "vss"), size[role], group)

    def pfet(name, d, g, s, role, group=""):
        ota.add(name, PFET, (d, g, s, "vdda"), size[role], group)

    # reference current and its mirrors; cascodes hold ref and mirror at the load's drain voltage
    nfet("refcas", "iref", "vnc", "rn", "refcas", "nbias")
    nfet("ref", "rn", "iref", "vss", "ref", "nbias")
    nfet("mirrorcas", "pbias", "vnc", "mn", "mirrorcas", "nbias")
    nfet("mirror", "mn", "iref", "vss", "mirror", "nbias")
    pfet("pref", "pbias", "pbias", "vdda", "pref", "pbias")

    # telescopic core; the inp device drives outn
    pfet("tail", "tail", "pbias", "vdda", "tail", "tail")
    pfet("inp", "dn", "inp", "tail", "input", "pair")
    pfet("inn", "dp", "inn", "tail", "input", "pair")
    pfet("pcasn", "outn", "gn", "dn", "pcas", "pcas")
    pfet("pcasp", "outp", "gp", "dp", "pcas", "pcas")
    nfet("ncasn", "outn", "vnc", "sn", "ncas", "ncas")
    nfet("ncasp", "outp", "vnc", "sp", "ncas", "ncas")
    nfet("loadn", "sn", "iref", "vss", "load", "load")
    nfet("loadp", "sp", "iref", "vss", "load", "load")
    nfet("cmloadn", "sn", "cmc", "vss", "cmload", "load")
    nfet("cmloadp", "sp", "cmc", "vss", "cmload", "load")

    # common-mode sense strings, outp and outn to sense
    segments = int(sense["segments"])
    for side in ("p", "n"):
        nodes = [f"out{side}"] + [f"rs{side}{k}" for k in range(1, segments)] + ["sense"]
        for k in range(segments):
            ota.add(f"rsense{side}{k}", RES, (nodes[k], nodes[k + 1], "vss"), sense, "sense")

    # sense bypass capacitors; the top plate sits on the high-impedance sense node
    bypass = {"w": sense["cap_w"], "l": sense["cap_l"]}
    ota.add("csensep", MIM, ("sense", "outp"), bypass, "sensecap")
    ota.add("csensen", MIM, ("sense", "outn"), bypass, "sensecap")

    # common-mode amplifier; cmc rises with the output common mode
    pfet("cmtail", "ctail", "pbias", "vdda", "cmtail", "cmtail")
    pfet("cmsense", "cd", "sense", "ctail", "cmpair", "cmpair")
    pfet("cmref", "cmc", "vcm", "ctail", "cmpair", "cmpair")
    nfet("cmdiode", "cd", "cd", "vss", "cmdiode", "cmdiode")
    nfet("cmcdiode", "cmc", "cmc", "vss", "cmdiode", "cmdiode")

    # pair-drain reference, one pair threshold above vcm
    pfet("xsource", "x", "pbias", "vdda", "xsource", "pbias")
    pfet("xfollower", "vss", "vcm", "x", "xfollower", "xfollower")

    # folded boosters that hold dn and dp at x through the cascode gates
    nfet("breplica", "vdda", "x", "sb", "breplica", "booster")
    nfet("btail", "sb", "iref", "vss", "btail", "nbias")
    nfet("boostn", "fn", "dn", "sb", "booster", "booster")
    nfet("boostp", "fp", "dp", "sb", "booster", "booster")
    pfet("bsourcen", "fn", "pbias", "vdda", "bsource", "bsource")
    pfet("bsourcep", "fp", "pbias", "vdda", "bsource", "bsource")
    pfet("bfoldn", "gn", "rn", "fn", "bfold", "bfold")
    pfet("bfoldp", "gp", "rn", "fp", "bfold", "bfold")
    nfet("bloadn", "gn", "iref", "vss", "bload", "nbias")
    nfet("bloadp", "gp", "iref", "vss", "bload", "nbias")

    # NMOS cascode gate
    pfet("vncsource", "vnc", "pbias", "vdda", "vncsource", "pbias")
    nfet("vncdiode", "vnc", "vnc", "vss", "vncdiode", "vncdiode")

    # start-up leak into vnc; ref, mirror and vnc otherwise share a zero-current state
    pfet("vncstart", "vnc", "enb", "vdda", "vncstart", "enable")

    # Enable kicks: en rising lifts vnc and the falling enb pulls pbias down, each through a
    # MIM to most of its operating level, so pbias comes up with iref and the NMOS loads
    # don't pull the outputs to ground ahead of the tail.
    kick = design["ota"]["kick"]
    ota.add("ckickvnc", MIM, ("vnc", "en"), {"w": kick["vnc_side"], "l": kick["vnc_side"]}, "kick")
    ota.add("ckickpbias", MIM, ("pbias", "enb"), {"w": kick["pbias_side"], "l": kick["pbias_side"]},
            "kick")

    # enable: en low turns every branch off
    pfet("eninvp", "enb", "en", "vdda", "switch", "enable")
    nfet("eninvn", "enb", "en", "vss", "switch", "enable")
    pfet("enpbias", "pbias", "en", "vdda", "switch", "enable")
    nfet("eniref", "iref", "enb", "vss", "switch", "enable")
    nfet("encmc", "cmc", "enb", "vss", "switch", "enable")
    pfet("engn", "gn", "en", "vdda", "switch", "enable")
    pfet("engp", "gp", "en", "vdda", "switch", "enable")
    return ota


# Sizing and prediction

NFET_DEVICE = "nfet_01v8_lvt"
PFET_DEVICE = "pfet_01v8_lvt"

# Supply budget of one OTA, from the filter's 4 mA row shared by four OTAs and the bias.
SIDE_CURRENT = 200e-6
REFERENCE_CURRENT = 10e-6

# Finger width of each role in um. The core uses 10 um fingers and the reference
# mirrors 4 um fingers, the widths the layout's rows are drawn for.
FINGERS = {"input": 10, "pcas": 10, "ncas": 10, "load": 4, "tail": 10, "cmpair": 5}

# The common-centroid pairs are drawn as ABBA units, so their finger counts are multiples
# of four (input) and two (CMFB pair).
FINGER_STEP = {"input": 4, "cmpair": 2}

# Lengths searched by atalaya size ota, in order of preference on a tie. Loads of 1 um
# match better than shorter ones. Longer loads are not searched, because cmload takes the
# load's length and its gates set the CMFB's second pole: with 1.5 um loads the CMFB loop
# kept 50 deg against 64 deg, and the core's output common mode and VCM missed their
# start-up rows (471 ns at ss_hot, 166 ns at sf).
CHOICES = {
    "load_l": (1.0, 0.75, 0.5),
    "ncas_l": (0.5, 0.35, 0.75),
    "pcas_l": (0.35, 0.5),
}
INPUT_GM_ID = (10.0, 18.0)
GM_ID_STEP = 0.1
SWING_TIE = 0.002

# gm/ID of the roles that the search does not move, in 1/V at tt
GM_ID = {"pcas": 15.5, "ncas": 16.3, "load": 12.2, "tail": 9.4, "cmpair": 9.2}
LENGTH = {"input": 0.5, "tail": 1.0, "cmpair": 0.5}

# Fixed local-bias devices: the boosters, the replica level and the vnc branch run at a few
# uA each and set no figure of the request.
FIXED = ("xfollower", "breplica", "booster", "bfold", "vncdiode", "vncstart", "switch")

# Margins that the search keeps over the request at every corner. The gain margin covers
# the prediction's own 1.5 dB and the 3 dB that the crossings of the supply and
# temperature ranges took from the OTA in its characterisation study.
GAIN_MARGIN = 4.5
PM_MARGIN = 2.0
GM_TARGET = 2.5e-3
SWING = 0.15
SWING_MARGIN = 0.015

FREQUENCIES = np.logspace(0, 10.5, 841)


class SizingError(Exception):
    pass


def side_tables(tables, corner_name):
    return tables.get(NFET_DEVICE, corner_name), tables.get(PFET_DEVICE, corner_name)


def fixed_point(function, start, label, steps=80, tolerance=1e-7):
    """x = function(x); after 20 plain steps it damps by half a step, because the tail node
    of a wide pair in weak inversion can oscillate."""
    value = start
    for step in range(steps):
        new = function(value)
        if abs(new - value) < tolerance:
            return new
        value = new if step < 20 else (value + new) / 2
    raise SizingError(f"{label}: the operating point did not settle in {steps} steps")


class Stack:
    """The OTA of a design at one corner, its operating point walked down from the tables."""

    def __init__(self, design, tables, corner):
        self.design = design
        self.corner = corner
        self.n, self.p = side_tables(tables, corner.name)
        self.vdd = corner.vdd
        self.vcm = design["design"]["vcm"] / design["design"]["vdd"] * corner.vdd
        self.iref = design["ota"]["iref"]
        self.load = design["ota"]["load"]
        self.sizes = design["ota"]["devices"]
        self.points = {}
        self.nodes = {}
        self.walk()

    def mos(self, role):
        size = self.sizes[role]
        return mos.Mos(self.n if role in NMOS_ROLES else self.p, size["w"], size["l"], int(size["nf"]))

    def walk(self):
        vdd, iref = self.vdd, self.iref
        nodes = self.nodes
        ref, refcas, mirror, mirrorcas = (self.mos(r) for r in ("ref", "refcas", "mirror", "mirrorcas"))
        pref, vncsource, vncstart, vncdiode = (self.mos(r) for r in
                                               ("pref", "vncsource", "vncstart", "vncdiode"))

        # reference diode through its cascode
        def reference(rn):
            nodes["iref"] = ref.vgs(iref, rn, 0.0)
            return nodes["vnc"] - refcas.vgs(iref, nodes["iref"] - rn, rn)

        # 2x mirror into the pbias diode
        def mirror_node(mn):
            nodes["mirror_current"] = mirror.point(nodes["iref"], mn, 0.0).id
            pbias = vdd - nodes["vsg_pref"]
            return nodes["vnc"] - mirrorcas.vgs(nodes["mirror_current"], pbias - mn, mn)

        # vnc diode fed by the vncsource mirror and the start-up leak
        def vnc_level(vnc):
            source = vncsource.point(nodes["vsg_pref"], vdd - vnc, 0.0).id
            leak = vncstart.point(vdd, vdd - vnc, 0.0).id
            nodes["vnc_current"] = source + leak
            return vncdiode.vgs(source + leak, vnc, 0.0)

        # iterate the three loops until vnc and pbias agree
        nodes["vsg_pref"], nodes["vnc"] = 0.6, 0.8
        for _ in range(40):
            before = (nodes["vnc"], nodes["vsg_pref"])
            nodes["rn"] = fixed_point(reference, 0.2, f"{self.corner.name} rn")
            nodes["mn"] = fixed_point(mirror_node, 0.2, f"{self.corner.name} mn")
            nodes["vsg_pref"] = fixed_point(
                lambda vsg: pref.vgs(nodes["mirror_current"], vsg, 0.0), nodes["vsg_pref"],
                f"{self.corner.name} pbias")
            nodes["vnc"] = fixed_point(vnc_level, nodes["vnc"], f"{self.corner.name} vnc")
            if max(abs(nodes["vnc"] - before[0]), abs(nodes["vsg_pref"] - before[1])) < 1e-7:
                break
        else:
            raise SizingError(f"{self.corner.name}: the reference did not settle")
        self.walk_core()

    def walk_core(self):
        vdd, vcm = self.vdd, self.vcm
        point, nodes = self.points, self.nodes
        vsg = nodes["vsg_pref"]
        gate = nodes["iref"]
        tail, pair, pcas, ncas = (self.mos(r) for r in ("tail", "input", "pcas", "ncas"))
        load, cmload = self.mos("load"), self.mos("cmload")

        # tail current and the pair's common source
        def tail_node(node):
            current = tail.point(vsg, vdd - node, 0.0).id
            nodes["tail_current"] = current
            return vcm + pair.vgs(current / 2, node - nodes["dn"], vdd - node)

        # pair drain held at x by the booster
        x_current = self.mos("xsource").point(vsg, vdd - 1.0, 0.0).id
        nodes["x"] = fixed_point(
            lambda x: vcm + self.mos("xfollower").vgs(x_current, x, vdd - x), 1.0, "x")
        nodes["x_current"] = x_current
        booster_tail = self.mos("btail").point(gate, 0.3, 0.0).id
        bload = self.mos("bload").point(gate, 0.45, 0.0).id
        bsource = self.mos("bsource").point(vsg, 0.6, 0.0).id
        boost = bsource - bload
        replica = booster_tail - 2 * boost
        if boost <= 0 or replica <= 0:
            raise SizingError(f"{self.corner.name}: booster currents do not balance "
                              f"(boost {boost * 1e6:.2f} uA, replica {replica * 1e6:.2f} uA)")
        nodes["sb"] = fixed_point(
            lambda sb: nodes["x"] - self.mos("breplica").vgs(replica, vdd - sb, sb), 0.3, "sb")
        nodes["dn"] = fixed_point(
            lambda dn: nodes["sb"] + self.mos("booster").vgs(boost, 0.6, nodes["sb"]), nodes["x"], "dn")
        nodes["tail"] = fixed_point(tail_node, 1.1, "tail")
        side = nodes["tail_current"] / 2
        nodes["side_current"] = side

        # NMOS side, with the outputs at vcm
        nodes["sn"] = fixed_point(
            lambda sn: nodes["vnc"] - ncas.vgs(side, vcm - sn, sn), 0.2, "sn")
        load_current = load.point(gate, nodes["sn"], 0.0).id
        if load_current >= side:
            raise SizingError(f"{self.corner.name}: the mirror loads carry {load_current * 1e6:.1f} uA "
                              f"of the {side * 1e6:.1f} uA a side, leaving the CMFB nothing to set")
        nodes["cmc"] = cmload.vgs(side - load_current, nodes["sn"], 0.0)

        # cascode gate and booster nodes
        nodes["gn"] = nodes["dn"] - pcas.vgs(side, nodes["dn"] - vcm, vdd - nodes["dn"])
        nodes["fn"] = fixed_point(
            lambda fn: nodes["rn"] + self.mos("bfold").vgs(bload, fn - nodes["gn"], vdd - fn),
            nodes["rn"] + 0.6, "fn")

        # operating points of the half circuit
        point["input"] = pair.point(nodes["tail"] - vcm, nodes["tail"] - nodes["dn"], vdd - nodes["tail"])
        point["pcas"] = pcas.point(nodes["dn"] - nodes["gn"], nodes["dn"] - vcm, vdd - nodes["dn"])
        point["ncas"] = ncas.point(nodes["vnc"] - nodes["sn"], vcm - nodes["sn"], nodes["sn"])
        point["load"] = load.point(gate, nodes["sn"], 0.0)
        point["cmload"] = cmload.point(nodes["cmc"], nodes["sn"], 0.0)
        point["tail"] = tail.point(vsg, vdd - nodes["tail"], 0.0)
        point["booster"] = self.mos("booster").point(nodes["dn"] - nodes["sb"], nodes["fn"] - nodes["sb"],
                                                     nodes["sb"])
        point["bsource"] = self.mos("bsource").point(vsg, vdd - nodes["fn"], 0.0)
        point["bfold"] = self.mos("bfold").point(nodes["fn"] - nodes["rn"], nodes["fn"] - nodes["gn"],
                                                 vdd - nodes["fn"])
        point["bload"] = self.mos("bload").point(gate, nodes["gn"], 0.0)
        nodes["cmtail_current"] = self.mos("cmtail").point(vsg, 0.4, 0.0).id

    # figures

    def swing(self):
        """Single-ended swing around vcm with the cascodes saturated, the least of up and down."""
        up = self.nodes["dn"] - self.points["pcas"].vdsat - self.vcm
        down = self.vcm - self.nodes["sn"] - self.points["ncas"].vdsat
        return min(up, down)

    def supply(self):
        """vdda current of the OTA with its reference current."""
        nodes = self.nodes
        return (nodes["tail_current"] + nodes["cmtail_current"] + nodes["mirror_current"]
                + nodes["x_current"] + 2 * self.points["bsource"].id + nodes["vnc_current"]
                + self.iref + (self.mos("btail").point(nodes["iref"], nodes["sb"], 0.0).id
                               - 2 * self.points["booster"].id))

    def output_capacitance(self):
        """Capacitance of one output besides the load: junctions, gate overlaps, bypass and
        wiring to ground."""
        vdd, vcm = self.vdd, self.vcm
        points = self.points
        _, bypass = self.sense()
        return (self.mos("pcas").drain_junction(vdd - vcm) + self.mos("ncas").drain_junction(vcm)
                + points["pcas"].cgd + points["ncas"].cgd + bypass
                + sum(value for (a, b, _), value in self.wiring().items()
                      if (a, b) == ("out", "ground")))

    def sense(self):
        """Resistance of one sense string and its bypass capacitance."""
        sense = self.design["ota"]["sense"]
        segments = int(sense["segments"])
        return (segments * self.n.resistance(sense["w"], sense["l"]),
                self.n.mim(sense["cap_w"], sense["cap_l"]))

    def string(self):
        """Segments of one sense string: count, resistance and substrate capacitance of each."""
        sense = self.design["ota"]["sense"]
        return (int(sense["segments"]), self.n.resistance(sense["w"], sense["l"]),
                self.n.resistor_capacitance(sense["w"], sense["l"]))

    def junctions(self):
        """Drain and source junctions on each node of the half circuit, as Magic extracts the
        fingers."""
        vdd, vcm, nodes = self.vdd, self.vcm, self.nodes
        placed = (("dn", "input", vdd - nodes["dn"]), ("dn", "pcas", vdd - nodes["dn"]),
                  ("out", "pcas", vdd - vcm), ("out", "ncas", vcm),
                  ("sn", "ncas", nodes["sn"]), ("sn", "load", nodes["sn"]),
                  ("sn", "cmload", nodes["sn"]), ("fn", "booster", nodes["fn"]),
                  ("fn", "bsource", vdd - nodes["fn"]), ("gn", "bfold", vdd - nodes["gn"]),
                  ("gn", "bload", nodes["gn"]))
        found = {}
        for node, role, reverse in placed:
            found[node] = found.get(node, 0.0) + self.mos(role).drain_junction(reverse)
        return found

    def wiring(self):
        """Wiring capacitance of the drawn cell folded onto the half circuit, where the design
        has it."""
        return self.design["ota"].get("wiring", {})

    def response(self, frequencies=FREQUENCIES, every_node=False, junctions=True, wiring=True):
        """Differential gain of the half circuit at each frequency."""
        segments, resistance, substrate = self.string()
        _, bypass = self.sense()
        return half_circuit(self.points, frequencies,
                            junctions=self.junctions() if junctions else {},
                            string=(segments, resistance, substrate, bypass), load=self.load,
                            wiring=self.wiring() if wiring else {}, every_node=every_node)

    def figures(self):
        gain = self.response()
        try:
            dc_gain, ugb, pm = loop_figures(FREQUENCIES, gain, f"{self.corner.name} prediction")
        except FigureError as error:
            raise SizingError(str(error)) from None
        return {"dc_gain_db": dc_gain, "ugb_mhz": ugb / 1e6, "pm_deg": pm,
                "gm_ms": self.points["input"].gm * 1e3, "swing_v": self.swing(),
                "idd_ma": self.supply() * 1e3}


NMOS_ROLES = {"ref", "refcas", "mirror", "mirrorcas", "ncas", "load", "cmload", "cmdiode",
              "breplica", "btail", "booster", "bload", "vncdiode", "switch"}


# Half circuit

# Nodes of the half circuit on the inp side, which drives outn. The tail, sb, the sense node and
# every bias line are AC ground for a differential signal.
HALF_NODES = ("out", "dn", "gn", "fn", "sn")

# Devices of the half circuit with their drain, gate and source
HALF_DEVICES = (("input", "dn", "in", "ground"), ("pcas", "out", "gn", "dn"),
                ("ncas", "out", "ground", "sn"), ("load", "sn", "ground", "ground"),
                ("cmload", "sn", "ground", "ground"), ("booster", "fn", "dn", "ground"),
                ("bsource", "fn", "ground", "ground"), ("bfold", "gn", "ground", "fn"),
                ("bload", "gn", "ground", "ground"))


class HalfCircuit:
    """Nodal admittance matrix of the differential half circuit, one at each frequency.

    A terminal is a node, "ground" or "in", the input driven at 1 V.
    """

    def __init__(self, nodes, frequencies):
        self.index = {name: k for k, name in enumerate(nodes)}
        self.omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
        self.matrix = np.zeros((self.omega.size, len(nodes), len(nodes)), dtype=complex)
        self.source = np.zeros((self.omega.size, len(nodes)), dtype=complex)

    def check(self, *terminals):
        for terminal in terminals:
            if terminal not in self.index and terminal not in ("ground", "in"):
                raise SizingError(f"half circuit: no node {terminal!r}")

    def entry(self, row, column, value):
        """Add value times the voltage of column to the current leaving row."""
        self.check(row, column)
        if row not in self.index:
            return
        if column in self.index:
            self.matrix[:, self.index[row], self.index[column]] += value
        elif column == "in":
            self.source[:, self.index[row]] -= value

    def admittance(self, a, b, value):
        self.coupling(a, b, value, 1)

    def capacitor(self, a, b, value):
        self.admittance(a, b, 1j * self.omega * value)

    def coupling(self, a, b, value, sign):
        """Admittance from a to b where b's voltage is sign times its node's, with its mirror
        image on the other side.

        A sign of -1 joins a node to the other side's b. Joined to its own image, a node sees
        twice the admittance, because the midpoint between the two is a virtual ground.
        """
        if a == b:
            self.entry(a, a, (1 - sign) * value)
            return
        self.entry(a, a, value)
        self.entry(a, b, -sign * value)
        self.entry(b, b, value)
        self.entry(b, a, -sign * value)

    def transistor(self, d, g, s, point):
        """gm, gmb and gds with the bulk at AC ground, and the whole charge matrix."""
        self.check(d, g, s)
        for node, sign in ((d, 1), (s, -1)):
            for terminal, value in ((g, point.gm), (s, -(point.gm + point.gmbs + point.gds)),
                                    (d, point.gds)):
                self.entry(node, terminal, sign * value)
        terminals = (g, d, s)
        for row in range(3):
            for column in range(3):
                self.entry(terminals[row], terminals[column],
                           1j * self.omega * point.charge[row, column])

    def solve(self):
        return np.linalg.solve(self.matrix, self.source[..., None])[..., 0]


def half_circuit(points, frequencies, junctions, string, load, wiring, every_node=False):
    """Differential gain (outp - outn) / (inp - inn) of the half circuit at each frequency.

    points holds each role's operating point, junctions the junction capacitance on each node,
    string the sense string (segments, resistance and substrate capacitance of a segment, and the
    bypass across the whole string), and wiring the pairs that wiring.fold gives.
    """
    segments, resistance, substrate, bypass = string
    taps = [f"rs{k}" for k in range(1, segments)]
    circuit = HalfCircuit(HALF_NODES + tuple(taps), frequencies)
    for role, d, g, s in HALF_DEVICES:
        circuit.transistor(d, g, s, points[role])
    for node, value in junctions.items():
        circuit.capacitor(node, "ground", value)

    # sense string as its segments, half of each segment's substrate capacitance at each end
    chain = ["out"] + taps + ["ground"]
    for k in range(segments):
        circuit.admittance(chain[k], chain[k + 1], 1 / resistance)
        circuit.capacitor(chain[k], "ground", substrate / 2)
        circuit.capacitor(chain[k + 1], "ground", substrate / 2)
    circuit.capacitor("out", "ground", bypass + load)

    for (a, b, sign), value in wiring.items():
        circuit.coupling(a, b, 1j * circuit.omega * value, sign)

    voltages = circuit.solve()
    if every_node:
        return {name: voltages[:, k] for name, k in circuit.index.items()}
    return -voltages[:, circuit.index["out"]]


# Sizes from choices

FIXED_SIZES = {
    "xfollower": {"w": 40, "l": 0.5, "nf": 4},
    "breplica": {"w": 10, "l": 0.5, "nf": 1},
    "booster": {"w": 12, "l": 0.5, "nf": 1},
    "bfold": {"w": 4, "l": 0.5, "nf": 1},
    "vncdiode": {"w": 1.0, "l": 1.0, "nf": 1},
    "vncstart": {"w": 0.5, "l": 8.0, "nf": 1},
    "switch": {"w": 1, "l": 0.35, "nf": 1},
}

# Bias points at which widths are found from gm/ID, near the tt operating point
SIZING_BIAS = {"input": (0.18, 0.43), "pcas": (0.38, 0.62), "ncas": (0.31, 0.19),
               "load": (0.19, 0.0), "tail": (0.43, 0.0), "cmpair": (0.3, 0.45)}


def whole(width, finger, step=1):
    """Width rounded to a whole number of fingers, a multiple of step."""
    fingers = max(step, step * round(width / finger / step))
    return {"w": round(fingers * finger, 3), "nf": fingers}


def scaled(size, ratio, fingers=None):
    """A mirror of size carrying ratio times its current, at the same finger width."""
    nf = fingers if fingers is not None else max(1, round(size["nf"] * ratio))
    return {"w": round(size["w"] * ratio, 3), "l": size["l"], "nf": nf}


def gm_id_width(table, role, current, gm_id, length):
    vds, vsb = SIZING_BIAS[role]
    finger = FINGERS[role]
    vgs = table.vgs_for_gm_id(gm_id, vds, vsb, length, finger)
    density = table.value("id", vgs, vds, vsb, length, finger)
    return dict(whole(current / density, finger, FINGER_STEP.get(role, 1)), l=length)


def derive(choice, n, p, iref=REFERENCE_CURRENT, side=SIDE_CURRENT, cmload=None):
    """Every device size from one choice of the searched variables, with the tt tables."""
    sizes = {}
    sizes["input"] = gm_id_width(p, "input", side, choice["input_gm_id"], LENGTH["input"])
    sizes["pcas"] = gm_id_width(p, "pcas", side, GM_ID["pcas"], choice["pcas_l"])
    sizes["ncas"] = gm_id_width(n, "ncas", side, GM_ID["ncas"], choice["ncas_l"])
    sizes["load"] = gm_id_width(n, "load", side / 2, GM_ID["load"], choice["load_l"])
    sizes["tail"] = gm_id_width(p, "tail", 2 * side, GM_ID["tail"], LENGTH["tail"])
    sizes["cmpair"] = gm_id_width(p, "cmpair", 2 * iref, GM_ID["cmpair"], LENGTH["cmpair"])

    # reference mirrors at the current density of the devices they copy
    sizes["ref"] = scaled(sizes["load"], iref / (side / 2))
    sizes["refcas"] = scaled(sizes["ncas"], iref / side)
    sizes["mirror"] = scaled(sizes["ref"], 2)
    sizes["mirrorcas"] = scaled(sizes["refcas"], 2, max(1, math.ceil(2 * sizes["refcas"]["w"] / 10)))
    sizes["pref"] = scaled(sizes["tail"], 2 * iref / (2 * side))
    sizes["cmtail"] = scaled(sizes["pref"], 2)
    sizes["cmdiode"] = scaled(sizes["ref"], 2)
    sizes["btail"] = scaled(sizes["ref"], 4)
    sizes["bload"] = scaled(sizes["ref"], 1)
    sizes["bsource"] = scaled(sizes["pref"], 1)
    sizes["xsource"] = scaled(sizes["pref"], 0.1, 1)
    sizes["vncsource"] = scaled(sizes["pref"], 0.5, 1)
    sizes["cmload"] = dict(cmload) if cmload else dict(sizes["load"])
    for role, size in FIXED_SIZES.items():
        sizes[role] = dict(size)
    return sizes


def with_sizes(design, sizes, load=None):
    sized = dict(design)
    sized["ota"] = dict(design["ota"], devices=sizes)
    if load is not None:
        sized["ota"]["load"] = load
    return sized


def balance_cmload(design, tables, corner):
    """cmload sized to carry the rest of the side current at the gate voltage that the
    CMFB's own diode gives at balance, cmc at half the cmtail current."""
    stack = Stack(design, tables, corner)
    sizes = design["ota"]["devices"]
    load = sizes["load"]
    nodes = stack.nodes
    cmdiode = stack.mos("cmdiode")
    half = nodes["cmtail_current"] / 2
    cmc = fixed_point(lambda vgs: cmdiode.vgs(half, vgs, 0.0), 0.6, f"{corner.name} cmc")
    rest = nodes["side_current"] - stack.points["load"].id
    finger = load["w"] / load["nf"]
    density = stack.n.value("id", cmc, nodes["sn"], 0.0, load["l"], finger)
    finger = round(rest / density / load["nf"] / 0.05) * 0.05
    return {"w": round(finger * load["nf"], 3), "l": load["l"], "nf": load["nf"]}


def sized_design(design, choice, tables, typical, load=None):
    n, p = side_tables(tables, typical.name)
    sizes = derive(choice, n, p, design["ota"]["iref"])
    trial = with_sizes(design, sizes, load)
    cmload = balance_cmload(trial, tables, typical)
    return with_sizes(design, derive(choice, n, p, design["ota"]["iref"], cmload=cmload), load)


# Search

@dataclass
class Request:
    dc_gain_db: float
    pm_deg: float
    load: float
    gm: float = GM_TARGET

    def check(self):
        for name, value, low, high in (("dc gain", self.dc_gain_db, 0, 120),
                                       ("phase margin", self.pm_deg, 0, 90),
                                       ("load", self.load, 1e-15, 1e-9),
                                       ("gm", self.gm, 1e-5, 1e-1)):
            if not math.isfinite(value) or not low <= value <= high:
                raise SizingError(f"{name} = {value:g} lies outside {low:g} to {high:g}")


@dataclass
class Candidate:
    choice: dict
    design: dict
    figures: dict

    def worst(self, name):
        corner = min(self.figures, key=lambda key: self.figures[key][name])
        return corner, self.figures[corner][name]

    def misses(self, request):
        """Every constraint the candidate misses, with the corner where it binds."""
        missed = []
        for name, limit, unit, label in (
                ("dc_gain_db", request.dc_gain_db + GAIN_MARGIN, "dB", "DC gain"),
                ("pm_deg", request.pm_deg + PM_MARGIN, "deg", "phase margin"),
                ("swing_v", SWING + SWING_MARGIN, "V", "swing"),
                ("gm_ms", request.gm * 1e3, "mS", "gm")):
            corner, value = self.worst(name)
            if value < limit:
                missed.append(f"{label} {value:.4g} {unit} at {corner}, under the {limit:.4g} {unit} "
                              f"that the request and its margin need")
        return missed


def evaluate(design, choice, tables, corners, request):
    typical = next((corner for corner in corners if corner.process == "tt"), None)
    if typical is None:
        raise SizingError("sizing needs the locked tt corner")
    sized = sized_design(design, choice, tables, typical, request.load)
    figures = {corner.name: Stack(sized, tables, corner).figures() for corner in corners}
    return Candidate(choice, sized, figures)


def pick_gm_id(design, tables, corners, request, report):
    """The least input-pair gm/ID on a 0.1 grid that gives the gm target at every corner."""
    preferred = {name: options[0] for name, options in CHOICES.items()}

    def least_gm(gm_id):
        candidate = evaluate(design, dict(preferred, input_gm_id=gm_id), tables, corners, request)
        return candidate.worst("gm_ms")[1] * 1e-3

    low, high = INPUT_GM_ID
    if least_gm(high) < request.gm:
        raise SizingError(f"gm {request.gm * 1e3:.3g} mS: the pair reaches only "
                          f"{least_gm(high) * 1e3:.3g} mS at gm/ID {high:g} on "
                          f"{SIDE_CURRENT * 1e6:g} uA a side")
    steps = round((high - low) / GM_ID_STEP)
    first, last = 0, steps
    while first < last:
        middle = (first + last) // 2
        if least_gm(low + middle * GM_ID_STEP) >= request.gm:
            last = middle
        else:
            first = middle + 1
    gm_id = round(low + first * GM_ID_STEP, 1)
    report(f"input pair gm/ID {gm_id:g} gives at least {request.gm * 1e3:g} mS at every corner")
    return gm_id


def size(design, tables, corners, request, report=lambda line: None):
    """The feasible candidate with the widest worst-corner swing, preferred lengths on a tie."""
    request.check()
    gm_id = pick_gm_id(design, tables, corners, request, report)
    names = list(CHOICES)
    candidates = []
    for values in itertools.product(*(CHOICES[name] for name in names)):
        choice = dict(zip(names, values), input_gm_id=gm_id)
        candidate = evaluate(design, choice, tables, corners, request)
        candidates.append(candidate)
        report("lengths load {load_l:g}, ncas {ncas_l:g}, pcas {pcas_l:g} um: ".format(**choice)
               + ("meets the request" if not candidate.misses(request) else
                  "misses " + "; ".join(candidate.misses(request))))
    feasible = [candidate for candidate in candidates if not candidate.misses(request)]
    if not feasible:
        best = max(candidates, key=lambda candidate: min(
            candidate.worst("dc_gain_db")[1] - request.dc_gain_db - GAIN_MARGIN,
            candidate.worst("pm_deg")[1] - request.pm_deg - PM_MARGIN))
        raise SizingError("no choice meets the request; the closest one misses "
                          + "; ".join(best.misses(request)))
    widest = max(candidate.worst("swing_v")[1] for candidate in feasible)
    return next(candidate for candidate in feasible
                if candidate.worst("swing_v")[1] >= widest - SWING_TIE)


# Enable kicks

# Share of its operating level that each kick gives a bias node at tt. The kick is sized with
# the node starting from 0 V and with its operating-point capacitance, so at hot and fast
# crossings, where vnc rests above 0 V in power-down, it can still pass its level (DR-28).
KICK_SHARE = 0.75
MIM_SIDES = (2.0, 30.0)


def node_capacitance(stack, gates, drains):
    """Gate capacitance of the roles whose gates sit on a node, and drain junctions on it."""
    total = 0.0
    for role, count, bias_point in gates:
        device = stack.mos(role)
        total += count * device.point(*bias_point).cgg
    for role, count, reverse in drains:
        total += count * stack.mos(role).drain_junction(reverse)
    return total


def kick_sides(design, tables, typical):
    """Sides of the two kick MIMs, from the node capacitances at the typical corner."""
    stack = Stack(design, tables, typical)
    nodes, vdd = stack.nodes, typical.vdd
    vnc, vsg, rn = nodes["vnc"], nodes["vsg_pref"], nodes["rn"]
    vnc_node = node_capacitance(
        stack,
        gates=[("ncas", 2, (vnc - nodes["sn"], stack.vcm - nodes["sn"], nodes["sn"])),
               ("refcas", 1, (vnc - rn, 0.4, rn)), ("mirrorcas", 1, (vnc - rn, 0.4, rn)),
               ("vncdiode", 1, (vnc, vnc, 0.0))],
        drains=[("vncdiode", 1, vnc), ("vncsource", 1, vdd - vnc), ("vncstart", 1, vdd - vnc)])
    pbias_node = node_capacitance(
        stack,
        gates=[("pref", 1, (vsg, vsg, 0.0)), ("tail", 1, (vsg, vdd - nodes["tail"], 0.0)),
               ("cmtail", 1, (vsg, 0.4, 0.0)), ("xsource", 1, (vsg, 0.5, 0.0)),
               ("bsource", 2, (vsg, 0.6, 0.0)), ("vncsource", 1, (vsg, vdd - vnc, 0.0))],
        drains=[("pref", 1, vsg), ("mirrorcas", 1, vdd - vsg), ("switch", 1, vsg)])
    sides = {}
    for name, node, level in (("vnc_side", vnc_node, vnc), ("pbias_side", pbias_node, vsg)):
        step = KICK_SHARE * level
        kick = node * step / (vdd - step)
        side = round(math.sqrt(kick / stack.n.mim_area), 1)
        if not MIM_SIDES[0] <= side <= MIM_SIDES[1]:
            raise SizingError(f"{name}: a {kick * 1e12:.3g} pF kick needs a {side:g} um MIM, outside "
                              f"{MIM_SIDES[0]:g} to {MIM_SIDES[1]:g} um")
        sides[name] = side
    return sides


# Command

# The CMFB sense strings, about 1 MOhm each with a 100 fF bypass, are kept as drawn.
SENSE = {"w": 0.35, "l": 68.4, "segments": 16, "cap_w": 7, "cap_l": 7}

ROUNDING = {"dc_gain_db": 3, "ugb_mhz": 2, "pm_deg": 2, "gm_ms": 4, "swing_v": 4, "idd_ma": 4}
ROLE_ORDER = ("ref", "refcas", "mirror", "mirrorcas", "pref", "tail", "input", "pcas", "ncas",
              "load", "cmload", "cmtail", "cmpair", "cmdiode", "xsource", "xfollower",
              "breplica", "btail", "booster", "bsource", "bfold", "bload", "vncsource",
              "vncdiode", "vncstart", "switch")


def base_design(name, root):
    """The design file's own tables, read without the OTA checks, since size writes those."""
    from . import design as design_file

    file = design_file.path(name, root)
    label = f"designs/{name}/design.toml"
    if not file.is_file():
        raise SizingError(f"{label}: no such design file")
    try:
        with open(file, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{label}: not valid TOML: {error}") from None
    table = data.get("design")
    if not isinstance(table, dict):
        raise SizingError(f"{label}: design table is missing")
    for key in ("name", "kit", "vdd", "vcm"):
        if key not in table:
            raise SizingError(f"{label}: design.{key} is missing")
    if table["name"] != name:
        raise SizingError(f"{label}: design.name = {table['name']!r} must match the folder name")
    kit.check_kit(table["kit"], label)
    for key in ("vdd", "vcm"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise SizingError(f"{label}: design.{key} = {value!r} must be a positive number")
    if table["vcm"] >= table["vdd"]:
        raise SizingError(f"{label}: design.vcm must be below design.vdd")
    return data


def wiring_of(name, root):
    """The OTA's wiring pairs from its wiring file, empty where there is none."""
    from . import wiring

    try:
        return wiring.load(name, root) or {}
    except wiring.WiringError as error:
        raise SizingError(str(error)) from None


def run_size(name, root, request, command, report=lambda line: None):
    """Size the OTA, write its tables into the design file and its predictions."""
    from . import design as design_file

    data = base_design(name, root)
    corners = list(kit.locked_corners(name, root).values())
    tables = mos.Tables(root)
    start = dict(data)
    start["ota"] = {"iref": REFERENCE_CURRENT, "load": request.load, "sense": dict(SENSE),
                    "kick": {"vnc_side": 10.0, "pbias_side": 10.0},
                    "wiring": wiring_of(name, root)}
    if not start["ota"]["wiring"]:
        report(f"designs/{name} has no OTA wiring file, so the predictions count no wiring")
    try:
        chosen = size(start, tables, corners, request, report)
    except mos.TableError as error:
        raise SizingError(str(error)) from None

    # write the design file with the OTA in role order
    devices = chosen.design["ota"]["devices"]
    written = dict(data)
    written["ota"] = {
        "iref": REFERENCE_CURRENT,
        "load": request.load,
        "choice": {"input_gm_id": chosen.choice["input_gm_id"], "load_l": chosen.choice["load_l"],
                   "ncas_l": chosen.choice["ncas_l"], "pcas_l": chosen.choice["pcas_l"]},
        "devices": {role: {"w": float(devices[role]["w"]), "l": float(devices[role]["l"]),
                           "nf": int(devices[role]["nf"])} for role in ROLE_ORDER},
        "sense": dict(SENSE),
        "wiring": start["ota"]["wiring"],
    }

    # size the kicks and the bias cell for this OTA, and predict both over the corners
    from . import bias

    typical = next(corner for corner in corners if corner.process == "tt")
    try:
        written["ota"]["kick"] = kick_sides(written, tables, typical)
        written["bias"] = bias.size(tables, typical, written)
        predictions = {corner.name: core_prediction(written, tables, corner, chosen.figures[corner.name])
                       for corner in corners}
    except (bias.BiasError, mos.TableError) as error:
        raise SizingError(f"bias or kick: {error}") from None
    ota_predictions = {corner: {key: round(float(value), ROUNDING[key])
                                for key, value in figures.items()}
                       for corner, figures in chosen.figures.items()}

    # check every file before any is replaced
    try:
        design_file.write(name, root, written, command, check_only=True)
        file, ota_text = design_file.predictions_text(name, root, "ota", ota_predictions, command)
        design_file.write(name, root, written, command)
        design_file.replace_file(file, ota_text)
        design_file.update_predictions(name, root, "bias", predictions, command)
    except design_file.DesignError as error:
        raise SizingError(str(error)) from None
    report("bias: " + ", ".join(f"{corner} {values['output_ua']:.2f} uA, tau {values['vcm_tau_ns']:.1f} ns, "
                                f"{values['core_idd_ma']:.3f} mA" for corner, values in predictions.items()))
    return chosen


def core_prediction(design, tables, corner, figures):
    """Bias figures at a corner, with the supply of the bias and four OTAs fed by it."""
    from . import bias

    values = bias.predict(design, tables, corner)
    fed = dict(design, ota=dict(design["ota"], iref=values["output_ua"] * 1e-6))
    ota_supply = Stack(fed, tables, corner).supply()
    values["core_idd_ma"] = values["bias_idd_ma"] + bias.OUTPUTS * ota_supply * 1e3
    return {key: round(float(value), 4) for key, value in values.items()}


def prediction_table(chosen):
    header = ("corner", "DC gain (dB)", "UGB (MHz)", "PM (deg)", "gm (mS)", "swing (V)",
              "supply (mA)")
    lines = ["  ".join(f"{title:>12}" for title in header)]
    for corner, figures in chosen.figures.items():
        values = [figures[key] for key in ("dc_gain_db", "ugb_mhz", "pm_deg", "gm_ms", "swing_v",
                                           "idd_ma")]
        lines.append(f"{corner:>12}  " + "  ".join(f"{value:12.3f}" for value in values))
    return "\n".join(lines)
