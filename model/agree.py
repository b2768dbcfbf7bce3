#!/usr/bin/env python3
"""agree (command bench): the real-number model against the transistors at one word (SIGNOFF_WORD),
over output periods FIRST to LAST counted from EN, at the corner that signoff sets.

The model takes its parameters from this corner's block runs (model/characterise.py) and runs
the word from EN (build/model/model_run); the transistors are benches/agree.sp, sc_top with
the sequencer through d_cosim as in the synth bench, stopped after the window. Both start with
the same reset, EN and clock phase, so both see the same sequence of codes and lengths, and
OUT's n-th rising edge after EN is the same cycle's edge in both.
Prints period_model_ns, period_transistor_ns and period_diff_pct = |model / transistors - 1|
(the mean period over the window); over the window's edges (rising edges FIRST to LAST + 1),
the mean of t_model - t_transistor (edge_diff_mean_ps) and the largest departure of one edge's
difference from that mean (edge_diff_max_ps). Writes each edge in SIGNOFF_DIR/agree_edges.csv.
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

# output periods from EN; period n ends at rising edge n + 1. The first periods still see V_REF
# and the comparator settle from EN; twelve periods hold more than one whole pattern of codes
# at word 116508 (nine cycles), and the row takes the mean period, not the window's length.
FIRST, LAST = 5, 16


def fail(message):
    print(f"agree: {message}", file=sys.stderr)
    sys.exit(1)


def window(rises, source):
    """The window's rising edges, FIRST to LAST + 1 (edge 1 is the first after EN)."""
    if len(rises) < LAST + 1:
        fail(f"only {len(rises)} OUT rising edges in the {source}; the window needs {LAST + 1}")
    return rises[FIRST - 1:LAST + 1]


def supply(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        fail(f"{name} is not set to a number: run through signoff")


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
    vdd = supply("SIGNOFF_VDD")
    vddd = float(os.environ["SIGNOFF_VDDD"]) if "SIGNOFF_VDDD" in os.environ else vdd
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
    model = window([rise for rise, _ in pulses], "model")
    transistor = window(transistors(folder, header, netlist, word), "transistor run")
    periods = LAST - FIRST + 1
    period_model = (model[-1] - model[0]) / periods
    period_transistor = (transistor[-1] - transistor[0]) / periods

    # per edge: the mean difference is a constant offset (t_open, the delays' common part)
    diffs = [m - t for m, t in zip(model, transistor)]
    mean = sum(diffs) / len(diffs)
    worst = max(range(len(diffs)), key=lambda i: abs(diffs[i] - mean))
    with open(os.path.join(folder, "agree_edges.csv"), "w") as handle:
        handle.write("edge,model_ps,transistor_ps,diff_ps,diff_from_mean_ps\n")
        for i, (m, t, d) in enumerate(zip(model, transistor, diffs)):
            handle.write(f"{FIRST + i},{m * 1e12:.3f},{t * 1e12:.3f},{d * 1e12:.3f},"
                         f"{(d - mean) * 1e12:.3f}\n")
    print(f"agree: largest edge difference at edge {FIRST + worst} after EN, "
          f"{(diffs[worst] - mean) * 1e12:+.3f} ps from the mean")
    print(f"period_model_ns = {period_model * 1e9:.5f}")
    print(f"period_transistor_ns = {period_transistor * 1e9:.5f}")
    print(f"period_diff_pct = {abs(period_model / period_transistor - 1) * 100:.4f}")
    print(f"edge_diff_mean_ps = {mean * 1e12:.3f}")
    print(f"edge_diff_max_ps = {abs(diffs[worst] - mean) * 1e12:.3f}")


if __name__ == "__main__":
    main()
