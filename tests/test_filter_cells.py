# Filter cells on the schematic

import re
from pathlib import Path

from atalaya import design, filter as filter_cell, path as path_cell
from conftest import DESIGN, ROOT, copy_project, run_emit, snapshot

FILES = ["xschem/branch.sch", "xschem/branch_side.sch", "xschem/driver.sch", "xschem/path.sch",
         "xschem/npath300.sch", "xschem/npath300.sym", "benches/gain.sp"]


def say(line):
    print(f"  {line}", flush=True)


def emitted(root):
    result = run_emit(root)
    assert result.returncode == 0, result.stderr
    return {name: (root / "designs" / DESIGN / name).read_bytes() for name in FILES}


def test_emission_is_deterministic_and_current(tmp_path):
    first = emitted(copy_project(tmp_path / "first"))
    second = emitted(copy_project(tmp_path / "second"))
    for name in FILES:
        say(f"{name}: {len(first[name])} bytes")
        assert first[name] == second[name], f"{name} differs between two runs"
        assert (ROOT / "designs" / DESIGN / name).read_bytes() == first[name], f"{name} is stale"


def test_design_without_npath_writes_nothing(tmp_path):
    root = copy_project(tmp_path / "project")
    file = root / "designs" / DESIGN / "design.toml"
    file.write_text(re.sub(r"\n\[npath\].*", "\n", file.read_text(), flags=re.S))
    before = snapshot(root / "designs")
    result = run_emit(root)
    say(result.stderr.strip())
    assert result.returncode != 0
    assert "run atalaya size npath first" in result.stderr
    assert snapshot(root / "designs") == before


def test_netlist_holds_each_subcircuit_once():
    cell = filter_cell.cell(design.load(DESIGN, ROOT))
    names = re.findall(r"^\.subckt (\S+)", cell.netlist(), re.M)
    say(f"subcircuits: {', '.join(names)}")
    assert sorted(names) == sorted(["ota", "bias", "branch", "branch_side", "driver", "path",
                                    "npath300"])
    assert names[-1] == "npath300"


def test_path_takes_its_phases_in_order():
    # path p gets phases p - 1, p, p + 1 and their complements p + 3, p + 4, p + 5
    cell = filter_cell.cell(design.load(DESIGN, ROOT))
    for device in cell.devices:
        if device.name.startswith("path"):
            p = int(device.name[-1])
            gates = [device.nets[port] for port in ("pa", "pb", "pc", "pan", "pbn", "pcn")]
            expected = [f"g{(p + offset) % 8}" for offset in (-1, 0, 1, 3, 4, 5)]
            say(f"{device.name}: {' '.join(gates)}")
            assert gates == expected


def test_up_conversion_pairs_open_one_window_each():
    # straight while pb and pcn are high (phases p and p + 5), crossed while pbn and pc are
    cell = path_cell.cell(design.load(DESIGN, ROOT))
    gates = {device.name: device.nets["g"] for device in cell.devices if device.name.startswith("mu")}
    say(str(gates))
    assert gates == {"muspa": "pb", "muspb": "pcn", "musna": "pb", "musnb": "pcn",
                     "muxpa": "pbn", "muxpb": "pc", "muxna": "pbn", "muxnb": "pc"}


def test_psrr_offset_is_a_whole_fraction_of_fclk():
    # expect exactly 3 MHz at 300 MHz, and the whole fraction nearest 3 MHz at 200 MHz
    drawn = design.load(DESIGN, ROOT)
    for fclk, periods in ((300e6, 100), (200e6, 67)):
        shifted = dict(drawn, npath=dict(drawn["npath"], fclk=fclk))
        context = filter_cell.bench_context(shifted, "psrr")
        offset = context["offset_mhz"] * 1e6
        say(f"fclk {fclk / 1e6:g} MHz: ripple offset {offset / 1e6:.4f} MHz, "
            f"{context['ripple_periods']} periods a window")
        assert offset == fclk / periods
        assert context["ripple_periods"] == periods + 2 * filter_cell.PSRR_BENCH["shift_periods"]
