# Planted faults of the filter

import re
import subprocess

import pytest

from atalaya import design as design_file
from atalaya import kit, mos, npath
from conftest import DESIGN, ROOT, copy_project

FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


def patched(tmp_path, name):
    """A copy of the project with one fault's patch applied, as sign-off plants it."""
    root = copy_project(tmp_path / "project")
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=root, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return root


@pytest.fixture(scope="module")
def tables():
    return mos.Tables(ROOT)


@pytest.fixture(scope="module")
def corners():
    return kit.locked_corners(DESIGN, ROOT)


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    print(f"\n  {patch.name}: {first}")
    assert first.startswith("Deliberate test bug")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_rf_half_halves_the_time_constant(tmp_path, tables, corners, corner):
    # expect RF CF of the patched design to be half the clean one, with CF untouched
    clean = npath.corner_values(design_file.load(DESIGN, ROOT), tables, corners[corner])
    faulty = npath.corner_values(design_file.load(DESIGN, patched(tmp_path, "rf_half")), tables,
                                 corners[corner])
    ratio = faulty["rf"] * faulty["cf"] / (clean["rf"] * clean["cf"])
    print(f"\n  {corner}: RF {clean['rf'] / 1e3:.2f} to {faulty['rf'] / 1e3:.2f} kOhm, "
          f"CF {clean['cf'] * 1e12:.3f} pF kept, RF CF ratio {ratio:.6f}")
    assert faulty["cf"] == clean["cf"]
    assert ratio == pytest.approx(0.5, rel=1e-9)


def test_weight_half_sets_the_side_weight_near_one_half(tmp_path, tables, corners):
    # expect the side branch, switch included, at about twice the weight-1 branch
    for name, root in (("clean", ROOT), ("weight_half", patched(tmp_path, "weight_half"))):
        values = npath.corner_values(design_file.load(DESIGN, root), tables, corners["tt"])
        weight = (values["r1"] + values["ron"]) / (values["r_side"] + values["ron_side"])
        print(f"\n  {name}: side weight {weight:.4f}")
        expected = 0.5 if name == "weight_half" else 2 ** -0.5
        assert weight == pytest.approx(expected, rel=0.03)


def test_weight_half_misses_the_design_row_in_the_model(tmp_path, tables, corners):
    # expect the model's HR3 of the faulted filter well under the 40 dB of hr3_design
    design = design_file.load(DESIGN, patched(tmp_path, "weight_half"))
    corner = corners["tt"]
    macro = npath.macromodel(design, tables, corner, design["npath"]["fclk"])
    model = npath.Model(npath.corner_values(design, tables, corner), macro, design["npath"]["fclk"])
    rejection = model.rejection(3)
    print(f"\n  weight_half at tt: HR3 {rejection:.2f} dB in the model")
    assert rejection < 35


@pytest.mark.parametrize("side, refused, ceiling", [(24, False, None), (27, False, 30.5), (28, True, None)],
                         ids=["24 side units kept", "27 side units kept", "28 side units refused"])
def test_sizing_near_the_rejection_row(tmp_path, monkeypatch, side, refused, ceiling):
    # expect 24 side units (weight 0.50) to be kept, as the schematic's 31.1 dB to 31.8 dB allow,
    # 27 (weight 0.44) to pass just above 30 dB after RF and CF are sized again, and 28 to be
    # refused with the corner, figure and row named
    root = copy_project(tmp_path / "project")
    (root / "build").symlink_to(ROOT / "build", target_is_directory=True)
    monkeypatch.setattr(npath, "UNITS", (12, side))
    request = npath.Request(fclk=300e6, gain_db=10.0, bw=8e6)
    command = "atalaya size npath --fclk 300e6 --gain 10 --bw 8e6"
    if not refused:
        _, predictions, _ = npath.run_size(DESIGN, root, request, command)
        least = min(figures["hr3_db"] for figures in predictions.values())
        print(f"\n  {side} side units: kept, least HR3 {least:.2f} dB")
        assert least >= 30
        assert ceiling is None or least < ceiling
        return
    before = (root / "designs" / DESIGN / "design.toml").read_bytes()
    with pytest.raises(npath.NpathError) as refusal:
        npath.run_size(DESIGN, root, request, command)
    print(f"\n  {side} side units: {refusal.value}")
    found = re.search(r"HR3 (\S+) at (\w+), under the 30 ", str(refusal.value))
    assert found, str(refusal.value)
    assert float(found[1]) < 30
    assert (root / "designs" / DESIGN / "design.toml").read_bytes() == before
