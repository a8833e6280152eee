# Gain post script against the periodic model

import math
import os
import subprocess
import sys

import numpy as np

from atalaya import kit, lptv, npath
from conftest import ROOT

SCRIPT = ROOT / "benches" / "post" / "gain.py"
FCLK = 300e6
SETTLE = 90
WINDOW = 21


def say(line):
    print(f"  {line}", flush=True)


def test_post_script_reads_the_model_gain(tmp_path):
    """The gain bench's post script, run on an ngspice transient of the model's own network,
    gives the model's pin-referred gain, so the bench and the tool refer the gain alike."""
    macro = npath.Macromodel(gm=2.76e-3, rout=268e3, cout=0.3e-12, cin=0.6e-12, pole=1.1e9)
    values = dict(r1=9.66e3, ron=341, rf=31.7e3, cf=1.09e-12, cmid=5.8e-12, ron_up=1.36e3,
                  coupling=10e-12, pin_cap=0.24e-12, out_cap=0.1e-12)
    model = npath.Model(values, macro, FCLK)
    expected = 20 * math.log10(model.gain())

    # run the same network in ngspice and write what the gain bench writes
    network = model.network
    probes = [network.probe("pinp", "pinn"), network.probe("outp", "outn")]
    deck = lptv.deck(network, FCLK, probes, SETTLE, WINDOW, amplitude=0.01)
    output, files = kit.ngspice(deck, "model network", tmp_path / "run", files=[lptv.RECORD])
    times, columns = lptv.read_record(files[lptv.RECORD], 2)
    rows = "\n".join(f"{t:.15e} {a:.15e} {b:.15e}" for t, (a, b) in zip(times, columns))
    (tmp_path / "gain.txt").write_text("time pin out\n" + rows + "\n")
    start, stop = SETTLE / FCLK, (SETTLE + WINDOW) / FCLK
    (tmp_path / "run.log").write_text(output + f"fclk = {FCLK:g}\nwindow_start = {start:.9e}\n"
                                      f"window_stop = {stop:.9e}\n")
    predictions = tmp_path / "predictions.json"
    predictions.write_text('{"npath": {"tt": {"gain_300_db": %.6f}}}' % expected)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       SIGNOFF_FCLK=f"{FCLK:g}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(predictions)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    say(done.stderr.strip())
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(figures["cpu_s"]) > 0
    measured = float(figures["gain_db"])
    say(f"model {expected:.3f} dB, post script on the ngspice run {measured:.3f} dB")
    assert abs(measured - expected) < 0.05
    assert float(figures["gain_error_db"]) < 0.05
