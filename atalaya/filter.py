# Filter cell npath300

from . import bias, driver, path
from .circuit import Cell

PHASES = 8
PATHS = 4
PORTS = ["vdda", "vddd", "vss", "inp", "inn", "outp", "outn"] + \
    [f"ph{k}" for k in range(PHASES)] + ["en"]
MATCHED = ()
BENCHES = {"gain": "gain.sp.j2"}
LAYOUT = False

# Gain testbench: the source, its coupling, the pin load and the settling before the window
GAIN_BENCH = {"source": 100.0, "coupling": "10p", "load": "50f", "settle_ns": 300,
              "window_periods": 20, "steps_per_period": 80, "amplitude": 0.01}


def bench_context(design):
    return dict(GAIN_BENCH, vdd=design["design"]["vdd"], vcm=design["design"]["vcm"],
                phases=PHASES, fclk=design["npath"]["fclk"])


def cell(design):
    """Four paths, the bias cell and eight clock drivers."""
    npath300 = Cell("npath300", list(PORTS))
    npath300.add_cell("bias", bias.cell(design), ["vdda", "vss", "en", "vcm"] +
                      [f"iref{k}" for k in range(PATHS)], "bias")
    chain = driver.cell(design)
    for k in range(PHASES):
        npath300.add_cell(f"drv{k}", chain, [f"ph{k}", f"g{k}", "vddd", "vss"], "drivers")
    unit = path.cell(design)
    for p in range(PATHS):
        gates = [f"g{(p + offset) % PHASES}" for offset in (-1, 0, 1, 3, 4, 5)]
        npath300.add_cell(f"path{p}", unit, ["vdda", "vss", "vcm", f"iref{p}", "en", "inp", "inn",
                                              "outp", "outn"] + gates, "paths")
    return npath300
