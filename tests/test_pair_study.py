# Up-conversion pair study

import re

import pytest

from atalaya import design, kit, mos, pair_study
from conftest import DESIGN, ROOT


@pytest.fixture(scope="module")
def drawn():
    return design.load(DESIGN, ROOT)


@pytest.fixture(scope="module")
def tt():
    return kit.locked_corners(DESIGN, ROOT)["tt"]


def test_deck_holds_every_pair_and_gate(drawn, tt):
    text = pair_study.transistor_deck(drawn, tt, 300e6, ROOT)
    devices = re.findall(r"^X(\S+) ", text, re.M)
    pairs = [name for name in devices if name.startswith(("us", "ux"))]
    gates = [name for name in devices if name.startswith("g")]
    drivers = [name for name in devices if name.startswith("drv")]
    print(f"\n  {len(pairs)} pair devices, {len(gates)} gate loads, {len(drivers)} drivers")
    assert len(pairs) == 32 and len(set(pairs)) == 32
    assert len(gates) == 8 * 6 and len(drivers) == 8

    # only path 0 is moved, by the input either side of VCM
    levels = dict(re.findall(r"^Vo(\d\w) o\d\w 0 (\S+)$", text, re.M))
    vcm = drawn["design"]["vcm"]
    assert float(levels["0p"]) == pytest.approx(vcm + pair_study.INPUT)
    assert float(levels["0n"]) == pytest.approx(vcm - pair_study.INPUT)
    assert all(float(levels[f"{path}{side}"]) == pytest.approx(vcm)
               for path in (1, 2, 3) for side in "pn")


def test_pairs_follow_the_path_cell():
    found = {name: (source, pin, first, second)
             for name, source, pin, first, second in pair_study.pairs()}
    assert found["us0p"] == ("o0p", "outp", 0, 5)
    assert found["ux0p"] == ("o0p", "outn", 4, 1)
    assert found["us3n"] == ("o3n", "outn", 3, 0)


def test_deck_without_the_netlist_fails(drawn, tt, tmp_path):
    with pytest.raises(pair_study.StudyError, match="make netlist"):
        pair_study.transistor_deck(drawn, tt, 300e6, tmp_path)


def test_variants_differ_and_unknown_is_refused(drawn, tt):
    tables = mos.Tables(ROOT)
    found = {variant: pair_study.model(drawn, tables, tt, 300e6, variant)
             for variant in pair_study.VARIANTS}
    print("\n  " + ", ".join(f"{name} {pair_study.db(value):.2f} dB" for name, value in found.items()))
    assert all(abs(value) > 0.1 for value in found.values())
    assert abs(found["outer"]) < abs(found["lumped"])
    assert abs(found["halves"]) < abs(found["outer"])
    with pytest.raises(pair_study.StudyError, match="nokit"):
        pair_study.model(drawn, tables, tt, 300e6, "nokit")


@pytest.mark.parametrize("clocks", ["3e8,x", "10e6", ""])
def test_bad_clocks_fail(clocks):
    with pytest.raises(pair_study.StudyError):
        pair_study.study(ROOT, "tt", clocks)
