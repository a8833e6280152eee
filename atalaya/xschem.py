# xschem views of a cell

from .circuit import NFET, PFET, RES, MIM

# Kit symbol and the offset of each pin from its origin, keyed by the cell's pin names.
# xschem lists the resistor's M pin first, so the cell's p goes on M to keep the
# netlist in the model's pin order.
SYMBOLS = {
    NFET: ("sky130_fd_pr/nfet_01v8_lvt.sym", {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}),
    PFET: ("sky130_fd_pr/pfet_01v8_lvt.sym", {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}),
    RES: ("sky130_fd_pr/res_high_po.sym", {"p": (0, 30), "n": (0, -30), "b": (-20, 0)}),
    MIM: ("sky130_fd_pr/cap_mim_m3_1.sym", {"p": (0, -30), "n": (0, 30)}),
}

# pin direction by port name; anything else is inout
INPUTS = {"inp", "inn", "vcm", "iref", "en", "clk"}
OUTPUTS = {"outp", "outn", "out"}

# schematic grid
COLUMNS = 8
PITCH_X = 260
PITCH_Y = 160

# symbol geometry
PIN_PITCH = 20
PIN_LENGTH = 20
BOX_WIDTH = 160


def number(value):
    return f"{value:.12g}"


def direction(port, outputs=()):
    if port in outputs:
        return "out"
    if port in INPUTS:
        return "in"
    if port in OUTPUTS:
        return "out"
    return "inout"


def attributes(device):
    """Instance properties for the kit symbol, in the form its netlist format reads."""
    if device.cell is not None:
        return {"name": f"X{device.name}"}
    model = device.model.removeprefix("sky130_fd_pr__")
    if device.model in (NFET, PFET):
        return {"name": device.name, "L": number(device.l), "W": number(device.w),
                "nf": str(device.nf), "mult": "1", "model": model, "spiceprefix": "X"}
    if device.model == RES:
        return {"name": device.name, "W": number(device.w), "L": number(device.l),
                "model": model, "spiceprefix": "X", "mult": "1"}
    return {"name": device.name, "W": number(device.w), "L": number(device.l),
            "MF": "1", "model": model, "spiceprefix": "X"}


def schematic(cell):
    """Place every device on a grid, one row or more per group, with a net label on each pin."""
    groups = {}
    for device in cell.devices:
        groups.setdefault(device.group, []).append(device)

    # place devices and their labels, a subcell's symbol given room for its size
    instances = []
    labels = []
    y = 0
    for members in groups.values():
        row_height = PITCH_Y
        x = 0
        for index, device in enumerate(members):
            if device.cell is not None:
                drawn = symbol(device.cell)
                symbol_name = f"{device.cell.name}.sym"
                offsets = {pin["name"]: (pin["x"], pin["y"]) for pin in drawn["pins"]}
                width = drawn["right"] - drawn["left"] + 2 * PIN_LENGTH + 120
                height = drawn["bottom"] - drawn["top"] + 2 * PIN_LENGTH + 80
                top_offset = -drawn["top"] + PIN_LENGTH
            else:
                symbol_name, offsets = SYMBOLS[device.model]
                width, height, top_offset = PITCH_X, PITCH_Y, 0
            if index and (index % COLUMNS == 0):
                y += row_height
                row_height = PITCH_Y
                x = 0
            instances.append({"symbol": symbol_name, "x": x, "y": y + top_offset,
                              "attributes": attributes(device)})
            for pin, (dx, dy) in offsets.items():
                labels.append({"x": x + dx, "y": y + top_offset + dy, "flip": 1 if dx >= 0 else 0,
                               "net": device.nets[pin]})
            x += width
            row_height = max(row_height, height)
        y += row_height

    # place ports in the cell's order, left of the devices
    pins = []
    for index, port in enumerate(cell.ports):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction(port, cell.outputs)]
        pins.append({"symbol": f"{kind}.sym", "x": -200, "y": index * 40, "net": port})
        labels.append({"x": -200, "y": index * 40, "flip": 1, "net": port})

    for index, label in enumerate(labels, 1):
        label["name"] = f"l{index}"
    for index, pin in enumerate(pins, 1):
        pin["name"] = f"p{index}"
    return {"name": cell.name, "instances": instances, "labels": labels, "pins": pins}


def symbol(cell):
    """Box with inputs on the left, outputs on the right and the rest along the top and bottom."""
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for port in cell.ports:
        kind = direction(port, cell.outputs)
        if kind == "in":
            sides["left"].append(port)
        elif kind == "out":
            sides["right"].append(port)
        elif len(sides["top"]) <= len(sides["bottom"]):
            sides["top"].append(port)
        else:
            sides["bottom"].append(port)

    height = PIN_PITCH * (max(len(sides["left"]), len(sides["right"]), 1) + 1)
    width = max(BOX_WIDTH, PIN_PITCH * (max(len(sides["top"]), len(sides["bottom"]), 1) + 1))
    left, top = -width // 2, -height // 2
    right, bottom = left + width, top + height

    # place pins, their lines from the box and their names
    place = {}
    for index, port in enumerate(sides["left"], 1):
        y = top + index * PIN_PITCH
        place[port] = (left - PIN_LENGTH, y, left, y, left + 4, y - 6, 0, 0)
    for index, port in enumerate(sides["right"], 1):
        y = top + index * PIN_PITCH
        place[port] = (right + PIN_LENGTH, y, right, y, right - 4, y - 6, 0, 1)
    for index, port in enumerate(sides["top"], 1):
        x = left + index * PIN_PITCH
        place[port] = (x, top - PIN_LENGTH, x, top, x + 6, top + 4, 1, 0)
    for index, port in enumerate(sides["bottom"], 1):
        x = left + index * PIN_PITCH
        place[port] = (x, bottom + PIN_LENGTH, x, bottom, x + 6, bottom - 4, 1, 1)

    # list pins in port order, which sets the subcircuit's
    pins = []
    for port in cell.ports:
        x, y, edge_x, edge_y, text_x, text_y, text_rot, text_flip = place[port]
        pins.append({"name": port, "dir": direction(port, cell.outputs), "x": x, "y": y,
                     "edge_x": edge_x, "edge_y": edge_y, "text_x": text_x, "text_y": text_y,
                     "text_rot": text_rot, "text_flip": text_flip})
    return {"name": cell.name, "left": left, "top": top, "right": right, "bottom": bottom,
            "pins": pins}
