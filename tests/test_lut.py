# atalaya lut

import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np
import pytest

from atalaya import kit, lut
from conftest import DESIGN, copy_project

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
BUILT = {}


def say(line):
    print(f"  {line}", flush=True)


def run_lut(root, *words):
    """Run atalaya lut as a user would, with the copy's own package first on the path."""
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", "atalaya.cli", "lut", *words, "--root", str(root)],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=300)


def build(factory):
    """The project copy with both tables at tt, built once however many modules ask."""
    if "root" not in BUILT:
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH, so no table can be built")
        root = copy_project(factory.mktemp("lut") / "project")
        started = time.monotonic()
        result = run_lut(root, "--device", ",".join(DEVICES), "--corners", "tt")
        print(result.stdout, result.stderr)
        assert result.returncode == 0, f"atalaya lut failed:\n{result.stderr}"
        say(f"built {', '.join(DEVICES)} at tt in {time.monotonic() - started:.1f} s")
        BUILT["root"] = root
    return BUILT["root"]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return build(tmp_path_factory)


@pytest.fixture(scope="module")
def locked(built):
    return kit.locked_corners(DESIGN, built)


# Corners

def test_process_name_selects_its_corner(locked):
    chosen = [corner.name for corner in kit.select(locked, "ss")]
    say(f"ss selects {chosen}")
    assert chosen == ["ss_hot"]


def test_selection_keeps_lock_order(locked):
    chosen = [corner.name for corner in kit.select(locked, "ff,tt")]
    say(f"ff,tt selects {chosen}")
    assert chosen == ["tt", "ff_cold"]
    assert [corner.name for corner in kit.select(locked, "tt,ff")] == ["tt", "ff_cold"]


def test_unknown_corner_names_the_locked_ones(locked):
    with pytest.raises(kit.KitError) as error:
        kit.select(locked, "tt,xx")
    say(f"refused: {error.value}")
    assert "'xx'" in str(error.value)
    for name in locked:
        assert name in str(error.value)


def test_limits_of_another_kit_are_refused(tmp_path, built):
    text = (built / "signoff" / f"{DESIGN}.limits.toml").read_text()
    assert 'kit = "sky130"' in text
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / f"{DESIGN}.limits.toml").write_text(
        text.replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="nokit") as error:
        kit.locked_corners(DESIGN, tmp_path)
    say(f"refused: {error.value}")


def test_cli_refuses_unknown_corner(project):
    result = run_lut(project, "--device", "nfet_01v8_lvt", "--corners", "xx")
    say(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "error" in result.stderr and "'xx'" in result.stderr
    assert not (project / "build" / "lut").exists()


# Devices

def test_device_missing_from_kit_is_refused(tmp_path, locked):
    with pytest.raises(lut.LutError, match="sky130_fd_pr__nfet_01v8_nokit") as error:
        lut.run(["nfet_01v8_nokit"], [locked["tt"]], tmp_path, report=say)
    say(f"refused: {error.value}")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("device", ["res_high_po", "cap_mim_m3_1", "nfet 01v8"])
def test_non_mos_device_is_refused(device):
    with pytest.raises(lut.LutError, match="not a MOS device") as error:
        lut.check_device(device)
    say(f"refused: {error.value}")


def test_kit_devices_are_accepted():
    for device in DEVICES:
        assert lut.check_device(device) == f"sky130_fd_pr__{device}"
    say(f"accepted {', '.join(DEVICES)}")


# Determinism

def test_second_build_gives_equal_arrays(tmp_path, built, locked):
    device = DEVICES[0]
    lut.run([device], [locked["tt"]], tmp_path, report=say)
    with np.load(lut.table_path(built, device, "tt")) as first, \
            np.load(lut.table_path(tmp_path, device, "tt")) as second:
        assert sorted(first.files) == sorted(second.files)
        for name in first.files:
            assert np.array_equal(first[name], second[name]), f"{name} differs between two builds"
        say(f"{len(first.files)} arrays of {device} at tt equal in both builds")


def test_plot_writes_curves(built, locked):
    written = lut.plot(["nfet_01v8_lvt"], [locked["tt"]], built, report=say)
    assert [path.name for path in written] == ["tt.png"]
    assert written[0].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# Sweep files

def test_vds_axis_joins_the_fine_and_coarse_steps():
    axis = lut.vds_axis()
    say(f"{axis.size} vds points: {axis[:3]} ... {axis[39:43]} ... {axis[-2:]}")
    assert axis.size == 61 and np.all(np.diff(axis) > 0)
    assert axis[40] == 0.5 and axis[41] == 0.55 and axis[-1] == 1.5


@pytest.fixture(scope="module")
def small_sweep(locked):
    """One nfet finger at one length and vsb, swept by the real deck, for damaging."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(lut, "LENGTHS", (0.5,))
        patch.setattr(lut, "FINGER_WIDTHS", (4.0,))
        patch.setattr(lut, "VSB", (0.0,))
        binary = ["sweep0fine.raw", "sweep0coarse.raw", "junction.raw"]
        output, written = kit.ngspice(lut.deck(DEVICES[0], locked["tt"]), "small sweep",
                                      binary=binary)
    say(f"small sweep: {sum(len(data) for data in written.values())} bytes of raw files")
    return output, written


def small_tables(locked, output, written):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(lut, "LENGTHS", (0.5,))
        patch.setattr(lut, "FINGER_WIDTHS", (4.0,))
        patch.setattr(lut, "VSB", (0.0,))
        return lut.tables(DEVICES[0], locked["tt"], written, output, "small")


def test_small_sweep_gives_the_full_vds_axis(locked, small_sweep):
    contents = small_tables(locked, *small_sweep)
    say(f"gds shape {contents['gds'].shape}, res_cap_length {contents['res_cap_length']}")
    assert contents["gds"].shape == (1, 1, 1, 61, 61)
    assert np.array_equal(contents["vds"], lut.vds_axis())
    assert np.all(contents["res_cap_length"] > 0) and np.all(contents["res_cap_end"] > 0)


def test_sweep_over_other_voltages_is_refused(locked, small_sweep, monkeypatch):
    monkeypatch.setattr(lut, "VDS_FINE_STEP", 0.025)
    monkeypatch.setattr(lut, "VDS_FINE_STOP", 1.0)
    with pytest.raises(lut.LutError, match="swept v\\(d\\)") as error:
        small_tables(locked, *small_sweep)
    say(f"refused: {error.value}")


def test_truncated_sweep_file_is_refused(locked, small_sweep):
    output, written = small_sweep
    damaged = dict(written, **{"sweep0coarse.raw": written["sweep0coarse.raw"][:-8]})
    with pytest.raises(lut.LutError, match="bytes of data") as error:
        small_tables(locked, output, damaged)
    say(f"refused: {error.value}")


def test_sweep_without_a_quantity_is_refused(locked, small_sweep, monkeypatch):
    monkeypatch.setattr(lut, "QUANTITIES", lut.QUANTITIES + ("cbb",))
    with pytest.raises(lut.LutError, match="has no .*\\[cbb\\]") as error:
        small_tables(locked, *small_sweep)
    say(f"refused: {error.value}")


# Passives

def passive_output(capacitance=lambda width, length: 1e-16 * width * (length + 2.08)):
    """Printed lines as the deck gives them, resistors of 300 ohm a square."""
    lines = []
    for i, width in enumerate(lut.RES_WIDTHS):
        for j, length in enumerate(lut.RES_LENGTHS):
            lines.append(f"lut r{i}l{j} = {300 * length / width + 500:.9g}")
            lines.append(f"lut rc{i}l{j} = {capacitance(width, length):.9E}")
    lines += ["lut c0 = 2.06045E-13", "lut c1 = 1.81805E-12"]
    return "\n".join(lines) + "\n"


def test_resistor_capacitance_is_split_by_length():
    resistors, _, _ = lut.passives(passive_output(), "printed")
    for width in lut.RES_WIDTHS:
        sheet, end, per_length, fixed = resistors[width]
        say(f"{width:g} um: {sheet:.1f} ohm/sq, {end:.1f} ohm, {per_length * 1e18:.3f} aF/um, "
            f"{fixed * 1e18:.3f} aF")
        assert sheet == pytest.approx(300, rel=1e-6) and end == pytest.approx(500, rel=1e-6)
        assert per_length == pytest.approx(1e-16 * width, rel=1e-5)
        assert fixed == pytest.approx(2.08e-16 * width, rel=1e-5)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("lut rc2l1 = ", "lut rc2lx = "), "no res_high_po capacitance"),
    (lambda text: re.sub(r"lut rc0l0 = \S+", "lut rc0l0 = nan", text), "not finite"),
    (lambda text: re.sub(r"lut rc1l1 = \S+", "lut rc1l1 = -inf", text), "not finite"),
    (lambda text: text.replace("lut rc3l0 = ", "lut rc3l0 = 0x"), "unparsed line"),
], ids=["missing", "nan", "infinite", "garbled"])
def test_bad_resistor_capacitance_line_is_refused(change, says):
    with pytest.raises(lut.LutError, match=says) as error:
        lut.passives(change(passive_output()), "printed")
    say(f"refused: {error.value}")
