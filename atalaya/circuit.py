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

    @property
    def kind(self):
        return {NFET: "nfet", PFET: "pfet", RES: "res", MIM: "mim"}[self.model]

    def spice(self):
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
