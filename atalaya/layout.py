# Magic layout generator

import math
from dataclasses import dataclass, field

from jinja2 import Environment, PackageLoader, StrictUndefined

from .circuit import MIM, NFET, PFET, RES

# Every coordinate is kept in Magic's internal units, 5 nm on sky130A, so that no rounding
# happens between this plan and the drawn layout.
UNIT_UM = 0.005

MATCHED = ("pair", "cmpair")

MOS_GENERATOR = {NFET: "sky130::sky130_fd_pr__nfet_01v8_lvt",
                 PFET: "sky130::sky130_fd_pr__pfet_01v8_lvt"}
RES_GENERATOR = {0.35: "sky130::sky130_fd_pr__res_high_po_0p35",
                 0.69: "sky130::sky130_fd_pr__res_high_po_0p69",
                 1.41: "sky130::sky130_fd_pr__res_high_po_1p41",
                 2.85: "sky130::sky130_fd_pr__res_high_po_2p85",
                 5.73: "sky130::sky130_fd_pr__res_high_po_5p73"}
MIM_GENERATOR = "sky130::sky130_fd_pr__cap_mim_m3_1"

# Generator geometry, measured on cells drawn by the kit's mos, res_high_po and cap_mim_m3_1
# generators. The emitted script compares every generated cell's bounding box with it and stops
# on a mismatch.
GATE_CONTACT = {"nfet": 38, "pfet": 47}
DIFF_SHIFT = {"nfet": 31, "pfet": 36}
CONTACT_PITCH = 58
DIFF_END = 29
WELL_SURROUND = 36
RES_SPACE = 96
RES_BODY_TRIM = 16
RES_END = 432
RES_PAD = (5, 426)
RES_WIRE = 50
MIM_SURROUND = 40
MIM_CONTACT = 332
MIM_TOP_INSET = 39
MIM_SIZE = (2, 30)

# Own drawing rules, each at or above the kit's minimum
VIA1, VIA1_PAD = 52, 64
VIA2, VIA2_PAD = 56, 76
VIA3, VIA3_PAD = 64, 124
STUB = 60
PIN_PITCH = 110
BAR_GAP = 50
BAR_REACHES = (60, 160, 300, 500)
ROW_FACTORS = (1, 1.5, 2, 2.5, 3, 4)
FAN_GAP = 100
DEVICE_GAP = 200
BLOCK_GAP = 480
RING = 120
RING_CONTACT = 34
RING_CLEAR = 160
WELL_MARGIN = 80
TRACK = {"signal": 80, "supply": 160}
TRACK_SPACE = 80
TRACK_MIN = 160
CHANNEL_MARGIN = 200
TRUNK_SPACE = 120
EDGE = 400

# Metal3 that is not a MIM's own bottom plate must keep 1.34 um from its capm (capm.11).
MIM_CLEAR = 280

PAINT_ORDER = ("nwell", "psd", "nsd", "locali", "metal1", "metal2", "metal3", "metal4",
               "psc", "nsc", "mcon", "via1", "via2", "via3")


def units(value_um, what):
    """Convert um to internal units, refusing values off the grid."""
    count = round(value_um / UNIT_UM)
    if abs(count * UNIT_UM - value_um) > 1e-9:
        raise ValueError(f"{what} = {value_um} um is not on the 5 nm grid")
    return count


@dataclass
class Pin:
    net: str
    side: str
    y: int
    low: int
    high: int
    layer: str = "metal1"
    x: int = 0


@dataclass
class Part:
    """One generated cell placed in a block, with its own straps and pins."""
    cell: str
    orient: str = "0"
    x: int = 0
    y: int = 0
    box: tuple = (0, 0, 0, 0)
    extent: tuple = (0, 0, 0, 0)
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)


@dataclass
class Block:
    name: str
    kind: str
    parts: list
    ring: tuple = (0, 0, 0, 0)
    x: int = 0
    y: int = 0
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    @property
    def width(self):
        return self.ring[2] - self.ring[0]

    @property
    def height(self):
        return self.ring[3] - self.ring[1]


class NoRoom(ValueError):
    pass


class Layout:
    def __init__(self, reach):
        self.cells = {}
        self.reach = reach

    # share one generated cell among equal devices
    def generator_cell(self, generator, params, box):
        key = (generator, tuple(params.items()))
        if key not in self.cells:
            self.cells[key] = {"name": f"c{len(self.cells)}", "generator": generator,
                               "params": params, "box": box}
        return self.cells[key]["name"]

    def mos_part(self, device_kind, model, finger_w, length, fingers, nets, label):
        half = units(finger_w, f"{label} finger width")
        if half % 2:
            raise ValueError(f"{label}: finger width {finger_w} um must be a multiple of 10 nm")
        half //= 2
        gate = units(length, f"{label} length")
        if gate % 2:
            raise ValueError(f"{label}: length {length} um must be a multiple of 10 nm")
        pitch = gate + CONTACT_PITCH
        offset = DIFF_SHIFT[device_kind]
        contact = GATE_CONTACT[device_kind]
        top = half - offset
        bottom = -half - offset
        diff_x = fingers * pitch // 2 + DIFF_END
        if device_kind == "pfet":
            box = (-diff_x - WELL_SURROUND, bottom - 62, diff_x + WELL_SURROUND, top + 100)
        else:
            box = (-diff_x, bottom - 26, diff_x, top + contact + 50)
        params = {"w": f"{finger_w:g}", "l": f"{length:g}", "nf": str(fingers), "m": "1",
                  "guard": "0", "topc": "1", "botc": "0", "full_metal": "1"}
        part = Part(self.generator_cell(MOS_GENERATOR[model], params, box))
        part.box = box
        columns = [(k * 2 - fingers) * pitch // 2 for k in range(fingers + 1)]

        # strap the gate contacts on metal1
        gate_low = top + contact - 6
        left, right = -diff_x - self.reach, diff_x + self.reach
        part.shapes.append(("metal1", left, gate_low, diff_x, gate_low + VIA1_PAD))
        part.pins.append(Pin(nets["g"], "top", gate_low + VIA1_PAD // 2,
                             left + VIA1_PAD // 2, diff_x - VIA1_PAD // 2))

        # join the source columns in a bar below the device
        bar_top = bottom - BAR_GAP
        part.shapes.append(("metal1", left, bar_top - VIA1_PAD, right, bar_top))
        for x in columns[0::2]:
            part.shapes.append(("metal1", x - 23, bar_top, x + 23, bottom))
        part.pins.append(Pin(nets["s"], "bottom", bar_top - VIA1_PAD // 2,
                             left + VIA1_PAD // 2, right - VIA1_PAD // 2))

        # join the drain columns on metal2 across the device
        middle = -offset
        drains = columns[1::2]
        for x in drains:
            part.shapes += via1(x, middle)
        part.shapes.append(("metal2", drains[0] - VIA1_PAD // 2, middle - VIA1_PAD // 2,
                            drains[-1] + VIA1_PAD // 2, middle + VIA1_PAD // 2))
        part.pins.append(Pin(nets["d"], "top", middle, drains[0], drains[-1], "metal2"))
        part.extent = (min(box[0], left), bar_top - VIA1_PAD, max(box[2], right),
                       max(box[3], gate_low + VIA1_PAD))
        return part

    def res_part(self, width, length, columns, label):
        if width not in RES_GENERATOR:
            raise ValueError(f"{label}: res_high_po width {width} um has no kit generator")
        body = units(length, f"{label} length")
        if body % 2:
            raise ValueError(f"{label}: length {length} um must be a multiple of 10 nm")
        wide = units(width, f"{label} width")
        pitch = wide + RES_SPACE
        half_body = body // 2 - RES_BODY_TRIM
        half_x = ((len(columns) - 1) * pitch + wide) // 2
        half_y = half_body + RES_END
        params = {"w": f"{width:g}", "l": f"{length:g}", "nx": str(len(columns)), "m": "1",
                  "guard": "0"}
        part = Part(self.generator_cell(RES_GENERATOR[width], params,
                                        (-half_x, -half_y, half_x, half_y)))
        end = half_body + (RES_PAD[0] + RES_PAD[1]) // 2
        offsets = [k * pitch - ((len(columns) - 1) * pitch) // 2 for k in range(len(columns))]

        # keep a short array upright, with its ends facing the channels
        if half_y <= half_x:
            part.box = part.extent = (-half_x, -half_y, half_x, half_y)
            for x, (top_net, bottom_net) in zip(offsets, columns):
                part.pins.append(Pin(top_net, "top", end, x, x))
                part.pins.append(Pin(bottom_net, "bottom", -end, x, x))
            return part

        # turn a long array on its side and fan its ends out to stubs beside it
        part.orient = "90"
        part.box = (-half_y, -half_x, half_y, half_x)
        first = half_y + FAN_GAP + VIA1_PAD // 2
        slots = {}
        for y, nets in zip(offsets, columns):
            side = "top" if y >= 0 else "bottom"
            for sign, net in zip((1, -1), nets):
                slot = slots.get((sign, side), 0)
                slots[(sign, side)] = slot + 1
                x = sign * (first + slot * PIN_PITCH)
                inner = sign * (half_body + RES_PAD[0])
                low, high = sorted((inner, x + sign * (VIA1_PAD // 2)))
                part.shapes.append(("metal1", low, y - RES_WIRE // 2, high, y + RES_WIRE // 2))
                part.pins.append(Pin(net, side, y, x, x))
        reach = first + (max(slots.values()) - 1) * PIN_PITCH + VIA1_PAD // 2
        part.extent = (-reach, -half_x, reach, half_x)
        return part

    def mim_part(self, width, length, nets, label):
        for value, what in ((width, "width"), (length, "length")):
            if not MIM_SIZE[0] <= value <= MIM_SIZE[1]:
                raise ValueError(f"{label}: MIM {what} {value} um is outside the kit generator's "
                                 f"{MIM_SIZE[0]} to {MIM_SIZE[1]} um")
        wide, long = units(width, f"{label} width"), units(length, f"{label} length")
        if wide % 2 or long % 2:
            raise ValueError(f"{label}: MIM sides {width} x {length} um must be multiples of 10 nm")

        # place the plates as drawn, with the bottom plate's via3 column on the right
        half_x = (wide + MIM_SURROUND + MIM_CONTACT) // 2
        half_y = long // 2 + MIM_SURROUND
        box = (-half_x, -half_y, half_x, half_y)
        params = {"w": f"{width:g}", "l": f"{length:g}", "nx": "1", "ny": "1", "m": "1"}
        part = Part(self.generator_cell(MIM_GENERATOR, params, box))
        part.box = box
        capm = (-half_x + MIM_SURROUND, -long // 2, -half_x + MIM_SURROUND + wide, long // 2)
        left, right = capm[0] + MIM_TOP_INSET, capm[2] - MIM_TOP_INSET

        # take the top plate up on metal4 to a via3 bar clear of the bottom plate
        bar = capm[3] + MIM_CLEAR
        cut = (VIA3_PAD - VIA3) // 2
        part.shapes.append(("metal4", left, capm[3] - MIM_TOP_INSET - MIM_SURROUND, right,
                            bar + VIA3_PAD))
        part.shapes.append(("metal3", left, bar, right, bar + VIA3_PAD + VIA2_PAD))
        part.shapes.append(("via3", left + cut, bar + cut, right - cut, bar + VIA3_PAD - cut))
        pad = VIA2_PAD // 2
        part.pins.append(Pin(nets["p"], "top", bar + VIA3_PAD + pad, left + pad, right - pad,
                             "metal3"))

        # widen the bottom plate downwards into a strip for the via2
        part.shapes.append(("metal3", -half_x, -half_y - VIA2_PAD, half_x, -half_y))
        part.pins.append(Pin(nets["n"], "bottom", -half_y - pad, -half_x + pad, half_x - pad,
                             "metal3"))

        # keep the next part's bottom plate clear of this MIM too
        part.extent = (capm[0] - MIM_CLEAR, -half_y - VIA2_PAD, half_x,
                       bar + VIA3_PAD + VIA2_PAD)
        return part


def via1(x, y):
    pad, cut = VIA1_PAD // 2, VIA1 // 2
    return [("metal1", x - pad, y - pad, x + pad, y + pad),
            ("metal2", x - pad, y - pad, x + pad, y + pad),
            ("via1", x - cut, y - cut, x + cut, y + cut)]


def via2(x, y):
    pad, cut = VIA2_PAD // 2, VIA2 // 2
    return [("metal2", x - pad, y - pad, x + pad, y + pad),
            ("metal3", x - pad, y - pad, x + pad, y + pad),
            ("via2", x - cut, y - cut, x + cut, y + cut)]


def shift(shape, dx, dy):
    layer, x1, y1, x2, y2 = shape
    return (layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def check_size(device):
    """Refuse a device whose size is missing or not positive."""
    for key in ("w", "l"):
        value = getattr(device, key)
        if value is None or not value > 0:
            raise ValueError(f"{device.name}: no usable {key} in the design file")
    if not device.nf >= 1:
        raise ValueError(f"{device.name}: no usable nf in the design file")


def kind(device):
    return {NFET: "nfet", PFET: "pfet", RES: "res", MIM: "mim"}.get(device.model)


def common_centroid(first, second, label):
    """Split two equal devices into units and order them ABBA."""
    if (first.model, first.w, first.l, first.nf) != (second.model, second.w, second.l, second.nf):
        raise ValueError(f"{label}: {first.name} and {second.name} differ in size")
    counts = [n for n in range(2, first.nf + 1, 2) if first.nf % n == 0]
    if not counts:
        raise ValueError(f"{label}: nf={first.nf} cannot be split into a common centroid")
    count = next((n for n in counts if n >= 4), counts[0])
    order = []
    for k in range(count):
        order += [first, second] if k % 2 == 0 else [second, first]
    centre = [sum(i for i, unit in enumerate(order) if unit is device) / count
              for device in (first, second)]
    if abs(centre[0] - centre[1]) > 1e-9:
        raise ValueError(f"{label}: unit order is not common-centroid")
    return order, first.nf // count


def centroid_units(devices, label):
    """Split a group of devices into equal units ordered as a palindrome, so that every
    device shares the group's centroid; at most one device may put a unit in the middle."""
    first = devices[0]
    finger = first.w / first.nf
    for device in devices:
        if (device.model, device.l) != (first.model, first.l) or \
                abs(device.w / device.nf - finger) > 1e-9:
            raise ValueError(f"{label}: {device.name} differs from {first.name} in model, "
                             f"length or finger width")
    common = math.gcd(*[device.nf for device in devices])
    units = next((u for u in range(common, 0, -1) if common % u == 0 and
                  sum((device.nf // u) % 2 for device in devices) <= 1), None)
    if units is None:
        raise ValueError(f"{label}: finger counts {[d.nf for d in devices]} have no "
                         f"common-centroid order")

    # spread half of each device's units over the first half, mirror it, odd unit in the middle
    keys = []
    middle = []
    for index, device in enumerate(devices):
        count = device.nf // units
        half = count // 2
        keys += [((k + 0.5) / half, index) for k in range(half)]
        if count % 2:
            middle.append(device)
    first_half = [devices[index] for _, index in sorted(keys)]
    order = first_half + middle + first_half[::-1]
    centre = (len(order) - 1) / 2
    for device in devices:
        places = [i for i, unit in enumerate(order) if unit is device]
        if abs(sum(places) / len(places) - centre) > 1e-9:
            raise ValueError(f"{label}: unit order is not common-centroid for {device.name}")
    return order, units


def series_strings(devices, terminals):
    """Order resistors into series strings, interleaving two strings of equal length."""
    ends = {}
    for device in devices:
        for net in (device.nets["p"], device.nets["n"]):
            ends.setdefault(net, []).append(device)
    strings, used = [], set()
    for device in devices:
        if device.name in used:
            continue
        chain = [device]
        used.add(device.name)
        for net in (device.nets["n"], device.nets["p"]):
            current, node = device, net
            while True:
                touching = [d for d in ends[node] if d is not current]
                if terminals[node] != 2 or len(touching) != 1 or touching[0].name in used:
                    break
                current = touching[0]
                used.add(current.name)
                if net == device.nets["n"]:
                    chain.append(current)
                else:
                    chain.insert(0, current)
                node = current.nets["p"] if current.nets["n"] == node else current.nets["n"]
        strings.append(chain)
    if len(strings) == 2 and len(strings[0]) == len(strings[1]):
        return [d for pair in zip(*strings) for d in pair]
    return [d for chain in strings for d in chain]


def build_blocks(layout, cell, matched):
    groups = {}
    for device in cell.devices:
        device_kind = kind(device)
        if device_kind is None:
            raise ValueError(f"{device.name}: {device.model} has no layout generator here")
        check_size(device)
        groups.setdefault((device.group or device.name, device_kind), []).append(device)

    terminals = {}
    for device in cell.devices:
        for pin, net in device.nets.items():
            if pin != "b":
                terminals[net] = terminals.get(net, 0) + 1

    blocks = []
    for (group, device_kind), devices in groups.items():
        label = f"{cell.name}.{group}"
        if device_kind == "mim":
            parts = [layout.mim_part(d.w, d.l, d.nets, d.name) for d in devices]
            blocks.append(ring_block(f"{group}_{device_kind}", device_kind, parts, None))
            continue
        bodies = {device.nets["b"] for device in devices}
        if len(bodies) != 1:
            raise ValueError(f"{label}: devices of one group must share a body net")
        rail = bodies.pop()
        if device_kind == "res":
            parts = [resistor_array(layout, devices, terminals, rail, label)]
        elif group in matched:
            if len(devices) < 2:
                raise ValueError(f"{label}: a matched group needs two devices or more")
            pair = devices[0], devices[-1]
            if len(devices) == 2 and (pair[0].w, pair[0].nf) == (pair[1].w, pair[1].nf):
                order, fingers = common_centroid(devices[0], devices[1], label)
            else:
                order, fingers = centroid_units(devices, label)
            dummy = {"d": rail, "g": rail, "s": rail}
            first = devices[0]
            parts = [layout.mos_part(device_kind, first.model, first.w / first.nf, first.l, 1,
                                     dummy, label)]
            for device in order:
                parts.append(layout.mos_part(device_kind, device.model, device.w / device.nf,
                                             device.l, fingers, device.nets, device.name))
            parts.append(layout.mos_part(device_kind, first.model, first.w / first.nf, first.l,
                                         1, dummy, label))
        else:
            parts = [layout.mos_part(device_kind, d.model, d.w / d.nf, d.l, d.nf, d.nets, d.name)
                     for d in devices]
        blocks.append(ring_block(f"{group}_{device_kind}", device_kind, parts, rail))
    return blocks


def resistor_array(layout, devices, terminals, rail, label):
    first = devices[0]
    for device in devices:
        if (device.w, device.l) != (first.w, first.l):
            raise ValueError(f"{label}: resistors of one group must share w and l")
    columns = resistor_columns(devices, terminals, rail)
    return layout.res_part(first.w, first.l, columns, label)


def resistor_columns(devices, terminals, rail):
    """Return the (top, bottom) nets of each column, with a dummy at both ends."""
    placed = {}
    columns = [(rail, rail)]

    # turn each segment so that neighbours in a string meet at the same end
    for device in series_strings(devices, terminals):
        p, n = device.nets["p"], device.nets["n"]
        if placed.get(p) == "top" or placed.get(n) == "bottom":
            top, bottom = p, n
        else:
            top, bottom = n, p
        placed.setdefault(top, "top")
        placed.setdefault(bottom, "bottom")
        columns.append((top, bottom))
    columns.append((rail, rail))
    return columns


def ring_block(name, device_kind, parts, rail):
    # line the parts up on a common bottom edge
    cursor = 0
    for part in parts:
        part.x = cursor - part.extent[0]
        part.y = -part.extent[1]
        cursor = part.x + part.extent[2] + DEVICE_GAP
    content = (0, 0, cursor - DEVICE_GAP, max(p.y + p.extent[3] for p in parts))

    inner = (content[0] - RING_CLEAR, content[1] - RING_CLEAR,
             content[2] + RING_CLEAR, content[3] + RING_CLEAR)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    block = Block(name, device_kind, parts, outer)
    for part in parts:
        block.shapes += [shift(s, part.x, part.y) for s in part.shapes]
        for pin in part.pins:
            block.pins.append(Pin(pin.net, pin.side, pin.y + part.y, pin.low + part.x,
                                  pin.high + part.x, pin.layer))

    # leave the taps out around MIMs, but keep the clearance
    if rail is None:
        return block

    # draw the tap ring
    diff, contact = ("nsd", "nsc") if device_kind == "pfet" else ("psd", "psc")
    centre = RING // 2
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])]
    half = RING_CONTACT // 2
    strips = [(outer[0] + centre - half, outer[1] + centre - half,
               outer[2] - centre + half, outer[1] + centre + half),
              (outer[0] + centre - half, outer[3] - centre - half,
               outer[2] - centre + half, outer[3] - centre + half),
              (outer[0] + centre - half, outer[1] + centre - half,
               outer[0] + centre + half, outer[3] - centre + half),
              (outer[2] - centre - half, outer[1] + centre - half,
               outer[2] - centre + half, outer[3] - centre + half)]
    for layer in (diff, "locali", "metal1"):
        block.shapes += [(layer, *side) for side in sides]
    for layer in (contact, "mcon"):
        block.shapes += [(layer, *strip) for strip in strips]
    block.pins.append(Pin(rail, "bottom", outer[1] + centre, outer[0] + centre, outer[2] - centre))
    return block


def assign_rows(blocks, factor):
    """Fill substrate rows, then n-well rows, from the bottom, each no wider than the limit.

    Each block goes into the first row of its well that still has room for it.
    """
    area = sum(b.width * b.height for b in blocks)
    limit = max(max(b.width for b in blocks), int(math.sqrt(area * factor)))
    rows = []
    for kinds in (("res", "nfet", "mim"), ("pfet",)):
        filled = []
        for block in (b for b in blocks if b.kind in kinds):
            for row in filled:
                if sum(b.width + BLOCK_GAP for b in row) + block.width <= limit:
                    row.append(block)
                    break
            else:
                filled.append([block])
        rows += filled
    return rows


def spread_pins(pins, shared, label):
    """Give each stub of a channel an x clear of every stub it could meet.

    Stubs from opposite sides of a channel can share an x unless both belong to nets that
    reach the channel from both sides, because the tracks are stacked in three tiers.
    """
    def clash(pin, other):
        return pin.side == other.side or (pin.net in shared and other.net in shared)

    taken = []
    fixed = [pin for pin in pins if pin.low == pin.high]
    flexible = sorted((pin for pin in pins if pin.low != pin.high), key=lambda p: (p.high, p.low))
    for pin in fixed + flexible:
        x = pin.low
        while any(clash(pin, other) and abs(x - other.x) < PIN_PITCH for other in taken):
            x += 10
        if x > pin.high:
            raise NoRoom(f"{label}: no room for a {pin.net} stub between "
                             f"{pin.low * UNIT_UM:.2f} and {pin.high * UNIT_UM:.2f} um")
        pin.x = x
        taken.append(pin)


def pack_tracks(spans):
    """Left-edge packing of net spans into tracks; returns track index per net."""
    tracks, placed = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(tracks):
            if end + TRACK_SPACE <= low:
                tracks[index] = high
                placed[net] = index
                break
        else:
            tracks.append(high)
            placed[net] = len(tracks) - 1
    return placed, len(tracks)


def track_class(net, supplies):
    return "supply" if net in supplies else "signal"


def plan(cell, matched=MATCHED):
    """Try several row widths and keep the smallest plan.

    For each row width the devices are spread further apart until every stub finds room.
    """
    best, failure = None, None
    for factor in ROW_FACTORS:
        for reach in BAR_REACHES:
            try:
                candidate = plan_with(cell, matched, reach, factor)
            except NoRoom as error:
                failure = error
                continue
            width, height = candidate["size"]
            if best is None or width * height < best["size"][0] * best["size"][1]:
                best = candidate
            break
    if best is None:
        raise failure
    return best


def plan_with(cell, matched, reach, factor):
    layout = Layout(reach)
    rows = assign_rows(build_blocks(layout, cell, matched), factor)
    supplies = {device.nets["b"] for device in cell.devices if "b" in device.nets}
    channels = collect_channels(cell, rows)

    # place blocks left to right in each row, then make room for the trunks on both sides
    for row in rows:
        x = 0
        for block in row:
            block.x = x - block.ring[0]
            x += block.width + BLOCK_GAP
    span = max(sum(b.width for b in row) + BLOCK_GAP * (len(row) - 1) for row in rows)
    trunks, used, origin, width = place_trunks(cell, channels, supplies, span)
    for row in rows:
        for block in row:
            block.x += origin

    routes = [route_channel(channel, trunks, supplies, f"{cell.name} channel {index}")
              for index, channel in enumerate(channels)]
    levels, height = stack(rows, routes)
    shapes, instances, labels = draw(cell, rows, channels, routes, levels, trunks, used,
                                     supplies)
    return {
        "cells": list(layout.cells.values()),
        "instances": instances,
        "shapes": shapes,
        "labels": [{"net": net, "index": cell.ports.index(net) + 1, "box": labels[net]}
                   for net in cell.ports],
        "size": (width, height),
    }


def collect_channels(cell, rows):
    """Sort block pins into channels; channel k lies below row k."""
    channels = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for block in row:
            for pin in block.pins:
                channels[index + (pin.side == "top")].append((block, pin))
    for net in cell.ports:
        if not any(pin.net == net for channel in channels for _, pin in channel):
            raise ValueError(f"{cell.name}: port {net} reaches no device")
    return channels


def place_trunks(cell, channels, supplies, span):
    """Give every net that uses more than one channel a metal2 trunk beside the rows.

    A trunk goes on the side nearer the middle of the net's pins, to keep tracks short.
    """
    used, centres = {}, {}
    for index, channel in enumerate(channels):
        for block, pin in channel:
            used.setdefault(pin.net, set()).add(index)
            centres.setdefault(pin.net, []).append(block.x + (pin.low + pin.high) / 2)
    sides = {"left": [], "right": []}
    for net in cell.nets():
        if len(used.get(net, ())) > 1:
            centre = sum(centres[net]) / len(centres[net])
            sides["left" if centre < span / 2 else "right"].append(net)

    trunks, cursor = {}, EDGE
    for net in sides["left"]:
        width = TRACK[track_class(net, supplies)]
        trunks[net] = cursor + width // 2
        cursor += width + TRUNK_SPACE
    origin = cursor + EDGE
    cursor = origin + span + EDGE
    for net in sides["right"]:
        width = TRACK[track_class(net, supplies)]
        trunks[net] = cursor + width // 2
        cursor += width + TRUNK_SPACE
    return trunks, used, origin, cursor + EDGE


def route_channel(channel, trunks, supplies, label):
    """Fix stub positions and pack tracks, in tiers from below, both sides and above."""
    pins = []
    for block, pin in channel:
        pin.low += block.x
        pin.high += block.x
        pins.append(pin)
    sides = {}
    for pin in pins:
        sides.setdefault(pin.net, set()).add(pin.side)
    shared = {net for net, seen in sides.items() if len(seen) == 2}
    spread_pins(pins, shared, label)

    # span each net from its trunk to its last stub
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net, (low, high) in spans.items():
        if net in trunks:
            low, high = min(low, trunks[net]), max(high, trunks[net])
        high = max(high, low + TRACK_MIN)
        spans[net] = (low - VIA2_PAD // 2, high + VIA2_PAD // 2)

    # pack each tier, supplies first
    tiers = []
    for tier in ({"top"}, {"top", "bottom"}, {"bottom"}):
        for kind_name in ("supply", "signal"):
            chosen = {net: span for net, span in spans.items()
                      if sides[net] == tier and track_class(net, supplies) == kind_name}
            placed, count = pack_tracks(chosen)
            tiers.append((kind_name, placed, count))
    return tiers, spans


def stack(rows, routes):
    """Stack channels and rows from the bottom; return track heights and the cell height."""
    y = EDGE
    levels = []
    for index, (tiers, _) in enumerate(routes):
        y += CHANNEL_MARGIN
        level = {}
        for kind_name, placed, count in tiers:
            width = TRACK[kind_name]
            base = []
            for _ in range(count):
                base.append(y + width // 2)
                y += width + TRACK_SPACE
            for net, slot in placed.items():
                level[net] = base[slot]
        y += CHANNEL_MARGIN - TRACK_SPACE
        levels.append(level)
        if index < len(rows):
            for block in rows[index]:
                block.y = y - block.ring[1]
            y += max(b.height for b in rows[index])
    return levels, y + EDGE


def draw(cell, rows, channels, routes, levels, trunks, used, supplies):
    shapes, instances = [], []

    # list instances and block shapes
    for row in rows:
        for block in row:
            for part in block.parts:
                x, y = block.x + part.x, block.y + part.y
                box = [part.box[0] + x, part.box[1] + y, part.box[2] + x, part.box[3] + y]
                instances.append({"cell": part.cell, "orient": part.orient, "x": x, "y": y,
                                  "box": box})
            shapes += [shift(s, block.x, block.y) for s in block.shapes]

    # cover each PMOS row with one n-well
    for row in rows:
        wells = [b for b in row if b.kind == "pfet"]
        if wells:
            shapes.append(("nwell", min(b.x + b.ring[0] for b in wells) - WELL_MARGIN,
                           min(b.y + b.ring[1] for b in wells) - WELL_MARGIN,
                           max(b.x + b.ring[2] for b in wells) + WELL_MARGIN,
                           max(b.y + b.ring[3] for b in wells) + WELL_MARGIN))

    # draw stubs, tracks and trunk vias
    labels = {}
    for channel, (_, spans), level in zip(channels, routes, levels):
        for block, pin in channel:
            start, end = block.y + pin.y, level[pin.net]
            if pin.layer == "metal1":
                shapes += via1(pin.x, start)
            elif pin.layer == "metal3":
                shapes += via2(pin.x, start)
            low, high = sorted((start, end))
            shapes.append(("metal2", pin.x - STUB // 2, low, pin.x + STUB // 2, high))
            shapes += via2(pin.x, end)
        for net, (low, high) in spans.items():
            half = TRACK[track_class(net, supplies)] // 2
            shapes.append(("metal3", low, level[net] - half, high, level[net] + half))
            if net in trunks:
                shapes += via2(trunks[net], level[net])
            if net in cell.ports and net not in labels:
                labels[net] = (low, level[net] - half, low + VIA2_PAD, level[net] + half)

    # draw trunks
    for net, x in trunks.items():
        heights = [levels[k][net] for k in sorted(used[net])]
        half = TRACK[track_class(net, supplies)] // 2
        shapes.append(("metal2", x - half, min(heights) - VIA2_PAD // 2,
                       x + half, max(heights) + VIA2_PAD // 2))

    shapes.sort(key=lambda s: PAINT_ORDER.index(s[0]))
    return shapes, instances, labels


def magic_script(cell, design, matched=MATCHED):
    """Return the Magic Tcl that draws a cell and writes its GDS."""
    if not design.get("design", {}).get("name"):
        raise ValueError("design file has no [design] name")
    matched = tuple(matched)
    layout = plan(cell, matched)
    environment = Environment(loader=PackageLoader("atalaya", "templates"),
                              undefined=StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True, lstrip_blocks=True)
    template = environment.get_template("layout/cell.tcl.j2")
    return template.render(cell=cell.name, design=design["design"]["name"], unit=UNIT_UM,
                           **layout)
