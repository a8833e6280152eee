# Table lookup

import bisect
import json
import math
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lut

AXES = ("l", "w", "vsb", "vds", "vgs")
RESISTOR = ("res_w", "res_sheet", "res_end", "res_cap_length", "res_cap_end")
REQUIRED = AXES + lut.QUANTITIES + ("junction_v", "cj_area", "cj_perimeter", "cj_gate_edge") \
    + RESISTOR + ("mim_area", "mim_edge", "meta")


class TableError(Exception):
    pass


def table_file(root, device, corner_name):
    return lut.table_path(root, device, corner_name)


class Table:
    """The sweep of one device at one corner."""

    def __init__(self, contents, label):
        self.label = label

        # read the format first, so an old table is named as one
        if "meta" not in contents:
            raise TableError(f"{label}: no meta in the table")
        try:
            self.meta = json.loads(str(contents["meta"]))
        except (json.JSONDecodeError, TypeError) as error:
            raise TableError(f"{label}: unreadable meta data: {error}") from None
        if not isinstance(self.meta, dict):
            raise TableError(f"{label}: unreadable meta data: not a mapping")
        found = self.meta.get("format")
        if found != lut.FORMAT:
            raise TableError(f"{label}: the table is format {found!r}, this atalaya reads format "
                             f"{lut.FORMAT}; run atalaya lut to rebuild it")

        missing = [name for name in REQUIRED if name not in contents]
        if missing:
            raise TableError(f"{label}: no {', '.join(missing)} in the table")
        self.axes = tuple(np.asarray(contents[name], dtype=float) for name in AXES)
        shape = tuple(axis.size for axis in self.axes)
        for axis, name in zip(self.axes, AXES):
            if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{label}: axis {name} is not a rising list")
        self.data = {}
        for name in lut.QUANTITIES:
            values = np.asarray(contents[name], dtype=np.float32)
            if values.shape != shape:
                raise TableError(f"{label}: {name} has shape {values.shape}, the axes give {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{label}: {name} holds values that are not finite")
            self.data[name] = values
        self.stacked = np.stack([self.data.pop(name) for name in lut.QUANTITIES])
        self.data = {name: self.stacked[k] for k, name in enumerate(lut.QUANTITIES)}
        self.lists = [axis.tolist() for axis in self.axes]
        for group, least in ((("junction_v", "cj_area", "cj_perimeter", "cj_gate_edge"), 2),
                             (RESISTOR, 1)):
            sizes = {np.asarray(contents[name]).shape for name in group}
            if len(sizes) != 1 or len(next(iter(sizes))) != 1 or next(iter(sizes))[0] < least:
                raise TableError(f"{label}: {', '.join(group)} must be lists of one length, "
                                 f"at least {least} long")
        for name in ("mim_area", "mim_edge"):
            if np.asarray(contents[name]).shape != ():
                raise TableError(f"{label}: {name} must be a single value")
        self.junction_v = np.asarray(contents["junction_v"], dtype=float)
        self.cj_area = np.asarray(contents["cj_area"], dtype=float)
        self.cj_perimeter = np.asarray(contents["cj_perimeter"], dtype=float)
        self.cj_gate_edge = np.asarray(contents["cj_gate_edge"], dtype=float)
        self.res_w = np.asarray(contents["res_w"], dtype=float)
        self.res_sheet = np.asarray(contents["res_sheet"], dtype=float)
        self.res_end = np.asarray(contents["res_end"], dtype=float)
        self.res_cap_length = np.asarray(contents["res_cap_length"], dtype=float)
        self.res_cap_end = np.asarray(contents["res_cap_end"], dtype=float)
        self.mim_area = float(contents["mim_area"])
        self.mim_edge = float(contents["mim_edge"])
        for name in ("cj_area", "cj_perimeter", "cj_gate_edge", "res_w", "res_sheet", "res_end",
                     "res_cap_length", "res_cap_end"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise TableError(f"{label}: {name} holds values that are not finite")

    @classmethod
    def load(cls, path):
        path = Path(path)
        label = str(path)
        if not path.is_file():
            raise TableError(f"{label}: no such table; run atalaya lut first")
        try:
            with np.load(path, allow_pickle=False) as contents:
                loaded = {name: contents[name] for name in contents.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error, KeyError) as error:
            raise TableError(f"{label}: not a readable table: {error}") from None
        return cls(loaded, label)

    @property
    def device(self):
        return self.meta["device"]

    @property
    def corner(self):
        return self.meta["corner"]["name"]

    # interpolation inside the grid only

    def check(self, point):
        for value, axis, name in zip(point, self.axes, AXES):
            if not math.isfinite(value) or value < axis[0] - 1e-12 or value > axis[-1] + 1e-12:
                raise TableError(f"{self.label}: {name} = {value:.9g} lies outside the table "
                                 f"({axis[0]:g} to {axis[-1]:g}); atalaya never extrapolates")

    def weights(self, l, w, vsb, vds):
        """Bracketing indices and weights of the four axes other than vgs."""
        found = []
        for value, axis, name in zip((l, w, vsb, vds), self.lists[:4], AXES[:4]):
            if not math.isfinite(value) or value < axis[0] - 1e-12 or value > axis[-1] + 1e-12:
                raise TableError(f"{self.label}: {name} = {value:.9g} lies outside the table "
                                 f"({axis[0]:g} to {axis[-1]:g}); atalaya never extrapolates")
            k = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
            share = min(max((value - axis[k]) / (axis[k + 1] - axis[k]), 0.0), 1.0)
            found.append((k, share))
        return found

    def row(self, quantity, found):
        """One quantity along the vgs axis, linear in each of the other four axes."""
        (i, a), (j, b), (k, c), (m, d) = found
        block = self.data[quantity][i:i + 2, j:j + 2, k:k + 2, m:m + 2]
        for share in (a, b, c, d):
            block = block[0] * (1 - share) + block[1] * share
        return block

    # Current, gm, gds and gmbs are close to exponential in vgs below strong inversion, so
    # they are interpolated in their logarithm along vgs. A step with a value at or below zero
    # (vds = 0) falls back to linear.
    GEOMETRIC = ("id", "gm", "gds", "gmbs")

    @staticmethod
    def between(low, high, share, geometric):
        """The value a share of the way along one vgs step."""
        if geometric and low > 0 and high > 0:
            return low * (high / low) ** share
        return low + (high - low) * share

    @staticmethod
    def share_of(target, low, high, geometric):
        """The share of the way along one vgs step at which between() reaches target."""
        if geometric and low > 0 and high > 0:
            share = math.log(target / low) / math.log(high / low)
        else:
            share = (target - low) / (high - low)
        return min(max(share, 0.0), 1.0)

    def value(self, quantity, vgs, vds, vsb, l, w):
        """One quantity at one point; extensive quantities are per um of width."""
        self.check((l, w, vsb, vds, vgs))
        row = self.row(quantity, self.weights(l, w, vsb, vds))
        (n, share), = self.weights_vgs(vgs)
        return self.between(float(row[n]), float(row[n + 1]), share, quantity in self.GEOMETRIC)

    def values(self, quantities, vgs, vds, vsb, l, w):
        """Several quantities at one point, linear in l, w, vsb and vds, then along vgs."""
        self.check((l, w, vsb, vds, vgs))
        (i, a), (j, b), (k, c), (m, d) = self.weights(l, w, vsb, vds)
        (n, e), = self.weights_vgs(vgs)
        block = self.stacked[:, i:i + 2, j:j + 2, k:k + 2, m:m + 2, n:n + 2]
        for share in (a, b, c, d):
            block = block[:, 0] * (1 - share) + block[:, 1] * share
        steps = dict(zip(lut.QUANTITIES, block.tolist()))
        between, geometric = self.between, self.GEOMETRIC
        return {quantity: between(*steps[quantity], e, quantity in geometric)
                for quantity in quantities}

    def weights_vgs(self, vgs):
        axis = self.lists[4]
        k = min(max(bisect.bisect_left(axis, vgs) - 1, 0), len(axis) - 2)
        return [(k, min(max((vgs - axis[k]) / (axis[k + 1] - axis[k]), 0.0), 1.0))]

    def curve(self, vds, vsb, l, w, quantities=lut.QUANTITIES):
        """Quantities along the vgs axis, with gm/ID, gm/gds and fT where they can be formed."""
        found = self.weights(l, w, vsb, vds)
        curve = {"vgs": self.axes[4]}
        for quantity in quantities:
            curve[quantity] = self.row(quantity, found)
        with np.errstate(divide="ignore", invalid="ignore"):
            if "gm" in curve and "id" in curve:
                curve["gm_id"] = curve["gm"] / curve["id"]
            if "gm" in curve and "gds" in curve:
                curve["gm_gds"] = curve["gm"] / curve["gds"]
            if all(name in curve for name in ("gm", "cgg", "cgso", "cgdo")):
                curve["ft"] = curve["gm"] / (2 * math.pi * gate_capacitance(curve))
        return curve

    def vgs_for_current(self, density, vds, vsb, l, w):
        """vgs that gives a drain current of density A per um of width."""
        curve = self.curve(vds, vsb, l, w, ("id",))
        current = curve["id"]
        if np.any(np.diff(current) <= 0):
            raise TableError(f"{self.label}: drain current is not rising in vgs at vds = {vds:g}, "
                             f"vsb = {vsb:g}, l = {l:g}, w = {w:g}")
        if not current[0] <= density <= current[-1]:
            raise TableError(f"{self.label}: {density * 1e6:.4g} uA/um lies outside the table "
                             f"({current[0] * 1e6:.3g} to {current[-1] * 1e6:.4g} uA/um) at "
                             f"vds = {vds:g}, vsb = {vsb:g}, l = {l:g}, w = {w:g}")

        # invert the lookup on the step that holds the density
        levels, axis = current.tolist(), self.lists[4]
        k = min(max(bisect.bisect_left(levels, density) - 1, 0), len(levels) - 2)
        share = self.share_of(density, levels[k], levels[k + 1], True)
        return axis[k] + (axis[k + 1] - axis[k]) * share

    def vgs_for_gm_id(self, gm_id, vds, vsb, l, w):
        """vgs that gives gm/ID, searched on the strong-inversion side of the gm/ID peak.

        The pfet curve is not monotonic in weak inversion, so the weak side is never used.
        """
        curve = self.curve(vds, vsb, l, w, ("id", "gm"))
        ratio = curve["gm_id"]
        peak = int(np.nanargmax(ratio))
        strong = ratio[peak:]
        if strong.size < 2 or np.any(np.diff(strong) >= 0):
            raise TableError(f"{self.label}: gm/ID does not fall steadily above its peak at "
                             f"vds = {vds:g}, vsb = {vsb:g}, l = {l:g}, w = {w:g}")
        if not strong[-1] <= gm_id <= strong[0]:
            raise TableError(f"{self.label}: gm/ID = {gm_id:g} lies outside "
                             f"{strong[-1]:.3g} to {strong[0]:.3g} on the strong-inversion side "
                             f"at vds = {vds:g}, vsb = {vsb:g}, l = {l:g}, w = {w:g}")

        # find the step that holds gm_id
        falling = (-strong).tolist()
        k = peak + min(max(bisect.bisect_left(falling, -gm_id) - 1, 0), len(falling) - 2)
        gm = curve["gm"][k:k + 2].tolist()
        current = curve["id"][k:k + 2].tolist()
        axis = self.lists[4]

        # gm/ID is itself geometric where gm and id both are, so it inverts in closed form
        if min(gm + current) > 0:
            share = self.share_of(gm_id, gm[0] / current[0], gm[1] / current[1], True)
        else:
            share = self.share_of_ratio(gm_id, gm, current)
        return axis[k] + (axis[k + 1] - axis[k]) * share

    def share_of_ratio(self, gm_id, gm, current):
        """The share of the way along one vgs step at which gm/ID reaches gm_id, by bisection.

        Used where gm or id is not positive at one end, so that one of them is linear.
        """
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = 0.5 * (low + high)
            ratio = self.between(*gm, middle, True) / self.between(*current, middle, True)
            if ratio > gm_id:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def junction(self, reverse):
        """Junction capacitance per um2 of area, per um of sidewall and per um of gate edge,
        at a reverse bias."""
        if not self.junction_v[0] - 1e-12 <= reverse <= self.junction_v[-1] + 1e-12:
            raise TableError(f"{self.label}: junction bias {reverse:g} V lies outside the table")
        return tuple(float(np.interp(reverse, self.junction_v, values))
                     for values in (self.cj_area, self.cj_perimeter, self.cj_gate_edge))

    def resistor(self, width):
        """res_high_po sheet resistance and end resistance of both ends, at a drawn width."""
        index = np.flatnonzero(np.isclose(self.res_w, width, rtol=0, atol=1e-6))
        if index.size != 1:
            raise TableError(f"{self.label}: res_high_po width {width:g} um is not in the table "
                             f"({', '.join(f'{w:g}' for w in self.res_w)})")
        return float(self.res_sheet[index[0]]), float(self.res_end[index[0]])

    def resistance(self, width, length):
        sheet, end = self.resistor(width)
        return sheet * length / width + end

    def resistor_capacitance(self, width, length):
        """res_high_po capacitance to the substrate of one resistor, body to both ends.

        The kit's model places half of it at each end. The capacitance is linear in the
        effective width, so it is interpolated linearly between the table's widths.
        """
        if not math.isfinite(length) or length <= 0:
            raise TableError(f"{self.label}: res_high_po length {length:g} um must be positive")
        if not math.isfinite(width) or not self.res_w[0] - 1e-6 <= width <= self.res_w[-1] + 1e-6:
            raise TableError(f"{self.label}: res_high_po width {width:g} um lies outside the "
                             f"table ({self.res_w[0]:g} to {self.res_w[-1]:g} um)")
        per_length = float(np.interp(width, self.res_w, self.res_cap_length))
        fixed = float(np.interp(width, self.res_w, self.res_cap_end))
        return per_length * length + fixed

    def mim(self, width, length):
        return self.mim_area * width * length + self.mim_edge * 2 * (width + length)


def charge_matrix(values):
    """BSIM4's capacitance matrix dQ_x/dV_y over gate, drain and source, overlaps included.

    The tables hold cgs and cgd as magnitudes and the other entries with their own sign. The
    bulk row and column are left out, because the bulk is at AC ground wherever the matrix is
    used. Rows need not sum like columns: the intrinsic matrix is not reciprocal (cdg is not cgd).
    """
    intrinsic = np.array([
        [values["cgg"], -values["cgd"], -values["cgs"]],
        [values["cdg"], values["cdd"], values["cds"]],
        [values["csg"], values["csd"], values["css"]]])
    overlap = np.zeros((3, 3))
    for k, value in ((1, values["cgdo"]), (2, values["cgso"])):
        overlap[0, 0] += value
        overlap[k, k] += value
        overlap[0, k] -= value
        overlap[k, 0] -= value
    return intrinsic + overlap


def gate_capacitance(values):
    """Whole gate capacitance: intrinsic cgg with both overlaps."""
    return values["cgg"] + values["cgso"] + values["cgdo"]


@dataclass
class Point:
    """Operating point of a sized device, every value for the whole width."""
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmbs: float
    vth: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    charge: np.ndarray = None

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def intrinsic_gain(self):
        return self.gm / self.gds

    @property
    def ro(self):
        return 1 / self.gds

    @property
    def margin(self):
        return self.vds - self.vdsat


@dataclass
class Mos:
    """A device of total width w in nf fingers, looked up in its table."""
    table: Table
    w: float
    l: float
    nf: int = 1

    @property
    def finger(self):
        return self.w / self.nf

    def point(self, vgs, vds, vsb):
        values = self.table.values(lut.QUANTITIES, vgs, vds, vsb, self.l, self.finger)
        scale = {name: self.w if name in lut.PER_WIDTH else 1.0 for name in values}
        values = {name: value * scale[name] for name, value in values.items()}
        return Point(vgs=vgs, vds=vds, vsb=vsb, id=values["id"], gm=values["gm"],
                     gds=values["gds"], gmbs=values["gmbs"], vth=values["vth"],
                     vdsat=values["vdsat"], cgg=gate_capacitance(values),
                     cgs=values["cgs"] + values["cgso"], cgd=values["cgd"] + values["cgdo"],
                     charge=charge_matrix(values))

    def vgs(self, current, vds, vsb):
        return self.table.vgs_for_current(current / self.w, vds, vsb, self.l, self.finger)

    def drain_junction(self, reverse):
        """Drain junction capacitance as Magic extracts the generator's fingers.

        Magic gives each finger half of a 0.29 um strip on each side, ad = 0.145 w and
        pd = w + 0.29 um. The kit's models count the gate edge in pd, so 0.29 um a finger
        is sidewall.
        """
        area_density, side_density, edge_density = self.table.junction(reverse)
        return (area_density * 0.145 * self.w + side_density * 0.29 * self.nf
                + edge_density * self.w)


class Tables:
    """Tables of the devices at the locked corners, loaded once."""

    def __init__(self, root="."):
        self.root = Path(root)
        self.loaded = {}

    def get(self, device, corner_name):
        key = (device, corner_name)
        if key not in self.loaded:
            table = Table.load(table_file(self.root, device, corner_name))
            if table.device != device or table.corner != corner_name:
                raise TableError(f"{table.label}: holds {table.device} at {table.corner}, "
                                 f"not {device} at {corner_name}")
            self.loaded[key] = table
        return self.loaded[key]
