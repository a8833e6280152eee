# Warm start of the gain testbench

import copy
import math
import re
import shutil
import tomllib

import numpy as np
import pytest

from atalaya import design as design_file
from atalaya import kit, lut, mos, npath, warm
from atalaya.tone_study import deck_body

from conftest import CASES, DESIGN, ROOT

with open(CASES / "warm_cases.toml", "rb") as handle:
    CASE = tomllib.load(handle)
COMMAND = "atalaya emit --design npath300"
VCM = 0.5


def say(line):
    print(f"  {line}", flush=True)


@pytest.fixture(scope="module")
def hand():
    """The hand-sized filter's periodic model."""
    entry = CASE["model"]
    macro = npath.Macromodel(**{key: entry[key] for key in ("gm", "rout", "cout", "cin", "pole")})
    return npath.Model(dict(entry["values"]), macro, entry["fclk"])


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN, ROOT)


def split(design):
    units = int(design["npath"]["resistors"]["units"][1])
    return (units // 2) / units


def rendered(hand):
    return warm.render(warm.levels(hand, VCM), "tt", CASE["model"]["fclk"], VCM, COMMAND)


# Node names

def test_names_are_42_and_each_once():
    mapping = warm.names()
    bench = list(mapping.values())
    say(f"{len(mapping)} model nodes to {len(set(bench))} testbench nodes")
    assert len(mapping) == 42
    assert len(set(bench)) == 42
    assert {"inp", "inn"} <= set(bench)
    for path in range(4):
        for node in ("vgp", "vgn", "op", "on"):
            assert f"xdut.xpath{path}.{node}" in bench
        for branch in ("xba", "xbb", "xbc"):
            assert {f"xdut.xpath{path}.{branch}.mp", f"xdut.xpath{path}.{branch}.mn"} <= set(bench)


def test_model_sides_map_to_the_same_sides():
    mapping = warm.names()
    assert mapping["vg0p"] == "xdut.xpath0.vgp" and mapping["vg0n"] == "xdut.xpath0.vgn"
    assert mapping["o3p"] == "xdut.xpath3.op" and mapping["o3n"] == "xdut.xpath3.on"
    assert mapping["m1-1p"] == "xdut.xpath1.xba.mp"
    assert mapping["m10n"] == "xdut.xpath1.xbb.mn"
    assert mapping["m21p"] == "xdut.xpath2.xbc.mp"


def test_every_name_is_a_node_of_the_model(hand):
    missing = set(warm.names()) - set(hand.network.nodes)
    assert not missing


def test_drawing_matches_the_model(design):
    warm.check_drawing(design, split(design))
    say(f"drawn side branches split at {split(design):.4f}, as the model")


@pytest.mark.parametrize("units", [-1, 1])
def test_midpoint_one_unit_off_is_refused(design, units):
    count = int(design["npath"]["resistors"]["units"][1])
    with pytest.raises(warm.WarmError, match="branch_side: mp sits"):
        warm.check_drawing(design, (count // 2 + units) / count)


def test_odd_driver_is_refused(design):
    changed = copy.deepcopy(design)
    changed["npath"]["driver"]["stages"] = 3
    with pytest.raises(warm.WarmError, match="odd number of stages"):
        warm.check_drawing(changed, split(design))


def test_string_that_closes_on_itself_is_refused():
    from atalaya.circuit import Cell, RES
    ring = Cell("ring", ["a"])
    for k, (first, second) in enumerate((("a", "b"), ("b", "c"), ("c", "a"))):
        ring.add(f"r{k}", RES, (first, second, "vss"), {"w": 1, "l": 1})
    with pytest.raises(warm.WarmError, match="closes on itself"):
        warm.string(ring, "a")


# Values

def test_state_with_a_node_dropped_fails(hand):
    values = warm.levels(hand, VCM)
    for name in ("inp", "xdut.xpath3.xbc.mn"):
        dropped = {key: value for key, value in values.items() if key != name}
        with pytest.raises(warm.WarmError, match=f"lacks {re.escape(name)} "):
            warm.checked(dropped)


def test_state_with_an_extra_node_fails(hand):
    values = dict(warm.levels(hand, VCM), **{"xdut.xpath4.op": VCM})
    with pytest.raises(warm.WarmError, match="has xdut.xpath4.op beyond"):
        warm.checked(values)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, True, "0.5", None])
def test_state_with_a_value_not_finite_fails(hand, value):
    values = dict(warm.levels(hand, VCM), **{"xdut.xpath1.vgn": value})
    with pytest.raises(warm.WarmError, match="xdut.xpath1.vgn .* not a finite voltage"):
        warm.checked(values)


@pytest.mark.parametrize("vdd", [1.35, 1.65])
def test_levels_follow_the_corner_supply(design, hand, vdd):
    low = kit.Corner("low", "tt", 27, 1.5)
    moved = kit.Corner("moved", "tt", 27, vdd)
    vcm = warm.common_mode(design, moved)
    assert vcm == pytest.approx(design["design"]["vcm"] * vdd / design["design"]["vdd"])
    assert warm.common_mode(design, low) == pytest.approx(0.5)
    base, shifted = warm.levels(hand, 0.5), warm.levels(hand, vcm)
    for name in base:
        assert shifted[name] - base[name] == pytest.approx(vcm - 0.5, abs=1e-12)
    say(f"vdd {vdd} V gives VCM {vcm:.4f} V at every node")


def test_levels_are_the_model_nodes_of_the_sine(hand):
    starts, _ = hand.solver.steady_state(2 * math.pi * hand.fclk)
    nodes = hand.network.nodes
    values = warm.levels(hand, VCM)
    for model_name, bench_name in warm.names().items():
        expected = VCM + (warm.AMPLITUDE * starts[0][nodes.index(model_name)]).imag
        assert values[bench_name] == pytest.approx(expected, abs=1e-15)


def test_sign_of_the_outputs(hand):
    # Path 0 takes pinp to vgp over intervals 0 to 3, where the sine is positive. The model's
    # OTA lifts o p as vg p rises, so op - on must come out positive and the largest there.
    values = warm.levels(hand, VCM)
    spans = [values[f"xdut.xpath{path}.op"] - values[f"xdut.xpath{path}.on"] for path in range(4)]
    say("op - on of paths 0 to 3: " + ", ".join(f"{value * 1e3:+.2f} mV" for value in spans))
    assert spans[0] > 0
    assert spans[0] == max(spans)

    # the same through the model's own nodes, and flipped with the input
    starts, _ = hand.solver.steady_state(2 * math.pi * hand.fclk)
    nodes = hand.network.nodes
    own = (starts[0][nodes.index("o0p")] - starts[0][nodes.index("o0n")]).imag
    assert math.copysign(1, own) == math.copysign(1, spans[0])
    flipped = warm.levels(hand, VCM, amplitude=-warm.AMPLITUDE)
    assert flipped["xdut.xpath0.op"] - flipped["xdut.xpath0.on"] == pytest.approx(-spans[0])


# .ic files

def test_rendered_file_parses_back(hand):
    values = warm.levels(hand, VCM)
    text = rendered(hand)
    lines = text.splitlines()
    assert lines[1].startswith(f"* Generated by {COMMAND}")
    assert sum(line.startswith(".ic ") for line in lines) == 42
    back = warm.parse(text)
    worst = max(abs(back[name] - values[name]) for name in values)
    say(f"parsed back within {worst * 1e9:.1f} nV")
    assert worst <= 0.5e-7 + 1e-12


def test_render_refuses_a_short_state(hand):
    values = warm.levels(hand, VCM)
    del values["inn"]
    with pytest.raises(warm.WarmError, match="lacks inn"):
        warm.render(values, "tt", 300e6, VCM, COMMAND)


@pytest.mark.parametrize("case", CASE["garbled"], ids=lambda case: case["name"])
def test_garbled_file_fails(hand, case):
    edited, count = re.subn(case["pattern"], case["replacement"], rendered(hand))
    assert count == 1, f"case {case['name']}: pattern matched {count} times"
    with pytest.raises(warm.WarmError) as error:
        warm.parse(edited, "case")
    say(str(error.value))
    assert case["says"] in str(error.value)


def test_file_names():
    assert warm.file_name("tt", 300e6) == "tt_300mhz.ic"
    assert warm.file_name("ss_hot", 100e6) == "ss_hot_100mhz.ic"


# Emission

def small_root(tmp_path):
    for relative in (f"designs/{DESIGN}/design.toml", f"signoff/{DESIGN}.limits.toml"):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, tmp_path / relative)
    return tmp_path


def test_no_tables_renders_nothing_and_says_so(tmp_path):
    root = small_root(tmp_path)
    lines = []
    assert warm.outputs(DESIGN, root, COMMAND, lines.append) == {}
    say(lines[0])
    assert "not rendered; run make size first" in lines[0]


def test_some_tables_missing_fails(tmp_path):
    root = small_root(tmp_path)
    table = lut.table_path(root, npath.NFET_DEVICE, "tt")
    table.parent.mkdir(parents=True)
    table.write_bytes(b"")
    with pytest.raises(warm.WarmError, match="missing beside the other tables"):
        warm.outputs(DESIGN, root, COMMAND, print)


def test_committed_file_is_the_model_state(design):
    # needs the tables of make size, as CI has them before the tests
    corner = kit.locked_corners(DESIGN, ROOT)["tt"]
    file = ROOT / warm.folder(DESIGN) / warm.file_name("tt", 300e6)
    committed = warm.parse(file.read_text(), str(file))
    fresh = warm.state(design, mos.Tables(ROOT), corner, 300e6)
    worst = max(abs(fresh[name] - committed[name]) for name in fresh)
    say(f"{file.name} within {worst * 1e9:.1f} nV of the model")
    assert worst <= 0.5e-7 + 1e-12, f"{file} is stale; run {COMMAND}"


# Study

def test_study_deck_sets_every_node_once(hand):
    _, body = deck_body(ROOT, "gain")
    values = warm.levels(hand, VCM)
    text = warm.study_deck(body, 50, 300e6, 1.5, values)
    assert ".param settle={ceil(50e-9*fclk)*period}" in text
    assert "ceil(300e-9" not in text
    for name in values:
        assert len(re.findall(rf"(?m)^\.ic v\({re.escape(name)}\)=", text)) == 1, name
    assert not re.search(r"(?m)^\.ic v\(inp\)=\S+ v\(inn\)", text)
    assert f"wrdata {warm.NODES_FILE} " in text


def test_cold_deck_keeps_its_own_pins_line():
    _, body = deck_body(ROOT, "gain")
    text = warm.study_deck(body, 300, 300e6, 1.5)
    assert len(re.findall(r"(?m)^\.ic ", text)) == 1


@pytest.mark.parametrize("pattern, replacement, says", [
    (r"(?m)^\.param settle=.*$", "", "0 settle lines"),
    (r"(?m)^(\.ic v\(inp\)=.*)$", r"\1\n\1", "2 .ic lines of the pins"),
    (r"(?m)^Xdut ", "Xfilter ", "no line xdut"),
    (r"(?m)^\.param fclk=.*$", "", "0 fclk lines"),
])
def test_study_deck_refuses_an_unexpected_testbench(hand, pattern, replacement, says):
    _, body = deck_body(ROOT, "gain")
    edited, count = re.subn(pattern, replacement, body)
    assert count == 1
    with pytest.raises(warm.WarmError, match=re.escape(says)):
        warm.study_deck(edited, 50, 300e6, 1.5, warm.levels(hand, VCM))


@pytest.mark.parametrize("offset, misses", [(0.99e-6, 0), (1.01e-6, 1), (-0.99e-6, 0),
                                            (-1.01e-6, 1), (math.nan, 1)])
def test_readback_limit(offset, misses):
    expected = {"inp": 0.5, "inn": 0.5}
    found = {"inp": 0.5 + offset, "inn": 0.5}
    assert len(warm.readback(expected, found)) == misses


def test_readback_of_a_node_not_written():
    assert warm.readback({"inp": 0.5, "inn": 0.5}, {"inp": 0.5}) == ["inn not written"]


def test_ignored_nodes_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text(
        "Warning : IC on non-existent node - xdut.xpath0.xba.mq, ignored\n"
        "   Please check line .ic v(xdut.xpath0.xba.mq)=0.5016000\n")
    assert warm.ignored(tmp_path) == ["xdut.xpath0.xba.mq"]
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    assert warm.ignored(tmp_path) == []


@pytest.mark.parametrize("angle", [-35.0, 20.0])
def test_phase_fit_finds_a_known_lag(angle):
    rng = np.random.default_rng(1)
    model = {f"n{k}p": complex(*rng.normal(size=2)) for k in range(8)}
    factor = 0.9 * np.exp(1j * math.radians(angle))
    simulated = {key: (factor * value).imag for key, value in model.items()}
    found, residual = warm.phase_fit(model, simulated)
    assert math.degrees(np.angle(found)) == pytest.approx(angle, abs=1e-9)
    assert abs(found) == pytest.approx(0.9)
    assert residual < 1e-12


def test_phase_fit_refuses_too_little():
    with pytest.raises(warm.WarmError, match="at least two nodes"):
        warm.phase_fit({"ap": 1j}, {"ap": 1.0})
    with pytest.raises(warm.WarmError, match="zero at every node"):
        warm.phase_fit({"ap": 1j, "bp": 1.0}, {"ap": 0.0, "bp": 0.0})


def test_sampled_takes_the_period_starts():
    times = np.linspace(0, 10e-9, 1001)
    value = np.sin(2 * math.pi * 300e6 * times) + 0.25
    found = warm.sampled(times, {"x": value}, 1e-9, 2, 300e6)
    expected = np.mean(np.sin(2 * math.pi * 300e6 * (1e-9 + np.arange(2) / 300e6))) + 0.25
    assert found["x"] == pytest.approx(expected, abs=1e-3)


def test_differences_pair_p_with_n():
    found = warm.differences({"inp": 0.6, "inn": 0.4, "xdut.xpath0.op": 0.7,
                              "xdut.xpath0.on": 0.2, "lonep": 1.0})
    assert found == pytest.approx({"inp": 0.2, "xdut.xpath0.op": 0.5})


@pytest.mark.parametrize("text", ["", "time v(inp)\n0 0.5 0.6\n", "time\n0\n1\n",
                                  "time a\n0 x\n"])
def test_garbled_node_table_fails(tmp_path, text):
    file = tmp_path / warm.NODES_FILE
    file.write_text(text)
    with pytest.raises(warm.WarmError):
        warm.read_nodes(file)


def test_missing_node_table_fails(tmp_path):
    with pytest.raises(warm.WarmError):
        warm.read_nodes(tmp_path / warm.NODES_FILE)


def test_mean_over_a_whole_period():
    times = np.linspace(0, 2 / 300e6, 321)
    value = 0.3 + 0.1 * np.sin(2 * math.pi * 300e6 * times)
    found = warm.mean_over(times, {"x": value}, 0.0, 1 / 300e6)
    assert found["x"] == pytest.approx(0.3, abs=1e-6)


def fake_result(corner, start, settle, gain_db):
    zeros = {name: 0.0 for name in warm.names().values()}
    return (corner, start, settle, {"gain_db": gain_db, "bound_db": 0.01, "settled": True,
                                    "cpu_s": 10.0, "factor": 0.9j, "output_factor": 0.9j,
                                    "residual": 0.1, "operating": zeros, "window_cm": zeros})


def test_report_compares_with_the_full_settle():
    corner = kit.Corner("tt", "tt", 27, 1.5)
    text = warm.report([fake_result(corner, "cold", warm.FULL_NS, 9.3),
                        fake_result(corner, "tt", 50, 9.1)])
    say(text.splitlines()[3])
    assert "| tt | model, tt | 50 | 9.1000 | -0.2000 |" in text
    assert "+90.0 deg" in text


def test_report_without_a_full_settle_fails():
    corner = kit.Corner("tt", "tt", 27, 1.5)
    with pytest.raises(warm.WarmError, match="no full settle of tt"):
        warm.report([fake_result(corner, "tt", 50, 9.1)])


def test_operating_deck_forces_nothing():
    _, body = deck_body(ROOT, "gain")
    text = warm.operating_deck(body)
    assert not re.search(r"(?m)^\.ic ", text)
    assert "\nop\n" in text and "\nrun\n" not in text
    for node in warm.LEVEL_NODES:
        assert f"print v({node})" in text


def test_operating_deck_refuses_a_second_control_block():
    _, body = deck_body(ROOT, "gain")
    doubled = body.replace(".end\n", ".control\nrun\n.endc\n.end\n")
    with pytest.raises(warm.WarmError, match="2 control blocks"):
        warm.operating_deck(doubled)
