# Substitution study

import re

import pytest

from atalaya import design, kit, mos, npath
from atalaya import filter as filter_cell
from atalaya import study, substitution
from atalaya.substitution import CASES, SubstitutionError
from atalaya.tone_study import deck_body
from conftest import DESIGN, ROOT, copy_project

NAMES = ("npath300", "bias", "driver", "path", "ota", "branch_side", "branch")
NETLIST = filter_cell.cell(design.load(DESIGN, ROOT)).netlist()
VDD = 1.5


def say(line):
    print(f"  {line}", flush=True)


@pytest.fixture(scope="module")
def corner_setup():
    data = design.load(DESIGN, ROOT)
    tables = mos.Tables(ROOT)
    corner = kit.locked_corners(DESIGN, ROOT)["tt"]
    return data, tables, corner


@pytest.fixture(scope="module")
def values(corner_setup):
    data, tables, corner = corner_setup
    return substitution.Values(corner.vdd, 300e6, npath.macromodel(data, tables, corner, 300e6),
                               substitution.switch_values(data, tables, corner))


def blocks(netlist):
    found = {}
    for name in NAMES:
        start, end = substitution.subcircuit(netlist, name)
        found[name] = netlist[start:end]
    return found


def outside(netlist):
    return re.sub(r"^\.subckt .*?^\.ends.*?$", "", netlist, flags=re.M | re.S)


def expected_cells(case):
    cells = set()
    if case.drivers:
        cells.add("driver")
    if case.down:
        cells.update(("branch", "branch_side"))
    if case.up:
        cells.add("path")
    if case.ota:
        cells.add("ota")
    return cells


# Substitutions

@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_each_case_replaces_exactly_its_subcircuits(case, values):
    # expect the case's cells changed and every other block and line byte for byte
    edited = substitution.substitute(NETLIST, case, values)
    before, after = blocks(NETLIST), blocks(edited)
    changed = {name for name in NAMES if before[name] != after[name]}
    say(f"case {case.number} {case.name}: {', '.join(sorted(changed)) or 'nothing'} replaced")
    assert changed == expected_cells(case)
    assert outside(edited) == outside(NETLIST)

    # switch groups keep their resistors and capacitors in order, and lose every NMOS
    for name in changed & set(substitution.GROUPS):
        kept = [line for line in before[name].splitlines() if substitution.NFET_MODEL not in line]
        now = [line for line in after[name].splitlines() if line in kept]
        assert now == kept
        assert substitution.NFET_MODEL not in after[name]
        switches = re.findall(r"^S\S+ ", after[name], re.M)
        assert len(switches) == substitution.GROUPS[name]["switches"]


def test_ideal_driver_is_a_unity_buffer(values):
    edited = substitution.substitute(NETLIST, CASES[1], values)
    block = blocks(edited)["driver"]
    say(block.replace("\n", " / "))
    assert re.search(r"^Ebuffer out vss in vss 1$", block, re.M)
    assert substitution.NFET_MODEL not in block


def test_macromodel_keeps_the_ota_ports(values):
    edited = substitution.substitute(NETLIST, CASES[5], values)
    block = blocks(edited)["ota"]
    say(block.splitlines()[0])
    assert block.splitlines()[0].split()[2:] == list(substitution.OTA_PORTS)
    assert f"Rop outp vcm {values.macro.rout:.6g}" in block
    assert f"Gop vss outp xp vss {values.macro.gm:.6g}" in block


def test_missing_subcircuit_fails(values):
    netlist = re.sub(r"^\.subckt driver .*?^\.ends driver\n", "", NETLIST, flags=re.M | re.S)
    with pytest.raises(SubstitutionError, match="no subckt driver"):
        substitution.substitute(netlist, CASES[1], values)
    say("a netlist without the driver is refused")


def test_doubled_subcircuit_fails(values):
    start, end = substitution.subcircuit(NETLIST, "path")
    netlist = NETLIST + NETLIST[start:end] + "\n"
    with pytest.raises(SubstitutionError, match="subckt path 2 times"):
        substitution.substitute(netlist, CASES[4], values)
    say("a netlist with path twice is refused")


def test_changed_switch_count_fails(values):
    netlist = re.sub(r"^Xmxn .*\n", "", NETLIST, count=1, flags=re.M)
    with pytest.raises(SubstitutionError, match="3 NMOS switches"):
        substitution.substitute(netlist, CASES[3], values)


# Values of the ideal switches

def test_switch_values_come_from_corner_values(corner_setup, values):
    data, tables, corner = corner_setup
    model = npath.corner_values(data, tables, corner)
    switches = values.switches
    say(", ".join(f"{name} {cell['ron']:.1f} ohm" for name, cell in switches.items()))
    assert switches["branch"]["ron"] == model["ron"]
    assert switches["branch_side"]["ron"] == model["ron_side"]
    assert switches["path"]["ron"] == model["ron_up"] / 2

    # the terminal capacitances add up to the model's pin and path loads
    pins = 2 * npath.PATHS * (switches["branch"]["terminal"] + 2 * switches["branch_side"]["terminal"])
    assert pins == pytest.approx(model["pin_cap"], rel=1e-12)
    assert 2 * switches["path"]["terminal"] == pytest.approx(model["o_cap"], rel=1e-12)

    # and the deck carries them
    edited = substitution.substitute(NETLIST, CASES[6], values)
    for name, cell in switches.items():
        found = re.search(rf"^\.model ideal_{name} sw vt=0.75 vh=0 ron=(\S+) ", edited, re.M)
        assert float(found[1]) == pytest.approx(cell["ron"], rel=1e-5)


# Driver edges

def trapezoid(times, rise_start, rise, fall_start, fall):
    """0 V to VDD and back, straight ramps of the given full lengths."""
    values = []
    for time in times:
        if time < rise_start:
            values.append(0.0)
        elif time < rise_start + rise:
            values.append(VDD * (time - rise_start) / rise)
        elif time < fall_start:
            values.append(VDD)
        elif time < fall_start + fall:
            values.append(VDD * (1 - (time - fall_start) / fall))
        else:
            values.append(0.0)
    return values


def grid(stop, step=0.1e-12):
    return [k * step for k in range(round(stop / step) + 1)]


def test_edges_of_a_known_waveform():
    # input ramps of 1 ps at 1 ns and 3 ns; output ramps of 100 ps and 60 ps, delays 50 and 70 ps
    times = grid(4e-9)
    inputs = trapezoid(times, 1e-9, 1e-12, 3e-9, 1e-12)

    # place each output ramp so that its midpoint lies the delay after the input's midpoint
    rising, falling = 1e-9 + 0.5e-12 + 50e-12, 3e-9 + 0.5e-12 + 70e-12
    outputs = trapezoid(times, rising - 50e-12, 100e-12, falling - 30e-12, 60e-12)
    timing = substitution.driver_edges(times, inputs, outputs, VDD)
    say(", ".join(f"{key} {value * 1e12:.2f} ps" for key, value in timing.items()))
    assert timing["rise"] == pytest.approx(80e-12, abs=0.05e-12)
    assert timing["fall"] == pytest.approx(48e-12, abs=0.05e-12)
    assert timing["rise_delay"] == pytest.approx(50e-12, abs=0.05e-12)
    assert timing["fall_delay"] == pytest.approx(70e-12, abs=0.05e-12)


def test_edges_fail_without_a_crossing():
    times = grid(4e-9, 1e-12)
    inputs = trapezoid(times, 1e-9, 1e-12, 3e-9, 1e-12)
    outputs = [0.6] * len(times)
    with pytest.raises(SubstitutionError, match="no whole rising edge"):
        substitution.driver_edges(times, inputs, outputs, VDD)
    say("an output that never crosses is refused")


def test_edges_fail_short_of_the_upper_level():
    # an output that rises to 80% only makes no whole 10-90% edge
    times = grid(4e-9, 1e-12)
    inputs = trapezoid(times, 1e-9, 1e-12, 3e-9, 1e-12)
    outputs = [0.8 * value for value in trapezoid(times, 1.05e-9, 100e-12, 3.05e-9, 100e-12)]
    with pytest.raises(SubstitutionError, match="no whole rising edge"):
        substitution.driver_edges(times, inputs, outputs, VDD)


def pulse_of(line, period, edge):
    """Levels, delay, ramps and width of a Vph line, its braced expressions evaluated."""
    arguments = re.search(r"pulse\((.*)\)", line)[1].split()
    names = {"period": period, "edge": edge, "vdd": VDD}
    return [eval(word.strip("{}"), {}, names) for word in arguments]


def waveform(times, first, second, delay, lead, trail, width, period):
    values = []
    for time in times:
        local = (time - delay) % period
        if local < lead:
            values.append(first + (second - first) * local / lead)
        elif local < lead + width:
            values.append(second)
        elif local < lead + width + trail:
            values.append(second + (first - second) * (local - lead - width) / trail)
        else:
            values.append(first)
    return values


@pytest.mark.parametrize("phase", [0, 3, 4, 7])
def test_phase_sources_carry_the_measured_driver(phase):
    # expect each phase source, against the emitted one, to give back the timing it was made from
    _, body = deck_body(ROOT, "gain")
    period, edge = 1 / 500e6, 1 / 500e6 / 200
    timing = {"rise": 250e-12, "fall": 160e-12, "rise_delay": 255e-12, "fall_delay": 370e-12}
    edited = substitution.bench(body, 500e6, substitution.phase_lines(timing, "test"))
    old = re.search(rf"^Vph{phase} .*$", body, re.M)[0]
    new = re.search(rf"^Vph{phase} .*$", edited, re.M)[0]
    times = grid(3 * period, 0.2e-12)
    inputs = waveform(times, *pulse_of(old, period, edge))
    outputs = waveform(times, *pulse_of(new, period, edge))
    found = substitution.driver_edges(times, inputs, outputs, VDD)
    say(f"phase {phase}: " + ", ".join(f"{key} {value * 1e12:.2f} ps" for key, value in found.items()))
    for key, value in timing.items():
        assert found[key] == pytest.approx(value, abs=0.3e-12)


def test_balanced_drivers_take_one_delay():
    measured = {"rise": 250e-12, "fall": 160e-12, "rise_delay": 255e-12, "fall_delay": 370e-12}
    sharp = substitution.driver_timing(measured, "sharp")
    balanced = substitution.driver_timing(measured, "balanced")
    assert sharp["rise"] / substitution.RAMP == pytest.approx(substitution.SHARP_EDGE)
    assert sharp["fall_delay"] == measured["fall_delay"]
    assert balanced["rise_delay"] == balanced["fall_delay"] == pytest.approx(312.5e-12)


# Testbench

def test_bench_changes_only_its_clock_phases_and_record():
    _, body = deck_body(ROOT, "gain")
    timing = {"rise": 40e-12, "fall": 30e-12, "rise_delay": 50e-12, "fall_delay": 45e-12}
    edited = substitution.bench(body, 500e6, substitution.phase_lines(timing, "test"), "g0")
    assert re.search(r"^\.param fclk=500000000$", edited, re.M)
    assert re.search(r"^save .* ph0 xdut\.g0$", edited, re.M)
    assert re.search(r"^wrdata driver\.txt drive_in drive_out$", edited, re.M)
    assert len(re.findall(r"^Vph\d ", edited, re.M)) == 8

    # every other line of the testbench is kept
    kept = [line for line in body.splitlines()
            if not re.match(r"(\.param fclk=|Vph\d |save )", line)]
    assert [line for line in edited.splitlines() if line in kept] == kept
    say(f"{len(kept)} lines kept")


def test_bench_without_its_clock_fails():
    _, body = deck_body(ROOT, "gain")
    with pytest.raises(SubstitutionError, match="0 .param fclk lines"):
        substitution.bench(body.replace(".param fclk=", ".param clock="), 300e6)


def test_driven_net_is_the_line_of_ph0():
    assert substitution.driven_net(NETLIST) == "g0"


def test_unknown_case_fails():
    with pytest.raises(SubstitutionError, match="unknown case 'fast'"):
        substitution.pick_cases("1,fast")
    assert [case.number for case in substitution.pick_cases("model,2")] == [2, 7]


# Failures

def test_missing_run_files_fail_the_measurement(tmp_path):
    gain = substitution.post_module()
    with pytest.raises(gain.PostError):
        substitution.measure(tmp_path, 300e6, gain)


def test_failed_case_prints_its_reason_and_fails_the_command(tmp_path, monkeypatch, capsys):
    # a copy of the project whose ngspice always fails, so that every case must fail
    root = copy_project(tmp_path / "project")
    (root / "build" / "netlist").mkdir(parents=True)
    (root / "build" / "netlist" / "npath300.spice").write_text(NETLIST)
    (root / "build" / "lut").symlink_to(ROOT / "build" / "lut")

    def refuse(deck, label, **arguments):
        raise kit.KitError(f"{label}: ngspice reported: timestep too small")

    monkeypatch.setattr(substitution.kit, "ngspice", refuse)
    status = study.main(["substitution", "--root", str(root), "--clocks", "300e6",
                         "--cases", "1,6"])
    table = capsys.readouterr().out
    say(table.splitlines()[4])
    assert status == 1
    rows = [line for line in table.splitlines() if line.startswith("| 1 ") or line.startswith("| 6 ")]
    assert len(rows) == 4
    for row in rows[:2]:
        cells = [part.strip() for part in row.split("|")[1:-1]]
        assert cells[2].startswith("failed: ") and "timestep too small" in cells[2]
        assert cells[3] == cells[5] == cells[6] == ""
