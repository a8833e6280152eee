# Bias cell

import math
from dataclasses import dataclass

from . import kit, mos
from .circuit import Cell, NFET, PFET, RES, MIM

OUTPUTS = 4
PORTS = ["vdda", "vss", "en", "vcm"] + [f"iref{k}" for k in range(OUTPUTS)]

# the reference pair and the PMOS mirror are drawn common-centroid
MATCHED = ("nref", "pmirror")

NFET_DEVICE = "nfet_01v8_lvt"
PFET_DEVICE = "pfet_01v8_lvt"

# Beta multiplier: the wide device is K times the diode, so the current is set by the
# resistor and is nearly constant in gm across the resistor corners.
K = 4
REFERENCE_CURRENT = 10e-6
NREF = {"gm_id": 8.0, "l": 1.0, "finger": 2.0}
PMIRROR = {"gm_id": 8.0, "l": 1.0, "finger": 4.0}
REFERENCE_SEGMENTS = 2

# VCM divider: vdda/3 from 75 kOhm, one unit above the other two and four units in all
# above vcm, decoupled for a time constant of about 20 ns.
DIVIDER_CURRENT = 20e-6
DIVIDER_UNITS = (4, 2)
VCM_TAU = 20e-9
RES_WIDTH = 0.35

# Switches, the start-up injector and its sense copy are fixed. The divider switch and the
# injector's switch are 1 um long, because at 0.35 um their leakage at 85 C took the
# power-down current past 5 uA (design review DR-27).
FIXED = {
    "switch_n": {"w": 1.0, "l": 0.35, "nf": 1},
    "switch_p": {"w": 1.0, "l": 0.35, "nf": 1},
    "divider_switch": {"w": 20.0, "l": 1.0, "nf": 4},
    "inject": {"w": 1.0, "l": 1.0, "nf": 1},
    "inject_switch": {"w": 2.0, "l": 1.0, "nf": 1},
}


BENCHES = {"core_startup": "core_startup.sp.j2", "core_supply": "core_supply.sp.j2"}

# Each OTA sits in the closed loop it has in the filter: RF and CF from output to input,
# the branches' 4.1 kOhm to a pin node on its coupling capacitor, and the output pin load.
CORE_BENCH = {"rf": "33k", "cf": "1.2p", "rvg": "4.1k", "cload": "50f", "cpin": "10p",
              "enable_ns": 20, "rise_ns": 1, "step_ns": 0.5, "stop_ns": 1200}


class BiasError(Exception):
    pass


def bench_context(design, bench):
    return dict(CORE_BENCH, vdd=design["design"]["vdd"], outputs=OUTPUTS)


def cell(design):
    """Build the bias netlist from the [bias] table of a design file."""
    size = design["bias"]["devices"]
    resistors = design["bias"]["resistors"]
    bias = Cell("bias", list(PORTS), outputs=("vcm",) + tuple(f"iref{k}" for k in range(OUTPUTS)))

    def nfet(name, d, g, s, role, group=""):
        bias.add(name, NFET, (d, g, s, "vss"), size[role], group)

    def pfet(name, d, g, s, role, group=""):
        bias.add(name, PFET, (d, g, s, "vdda"), size[role], group)

    # beta multiplier, the diode mn1 against mn2 of K times its width over rref
    nfet("mn1", "nb", "nb", "vss", "nref_diode", "nref")
    nfet("mn2", "pb", "nb", "rs", "nref_wide", "nref")
    segments = int(resistors["reference_segments"])
    nodes = ["rs"] + [f"rr{k}" for k in range(1, segments)] + ["vss"]
    unit = {"w": resistors["width"], "l": resistors["reference_length"]}
    for k in range(segments):
        bias.add(f"rref{k}", RES, (nodes[k], nodes[k + 1], "vss"), unit, "rref")

    # PMOS mirror and the four reference outputs
    pfet("mp1", "pb", "pb", "vdda", "pmirror", "pmirror")
    pfet("mp2", "nb", "pb", "vdda", "pmirror", "pmirror")
    for k in range(OUTPUTS):
        pfet(f"mpo{k}", f"iref{k}", "pb", "vdda", "pmirror", "pmirror")

    # start-up: k is held low in power-down, so mse and msi inject into nb once en rises,
    # until the reference's own copy in msk pulls k to vdda and turns msi off
    pfet("msk", "k", "pb", "vdda", "sense", "startup")
    pfet("mse", "sj", "enb", "vdda", "inject_switch", "startup")
    pfet("msi", "nb", "k", "sj", "inject", "startup")
    nfet("msr", "k", "enb", "vss", "switch_n", "enable_n")

    # enable: en low holds nb at vss and pb at vdda, the zero-current state
    pfet("meip", "enb", "en", "vdda", "switch_p", "enable_p")
    nfet("mein", "enb", "en", "vss", "switch_n", "enable_n")
    nfet("mnoff", "nb", "enb", "vss", "switch_n", "enable_n")
    pfet("mpoff", "pb", "en", "vdda", "switch_p", "enable_p")

    # VCM divider, switched at its top and decoupled at vcm
    pfet("mpv", "vtop", "enb", "vdda", "divider_switch", "enable_p")
    above, below = (int(count) for count in resistors["divider_units"])
    nodes = ["vtop"] + [f"rd{k}" for k in range(1, above)] + ["vcm"] + \
        [f"rd{k}" for k in range(above + 1, above + below)] + ["vss"]
    unit = {"w": resistors["width"], "l": resistors["divider_length"]}
    for k in range(above + below):
        bias.add(f"rdiv{k}", RES, (nodes[k], nodes[k + 1], "vss"), unit, "divider")
    side = design["bias"]["decoupling_side"]
    bias.add("cvcm", MIM, ("vcm", "vss"), {"w": side, "l": side}, "decoupling")
    return bias


# Sizing

def fixed_point(function, start, label, steps=60, tolerance=1e-7):
    value = start
    for _ in range(steps):
        new = function(value)
        if abs(new - value) < tolerance:
            return new
        value = (value + new) / 2
    raise BiasError(f"{label}: did not settle in {steps} steps")


def bisect(function, low, high, label, steps=60):
    """Root of a falling function between low and high."""
    if function(low) < 0 or function(high) > 0:
        raise BiasError(f"{label}: no solution between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fingers(width, finger, step=1):
    count = max(step, step * round(width / finger / step))
    return {"w": round(count * finger, 3), "nf": count}


def width_for(table, gm_id, length, finger, current, vds, vsb, step=1):
    vgs = table.vgs_for_gm_id(gm_id, vds, vsb, length, finger)
    density = table.value("id", vgs, vds, vsb, length, finger)
    return dict(fingers(current / density, finger, step), l=length)


def unit_length(table, resistance):
    """Length of one res_high_po segment of the given resistance at the table's corner."""
    sheet, end = table.resistor(RES_WIDTH)
    length = (resistance - end) * RES_WIDTH / sheet
    if length <= 2 * RES_WIDTH:
        raise BiasError(f"a {resistance:.4g} ohm segment would be only {length:.3g} um long")
    return round(length, 2)


def diode_vgs(device, current):
    """Gate voltage of a diode-connected device, whose drain sits at its gate."""
    return fixed_point(lambda vgs: device.vgs(current, vgs, 0.0), 0.6, "diode")


@dataclass
class Reference:
    current: float
    nb: float
    pb_vsg: float
    rs: float


def solve_reference(design, n, p, vdd):
    """The running state of the beta multiplier: vgs(mn1) = vgs(mn2) + I R, with mn2's
    drain at the PMOS diode and its source, and so its body effect, at I R."""
    size = design["bias"]["devices"]
    resistors = design["bias"]["resistors"]
    resistance = int(resistors["reference_segments"]) * n.resistance(resistors["width"],
                                                                     resistors["reference_length"])
    diode = mos.Mos(n, **device_size(size["nref_diode"]))
    wide = mos.Mos(n, **device_size(size["nref_wide"]))
    mirror = mos.Mos(p, **device_size(size["pmirror"]))

    def error(current):
        rs = current * resistance
        vsg = diode_vgs(mirror, current)
        return diode_vgs(diode, current) - wide.vgs(current, max(vdd - vsg - rs, 0.0), rs) - rs

    # the zero-current state is the other solution, so search from well above it
    current = bisect(error, 0.5e-6, 30e-6, "reference current")
    return Reference(current, diode_vgs(diode, current), diode_vgs(mirror, current),
                     current * resistance)


def device_size(size):
    return {"w": size["w"], "l": size["l"], "nf": int(size["nf"])}


def output_current(design, n, p, vdd, reference):
    """Current of one output into an OTA's reference diode, which sits near 0.6 V."""
    mirror = mos.Mos(p, **device_size(design["bias"]["devices"]["pmirror"]))
    ref = design["ota"]["devices"]["ref"]
    load = mos.Mos(n, **device_size(ref))
    return fixed_point(lambda current: mirror.point(reference.pb_vsg,
                                                   vdd - load.vgs(current, 0.2, 0.0), 0.0).id,
                       reference.current, "output current", tolerance=1e-11)


def vcm_load(design, n, p, vcm):
    """Gate capacitance that four OTAs hang on vcm: the replica follower and the CMFB pair."""
    devices = design["ota"]["devices"]
    follower = mos.Mos(p, **device_size(devices["xfollower"])).point(0.6, 0.6, 0.4)
    pair = mos.Mos(p, **device_size(devices["cmpair"])).point(0.6, 0.3, 0.4)
    return OUTPUTS * (follower.cgg + pair.cgg)


def size(tables, typical, design):
    """Sizes of the bias cell from the tables at the typical corner."""
    n = tables.get(NFET_DEVICE, typical.name)
    p = tables.get(PFET_DEVICE, typical.name)
    current = REFERENCE_CURRENT

    # diode and wide device of the beta multiplier, and the PMOS mirror
    diode = width_for(n, NREF["gm_id"], NREF["l"], NREF["finger"], current, 0.6, 0.0, step=2)
    wide = {"w": diode["w"] * K, "l": diode["l"], "nf": diode["nf"] * K}
    mirror = width_for(p, PMIRROR["gm_id"], PMIRROR["l"], PMIRROR["finger"], current, 0.7, 0.0,
                       step=2)
    sense = {"w": round(mirror["w"] / mirror["nf"], 3), "l": mirror["l"], "nf": 1}

    # resistor from the difference of the two gate-source voltages in the running state
    vsg = diode_vgs(mos.Mos(p, **device_size(mirror)), current)
    vgs = diode_vgs(mos.Mos(n, **device_size(diode)), current)
    wide_device = mos.Mos(n, **device_size(wide))
    drop = bisect(lambda rs: vgs - wide_device.vgs(current, typical.vdd - vsg - rs, rs) - rs,
                  0.0, 0.4, "reference resistor")
    resistance = drop / current

    # divider units, and the decoupling that gives the time constant with the OTAs' gates
    vcm = design["design"]["vcm"]
    unit = typical.vdd / DIVIDER_CURRENT / sum(DIVIDER_UNITS)
    above, below = DIVIDER_UNITS
    thevenin = unit * above * below / (above + below)
    capacitance = VCM_TAU / thevenin - vcm_load(design, n, p, vcm)
    side = round(math.sqrt(capacitance / n.mim_area), 1)

    devices = {"nref_diode": diode, "nref_wide": wide, "pmirror": mirror, "sense": sense}
    devices.update({role: dict(value) for role, value in FIXED.items()})
    devices = {role: {"w": float(size["w"]), "l": float(size["l"]), "nf": int(size["nf"])}
               for role, size in devices.items()}
    return {
        "reference_current": current,
        "devices": devices,
        "decoupling_side": side,
        "resistors": {"width": RES_WIDTH, "reference_segments": REFERENCE_SEGMENTS,
                      "reference_length": unit_length(n, resistance / REFERENCE_SEGMENTS),
                      "divider_units": list(DIVIDER_UNITS),
                      "divider_length": unit_length(n, unit)},
    }


def predict(design, tables, corner):
    """Reference current, VCM and its time constant, and the bias cell's own supply current."""
    n = tables.get(NFET_DEVICE, corner.name)
    p = tables.get(PFET_DEVICE, corner.name)
    reference = solve_reference(design, n, p, corner.vdd)
    out = output_current(design, n, p, corner.vdd, reference)
    resistors = design["bias"]["resistors"]
    unit = n.resistance(resistors["width"], resistors["divider_length"])
    above, below = (int(count) for count in resistors["divider_units"])
    vcm = corner.vdd * below / (above + below)
    thevenin = unit * above * below / (above + below)
    side = design["bias"]["decoupling_side"]
    capacitance = n.mim(side, side) + vcm_load(design, n, p, vcm)
    divider = corner.vdd / (unit * (above + below))
    return {"reference_ua": reference.current * 1e6, "output_ua": out * 1e6, "vcm_v": vcm,
            "vcm_tau_ns": thevenin * capacitance * 1e9,
            "bias_idd_ma": (2 * reference.current + divider) * 1e3}
