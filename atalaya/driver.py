# Clock driver cell

from .circuit import Cell, NFET, PFET

PORTS = ["in", "out", "vddd", "vss"]
MATCHED = ()
BENCHES = {}
LAYOUT = False
FINGER = 4.0


def bench_context(design, bench):
    return {}


def stage_size(width, length):
    fingers = max(1, round(width / FINGER + 0.4999))
    return {"w": round(width, 2), "l": length, "nf": fingers if width / fingers >= 0.42 else 1}


def cell(design):
    """An even chain of inverters on vddd, each wider than the last by the taper."""
    driver = design["npath"]["driver"]
    stages = int(driver["stages"])
    chain = Cell("driver", list(PORTS))
    nodes = ["in"] + [f"s{k}" for k in range(1, stages)] + ["out"]
    for k in range(stages):
        scale = driver["taper"] ** k
        chain.add(f"mn{k}", NFET, (nodes[k + 1], nodes[k], "vss", "vss"),
                  stage_size(driver["first_n"] * scale, driver["length"]), f"stage{k}")
        chain.add(f"mp{k}", PFET, (nodes[k + 1], nodes[k], "vddd", "vddd"),
                  stage_size(driver["first_p"] * scale, driver["length"]), f"stage{k}")
    return chain
