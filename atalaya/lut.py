# gm/ID tables from ngspice sweeps

import json
import math
import os
import re
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from . import kit

TEMPLATES = Path(__file__).parent / "templates"
FOLDER = Path("build") / "lut"
FORMAT = 2

# Sweep grid. Voltages are magnitudes, so a pfet's vgs is its V_SG and its vsb is the bulk
# above the source. Lengths and finger widths are the ones the sizing may pick.
# The vds axis steps 12.5 mV up to 0.5 V, where gds falls by half within 50 mV of V_DSAT,
# and 50 mV above. Sampled from a 1 mV ngspice sweep, a 25 mV step would leave linear gds
# lookups up to 6 % off at V_DSAT + 50 mV.
VGS_STOP, VGS_STEP = 1.5, 0.025
VDS_FINE_STOP, VDS_FINE_STEP = 0.5, 0.0125
VDS_STOP, VDS_STEP = 1.5, 0.05
VSB = (0.0, 0.15, 0.3, 0.45, 0.6, 0.8)
LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0)
FINGER_WIDTHS = (0.5, 1.0, 2.0, 4.0, 7.0, 10.0, 12.0)

# Quantities read per device. Those in PER_WIDTH are divided by the finger width, so the
# tables hold them per um. The intrinsic capacitances are BSIM4's C_xy = dQ_x/dV_y, with
# the overlaps cgso and cgdo apart. cgs and cgd are stored as magnitudes, as the sizing
# reads them. cdg, cds, csg, csd and css keep BSIM4's own sign, which is the same for a
# pfet as for an nfet (cdg and csg negative, css positive, cds positive in saturation).
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo",
              "cdd", "capbd", "cdg", "cds", "csg", "csd", "css")
PER_WIDTH = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cdd", "capbd",
             "cdg", "cds", "csg", "csd", "css")
MAGNITUDES = ("id", "vth", "vdsat", "cgs", "cgd")

JUNCTION = {"w": 1, "l": 1, "area": 10, "perimeter": 10}
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85)
RES_LENGTHS = (10, 50)
MIM_SIDES = (10, 30)

WORKERS = max(1, min(8, os.cpu_count() or 1))

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")


class LutError(Exception):
    pass


def progress(line):
    print(f"atalaya lut: {line}", file=sys.stderr, flush=True)


def model_name(device):
    return f"sky130_fd_pr__{device}"


def polarity(device):
    if device.startswith("nfet_"):
        return 1
    if device.startswith("pfet_"):
        return -1
    raise LutError(f"device {device!r} is not a MOS device of the kit")


def vds_axis():
    """The vds axis, fine part then coarse part, with no value repeated."""
    fine = np.arange(round(VDS_FINE_STOP / VDS_FINE_STEP) + 1) * VDS_FINE_STEP
    count = round((VDS_STOP - VDS_FINE_STOP) / VDS_STEP)
    coarse = VDS_FINE_STOP + np.arange(1, count + 1) * VDS_STEP
    return np.round(np.concatenate([fine, coarse]), 9)


def vgs_axis():
    return np.round(np.arange(round(VGS_STOP / VGS_STEP) + 1) * VGS_STEP, 9)


def check_device(device):
    """A MOS device that the kit's models define."""
    if not re.fullmatch(r"[np]fet_\w+", device):
        raise LutError(f"device {device!r} is not a MOS device of the kit")
    library = kit.library_file()
    models = library.parent / "continuous" / "models_fet.spice"
    wanted = model_name(device)
    found = False
    if models.is_file():
        found = re.search(rf"\b{re.escape(wanted)}\b", models.read_text()) is not None
    if not found:
        for file in sorted((library.parent / "continuous").glob("*.spice")):
            if re.search(rf"\.subckt\s+{re.escape(wanted)}\s", file.read_text(errors="replace")):
                found = True
                break
    if not found:
        raise LutError(f"device {device!r}: the kit has no model {wanted}")
    return wanted


def instance_name(length_index, width_index):
    return f"m{length_index}w{width_index}"


def deck(device, corner):
    """The sweep deck of one device at one corner."""
    model = check_device(device)
    sign = polarity(device)
    instances = [{"name": instance_name(i, j), "l": f"{length:g}", "w": f"{width:g}"}
                 for i, length in enumerate(LENGTHS) for j, width in enumerate(FINGER_WIDTHS)]
    saves = [f"@m.x{instance['name']}.m{model}[{quantity}]"
             for instance in instances for quantity in QUANTITIES]
    saves += [f"@m.x{name}.m{model}[capbd]" for name in ("jarea", "jedge", "jbare")]
    resistors = [{"name": f"r{i}l{j}", "w": f"{width:g}", "l": f"{length:g}"}
                 for i, width in enumerate(RES_WIDTHS) for j, length in enumerate(RES_LENGTHS)]
    capacitors = [{"name": f"c{i}", "w": f"{side:g}", "l": f"{side:g}"}
                  for i, side in enumerate(MIM_SIDES)]
    driven_resistors = [{"name": f"rc{i}l{j}", "w": f"{width:g}", "l": f"{length:g}"}
                        for i, width in enumerate(RES_WIDTHS)
                        for j, length in enumerate(RES_LENGTHS)]
    saves += [f"i(v{resistor['name']})" for resistor in resistors]
    saves += [f"i(v{capacitor['name']})" for capacitor in capacitors + driven_resistors]
    saves += ["v(g)", "v(d)"]

    # the bulk goes below an nfet's source and above a pfet's
    body_steps = [{"vb": f"{-sign * vsb:g}", "fine": f"sweep{k}fine.raw",
                   "coarse": f"sweep{k}coarse.raw"} for k, vsb in enumerate(VSB)]
    sweep = {"vgs_stop": f"{sign * VGS_STOP:g}", "vgs_step": f"{sign * VGS_STEP:g}",
             "fine_stop": f"{sign * VDS_FINE_STOP:g}", "fine_step": f"{sign * VDS_FINE_STEP:g}",
             "coarse_start": f"{sign * (VDS_FINE_STOP + VDS_STEP):g}",
             "vds_stop": f"{sign * VDS_STOP:g}", "vds_step": f"{sign * VDS_STEP:g}"}
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template("lut.sp.j2").render(
        device=device, corner=corner, header=kit.header(corner), model=model,
        instances=instances, junction=JUNCTION, resistors=resistors,
        driven_resistors=driven_resistors, capacitors=capacitors,
        saves=saves, body_steps=body_steps, sweep=sweep)
    return text


def read_raw(data, label):
    """Vectors of an ngspice binary raw file with one real plot, by lower-case name."""
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise LutError(f"{label}: no binary section")
    head = data[:split].decode("ascii", errors="replace").splitlines()
    try:
        variables = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        flags = next(l for l in head if l.startswith("Flags:")).split(":")[1].strip()
        first = head.index("Variables:")
    except (StopIteration, ValueError, IndexError):
        raise LutError(f"{label}: unreadable raw header") from None
    if "complex" in flags:
        raise LutError(f"{label}: complex plot where a real one was expected")
    names = [line.split("\t")[2] if line.startswith("\t") else line.split()[1]
             for line in head[first + 1:first + 1 + variables]]
    body = data[split + len(marker):]
    if len(body) != variables * points * 8:
        raise LutError(f"{label}: {len(body)} bytes of data for {variables} vectors of "
                       f"{points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)

    # ngspice wraps device currents and voltages as i(@...) and v(@...)
    names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()) for name in names]
    return {name: values[:, k] for k, name in enumerate(names)}


def passives(output, label):
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*lut (\w+) = (\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LutError(f"{label}: unparsed line {line.strip()!r}") from None
            if not math.isfinite(values[match.group(1)]):
                raise LutError(f"{label}: {line.strip()!r} is not finite")

    # sheet and end resistance, capacitance per um of length and fixed part, per width
    resistors = {}
    span = RES_LENGTHS[1] - RES_LENGTHS[0]
    for i, width in enumerate(RES_WIDTHS):
        short, long = (values.get(f"r{i}l{j}") for j in range(2))
        if short is None or long is None:
            raise LutError(f"{label}: no resistance printed for width {width:g} um")
        short_cap, long_cap = (values.get(f"rc{i}l{j}") for j in range(2))
        if short_cap is None or long_cap is None:
            raise LutError(f"{label}: no res_high_po capacitance printed for width {width:g} um")
        sheet = (long - short) / (span / width)
        cap_length = (long_cap - short_cap) / span
        resistors[width] = (sheet, short - sheet * RES_LENGTHS[0] / width, cap_length,
                            short_cap - cap_length * RES_LENGTHS[0])
    small, large = (values.get(f"c{i}") for i in range(2))
    if small is None or large is None:
        raise LutError(f"{label}: no MIM capacitance printed")

    # C = area density times w l plus edge density times 2 (w + l), from two squares
    a1, p1 = MIM_SIDES[0] ** 2, 4 * MIM_SIDES[0]
    a2, p2 = MIM_SIDES[1] ** 2, 4 * MIM_SIDES[1]
    edge = (large - small * a2 / a1) / (p2 - p1 * a2 / a1)
    area = (small - edge * p1) / a1
    return resistors, area, edge


def tables(device, corner, written, output, label):
    """Arrays of one device at one corner from the sweep files."""
    model = model_name(device)
    sign = polarity(device)
    vds, vgs = vds_axis(), vgs_axis()
    fine = round(VDS_FINE_STOP / VDS_FINE_STEP) + 1
    shape = (len(LENGTHS), len(FINGER_WIDTHS), len(VSB), vds.size, vgs.size)
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for k in range(len(VSB)):
        parts = []
        for name, rows in ((f"sweep{k}fine.raw", vds[:fine]), (f"sweep{k}coarse.raw", vds[fine:])):
            vectors = read_raw(written[name], f"{label} {name}")

            # the swept voltages must be the table's axes, point by point
            expected_nodes = (("v(d)", np.repeat(rows, vgs.size)),
                              ("v(g)", np.tile(vgs, rows.size)))
            for node, expected in expected_nodes:
                if node not in vectors:
                    raise LutError(f"{label}: {name} has no {node}")
                swept = sign * vectors[node]
                if swept.size != expected.size or \
                        not np.allclose(swept, expected, rtol=0, atol=1e-9):
                    raise LutError(f"{label}: {name} swept {node} over other values than the "
                                   f"table's axis")
            parts.append((name, rows.size, vectors))

        for i in range(len(LENGTHS)):
            for j, width in enumerate(FINGER_WIDTHS):
                for quantity in QUANTITIES:
                    key = f"@m.x{instance_name(i, j)}.m{model}[{quantity}]"
                    joined = []
                    for name, rows, vectors in parts:
                        if key not in vectors:
                            raise LutError(f"{label}: {name} has no {key}")
                        joined.append(vectors[key].reshape(rows, vgs.size))
                    values = np.concatenate(joined)
                    if quantity in MAGNITUDES:
                        values = np.abs(values)
                    if quantity in PER_WIDTH:
                        values = values / width
                    arrays[quantity][i, j, k] = values

    # junction capacitance per um2 of drain area and per um of drain perimeter
    vectors = read_raw(written["junction.raw"], f"{label} junction.raw")
    junction = {}
    for name in ("jarea", "jedge", "jbare"):
        key = f"@m.x{name}.m{model}[capbd]"
        if key not in vectors:
            raise LutError(f"{label}: junction.raw has no {key}")
        junction[name] = vectors[key]
    cj_area = (junction["jarea"] - junction["jbare"]) / JUNCTION["area"]
    cj_perimeter = (junction["jedge"] - junction["jbare"]) / JUNCTION["perimeter"]
    cj_gate_edge = junction["jbare"] / JUNCTION["w"]

    resistors, mim_area, mim_edge = passives(output, label)
    for name, values in list(arrays.items()) + [("cj_area", cj_area), ("cj_perimeter", cj_perimeter),
                                               ("cj_gate_edge", cj_gate_edge)]:
        if not np.all(np.isfinite(values)):
            raise LutError(f"{label}: {name} holds values that are not finite")
    meta = {"format": FORMAT, "device": device, "model": model, "polarity": sign,
            "corner": {"name": corner.name, "process": corner.process, "temp": corner.temp,
                       "vdd": corner.vdd, "res": corner.res, "cap": corner.cap},
            "library": str(kit.library_file())}
    contents = {name: values.astype(np.float32) for name, values in arrays.items()}
    contents.update({
        "l": np.array(LENGTHS), "w": np.array(FINGER_WIDTHS), "vsb": np.array(VSB),
        "vds": vds, "vgs": vgs,
        "junction_v": np.linspace(0, VDS_STOP, cj_area.size), "cj_area": cj_area,
        "cj_perimeter": cj_perimeter, "cj_gate_edge": cj_gate_edge,
        "res_w": np.array(RES_WIDTHS),
        "res_sheet": np.array([resistors[w][0] for w in RES_WIDTHS]),
        "res_end": np.array([resistors[w][1] for w in RES_WIDTHS]),
        "res_cap_length": np.array([resistors[w][2] for w in RES_WIDTHS]),
        "res_cap_end": np.array([resistors[w][3] for w in RES_WIDTHS]),
        "mim_area": np.array(mim_area), "mim_edge": np.array(mim_edge),
        "meta": np.array(json.dumps(meta, sort_keys=True)),
    })
    return contents


def table_path(root, device, corner_name):
    return Path(root) / FOLDER / device / f"{corner_name}.npz"


def run_one(device, corner, root, report=progress):
    """Sweep one device at one corner and write its table whole."""
    label = f"{device} at {corner.name}"
    started = time.monotonic()
    target = table_path(root, device, corner.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    run_folder = Path(root) / FOLDER / "runs" / f"{device}-{corner.name}"
    binary = [f"sweep{k}{part}.raw" for k in range(len(VSB)) for part in ("fine", "coarse")]
    binary += ["junction.raw"]
    try:
        output, written = kit.ngspice(deck(device, corner), label, folder=run_folder,
                                      binary=binary)
    except kit.KitError as error:
        raise LutError(str(error)) from None
    contents = tables(device, corner, written, output, label)
    for name in binary:
        (run_folder / name).unlink(missing_ok=True)

    # write through a temporary file, so a failed run never leaves half a table
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.stem}.", suffix=".npz")
    os.close(handle)
    try:
        np.savez(temporary, **contents)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    report(f"{label}: wrote {target.relative_to(root) if target.is_relative_to(root) else target} "
           f"in {time.monotonic() - started:.1f} s")
    return target


def run(devices, corners, root=".", report=progress, workers=WORKERS):
    """Tables of every device at every corner, side by side on the cores."""
    jobs = [(device, corner) for device in devices for corner in corners]
    for device in devices:
        check_device(device)
    report(f"{len(jobs)} sweeps on {min(workers, len(jobs))} workers")
    lock = threading.Lock()

    def locked(line):
        with lock:
            report(line)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = [pool.submit(run_one, device, corner, root, locked) for device, corner in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def plot(devices, corners, root=".", report=progress):
    """gm/ID, gm/gds and fT curves as PNG, at vds = 0.6 V, vsb = 0 and 10 um fingers."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from . import mos

    written = []
    for device in devices:
        for corner in corners:
            table = mos.Table.load(table_path(root, device, corner.name))
            figure, axes = plt.subplots(1, 3, figsize=(13, 4))
            for length in LENGTHS:
                curve = table.curve(vds=0.6, vsb=0.0, l=length, w=10.0)
                strong = curve["vgs"] > curve["vgs"][np.argmax(curve["gm_id"])]
                axes[0].plot(curve["vgs"], curve["gm_id"], label=f"L = {length:g} um")
                axes[1].plot(curve["gm_id"][strong], curve["gm_gds"][strong])
                axes[2].semilogy(curve["gm_id"][strong], curve["ft"][strong] / 1e9)
            axes[0].set(xlabel="|V_GS| (V)", ylabel="gm/ID (1/V)")
            axes[1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
            axes[2].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)")
            axes[0].legend(fontsize=7)
            for axis in axes:
                axis.grid(True, alpha=0.3)
            figure.suptitle(f"{device} at {corner.name} ({corner.describe()}), "
                            f"|V_DS| = 0.6 V, V_SB = 0, 10 um fingers")
            figure.tight_layout()
            target = Path(root) / FOLDER / device / f"{corner.name}.png"
            figure.savefig(target, dpi=90)
            plt.close(figure)
            report(f"wrote {target}")
            written.append(target)
    return written
