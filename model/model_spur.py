#!/usr/bin/env python3
"""model_spur (command bench): the largest non-harmonic spur of OUT on the real-number model,
at the corner and mismatch sample that signoff sets, worst over words from 175 to 185 MHz.

The block runs (model/characterise.py) give the model its parameters; the model
(build/model/model_run, built by Verilator) runs each word from EN; the spectrum
(model/spectrum.py) is taken of the whole OUT waveform, rising and falling edges both, over
RECORD output periods after the first SKIP, under a Blackman-Harris window, from DC to twice
the carrier.
Prints spur_dbc (worst over the words), and writes spurs.csv (each word) in SIGNOFF_DIR.
A lost edge in the model makes that word's spur 0 dBc.
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import characterise  # noqa: E402
import spectrum  # noqa: E402

# 175 to 185 MHz: M = 800 / f, W = (M - 4) 2^18. Six with MASH bits zero (k 2^12: p steps by
# k each cycle), six with MASH bits set, 175.000 and 185.000 MHz among them.
WORDS = [86016, 98304, 110592, 122880, 131072, 147456,
         85022, 95000, 105000, 116508, 130001, 149796]
SKIP = 64
RECORD = 2048
MODEL = os.path.join(ROOT, "build", "model", "model_run")


def fail(message):
    print(f"model_spur: {message}", file=sys.stderr)
    sys.exit(1)


def run_model(params, word, pulses, out, extra=()):
    """Runs the model at word; returns its pulses (s) and its lost edges."""
    if not os.path.isfile(MODEL):
        fail(f"{MODEL} is not built (make -C model)")
    run = subprocess.run([MODEL, f"+params={params}", f"+word={word}",
                          f"+pulses={pulses}", f"+out={out}", *extra],
                         capture_output=True, text=True)
    lost = [line for line in run.stdout.splitlines() if line.startswith("lost_edges = ")]
    if run.returncode != 0 or len(lost) != 1:
        fail(f"the model failed at word {word}: {run.stdout[-400:]} {run.stderr[-400:]}")
    try:
        return spectrum.read_pulses(out), int(lost[0].split("=")[1])
    except spectrum.SpectrumError as error:
        fail(str(error))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR not set: run through signoff (a command bench)")
    characterise.characterise(folder)
    params = os.path.join(folder, "model_params.txt")
    worst = None
    rows = []
    for word in WORDS:
        out = os.path.join(folder, f"pulses_{word}.txt")
        pulses, lost = run_model(params, word, SKIP + RECORD + 1, out)
        if lost:
            print(f"model_spur: word {word} loses {lost} edges in the model", file=sys.stderr)
            carrier, level, freq = 800e6 / (4 + word / 2 ** 18), 0.0, 0.0
        else:
            try:
                carrier, level, freq = spectrum.spur(pulses, SKIP, RECORD)
            except spectrum.SpectrumError as error:
                fail(f"word {word}: {error}")
        rows.append((word, carrier, level, freq, lost))
        print(f"word {word}: carrier {carrier * 1e-6:.4f} MHz, largest spur {level:.2f} dBc "
              f"at {freq * 1e-6:.4f} MHz")
        if worst is None or level > worst[2]:
            worst = rows[-1]
    with open(os.path.join(folder, "spurs.csv"), "w") as handle:
        handle.write("word,carrier_mhz,spur_dbc,spur_mhz,lost_edges\n")
        for word, carrier, level, freq, lost in rows:
            handle.write(f"{word},{carrier * 1e-6:.6f},{level:.3f},{freq * 1e-6:.6f},{lost}\n")
    print(f"spur_word = {worst[0]}")
    print(f"spur_dbc = {worst[2]:.3f}")


if __name__ == "__main__":
    main()
