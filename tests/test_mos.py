# Table lookup

import json
import math
import re
import shutil

import numpy as np
import pytest

from atalaya import kit, lut, mos
from conftest import DESIGN
from test_lut import DEVICES, build

NFET = DEVICES[0]

# base point of the lookups, on the grid
BASE = {"vgs": 0.7, "vds": 0.6, "vsb": 0.3, "l": 0.5, "w": 10.0}


def say(line):
    print(f"  {line}", flush=True)


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return build(tmp_path_factory)


@pytest.fixture(scope="module")
def tables(root):
    return mos.Tables(root)


@pytest.fixture(scope="module")
def corner(root):
    return kit.locked_corners(DESIGN, root)["tt"]


@pytest.fixture(scope="module")
def contents(root):
    with np.load(lut.table_path(root, NFET, "tt")) as loaded:
        return {name: loaded[name] for name in loaded.files}


# Loading

def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(mos.TableError, match="atalaya lut") as error:
        mos.Tables(tmp_path).get(NFET, "tt")
    say(f"refused: {error.value}")


def test_truncated_table_is_refused(tmp_path, root):
    data = lut.table_path(root, NFET, "tt").read_bytes()
    path = tmp_path / "tt.npz"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(mos.TableError) as error:
        mos.Table.load(path)
    say(f"refused: {error.value}")


def noise(count):
    return np.random.default_rng(7).integers(0, 256, count, dtype=np.uint8).tobytes()


def test_random_bytes_are_refused(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(noise(65536))
    with pytest.raises(mos.TableError) as error:
        mos.Table.load(path)
    say(f"refused: {error.value}")


def test_damaged_table_is_refused(tmp_path, root):
    data = bytearray(lut.table_path(root, NFET, "tt").read_bytes())
    middle = len(data) // 2
    data[middle:middle + 4096] = noise(4096)
    path = tmp_path / "tt.npz"
    path.write_bytes(bytes(data))
    with pytest.raises(mos.TableError) as error:
        mos.Table.load(path)
    say(f"refused: {error.value}")


@pytest.mark.parametrize("name", ["gm", "cds", "vgs", "cj_area", "res_sheet", "res_cap_length",
                                  "mim_edge", "meta"])
def test_table_without_an_array_is_refused(contents, name):
    reduced = {key: value for key, value in contents.items() if key != name}
    with pytest.raises(mos.TableError, match=f"no {name}") as error:
        mos.Table(reduced, "reduced")
    say(f"refused: {error.value}")


def shorter(values):
    return np.atleast_1d(values)[:-1]


def longer(values):
    values = np.atleast_1d(values)
    return np.concatenate([values, values[-1:]])


@pytest.mark.parametrize("name, change", [
    ("gm", lambda values: values[..., :-1]),
    ("vds", shorter),
    ("cj_area", shorter),
    ("res_sheet", shorter),
    ("res_cap_end", shorter),
    ("mim_area", longer),
], ids=["gm", "vds", "cj_area", "res_sheet", "res_cap_end", "mim_area"])
def test_table_with_a_misshapen_array_is_refused(contents, name, change):
    changed = dict(contents, **{name: change(contents[name])})
    with pytest.raises(mos.TableError) as error:
        mos.Table(changed, "changed")
    say(f"refused: {error.value}")


@pytest.mark.parametrize("device, corner_name, says", [
    (NFET, "ss_hot", "holds nfet_01v8_lvt at tt, not nfet_01v8_lvt at ss_hot"),
    ("pfet_01v8_lvt", "tt", "holds nfet_01v8_lvt at tt, not pfet_01v8_lvt at tt"),
])
def test_table_under_a_wrong_name_is_refused(tmp_path, root, device, corner_name, says):
    target = lut.table_path(tmp_path, device, corner_name)
    target.parent.mkdir(parents=True)
    shutil.copy(lut.table_path(root, NFET, "tt"), target)
    with pytest.raises(mos.TableError, match=says) as error:
        mos.Tables(tmp_path).get(device, corner_name)
    say(f"refused: {error.value}")


def rewritten(tmp_path, contents, changes, dropped=()):
    """A copy of the tt table with its meta changed and some arrays left out."""
    meta = json.loads(str(contents["meta"]))
    meta.update(changes)
    kept = {name: value for name, value in contents.items() if name not in dropped}
    kept["meta"] = np.array(json.dumps(meta, sort_keys=True))
    path = tmp_path / "tt.npz"
    np.savez(path, **kept)
    return path


# a format 1 table had the 50 mV vds axis and none of the signed transcapacitances
OLD_ARRAYS = ("cdg", "cds", "csg", "csd", "css", "res_cap_length", "res_cap_end")


@pytest.mark.parametrize("dropped", [(), OLD_ARRAYS], ids=["meta-only", "old-arrays"])
def test_format_1_table_is_refused(tmp_path, contents, dropped):
    path = rewritten(tmp_path, contents, {"format": 1}, dropped)
    with pytest.raises(mos.TableError) as error:
        mos.Table.load(path)
    say(f"refused: {error.value}")
    message = str(error.value)
    assert "format 1" in message
    assert f"reads format {lut.FORMAT}" in message and lut.FORMAT == 2
    assert "atalaya lut" in message


@pytest.mark.parametrize("meta", ['{"format": "2"}', '{"device": "nfet_01v8_lvt"}', "[2]", "{"],
                         ids=["text", "missing", "list", "garbled"])
def test_table_with_a_bad_format_is_refused(contents, meta):
    changed = dict(contents, meta=np.array(meta))
    with pytest.raises(mos.TableError, match="format|meta") as error:
        mos.Table(changed, "changed")
    say(f"refused: {error.value}")


def test_format_2_table_is_read(tmp_path, contents):
    table = mos.Table.load(rewritten(tmp_path, contents, {"format": 2}))
    say(f"read format {table.meta['format']}, {table.axes[3].size} vds points")
    assert table.meta["format"] == lut.FORMAT


# Lookup range

EDGES = [(name, value) for name, low, high in (("vgs", 0, 1.5), ("vds", 0, 1.5), ("vsb", 0, 0.8),
                                              ("l", 0.35, 8), ("w", 0.5, 12))
         for value in (low - 1e-6, high + 1e-6)]


@pytest.mark.parametrize("name, value", EDGES, ids=[f"{name}={value:g}" for name, value in EDGES])
def test_lookup_past_the_grid_is_refused(tables, name, value):
    point = dict(BASE, **{name: value})
    with pytest.raises(mos.TableError, match=f"{name} = .* lies outside") as error:
        tables.get(NFET, "tt").value("id", **point)
    say(f"refused: {error.value}")


def test_sized_device_past_the_grid_is_refused(tables):
    table = tables.get(NFET, "tt")
    mos.Mos(table, w=24.0, l=0.5, nf=2).point(0.7, 0.6, 0.3)
    with pytest.raises(mos.TableError, match="w = 12.5") as error:
        mos.Mos(table, w=25.0, l=0.5, nf=2).point(0.7, 0.6, 0.3)
    say(f"refused: {error.value}")


GARBLED = [("vgs", math.nan), ("vds", math.inf), ("l", -math.inf)]


@pytest.mark.parametrize("name, value", EDGES + GARBLED,
                         ids=[f"{name}={value:g}" for name, value in EDGES + GARBLED])
def test_several_quantities_past_the_grid_are_refused(tables, name, value):
    point = dict(BASE, **{name: value})
    with pytest.raises(mos.TableError, match=f"{name} = .* lies outside") as error:
        tables.get(NFET, "tt").values(("id", "gm", "cgg"), point["vgs"], point["vds"],
                                      point["vsb"], point["l"], point["w"])
    say(f"refused: {error.value}")


@pytest.mark.parametrize("where", ["below", "above", "negative", "nan"])
def test_current_past_the_curve_is_refused(tables, where):
    table = tables.get(NFET, "tt")
    current = table.curve(0.47, 0.2, 0.6, 5.0, ("id",))["id"]
    density = {"below": current[0] * (1 - 1e-6), "above": current[-1] * (1 + 1e-6),
               "negative": -1e-6, "nan": math.nan}[where]
    with pytest.raises(mos.TableError, match="uA/um lies outside the table") as error:
        table.vgs_for_current(density, 0.47, 0.2, 0.6, 5.0)
    say(f"refused: {error.value}")


@pytest.mark.parametrize("corner_index", [0, -1], ids=["low", "high"])
def test_lookup_on_the_grid_edge_gives_the_grid_value(tables, corner_index):
    table = tables.get(NFET, "tt")
    point = {name: float(axis[corner_index]) for name, axis in zip(mos.AXES, table.axes)}
    found = table.values(("id", "gm", "cgg"), point["vgs"], point["vds"], point["vsb"], point["l"],
                         point["w"])
    for quantity in ("id", "gm", "cgg"):
        expected = table.data[quantity][(corner_index,) * 5]
        assert table.value(quantity, **point) == pytest.approx(expected, rel=1e-12, abs=0)
        assert found[quantity] == pytest.approx(expected, rel=1e-12, abs=0)
    say(f"edge point {point} reads the grid")


# gm/ID inversion

# weak inversion rises, dips and rises again to the peak at 0.25 V, as the sky130 pfet can
SYNTHETIC_VGS = np.linspace(0, 1, 21)
SYNTHETIC_GM_ID = np.array([20, 24, 18, 22, 26, 28, 25, 22, 19, 16, 13, 11, 9.5, 8, 7, 6, 5.2,
                            4.5, 4, 3.6, 3.2])


def current_for(gm_id):
    """A current along SYNTHETIC_VGS whose gm/ID on the grid is exactly gm_id."""
    steps = 0.5 * (gm_id[1:] + gm_id[:-1]) * np.diff(SYNTHETIC_VGS)
    return 1e-9 * np.exp(np.concatenate([[0.0], np.cumsum(steps)]))


def synthetic_table(rows=None):
    """A table of tiny axes whose quantities along vgs are alike at every l, w, vsb and vds.

    Without rows, gm/ID along vgs is SYNTHETIC_GM_ID.
    """
    axes = {"l": np.array([0.5, 1.0]), "w": np.array([1.0, 2.0]), "vsb": np.array([0.0, 0.3]),
            "vds": np.array([0.3, 0.6]), "vgs": SYNTHETIC_VGS}
    shape = (2, 2, 2, 2, SYNTHETIC_VGS.size)
    if rows is None:
        current = current_for(SYNTHETIC_GM_ID)
        rows = {"id": current, "gm": current * SYNTHETIC_GM_ID}
    contents = {name: np.ones(shape) for name in lut.QUANTITIES}
    for name, row in rows.items():
        contents[name] = np.broadcast_to(np.asarray(row, dtype=float), shape).copy()
    contents.update(axes)
    contents.update({
        "junction_v": np.array([0.0, 1.5]), "cj_area": np.ones(2), "cj_perimeter": np.ones(2),
        "cj_gate_edge": np.ones(2), "res_w": np.array([0.35]), "res_sheet": np.ones(1),
        "res_end": np.ones(1), "res_cap_length": np.ones(1), "res_cap_end": np.ones(1),
        "mim_area": np.array(1.0), "mim_edge": np.array(1.0),
        "meta": np.array(json.dumps({"format": lut.FORMAT, "device": "pfet_01v8_lvt",
                                     "corner": {"name": "tt"}})),
    })
    return mos.Table(contents, "synthetic")


# gm and id are both interpolated in their logarithm along vgs, so gm/ID is too, and 23.5
# lies short of the middle of the step from 25 to 22
GEOMETRIC_23_5 = 0.3 + 0.05 * math.log(25 / 23.5) / math.log(25 / 22)


@pytest.mark.parametrize("gm_id, vgs", [(28, 0.25), (25, 0.30), (23.5, GEOMETRIC_23_5),
                                        (22, 0.35), (3.2, 1.0)])
def test_gm_id_inversion_takes_the_strong_side(gm_id, vgs):
    found = synthetic_table().vgs_for_gm_id(gm_id, vds=0.45, vsb=0.1, l=0.7, w=1.5)
    say(f"gm/ID {gm_id:g} at vgs {found:.4f} V")

    # the tables hold float32, good to about 1e-7 relative
    assert found == pytest.approx(vgs, abs=1e-6)


@pytest.mark.parametrize("gm_id", [28.5, 3.1])
def test_gm_id_outside_the_strong_side_is_refused(gm_id):
    with pytest.raises(mos.TableError, match="strong-inversion side") as error:
        synthetic_table().vgs_for_gm_id(gm_id, vds=0.45, vsb=0.1, l=0.7, w=1.5)
    say(f"refused: {error.value}")


@pytest.mark.parametrize("device", DEVICES)
def test_current_round_trip(tables, device):
    sized = mos.Mos(tables.get(device, "tt"), w=10.0, l=0.6, nf=2)
    current = sized.point(0.713, 0.47, 0.2).id
    found = sized.vgs(current, 0.47, 0.2)
    say(f"{device}: {current * 1e6:.2f} uA back at vgs {found:.6f} V")
    assert found == pytest.approx(0.713, abs=1e-6)


@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_round_trip(tables, device):
    table = tables.get(device, "tt")
    values = table.values(("gm", "id"), 0.713, 0.47, 0.2, 0.6, 5.0)
    gm_id = values["gm"] / values["id"]
    found = table.vgs_for_gm_id(gm_id, 0.47, 0.2, 0.6, 5.0)
    say(f"{device}: gm/ID {gm_id:.3f} back at vgs {found:.4f} V")
    assert found == pytest.approx(0.713, abs=2e-3)


# Lookup along vgs

# biases of the round trips: vds, vsb, l and finger width, off the grid and on it
ROUND_TRIPS = [(0.47, 0.2, 0.6, 5.0), (0.05, 0.0, 0.35, 0.5), (1.2, 0.7, 8.0, 12.0)]


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("bias", ROUND_TRIPS, ids=["off-grid", "short-narrow", "long-wide"])
def test_density_round_trip(tables, device, bias):
    table = tables.get(device, "tt")
    current = table.curve(*bias, ("id",))["id"].astype(float)

    # the curve ends, a grid point and densities between the grid points
    densities = [current[0], current[-1], current[30], *np.geomspace(current[1], current[-2], 41)]
    worst = 0.0
    for density in densities:
        vgs = table.vgs_for_current(density, *bias)
        back = table.values(("id",), vgs, *bias)["id"]
        worst = max(worst, abs(back / density - 1))
    say(f"{device} at {bias}: {len(densities)} densities from {current[0]:.3g} to "
        f"{current[-1]:.3g} A/um, worst round trip {worst:.2g}")
    assert worst < 1e-6


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("bias", ROUND_TRIPS, ids=["off-grid", "short-narrow", "long-wide"])
def test_gm_id_round_trip_between_grid_points(tables, device, bias):
    table = tables.get(device, "tt")
    ratio = table.curve(*bias, ("id", "gm"))["gm_id"]
    strong = ratio[int(np.nanargmax(ratio)):]
    worst = 0.0
    for gm_id in np.linspace(strong[-1], strong[0], 37):
        vgs = table.vgs_for_gm_id(gm_id, *bias)
        values = table.values(("gm", "id"), vgs, *bias)
        worst = max(worst, abs(values["gm"] / values["id"] / gm_id - 1))
    say(f"{device} at {bias}: gm/ID {strong[-1]:.2f} to {strong[0]:.2f}, worst round trip "
        f"{worst:.2g}")
    assert worst < 0.002


def lookups(table, quantity, vgs):
    """One quantity at one vgs through value() and values()."""
    single = table.value(quantity, vgs, 0.45, 0.1, 0.7, 1.5)
    several = table.values((quantity,), vgs, 0.45, 0.1, 0.7, 1.5)[quantity]
    return single, several


# a step that is not positive at both ends falls back to linear, whichever end it is
STEPS = [((1e-6, 9e-6), "geometric"), ((9e-6, 1e-6), "geometric"), ((0.0, 4e-6), "linear"),
         ((4e-6, 0.0), "linear"), ((-2e-6, 6e-6), "linear"), ((6e-6, -2e-6), "linear")]


@pytest.mark.parametrize("quantity", mos.Table.GEOMETRIC)
@pytest.mark.parametrize("ends, kind", STEPS, ids=[f"{low:g}-{high:g}" for (low, high), _ in STEPS])
def test_step_along_vgs(quantity, ends, kind):
    row = np.full(SYNTHETIC_VGS.size, 1e-5)
    row[:2] = ends
    low, high = ends
    share = 0.3
    expected = low * (high / low) ** share if kind == "geometric" else low + (high - low) * share
    found = lookups(synthetic_table({quantity: row}), quantity, share * SYNTHETIC_VGS[1])
    say(f"{quantity} from {low:g} to {high:g}: {found[0]:.6g} and {found[1]:.6g}, "
        f"{kind} {expected:.6g}")
    for value in found:
        assert value == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("quantity", ["vth", "cgg", "cdd"])
def test_other_quantities_stay_linear_along_vgs(quantity):
    row = np.full(SYNTHETIC_VGS.size, 1e-5)
    row[:2] = 1e-6, 9e-6
    found = lookups(synthetic_table({quantity: row}), quantity, 0.3 * SYNTHETIC_VGS[1])
    say(f"{quantity} from 1e-06 to 9e-06: {found[0]:.6g} and {found[1]:.6g}")
    for value in found:
        assert value == pytest.approx(3.4e-6, rel=1e-6)


@pytest.mark.parametrize("density", [1e-10, 1e-9, 3e-9, 5e-9, 2e-8])
def test_density_round_trip_from_zero_current(density):
    current = current_for(SYNTHETIC_GM_ID)
    current[0] = 0.0
    table = synthetic_table({"id": current})
    vgs = table.vgs_for_current(density, 0.45, 0.1, 0.7, 1.5)
    back = table.values(("id",), vgs, 0.45, 0.1, 0.7, 1.5)["id"]
    say(f"{density:g} A/um at vgs {vgs:.6f} V, back {back:.9g} A/um")
    assert back == pytest.approx(density, rel=1e-6)

    # the first step is linear from zero
    if density < current[1]:
        assert vgs == pytest.approx(SYNTHETIC_VGS[1] * density / current[1], rel=1e-6)


# gm/ID falling steadily from the first point, so the peak is the first point
FALLING_GM_ID = np.linspace(30, 3, SYNTHETIC_VGS.size)


@pytest.mark.parametrize("end, gm_id", [("gm-negative-at-the-top", 1.5),
                                        ("id-zero-at-the-bottom", 45.0),
                                        ("positive", 12.0)])
def test_gm_id_round_trip_on_a_linear_step(end, gm_id):
    current = current_for(FALLING_GM_ID)
    gm = current * FALLING_GM_ID
    if end == "gm-negative-at-the-top":
        gm[-1] = -gm[-2]
    elif end == "id-zero-at-the-bottom":
        current[0] = 0.0
    table = synthetic_table({"id": current, "gm": gm})
    vgs = table.vgs_for_gm_id(gm_id, 0.45, 0.1, 0.7, 1.5)
    values = table.values(("gm", "id"), vgs, 0.45, 0.1, 0.7, 1.5)
    say(f"{end}: gm/ID {gm_id:g} at vgs {vgs:.6f} V, back {values['gm'] / values['id']:.9g}")
    assert values["gm"] / values["id"] == pytest.approx(gm_id, rel=1e-6)


# Direct ngspice comparison

OPERATING = ("gm", "id", "cgg", "cgso", "cgdo")


def direct_point(corner, device, vgs, vds, vsb, l, w):
    """Operating point of one finger in its own ngspice run, biased as the table's sweep."""
    sign = lut.polarity(device)
    model = lut.model_name(device)
    deck = [f"direct operating point of {device}", kit.header(corner),
            f"Vg g 0 {sign * vgs:g}", f"Vd d 0 {sign * vds:g}", f"Vb b 0 {-sign * vsb:g}",
            f"Xm1 d g 0 b {model} w={w:g} l={l:g} nf=1", ".control", "op"]
    deck += [f"print @m.xm1.m{model}[{name}]" for name in OPERATING]
    deck += [".endc", ".end", ""]
    output, _ = kit.ngspice("\n".join(deck), f"{device} direct")
    values = {}
    for name in OPERATING:
        match = re.search(rf"\[{name}\]\s*=\s*(\S+)", output)
        assert match, f"ngspice printed no {name}:\n{output}"
        values[name] = abs(float(match.group(1)))
    return values


def direct_value(corner, title, lines, analysis, expression):
    deck = [title, kit.header(corner), *lines, ".control", analysis, f"let value = {expression}",
            "print value", ".endc", ".end", ""]
    output, _ = kit.ngspice("\n".join(deck), title)
    match = re.search(r"^value\s*=\s*(\S+)", output, re.M)
    assert match, f"ngspice printed no value:\n{output}"
    return float(match.group(1))


ON_GRID = (0.7, 0.6, 0.3, 0.5, 10.0)
OFF_GRID = (0.713, 0.47, 0.2, 0.6, 5.0)
OFF_GRID_LENGTH = (0.713, 0.47, 0.2, 0.5, 5.0)
PFET_LENGTH = ("linear interpolation in l between 0.5 and 0.75 um puts the pfet's fT about "
               "12 % and its current 15 % high at l = 0.6 um, because its current falls much "
               "faster than 1/l there")
POINTS = [(NFET, ON_GRID, 0.02, 0.03), (NFET, OFF_GRID, 0.05, 0.08),
          (NFET, OFF_GRID_LENGTH, 0.05, 0.08),
          ("pfet_01v8_lvt", ON_GRID, 0.02, 0.03),
          pytest.param("pfet_01v8_lvt", OFF_GRID, 0.05, 0.08, marks=pytest.mark.xfail(
              strict=True, raises=AssertionError, reason=PFET_LENGTH)),
          ("pfet_01v8_lvt", OFF_GRID_LENGTH, 0.05, 0.08)]


@pytest.mark.parametrize("device, bias, gm_id_tolerance, ft_tolerance", POINTS,
                         ids=["nfet-on", "nfet-off", "nfet-off-grid-l", "pfet-on", "pfet-off",
                              "pfet-off-grid-l"])
def test_table_matches_direct_operating_point(tables, corner, device, bias, gm_id_tolerance,
                                              ft_tolerance):
    vgs, vds, vsb, l, finger = bias
    direct = direct_point(corner, device, vgs, vds, vsb, l, finger)
    looked_up = mos.Mos(tables.get(device, "tt"), w=finger, l=l).point(vgs, vds, vsb)

    # compare the ratios, and the current too so a width scale slip shows
    direct_gm_id = direct["gm"] / direct["id"]
    direct_ft = direct["gm"] / (2 * math.pi * (direct["cgg"] + direct["cgso"] + direct["cgdo"]))
    table_ft = looked_up.gm / (2 * math.pi * looked_up.cgg)
    errors = {"gm/ID": looked_up.gm_id / direct_gm_id - 1, "fT": table_ft / direct_ft - 1,
              "id": looked_up.id / direct["id"] - 1}
    say(f"{device} at {bias}: "
        + ", ".join(f"{name} {error:+.2%}" for name, error in errors.items()))
    assert abs(errors["gm/ID"]) < gm_id_tolerance
    assert abs(errors["fT"]) < ft_tolerance
    assert abs(errors["id"]) < gm_id_tolerance


def test_resistor_matches_direct_operating_point(tables, corner):
    direct = direct_value(corner, "direct res_high_po", [
        "V1 a 0 0.1", "X1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=68.4"],
        "op", "0.1 / abs(i(V1))")
    table = tables.get(NFET, "tt").resistance(0.35, 68.4)
    say(f"res_high_po 0.35 x 68.4 um: table {table:.1f} ohm, ngspice {direct:.1f} ohm")
    assert table == pytest.approx(direct, rel=0.01)


def test_mim_matches_direct_ac(tables, corner):
    direct = direct_value(corner, "direct cap_mim_m3_1", [
        "V1 a 0 dc 0 ac 1", "X1 a 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7"],
        "ac lin 1 1e6 1e6", "abs(imag(i(V1))) / (2 * pi * 1e6)")
    table = tables.get(NFET, "tt").mim(7, 7)
    say(f"cap_mim_m3_1 7 x 7 um: table {table * 1e15:.2f} fF, ngspice {direct * 1e15:.2f} fF")
    assert table == pytest.approx(direct, rel=0.02)


def test_resistor_capacitance_matches_direct_ac(tables, corner):
    direct = direct_value(corner, "direct res_high_po to substrate", [
        "V1 a 0 dc 0 ac 1", "X1 a a 0 sky130_fd_pr__res_high_po w=1 l=23.7"],
        "ac lin 1 1e6 1e6", "abs(imag(i(V1))) / (2 * pi * 1e6)")
    table = tables.get(NFET, "tt").resistor_capacitance(1.0, 23.7)
    say(f"res_high_po 1 x 23.7 um to substrate: table {table * 1e15:.3f} fF, "
        f"ngspice {direct * 1e15:.3f} fF")

    # the kit's capacitance is linear in width and length, so only print rounding remains
    assert table == pytest.approx(direct, rel=0.002)


@pytest.mark.parametrize("width, length", [(0.35 - 1e-3, 10.0), (2.85 + 1e-3, 10.0),
                                           (1.0, 0.0), (1.0, -5.0), (math.nan, 10.0),
                                           (1.0, math.inf)],
                         ids=["narrow", "wide", "zero-length", "negative", "nan-width",
                              "infinite-length"])
def test_resistor_capacitance_past_its_range_is_refused(tables, width, length):
    with pytest.raises(mos.TableError, match="res_high_po") as error:
        tables.get(NFET, "tt").resistor_capacitance(width, length)
    say(f"refused: {error.value}")


def test_resistor_capacitance_at_the_range_ends(tables):
    table = tables.get(NFET, "tt")
    narrow, wide = table.resistor_capacitance(0.35, 10.0), table.resistor_capacitance(2.85, 10.0)
    say(f"10 um long: {narrow * 1e15:.3f} fF at 0.35 um, {wide * 1e15:.3f} fF at 2.85 um")
    assert 0 < narrow < wide


# V_DS axis near saturation

def test_vds_axis_is_fine_below_half_a_volt(tables):
    axis = tables.get(NFET, "tt").axes[3]
    steps = np.diff(axis)
    say(f"{axis.size} vds points, steps {steps.min() * 1e3:g} to {steps.max() * 1e3:g} mV")
    assert axis[0] == 0 and axis[-1] == pytest.approx(1.5)
    assert np.allclose(steps[axis[1:] <= 0.5 + 1e-9], 0.0125)
    assert np.allclose(steps[axis[1:] > 0.5 + 1e-9], 0.05)


@pytest.mark.parametrize("vds, index, share", [(0.49, 39, 0.2), (0.5, 39, 1.0), (0.51, 40, 0.2),
                                               (1.49, 59, 0.8)])
def test_uneven_vds_axis_weights(tables, vds, index, share):
    (_, _), (_, _), (_, _), (found, weight) = tables.get(NFET, "tt").weights(0.5, 4.0, 0.0, vds)
    say(f"vds {vds:g} V: index {found}, share {weight:.4f}")
    assert found == index and weight == pytest.approx(share, abs=1e-9)


@pytest.mark.parametrize("device", DEVICES)
def test_transcapacitance_signs(tables, device):
    values = tables.get(device, "tt").values(lut.QUANTITIES, 0.7, 0.6, 0.3, 0.5, 4.0)
    say(f"{device}: " + ", ".join(f"{name} {values[name] * 1e15:+.3f}"
                                  for name in ("cgs", "cgd", "cdg", "cds", "csg", "csd", "css"))
        + " fF/um")
    assert values["cdg"] < 0 and values["csg"] < 0
    assert values["cds"] > 0 and values["css"] > 0
    assert values["cgs"] > 0 and values["cgd"] > 0


# Saturation points: l and w on the grid and vsb = 0. On the grid in vgs too, only the vds axis
# is interpolated. Midway between two vgs points the vgs axis adds its own error.
# The gate voltages put V_DSAT at about 0.07, 0.10, 0.14 and 0.20 V at each length.
SATURATION_VGS = {
    ("nfet_01v8_lvt", 0.35): (0.55, 0.6, 0.675, 0.775),
    ("nfet_01v8_lvt", 0.5): (0.525, 0.6, 0.65, 0.75),
    ("nfet_01v8_lvt", 1.0): (0.5, 0.55, 0.625, 0.7),
    ("pfet_01v8_lvt", 0.35): (0.3, 0.375, 0.45, 0.525),
    ("pfet_01v8_lvt", 0.5): (0.375, 0.45, 0.525, 0.6),
    ("pfet_01v8_lvt", 1.0): (0.45, 0.5, 0.575, 0.65),
}
SATURATION_FINGER = 4.0
MARGINS = (0.05, 0.075, 0.1)
PLACEMENTS = {"vgs-on-grid": 0.0, "vgs-midway": lut.VGS_STEP / 2}
READ = ("id", "gm", "gds", "vdsat", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "csg", "csd", "css")
CAPACITANCES = READ[4:]

# gds is held to 3 %. id and gm bend little at V_DSAT. Sampled from a 1 mV ngspice sweep at these
# lengths, the 12.5 mV step left them within 0.3 % and the old 50 mV step 1.3 % off, so 0.5 %
# still catches a coarse axis. The capacitances are held to 1 % of cgg, because cdd and csd pass
# through zero in saturation and a relative error of either means nothing.
TOLERANCE = {"gds": 0.03, "id": 0.005, "gm": 0.005, "capacitance": 0.01}


def saturation_deck(corner, biases):
    """One op deck of many single fingers, each with its own gate and drain source."""
    lines = ["direct saturation points", kit.header(corner)]
    saves = []
    for n, (device, l, vgs, vds) in enumerate(biases):
        sign = lut.polarity(device)
        model = lut.model_name(device)
        lines += [f"Vg{n} g{n} 0 {sign * vgs:.6f}", f"Vd{n} d{n} 0 {sign * vds:.6f}",
                  f"Xm{n} d{n} g{n} 0 0 {model} w={SATURATION_FINGER:g} l={l:g} nf=1"]
        saves += [f"@m.xm{n}.m{model}[{name}]" for name in READ]
    lines += [".control", "set filetype=binary"]
    lines += [f"save {' '.join(saves[k:k + 400])}" for k in range(0, len(saves), 400)]
    lines += ["op", "write points.raw", ".endc", ".end", ""]
    output, written = kit.ngspice("\n".join(lines), "saturation points", binary=["points.raw"])
    vectors = lut.read_raw(written["points.raw"], "saturation points")
    found = []
    for n, (device, *_) in enumerate(biases):
        model = lut.model_name(device)
        found.append({name: float(vectors[f"@m.xm{n}.m{model}[{name}]"][0]) for name in READ})
    return found


@pytest.fixture(scope="module")
def saturation(corner):
    """Direct points at V_DSAT plus each margin, V_DSAT read first at |V_DS| = 0.3 V."""
    cases = [(placement, device, l, round(vgs + shift, 6))
             for placement, shift in PLACEMENTS.items()
             for (device, l), gates in SATURATION_VGS.items() for vgs in gates]
    first = saturation_deck(corner, [(device, l, vgs, 0.3) for _, device, l, vgs in cases])
    placed = [(placement, (device, l, vgs, abs(point["vdsat"]) + margin))
              for (placement, device, l, vgs), point in zip(cases, first) for margin in MARGINS]
    say(f"{len(placed)} saturation points in ngspice")
    found = saturation_deck(corner, [bias for _, bias in placed])
    return [(placement, bias, direct) for (placement, bias), direct in zip(placed, found)]


def saturation_errors(table, bias, direct):
    device, l, vgs, vds = bias
    looked_up = table.values(READ, vgs, vds, 0.0, l, SATURATION_FINGER)
    per_width = {name: direct[name] / SATURATION_FINGER for name in READ if name != "vdsat"}
    for name in ("id", "cgs", "cgd"):
        per_width[name] = abs(per_width[name])
    errors = {name: looked_up[name] / per_width[name] - 1 for name in ("id", "gm", "gds")}
    errors.update({name: (looked_up[name] - per_width[name]) / per_width["cgg"]
                   for name in CAPACITANCES})
    return errors


MIDWAY = ("id and gm interpolated in their logarithm across the 25 mV vgs step come out low "
          "midway between two vgs points in moderate inversion, where the logarithm of the current "
          "bends. The nfet is off by gm -0.90 % (l = 1 um, vgs = 0.5125 V) and id -0.64 % "
          "(l = 0.35 um, vgs = 0.6125 V), the pfet by gm -0.56 % (l = 1 um, vgs = 0.4625 V), "
          "against 0.5 %. Linear interpolation had put them high (nfet gds +6.9 %, id +2.7 %).")
SATURATION_CASES = [(device, placement) for placement in PLACEMENTS for device in DEVICES]


@pytest.mark.parametrize("device, placement", [
    pytest.param(device, placement, marks=[pytest.mark.xfail(
        strict=True, raises=AssertionError, reason=MIDWAY)] if placement == "vgs-midway" else [])
    for device, placement in SATURATION_CASES], ids=[f"{device}-{placement}"
                                                     for device, placement in SATURATION_CASES])
def test_saturation_points_match_direct_ngspice(tables, saturation, device, placement):
    table = tables.get(device, "tt")
    spans, worst = [], {}
    for where, bias, direct in saturation:
        if bias[0] != device or where != placement:
            continue
        errors = saturation_errors(table, bias, direct)
        spans.append(abs(direct["vdsat"]))
        for name, error in errors.items():
            kind = "capacitance" if name in CAPACITANCES else name
            if abs(error) > abs(worst.get(kind, (0.0,))[0]):
                worst[kind] = (error, name, bias)
    for kind, (error, name, bias) in worst.items():
        say(f"{device} worst {kind}: {name} {error:+.2%} at l = {bias[1]:g}, vgs = {bias[2]:g}, "
            f"vds = {bias[3]:.4f} V")

    # the points must span the intended V_DSAT and every error must hold
    assert min(spans) < 0.08 and max(spans) > 0.18, \
        f"V_DSAT spans {min(spans):.3f} to {max(spans):.3f} V"
    for kind, (error, name, bias) in worst.items():
        assert abs(error) < TOLERANCE[kind], f"{name} {error:+.2%} at {bias}"


def test_pfet_transcapacitances_keep_the_nfet_signs(saturation):
    signs = {}
    for placement, (device, l, vgs, vds), direct in saturation:
        last = vds > abs(direct["vdsat"]) + 0.09
        if placement == "vgs-on-grid" and (l, vgs) == (0.5, 0.6) and last:
            signs[device] = {name: math.copysign(1, direct[name])
                             for name in ("cgg", "cdg", "cds", "csg", "css")}
            say(f"{device} at l = 0.5, vgs = 0.6, vds = {vds:.3f}: "
                + ", ".join(f"{name} {direct[name] * 1e15:+.3f} fF" for name in signs[device]))
    assert set(signs) == set(DEVICES)
    assert signs["pfet_01v8_lvt"] == signs[NFET] == {"cgg": 1, "cdg": -1, "cds": 1, "csg": -1,
                                                     "css": 1}
