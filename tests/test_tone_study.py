# Tone testbench study

import json

import pytest

from atalaya import tone_study
from conftest import ROOT

SWEEP = (ROOT / "designs" / "npath300" / "benches" / "sweep.sp").read_text()


def fake_run(folder, logs):
    """A signoff run folder with the given run.log texts, keyed by bench/run."""
    (folder / "report.json").write_text(json.dumps({"verdict": "open"}))
    for key, text in logs.items():
        run = folder / "spec" / key
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


def line(seconds):
    return f"Total analysis time (seconds) = {seconds}\n"


def test_cpu_sums_each_bench(tmp_path, capsys):
    # expect each bench's runs summed, and the four runs of a harmonics deck added up
    folder = fake_run(tmp_path, {"gain/tt": line(48.5), "gain/ss_hot": line(51.5),
                                 "harmonics/tt": line(30) + line(31) + line(32) + line(33)})
    assert tone_study.cpu(tmp_path, folder)
    table = capsys.readouterr().out
    print(table)
    assert "| gain | 2 | ss_hot 52, tt 48 | 100 |" in table
    assert "| harmonics | 1 | tt 126 | 126 |" in table
    assert "bench runs 226 s" in table


def test_cpu_refuses_a_run_without_its_time(tmp_path):
    folder = fake_run(tmp_path, {"gain/tt": line(48.5), "ota/tt": "dc_gain_db = 57.3\n"})
    with pytest.raises(tone_study.StudyError, match="holds no analysis time"):
        tone_study.cpu(tmp_path, folder)


def test_cpu_refuses_a_folder_without_a_report(tmp_path):
    with pytest.raises(tone_study.StudyError, match="no report.json"):
        tone_study.cpu(tmp_path, tmp_path)


@pytest.mark.parametrize("keep", [0, 3, 7])
def test_only_tone_keeps_one_source_pair(keep):
    # expect every tone source but the kept pair at zero amplitude, and nothing else changed
    edited = tone_study.only_tone(SWEEP, keep)
    changed = [(old, new) for old, new in zip(SWEEP.splitlines(), edited.splitlines()) if old != new]
    print(f"\n  tone {keep} kept, {len(changed)} lines changed")
    assert len(SWEEP.splitlines()) == len(edited.splitlines())
    assert len(changed) == 14
    for old, new in changed:
        assert old.startswith("Vs") and " sin(0 0 {" in new
    for text in edited.splitlines():
        if text.startswith((f"Vsp{keep} ", f"Vsn{keep} ")):
            assert " sin(0 0 {" not in text


def test_only_tone_refuses_a_deck_without_tones():
    with pytest.raises(tone_study.StudyError, match="no tone sources"):
        tone_study.only_tone("Vsp sp 0 dc 0\n", 0)


def test_mismatch_header_switches_mismatch_on():
    from atalaya import kit

    corner = kit.locked_corners("npath300", ROOT)["tt"]
    header = tone_study.mismatch_header(corner, 7)
    print("\n  " + " | ".join(text for text in header.splitlines() if "MC_MM" in text or "seed" in text))
    assert ".param MC_MM_SWITCH=1" in header
    assert ".param MC_MM_SWITCH=0" not in header
    assert header.rstrip().endswith(".option seed=7")
