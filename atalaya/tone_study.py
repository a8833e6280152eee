# Second simulations of the filter's tone testbenches

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

POST = Path(__file__).resolve().parents[1] / "benches" / "post"
TOLERANCE_DB = 0.05
SOURCE_LINE = re.compile(r"^(V(s[pn])(\d+) \S+ \S+ sin\(0 )(\S+)( .*)$", re.M)


class StudyError(Exception):
    pass


def progress(line):
    print(f"tone study: {line}", flush=True)


def post_modules():
    """The post scripts' own measurement code, so the study measures exactly as they do."""
    if str(POST) not in sys.path:
        sys.path.insert(0, str(POST))
    import records
    import sweep
    import tones
    return records, sweep, tones


def deck_body(root, bench):
    """The emitted testbench without its title line."""
    path = Path(root) / "designs" / "npath300" / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run atalaya emit first")
    title, _, body = path.read_text().partition("\n")
    return title, body


def mismatch_header(corner, seed):
    """The corner's model lines with device mismatch on and a fixed seed."""
    text = kit.header(corner)
    switched, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise StudyError(f"the model lines of {corner.name} hold {count} MC_MM_SWITCH lines, not one")
    return switched + f".option seed={seed}\n"


def netlist(root):
    path = Path(root) / "build" / "netlist" / "npath300.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run make netlist first")
    return path.resolve()


def only_tone(body, keep):
    """The sweep deck with every tone but the one at index keep set to zero amplitude."""
    def replace(match):
        if int(match[3]) == keep:
            return match[0]
        return f"{match[1]}0{match[5]}"
    edited, count = SOURCE_LINE.subn(replace, body)
    if count == 0:
        raise StudyError("the sweep deck has no tone sources of the form Vsp0 ... sin(0 A F)")
    return edited


def run_deck(folder, label, text):
    progress(f"running {label} in {folder}")
    kit.ngspice(text, label, folder=folder, files=["sweep.txt"], timeout=3600)


def sweep_gains(folder, modules):
    """Gain and image of every tone present in a sweep run, as the sweep post script takes them."""
    records, sweep, tones = modules
    log = Path(folder) / "run.log"
    logged = tones.read_window(log, StudyError)
    offsets = sweep.read_offsets(log)
    waveforms = records.read_table(Path(folder) / "sweep.txt", ("time", "pin", "out"), StudyError)
    begin, end, _ = tones.span("sweep.txt", waveforms["time"], logged, 1, StudyError)
    spans, _ = sweep.windows(offsets, begin, end, logged["fclk"])
    fclk = logged["fclk"]
    found = {}
    for offset in offsets:
        tone = fclk + offset * 1e6
        image = fclk - offset * 1e6
        gains, images = [], []
        for low, high in spans:
            pin = tones.phasor(waveforms["time"], waveforms["pin"], tone, low, high)
            if abs(pin) == 0:
                break
            gains.append(tones.phasor(waveforms["time"], waveforms["out"], tone, low, high) / pin)
            images.append(tones.phasor(waveforms["time"], waveforms["out"], image, low, high) / pin)
        if len(gains) == len(spans) and abs(sum(gains)) > 0:
            found[offset] = (abs(sum(gains) / len(gains)), abs(sum(images) / len(images)))
    return found


def images(root, seed, workers):
    """The shared sweep run against one run a tone, all on one mismatch sample at tt."""
    modules = post_modules()
    corner = kit.locked_corners("npath300", root)["tt"]
    title, body = deck_body(root, "sweep")
    offsets = [float(word) for word in
               re.search(r'echo "offsets in MHz: ([^"]+)"', body)[1].split()]
    head = (f"{title} (tone study, seed {seed})\n" + mismatch_header(corner, seed)
            + f".include {netlist(root)}\n")
    decks = {"shared": head + body}
    for index, offset in enumerate(offsets):
        decks[f"tone{index}"] = head + only_tone(body, index)
    folder = Path(root) / "build" / "tone_study" / f"images_seed{seed}"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_deck, folder / name, name, text) for name, text in decks.items()]
        for job in jobs:
            job.result()

    # compare each tone's gain in the shared run with its own run
    shared = sweep_gains(folder / "shared", modules)
    rows, worst = [], 0.0
    for index, offset in enumerate(offsets):
        alone = sweep_gains(folder / f"tone{index}", modules)
        if offset not in alone or offset not in shared:
            raise StudyError(f"the tone at {offset:+g} MHz gave no gain")
        difference = 20 * math.log10(shared[offset][0] / alone[offset][0])
        worst = max(worst, abs(difference))
        image = 20 * math.log10(alone[offset][1] / alone[offset][0]) if alone[offset][1] else -math.inf
        rows.append(f"| {offset:+g} | {20 * math.log10(shared[offset][0]):.3f} | "
                    f"{20 * math.log10(alone[offset][0]):.3f} | {difference:+.4f} | {image:.1f} |")
    print(f"\nShared sweep run against one run a tone, tt with mismatch, seed {seed}\n")
    print("| offset (MHz) | shared (dB) | alone (dB) | difference (dB) | image, alone (dBc) |")
    print("|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"\nlargest difference {worst:.4f} dB against {TOLERANCE_DB} dB")
    return worst <= TOLERANCE_DB


ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)$", re.M)


def analysis_seconds(log):
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if not found:
        raise StudyError(f"{log} holds no analysis time")
    return sum(float(value) for value in found)


def cpu(root, run):
    """ngspice's analysis seconds of every bench run of a signoff run, a row a bench."""
    folder = Path(root) / run
    if not (folder / "report.json").is_file():
        raise StudyError(f"{folder} holds no report.json; give the folder of a signoff run")
    rows, total = [], 0.0
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if (path / "run.log").is_file())
        seconds = {path.name: analysis_seconds(path / "run.log") for path in runs}
        total += sum(seconds.values())
        rows.append(f"| {bench.name} | {len(runs)} | "
                    + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items())
                    + f" | {sum(seconds.values()):.0f} |")
    faults, fault_rows = 0.0, []
    for fault in sorted(path for path in (folder / "faults").glob("*") if path.is_dir()):
        logs = sorted(fault.glob("run/spec/*/*/run.log"))
        seconds = sum(analysis_seconds(log) for log in logs)
        faults += seconds
        fault_rows.append(f"| {fault.name} | {len(logs)} | {seconds:.0f} |")
    print(f"\nngspice analysis time of the bench runs of {folder}, in s\n")
    print("| bench | runs | each run | sum |")
    print("|---|---|---|---|")
    print("\n".join(rows))
    print("\n| fault | runs | sum |")
    print("|---|---|---|")
    print("\n".join(fault_rows))
    print(f"\nbench runs {total:.0f} s, fault runs {faults:.0f} s, together "
          f"{(total + faults) / 60:.1f} min")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atalaya.tone_study")
    parser.add_argument("study", choices=["images", "cpu"])
    parser.add_argument("--root", default=".")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--run", default="build/signoff/npath300",
                        help="folder of the signoff run whose CPU the cpu study tabulates")
    options = parser.parse_args(argv)
    try:
        if options.study == "cpu":
            ok = cpu(options.root, options.run)
        else:
            ok = images(options.root, options.seed, options.workers)
    except (StudyError, kit.KitError, OSError, ValueError) as error:
        print(f"tone study: error: {error}", file=sys.stderr)
        return 1
    return 0 if ok else 2


if __name__ == "__main__":
    sys.exit(main())
