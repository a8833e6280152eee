# Design file loading

import math
import re
import tomllib
from pathlib import Path

from . import bias, ota

KIT = "sky130"

MIM_SIDE = (2.0, 30.0)

# Limits in um. The specification allows no MOS length under 0.35 um, the lvt models
# have no bin for a finger under 0.42 um, and 0.35 um is the narrowest res_high_po.
MIN_LENGTH = 0.35
MIN_FINGER_WIDTH = 0.42
MIN_SENSE_WIDTH = 0.35


class DesignError(Exception):
    pass


class Sizes(dict):
    """A table of device sizes that names the missing role when a cell asks for one."""

    def __init__(self, sizes, fail, table="ota.devices"):
        super().__init__(sizes)
        self.fail = fail
        self.table = table

    def __missing__(self, role):
        self.fail(f"{self.table}.{role}", "is missing")


def path(name, root="."):
    return Path(root) / "designs" / name / "design.toml"


def load(name, root="."):
    """Read designs/NAME/design.toml under root and check every field the OTA needs."""
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise DesignError(f"design name {name!r} must be letters, digits and underscores")
    label = f"designs/{name}/design.toml"
    file = path(name, root)
    if not file.is_file():
        raise DesignError(f"{label}: no such design file")

    # parse
    try:
        with open(file, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{label}: not valid TOML: {error}") from None
    except UnicodeDecodeError as error:
        raise DesignError(f"{label}: not valid UTF-8: {error}") from None

    Checker(label, data).check(name)
    return with_wiring(data, name, root)


def with_wiring(data, name, root="."):
    """The design with its OTA wiring file, where it has one, as ota.wiring."""
    from . import wiring

    try:
        pairs = wiring.load(name, root)
    except wiring.WiringError as error:
        raise DesignError(str(error)) from None
    if pairs is None or "ota" not in data:
        return data
    return dict(data, ota=dict(data["ota"], wiring=pairs))


class Checker:
    def __init__(self, label, data):
        self.label = label
        self.data = data

    def fail(self, key, message):
        if not key:
            raise DesignError(f"{self.label}: {message}")
        raise DesignError(f"{self.label}: {key} {message}")

    def get(self, key):
        node = self.data
        walked = []
        for part in key.split("."):
            if not isinstance(node, dict):
                self.fail(".".join(walked), "must be a table")
            if part not in node:
                self.fail(key, "is missing")
            node = node[part]
            walked.append(part)
        return node

    def table(self, key):
        value = self.get(key)
        if not isinstance(value, dict):
            self.fail(key, f"= {value!r} must be a table")
        return value

    def number(self, key, minimum=None):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"= {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            self.fail(key, f"= {value!r} must be positive and finite")
        if minimum is not None and value < minimum:
            self.fail(key, f"= {value:g} is below the minimum of {minimum:g} um")
        return float(value)

    def count(self, key):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(key, f"= {value!r} must be a whole number")
        if value < 1:
            self.fail(key, f"= {value!r} must be at least 1")
        return value

    def check(self, name):
        # check the design table
        design_name = self.get("design.name")
        if design_name != name:
            self.fail("design.name", f"= {design_name!r} must match the folder name {name!r}")
        kit = self.get("design.kit")
        if kit != KIT:
            self.fail("design.kit", f"= {kit!r} is not a kit of this project (only {KIT!r})")
        vdd = self.number("design.vdd")
        vcm = self.number("design.vcm")
        if vcm >= vdd:
            self.fail("design.vcm", f"= {vcm:g} must be below design.vdd = {vdd:g}")

        # check the OTA operating point
        self.number("ota.iref")
        self.number("ota.load")

        # check transistor sizes
        devices = self.table("ota.devices")
        for role in devices:
            self.device(f"ota.devices.{role}")

        # check the sense strings and their bypass capacitors
        sense = self.table("ota.sense")
        self.number("ota.sense.w", MIN_SENSE_WIDTH)
        self.number("ota.sense.l")
        self.count("ota.sense.segments")
        for key in sense:
            if key not in ("w", "l", "segments"):
                self.number(f"ota.sense.{key}")

        # check the enable kicks
        self.table("ota.kick")
        for key in ("vnc_side", "pbias_side"):
            side = self.number(f"ota.kick.{key}")
            if not MIM_SIDE[0] <= side <= MIM_SIDE[1]:
                self.fail(f"ota.kick.{key}", f"= {side:g} um is outside the MIM generator's "
                                             f"{MIM_SIDE[0]:g} to {MIM_SIDE[1]:g} um")

        # check the bias cell
        self.table("bias")
        self.number("bias.reference_current")
        side = self.number("bias.decoupling_side")
        if not MIM_SIDE[0] <= side <= MIM_SIDE[1]:
            self.fail("bias.decoupling_side", f"= {side:g} um is outside the MIM generator's "
                                              f"{MIM_SIDE[0]:g} to {MIM_SIDE[1]:g} um")
        for role in self.table("bias.devices"):
            self.device(f"bias.devices.{role}")
        self.table("bias.resistors")
        self.number("bias.resistors.width", MIN_SENSE_WIDTH)
        self.count("bias.resistors.reference_segments")
        self.number("bias.resistors.reference_length")
        self.number("bias.resistors.divider_length")
        units = self.get("bias.resistors.divider_units")
        if not isinstance(units, list) or len(units) != 2 or not all(
                isinstance(unit, int) and not isinstance(unit, bool) and unit >= 1 for unit in units):
            self.fail("bias.resistors.divider_units", f"= {units!r} must be two whole numbers, "
                                                      f"the units above and below vcm")

        # build the OTA once, so a role it sizes that the file lacks is named
        probe = dict(self.data)
        probe["ota"] = dict(self.data["ota"])
        probe["ota"]["devices"] = Sizes(devices, self.fail)
        try:
            ota.cell(probe)
        except KeyError as error:
            self.fail("", f"a field that the OTA reads is missing: {error}")
        except (TypeError, ValueError) as error:
            raise DesignError(f"{self.label}: the OTA can't be built from it: {error}") from None

        # build the bias cell once, likewise
        probe["bias"] = dict(self.data["bias"])
        probe["bias"]["devices"] = Sizes(self.data["bias"]["devices"], self.fail, "bias.devices")
        try:
            bias.cell(probe)
        except KeyError as error:
            self.fail("", f"a field that the bias cell reads is missing: {error}")
        except (TypeError, ValueError) as error:
            raise DesignError(f"{self.label}: the bias cell can't be built from it: {error}") from None

    def device(self, key):
        self.table(key)
        w = self.number(f"{key}.w")
        self.number(f"{key}.l", MIN_LENGTH)
        nf = self.count(f"{key}.nf")
        if w / nf < MIN_FINGER_WIDTH:
            self.fail(key, f"w/nf = {w / nf:g} um is below the minimum finger width of "
                           f"{MIN_FINGER_WIDTH:g} um")


# Writing

DESIGN_TEMPLATE = "design.toml.j2"
PREDICTIONS = "predictions.json"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise DesignError(f"value {value!r} can't be written to a design file")
        return f"{value:.10g}"
    if isinstance(value, str):
        if not re.fullmatch(r"[\w.+\- ]*", value):
            raise DesignError(f"string {value!r} holds characters that need quoting")
        return f'"{value}"'
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise DesignError(f"value {value!r} of type {type(value).__name__} can't be written")


def sections(data, prefix=""):
    """TOML sections of nested tables; a table of tables becomes a section of inline tables."""
    found = []
    scalars = [(key, value) for key, value in data.items() if not isinstance(value, dict)]
    tables = [(key, value) for key, value in data.items() if isinstance(value, dict)]
    inline = bool(tables) and not scalars and all(
        not any(isinstance(item, dict) for item in value.values()) for _, value in tables)
    if prefix and (scalars or inline):
        entries = scalars if not inline else tables
        found.append({"header": prefix, "entries": [(key, toml_value(value)) for key, value in entries]})
    if not inline:
        for key, value in tables:
            found += sections(value, f"{prefix}.{key}" if prefix else key)
    return found


def render(name, data, command):
    import jinja2

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template(DESIGN_TEMPLATE).render(
        name=name, command=command, sections=sections(data))
    return re.sub(r"\n{3,}", "\n\n", text).rstrip("\n") + "\n"


def replace_file(target, text):
    """Write text through a temporary file, so a failure leaves the old file whole."""
    import os
    import tempfile

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write(name, root, data, command, check_only=False):
    """Check the new design as load() would, then replace the design file.

    The OTA's wiring has a file of its own, so it is left out.
    """
    if "wiring" in data.get("ota", {}):
        data = dict(data, ota={key: value for key, value in data["ota"].items() if key != "wiring"})
    text = render(name, data, command)
    try:
        parsed = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"the design file written would not parse: {error}") from None
    Checker(f"designs/{name}/design.toml", parsed).check(name)
    if not check_only:
        replace_file(path(name, root), text)
    return path(name, root)


def predictions_path(name, root="."):
    return Path(root) / "designs" / name / PREDICTIONS


def update_predictions(name, root, key, values, command):
    """Replace one block of predictions.json, keeping the blocks of other commands."""
    file, text = predictions_text(name, root, key, values, command)
    replace_file(file, text)
    return file


def predictions_text(name, root, key, values, command, beside=None):
    """The new text of predictions.json, checked against the old one before anything is written.
    beside holds further blocks that the same command writes."""
    import json

    file = predictions_path(name, root)
    current = {}
    if file.is_file():
        try:
            current = json.loads(file.read_text())
        except json.JSONDecodeError as error:
            raise DesignError(f"designs/{name}/{PREDICTIONS}: not valid JSON: {error}") from None
        if not isinstance(current, dict):
            raise DesignError(f"designs/{name}/{PREDICTIONS}: not a JSON object")
    commands = dict(current.get("generated_by", {}) if isinstance(current.get("generated_by"), dict) else {})
    commands[key] = command
    current["generated_by"] = dict(sorted(commands.items()))
    current[key] = values
    current.update(beside or {})
    return file, json.dumps(current, indent=2, sort_keys=True) + "\n"
