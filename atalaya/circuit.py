# Cell netlist model

from dataclasses import dataclass, field

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# pin order of each kit device, as the kit's models take them
PINS = {
    NFET: ("d", "g", "s", "b"),
    PFET: ("d", "g", "s", "b"),
    RES: ("p", "n", "b"),
    MIM: ("p", "n"),
}


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float
    l: float
    nf: int = 1
    group: str = ""
    cell: object = None

    @property
    def kind(self):
        if self.cell is not None:
            return "cell"
        return {NFET: "nfet", PFET: "pfet", RES: "res", MIM: "mim"}[self.model]

    def spice(self):
        if self.cell is not None:
            return f"X{self.name} {' '.join(self.nets[port] for port in self.cell.ports)} {self.model}"
        nets = " ".join(self.nets[pin] for pin in PINS[self.model])
        if self.kind in ("nfet", "pfet"):
            return f"X{self.name} {nets} {self.model} w={self.w:g} l={self.l:g} nf={self.nf}"
        return f"X{self.name} {nets} {self.model} w={self.w:g} l={self.l:g}"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    outputs: tuple = ()

    def add(self, name, model, nets, size, group=""):
        pins = PINS[model]
        if len(nets) != len(pins):
            raise ValueError(f"{self.name}.{name}: {len(nets)} nets for {len(pins)} pins")
        self.devices.append(Device(name, model, dict(zip(pins, nets)), float(size["w"]),
                                   float(size["l"]), int(size.get("nf", 1)), group))

    def add_cell(self, name, subcell, nets, group=""):
        """An instance of another cell, its nets given in that cell's port order."""
        if len(nets) != len(subcell.ports):
            raise ValueError(f"{self.name}.{name}: {len(nets)} nets for the {len(subcell.ports)} "
                             f"ports of {subcell.name}")
        self.devices.append(Device(name, subcell.name, dict(zip(subcell.ports, nets)), 0.0, 0.0,
                                   1, group, subcell))

    def subcells(self):
        """Every cell that this one instantiates, at any depth, each once, leaves first."""
        found = []
        for device in self.devices:
            if device.cell is not None:
                for cell in device.cell.subcells() + [device.cell]:
                    if cell.name not in [known.name for known in found]:
                        found.append(cell)
        return found

    def netlist(self):
        """This cell's subcircuit with every subcircuit it needs."""
        return "".join(cell.spice() for cell in self.subcells() + [self])

    def nets(self):
        seen = []
        for device in self.devices:
            for net in device.nets.values():
                if net not in seen:
                    seen.append(net)
        return seen

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
