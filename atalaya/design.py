# Design file loading

import math
import re
import tomllib
from pathlib import Path

from . import ota

KIT = "sky130"

# Limits in um. The specification allows no MOS length under 0.35 um, the lvt models
# have no bin for a finger under 0.42 um, and 0.35 um is the narrowest res_high_po.
MIN_LENGTH = 0.35
MIN_FINGER_WIDTH = 0.42
MIN_SENSE_WIDTH = 0.35


class DesignError(Exception):
    pass


class Sizes(dict):
    """[ota.devices] that names the missing role when the OTA asks for one."""

    def __init__(self, sizes, fail):
        super().__init__(sizes)
        self.fail = fail

    def __missing__(self, role):
        self.fail(f"ota.devices.{role}", "is missing")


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
    return data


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

    def device(self, key):
        self.table(key)
        w = self.number(f"{key}.w")
        self.number(f"{key}.l", MIN_LENGTH)
        nf = self.count(f"{key}.nf")
        if w / nf < MIN_FINGER_WIDTH:
            self.fail(key, f"w/nf = {w / nf:g} um is below the minimum finger width of "
                           f"{MIN_FINGER_WIDTH:g} um")
