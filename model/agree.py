#!/usr/bin/env python3
"""agree (command bench): the real-number model against the transistors at one word (SIGNOFF_WORD),
mean output period over output periods FIRST to LAST counted from EN, at the corner that signoff
sets.

The model takes its parameters from this corner's block runs (model/characterise.py) and runs
the word from EN (build/model/model_run.vvp); the transistors are benches/agree.sp, sc_top with
the sequencer through d_cosim as in the synth bench, stopped after the window. Both start with
the same reset, EN and clock phase, so both see the same sequence of codes and lengths.
Prints period_model_ns, period_transistor_ns and period_diff_pct = |model / transistors - 1|.
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import characterise  # noqa: E402
from model_spur import run_model  # noqa: E402
from waveforms import crossings, read  # noqa: E402

FIRST, LAST = 5, 28     # output periods from EN; period n ends at rising edge n + 1


def fail(message):
    print(f"agree: {message}", file=sys.stderr)
    sys.exit(1)


def mean_period(rises):
    if len(rises) < LAST + 1:
        fail(f"only {len(rises)} OUT rising edges; the window needs {LAST + 1}")
    return (rises[LAST] - rises[FIRST - 1]) / (LAST - FIRST + 1)


def transistors(folder, header, netlist, word):
    deck = characterise.compose("benches/agree.sp", folder, header, netlist)
    with open(deck) as handle:
        text = handle.read()
    if ".param word=116508" not in text:
        fail("benches/agree.sp has no '.param word=116508' line to set the word in")
    with open(deck, "w") as handle:
        handle.write(text.replace(".param word=116508", f".param word={word}"))
    log = os.path.join(folder, "agree.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"ngspice exited {status} on {deck} (see {log})")
    data = read(os.path.join(folder, "agree.dat"), "agree")
    if not {"time", "out", "en"} <= set(data):
        fail(f"agree.dat has {', '.join(data)}; time, out and en expected")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    t_en = crossings(data["time"], data["en"], vddd / 2)
    if not t_en:
        fail("EN never rose in the transistor run")
    return [t - t_en[0] for t in crossings(data["time"], data["out"], vdd / 2) if t > t_en[0]]


def main():
    header, netlist, folder = characterise.environment()
    try:
        word = int(float(os.environ["SIGNOFF_WORD"]))
    except (KeyError, ValueError):
        fail("SIGNOFF_WORD is not set: the row names the word (at = {word = [...]})")
    characterise.characterise(folder)
    pulses, lost = run_model(os.path.join(folder, "model_params.txt"), word, LAST + 1,
                             os.path.join(folder, "model_pulses.txt"))
    if lost:
        fail(f"the model loses {lost} edges at word {word}")
    model = mean_period([rise for rise, _ in pulses])
    transistor = mean_period(transistors(folder, header, netlist, word))
    print(f"period_model_ns = {model * 1e9:.5f}")
    print(f"period_transistor_ns = {transistor * 1e9:.5f}")
    print(f"period_diff_pct = {abs(model / transistor - 1) * 100:.4f}")


if __name__ == "__main__":
    main()
