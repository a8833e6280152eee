# Mixer branch cells

import math

from .circuit import Cell, NFET, RES, MIM

PORTS = ["pinp", "pinn", "vgp", "vgn", "ph", "phb", "vss"]
MATCHED = ()
BENCHES = {}
LAYOUT = False

# the weight-1 branch and the weight-1/sqrt(2) branch, by cell name
VARIANTS = {"branch": ("down", "cmid", 0), "branch_side": ("side", "cmid_side", 1)}


def bench_context(design, bench):
    return {}


def build(design, name):
    """One weighted resistor pair with its four commutating switches and midpoint capacitors.

    A side is connected straight while ph is high and crossed while phb is high, and its
    resistor is drawn as two strings of unit segments with the capacitors at the midpoint.
    """
    npath = design["npath"]
    switch_role, capacitor_role, weight_index = VARIANTS[name]
    switch = npath["switches"][switch_role]
    resistors = npath["resistors"]
    units = int(resistors["units"][weight_index])
    first = units // 2
    unit = {"w": resistors["width"], "l": resistors["unit_length"]}
    capacitor = npath["capacitors"][capacitor_role]
    side = {"w": capacitor["side"], "l": capacitor["side"]}
    branch = Cell(name, list(PORTS))

    for net, straight, crossed, vg in (("p", "pinp", "pinn", "vgp"), ("n", "pinn", "pinp", "vgn")):
        # commutating switches
        branch.add(f"ms{net}", NFET, (straight, "ph", f"a{net}", "vss"), switch, "switch")
        branch.add(f"mx{net}", NFET, (crossed, "phb", f"a{net}", "vss"), switch, "switch")

        # resistor string with its midpoint
        nodes = [f"a{net}"] + [f"r{net}{k}" for k in range(1, first)] + [f"m{net}"] + \
            [f"r{net}{k}" for k in range(first + 1, units)] + [vg]
        for k in range(units):
            branch.add(f"r{net}{k}", RES, (nodes[k], nodes[k + 1], "vss"), unit, "weight")

        # midpoint capacitors, top plate on the midpoint
        for k in range(int(capacitor["count"])):
            branch.add(f"c{net}{k}", MIM, (f"m{net}", "vss"), side, "midpoint")
    return branch


def cell(design):
    return build(design, "branch")


def side_cell(design):
    return build(design, "branch_side")
