# Filter cell npath300

from . import bias, driver, path
from .circuit import Cell

PHASES = 8
PATHS = 4
PORTS = ["vdda", "vddd", "vss", "inp", "inn", "outp", "outn"] + \
    [f"ph{k}" for k in range(PHASES)] + ["en"]
MATCHED = ()
BENCHES = {"gain": "gain.sp.j2", "harmonics": "harmonics.sp.j2", "sweep": "sweep.sp.j2",
           "loop": "loop.sp.j2", "psrr": "psrr.sp.j2"}
LAYOUT = False

# Tone testbenches: the source, its coupling, the pin load and the time step. Each window holds
# three equal parts for the settled check.
TONE_BENCH = {"source": 100.0, "coupling": "10p", "load": "50f", "steps_per_period": 80,
              "longest_step": "62.5p"}
GAIN_BENCH = {"settle_ns": 300, "window_periods": 12, "amplitude": 0.01}
HARMONICS_BENCH = {"settle_ns": 150, "window_periods": 12, "amplitude": 0.01,
                   "harmonics": (1, 3, 5)}

# Sweep tones on a 2 MHz grid, positive offsets at 2 mod 4 and negative ones at 0 mod 4, so no
# image falls on a tone, and the 50 MHz tone of the attenuation row. The window holds one grid
# period and two shifts, for three coherent windows in the settled check.
SWEEP_BENCH = {"settle_ns": 200, "amplitude": 0.0025, "grid_mhz": 2, "shift_periods": 5,
               "offsets_mhz": (0, 2, -4, 6, -8, 10, -12, 50)}

# Loop testbench: path 0 with the clocks held in each interval of a half period, so that its
# up-conversion pair is on in interval 0 and off in the others. Intervals 4 to 7 hold every switch
# of the path in its complement state, the mirror images of 0 to 3.
LOOP_BENCH = {"intervals": (0, 1, 2, 3), "start_hz": 1e5, "stop_hz": 1e10, "points_per_decade": 20}

# Supply rejection: ripple on one supply at a time, at the offset and at fclk plus the offset.
# The offset lies inside the narrowest band of the corners. Each ripple window holds one period
# of the offset and two shifts, for three coherent windows in the settled check.
PSRR_BENCH = {"settle_ns": 150, "window_periods": 12, "amplitude": 0.01, "ripple": 0.01,
              "offset_mhz": 3, "ripple_settle_ns": 100, "shift_periods": 5}


def bench_context(design, bench):
    fclk = design["npath"]["fclk"]
    common = dict(TONE_BENCH, vdd=design["design"]["vdd"], vcm=design["design"]["vcm"],
                  phases=PHASES, fclk=fclk)
    if bench == "gain":
        return dict(common, **GAIN_BENCH)
    if bench == "harmonics":
        return dict(common, **HARMONICS_BENCH)
    if bench == "loop":
        return dict(common, **LOOP_BENCH)
    if bench == "psrr":
        # The ripple window is one period of the offset, a whole number of clock periods, so
        # the offset is the whole fraction of fclk nearest the nominal one.
        periods = max(1, round(fclk / (PSRR_BENCH["offset_mhz"] * 1e6)))
        offset = fclk / periods
        ripples = [(supply, name, frequency, label) for supply in ("vdda", "vddd")
                   for name, frequency, label in (("baseband", offset, "the offset"),
                                                  ("clock", fclk + offset, "fclk plus the offset"))]
        return dict(common, **dict(PSRR_BENCH, offset_mhz=offset / 1e6), ripples=ripples,
                    ripple_periods=periods + 2 * PSRR_BENCH["shift_periods"])

    # the sweep's window is one period of its grid, a whole number of clock periods
    periods = fclk / (SWEEP_BENCH["grid_mhz"] * 1e6)
    if abs(periods - round(periods)) > 1e-9 * periods:
        raise ValueError(f"fclk {fclk:g} Hz is no whole multiple of the sweep's "
                         f"{SWEEP_BENCH['grid_mhz']} MHz grid, so its window can't be coherent")
    return dict(common, **SWEEP_BENCH,
                window_periods=round(periods) + 2 * SWEEP_BENCH["shift_periods"])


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
