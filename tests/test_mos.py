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


@pytest.mark.parametrize("name", ["gm", "vgs", "cj_area", "res_sheet", "mim_edge", "meta"])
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
    ("mim_area", longer),
], ids=["gm", "vds", "cj_area", "res_sheet", "mim_area"])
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


@pytest.mark.parametrize("corner_index", [0, -1], ids=["low", "high"])
def test_lookup_on_the_grid_edge_gives_the_grid_value(tables, corner_index):
    table = tables.get(NFET, "tt")
    point = {name: float(axis[corner_index]) for name, axis in zip(mos.AXES, table.axes)}
    for quantity in ("id", "gm", "cgg"):
        expected = table.data[quantity][(corner_index,) * 5]
        assert table.value(quantity, **point) == pytest.approx(expected, rel=1e-12, abs=0)
    say(f"edge point {point} reads the grid")


# gm/ID inversion

# weak inversion rises, dips and rises again to the peak at 0.25 V, as the sky130 pfet can
SYNTHETIC_VGS = np.linspace(0, 1, 21)
SYNTHETIC_GM_ID = np.array([20, 24, 18, 22, 26, 28, 25, 22, 19, 16, 13, 11, 9.5, 8, 7, 6, 5.2,
                            4.5, 4, 3.6, 3.2])


def synthetic_table():
    """A table of tiny axes whose gm/ID along vgs is SYNTHETIC_GM_ID at every l, w, vsb and vds."""
    axes = {"l": np.array([0.5, 1.0]), "w": np.array([1.0, 2.0]), "vsb": np.array([0.0, 0.3]),
            "vds": np.array([0.3, 0.6]), "vgs": SYNTHETIC_VGS}
    shape = (2, 2, 2, 2, SYNTHETIC_VGS.size)

    # integrate gm/ID for a current with exactly that ratio
    steps = 0.5 * (SYNTHETIC_GM_ID[1:] + SYNTHETIC_GM_ID[:-1]) * np.diff(SYNTHETIC_VGS)
    current = 1e-9 * np.exp(np.concatenate([[0.0], np.cumsum(steps)]))
    contents = {name: np.ones(shape) for name in lut.QUANTITIES}
    contents["id"] = np.broadcast_to(current, shape).copy()
    contents["gm"] = np.broadcast_to(current * SYNTHETIC_GM_ID, shape).copy()
    contents.update(axes)
    contents.update({
        "junction_v": np.array([0.0, 1.5]), "cj_area": np.ones(2), "cj_perimeter": np.ones(2),
        "cj_gate_edge": np.ones(2), "res_w": np.array([0.35]), "res_sheet": np.ones(1),
        "res_end": np.ones(1), "mim_area": np.array(1.0), "mim_edge": np.array(1.0),
        "meta": np.array(json.dumps({"format": lut.FORMAT, "device": "pfet_01v8_lvt",
                                     "corner": {"name": "tt"}})),
    })
    return mos.Table(contents, "synthetic")


@pytest.mark.parametrize("gm_id, vgs", [(28, 0.25), (25, 0.30), (23.5, 0.325), (22, 0.35),
                                        (3.2, 1.0)])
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
