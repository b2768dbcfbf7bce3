#!/usr/bin/env python3
"""logic_tb (command bench): the sequencer's self-checking bench around the real-number model.

The block runs of model/characterise.py give the model its parameters at the corner that
signoff sets; tb/logic_tb.sv is built with the model and the sequencer's RTL in Icarus and run.
Prints the bench's failures as 'failures = N'; exits non-zero if it could not run or its
summary is missing.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise  # noqa: E402

SOURCES = ["tb/logic_tb.sv", "model/stile_model.sv", "rtl/stile_seq.sv", "rtl/stile_seq_phase.sv",
           "rtl/stile_seq_add6.sv"]


def fail(message):
    print(f"logic_tb: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR not set: run through signoff (a command bench)")
    characterise.characterise(folder)
    params = os.path.join(folder, "model_params.txt")
    binary = os.path.join(folder, "logic_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_tb", "-o", binary,
                            *[os.path.join(ROOT, s) for s in SOURCES]],
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", binary, f"+params={params}"], capture_output=True, text=True)
    with open(os.path.join(folder, "logic_tb.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    print(run.stdout, end="")
    found = re.findall(r"^failures = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        fail(f"the bench did not finish (exit {run.returncode}):\n{run.stderr[-800:]}")


if __name__ == "__main__":
    main()
