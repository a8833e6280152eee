# Path cell

from . import branch, ota
from .circuit import Cell, NFET, RES, MIM

PORTS = ["vdda", "vss", "vcm", "iref", "en", "pinp", "pinn", "outp", "outn",
         "pa", "pb", "pc", "pan", "pbn", "pcn"]
MATCHED = ()
BENCHES = {}
LAYOUT = False


def bench_context(design, bench):
    return {}


def cell(design):
    """One OTA with its three branches, RF and CF, and the up-conversion pairs.

    The branches sit on phases pa, pb and pc (p - 1, p and p + 1) with their complements
    pan, pbn and pcn. The output is connected straight while pb and pcn are both high and
    crossed while pbn and pc are both high, a window of T/8 each.
    """
    npath = design["npath"]
    resistors = npath["resistors"]
    path = Cell("path", list(PORTS))
    main, side = branch.cell(design), branch.side_cell(design)

    # OTA; its inp drives outn
    path.add_cell("ota", ota.cell(design), ["vdda", "vss", "vgp", "vgn", "op", "on", "vcm", "iref",
                                            "en"], "ota")

    # branches on the three phases
    for name, subcell, phase in (("ba", side, "pa"), ("bb", main, "pb"), ("bc", side, "pc")):
        path.add_cell(name, subcell, ["pinp", "pinn", "vgp", "vgn", phase, phase + "n", "vss"],
                      "branches")

    # RF strings and CF, each from an output to the opposite virtual ground
    segments = int(resistors["rf_segments"])
    unit = {"w": resistors["rf_width"], "l": resistors["rf_length"]}
    cf = npath["capacitors"]["cf"]
    for net, out, vg in (("p", "on", "vgp"), ("n", "op", "vgn")):
        nodes = [out] + [f"f{net}{k}" for k in range(1, segments)] + [vg]
        for k in range(segments):
            path.add(f"rf{net}{k}", RES, (nodes[k], nodes[k + 1], "vss"), unit, "feedback")
        for k in range(int(cf["count"])):
            path.add(f"cf{net}{k}", MIM, (vg, out), {"w": cf["side"], "l": cf["side"]}, "feedback")

    # up-conversion pairs, straight and crossed
    up = npath["switches"]["up"]
    for name, source, target, first, second in (("sp", "op", "outp", "pb", "pcn"),
                                                ("sn", "on", "outn", "pb", "pcn"),
                                                ("xp", "op", "outn", "pbn", "pc"),
                                                ("xn", "on", "outp", "pbn", "pc")):
        path.add(f"mu{name}a", NFET, (f"u{name}", first, source, "vss"), up, "upconversion")
        path.add(f"mu{name}b", NFET, (target, second, f"u{name}", "vss"), up, "upconversion")
    return path
