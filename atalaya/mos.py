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
REQUIRED = AXES + lut.QUANTITIES + ("junction_v", "cj_area", "cj_perimeter", "cj_gate_edge", "res_w",
                                   "res_sheet", "res_end", "mim_area", "mim_edge", "meta")


class TableError(Exception):
    pass


def table_file(root, device, corner_name):
    return lut.table_path(root, device, corner_name)


class Table:
    """The sweep of one device at one corner."""

    def __init__(self, contents, label):
        self.label = label
        missing = [name for name in REQUIRED if name not in contents]
        if missing:
            raise TableError(f"{label}: no {', '.join(missing)} in the table")
        try:
            self.meta = json.loads(str(contents["meta"]))
        except (json.JSONDecodeError, TypeError) as error:
            raise TableError(f"{label}: unreadable meta data: {error}") from None
        if self.meta.get("format") != lut.FORMAT:
            raise TableError(f"{label}: table format {self.meta.get('format')!r}, this atalaya "
                             f"reads {lut.FORMAT}; run atalaya lut again")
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
                             (("res_w", "res_sheet", "res_end"), 1)):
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
        self.mim_area = float(contents["mim_area"])
        self.mim_edge = float(contents["mim_edge"])
        for name in ("cj_area", "cj_perimeter", "cj_gate_edge", "res_sheet", "res_end"):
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

    def value(self, quantity, vgs, vds, vsb, l, w):
        """One quantity at one point; extensive quantities are per um of width."""
        self.check((l, w, vsb, vds, vgs))
        return float(np.interp(vgs, self.axes[4], self.row(quantity, self.weights(l, w, vsb, vds))))

    def values(self, quantities, vgs, vds, vsb, l, w):
        """Several quantities at one point, interpolated together in all five axes."""
        self.check((l, w, vsb, vds, vgs))
        (i, a), (j, b), (k, c), (m, d) = self.weights(l, w, vsb, vds)
        (n, e), = self.weights_vgs(vgs)
        block = self.stacked[:, i:i + 2, j:j + 2, k:k + 2, m:m + 2, n:n + 2]
        for share in (a, b, c, d, e):
            block = block[:, 0] * (1 - share) + block[:, 1] * share
        found = dict(zip(lut.QUANTITIES, block.tolist()))
        return {quantity: found[quantity] for quantity in quantities}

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
        return float(np.interp(density, current, curve["vgs"]))

    def vgs_for_gm_id(self, gm_id, vds, vsb, l, w):
        """vgs that gives gm/ID, searched on the strong-inversion side of the gm/ID peak.

        The pfet curve is not monotonic in weak inversion, so the weak side is never used.
        """
        curve = self.curve(vds, vsb, l, w, ("id", "gm"))
        ratio = curve["gm_id"]
        peak = int(np.nanargmax(ratio))
        strong = ratio[peak:]
        vgs = curve["vgs"][peak:]
        if strong.size < 2 or np.any(np.diff(strong) >= 0):
            raise TableError(f"{self.label}: gm/ID does not fall steadily above its peak at "
                             f"vds = {vds:g}, vsb = {vsb:g}, l = {l:g}, w = {w:g}")
        if not strong[-1] <= gm_id <= strong[0]:
            raise TableError(f"{self.label}: gm/ID = {gm_id:g} lies outside "
                             f"{strong[-1]:.3g} to {strong[0]:.3g} on the strong-inversion side "
                             f"at vds = {vds:g}, vsb = {vsb:g}, l = {l:g}, w = {w:g}")
        return float(np.interp(gm_id, strong[::-1], vgs[::-1]))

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

    def mim(self, width, length):
        return self.mim_area * width * length + self.mim_edge * 2 * (width + length)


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
                     cgs=values["cgs"] + values["cgso"], cgd=values["cgd"] + values["cgdo"])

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
