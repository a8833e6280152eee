# Kit, corners and ngspice runs

import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")
TIMEOUT = 300

# the rescap files of the kit name the nominal corner "typical"
RESCAP_NAMES = {"nom": "typical", "low": "low", "high": "high"}

# any of these in ngspice's output fails the run, whatever its exit status
FAILURE = re.compile(r"error|fatal|singular matrix|timestep too small|aborted|"
                     r"no such (vector|variable)|iteration limit|could not find|too many args",
                     re.IGNORECASE)


# The kit's ngspice start-up line hsa makes a multi-finger device take the model bin of its
# finger width, as the kit's models are binned. The kit's ng_nomodcheck is left out, because
# it hides the model check that reports a bin gone wrong.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise KitError(f"corner {self.name}: process {self.process!r} is not one of "
                           f"{', '.join(PROCESSES)}")
        for kind, value in (("res", self.res), ("cap", self.cap)):
            if value not in PASSIVES:
                raise KitError(f"corner {self.name}: {kind} {value!r} is not one of "
                               f"{', '.join(PASSIVES)}")
        for kind, value in (("temp", self.temp), ("vdd", self.vdd)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KitError(f"corner {self.name}: {kind} = {value!r} is not a number")
        if self.vdd <= 0:
            raise KitError(f"corner {self.name}: vdd = {self.vdd!r} must be positive")

    def describe(self):
        return (f"{self.process}, {self.temp:g} C, {self.vdd:g} V, res {self.res}, "
                f"cap {self.cap}")


def check_kit(kit, label):
    if kit != KIT:
        raise KitError(f"{label}: kit {kit!r} is not supported, atalaya runs on {KIT!r} only")


def read_limits(name, root="."):
    """signoff/NAME.limits.toml as a table, with its label, its kit checked."""
    file = Path(root) / "signoff" / f"{name}.limits.toml"
    label = f"signoff/{name}.limits.toml"
    if not file.is_file():
        raise KitError(f"{label}: no such limits file")
    try:
        with open(file, "rb") as handle:
            limits = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{label}: not readable: {error}") from None
    check_kit(limits.get("kit"), label)
    return limits, label


def locked_corners(name, root="."):
    """The corners of signoff/NAME.limits.toml, by name, in the file's order."""
    limits, label = read_limits(name, root)
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{label}: no [[corner]] entries")

    # read each corner with its passive corners
    corners = {}
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"],
                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except (KeyError, TypeError) as error:
            raise KitError(f"{label}: corner {entry!r} lacks {error}") from None
        if corner.name in corners:
            raise KitError(f"{label}: corner {corner.name} appears twice")
        corners[corner.name] = corner
    return corners


@dataclass(frozen=True)
class ClockedRow:
    name: str
    clocks: tuple
    stretch: bool


def clocked_rows(name, root=".", bench="gain"):
    """The [[spec]] rows of signoff/NAME.limits.toml on a bench's figures, by name, each with
    the clocks of its at table. A row without fclk in at runs at the design's own clock and
    holds no clocks here."""
    limits, label = read_limits(name, root)
    entries = limits.get("spec")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{label}: no [[spec]] entries")

    # take the rows whose figure the bench prints
    rows = {}
    for entry in entries:
        figure = entry.get("figure") if isinstance(entry, dict) else None
        if not isinstance(figure, str) or not figure.startswith(f"{bench}."):
            continue
        row = entry.get("name")
        if row in rows:
            raise KitError(f"{label}: spec {row} appears twice")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise KitError(f"{label}: spec {row}: at = {at!r} is not a table")

        # read fclk, one clock or a list of them in Hz
        clocks = at.get("fclk", [])
        clocks = clocks if isinstance(clocks, list) else [clocks]
        if "fclk" in at and not clocks:
            raise KitError(f"{label}: spec {row}: at.fclk is an empty list")
        for clock in clocks:
            if (isinstance(clock, bool) or not isinstance(clock, (int, float))
                    or not math.isfinite(clock) or clock <= 0):
                raise KitError(f"{label}: spec {row}: at.fclk entry {clock!r} is not a positive "
                               f"number of Hz")
        rows[row] = ClockedRow(row, tuple(float(clock) for clock in clocks),
                               entry.get("stretch", False) is True)
    return rows


def every_clock(rows):
    """The clocks of all rows, each once, rising."""
    return sorted({clock for row in rows.values() for clock in row.clocks})


def select(locked, names):
    """Locked corners named by a comma list of corner or process names, in the lock's order.

    A process name stands for every locked corner with that process, so ss means ss_hot.
    """
    if names is None or not names.strip():
        raise KitError("no corners named")
    chosen = set()
    for word in [part.strip() for part in names.split(",")]:
        if word in locked:
            chosen.add(word)
            continue
        matches = [corner.name for corner in locked.values() if corner.process == word]
        if not matches:
            raise KitError(f"corner {word!r} is not locked; locked corners: "
                           f"{', '.join(f'{c.name} ({c.process})' for c in locked.values())}")
        chosen.update(matches)
    return [corner for corner in locked.values() if corner.name in chosen]


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def library_file():
    folder = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not (folder / "continuous").is_dir():
        raise KitError(f"the kit's model folder {folder / 'continuous'} is missing; set PDK_ROOT")
    library = folder / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"the kit's model library {library} is missing")
    return library


def header(corner):
    """Model lines for a corner: the process section of sky130.lib.spice, with the corner's
    resistor and capacitor files in place of the nominal ones, and the temperature."""
    library = library_file()
    text = library.read_text()
    section = re.search(rf"^\.lib {corner.process}\s*$(.*?)^\.endl {corner.process}\s*$",
                        text, re.M | re.S)
    if not section:
        raise KitError(f"{library} has no section .lib {corner.process}")
    lines = [f"* corner {corner.name}: {corner.describe()}"]
    for line in section.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".include"):
            file = line.split(None, 1)[1].strip().strip('"')
            file = file.replace("parameters_res_nom", f"parameters_res_{corner.res}")
            file = file.replace("parameters_cap_nom", f"parameters_cap_{corner.cap}")
            file = file.replace("res_typical__cap_typical",
                                f"res_{RESCAP_NAMES[corner.res]}__cap_{RESCAP_NAMES[corner.cap]}")
            path = library.parent / file
            if not path.is_file():
                raise KitError(f"the kit's model file {path} is missing")
            line = f".include {path}"
        lines.append(line)
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"


def tail(output, lines=5):
    return " | ".join(line.strip() for line in output.strip().splitlines()[-lines:])


def check_output(label, status, output):
    if status != 0:
        raise KitError(f"{label}: ngspice exited with status {status}: {tail(output)}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise KitError(f"{label}: ngspice reported: {line.strip()}")


def ngspice(deck, label, folder=None, files=(), timeout=TIMEOUT, binary=()):
    """Run one deck on one thread in its own folder.

    Returns stdout and the named output files, text for files and bytes for binary.
    A folder given is kept; without one a temporary folder is used and removed.
    """
    executable = shutil.which("ngspice")
    if not executable:
        raise KitError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="atalaya-") as scratch:
        where = Path(folder) if folder else Path(scratch)
        where.mkdir(parents=True, exist_ok=True)
        (where / "deck.sp").write_text(deck)
        (where / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            done = subprocess.run([executable, "-b", "deck.sp"], cwd=where, env=environment,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise KitError(f"{label}: ngspice ran past {timeout} s") from None
        (where / "run.log").write_text(done.stdout + done.stderr)
        check_output(label, done.returncode, done.stdout + done.stderr)

        # read the written files before a temporary folder goes
        written = {}
        for name in list(files) + list(binary):
            file = where / name
            if not file.is_file():
                raise KitError(f"{label}: ngspice wrote no {name}")
            written[name] = file.read_bytes() if name in binary else file.read_text()
    return done.stdout, written
