# atalaya lut

import os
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
