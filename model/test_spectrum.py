#!/usr/bin/env python3
"""Tests of model/spectrum.py (make -C model test). Exits non-zero on any miss.

Clocks with a known sinusoidal phase modulation (tests/cases/spectrum_tones.txt): each pulse n
of width h is delayed by a sin(2 pi fm n T0), which puts a line at every k f0 +- fm whose level
against the carrier is, to first order in 2 pi f0 a,
    |sin(pi f h)| / |sin(pi f0 h)| * pi f0 a
The largest of these in the searched band (DC to 2 f0) must come out within 0.25 dB and within
one 1 / T_w of its frequency: a factor of 2 (6 dB) or a sign turned round fails. Two tones of
unequal size, in both orders, check that the worst is picked. Garbled, overlapping, empty,
three-column and missing inputs must each make the command fail and print no spur_dbc.
"""
import math
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, HERE)
import spectrum  # noqa: E402

failures = 0


def check(ok, what):
    global failures
    print(("pass  " if ok else "FAIL  ") + what)
    if not ok:
        failures += 1


def tone_cases():
    with open(os.path.join(CASES, "spectrum_tones.txt")) as handle:
        for line in handle:
            text = line.split("#", 1)[0].split()
            if text:
                name, *numbers = text
                yield name, [float(word) for word in numbers]


def pulses_of(f0, high, tones, periods):
    t0 = 1 / f0
    result = []
    for n in range(periods + 8):
        delay = sum(a * math.sin(2 * math.pi * fm * n * t0) for fm, a in tones)
        rise = n * t0 + delay
        result.append((rise, rise + high))
    return result


def expected(f0, high, tones):
    """Largest sideband in (0, 2 f0): level in dBc and frequency."""
    best = (-1e9, 0.0)
    for fm, a in tones:
        if a == 0:
            continue
        for f in (fm, f0 - fm, f0 + fm, 2 * f0 - fm):
            level = abs(math.sin(math.pi * f * high)) / abs(math.sin(math.pi * f0 * high)) * math.pi * f0 * a
            best = max(best, (20 * math.log10(level), f))
    return best


def test_tones():
    for name, (f0_mhz, high_ns, fm1, a1, fm2, a2, periods) in tone_cases():
        f0, high, periods = f0_mhz * 1e6, high_ns * 1e-9, int(periods)
        tones = [(fm1 * 1e6, a1 * 1e-12), (fm2 * 1e6, a2 * 1e-12)]
        want_level, want_freq = expected(f0, high, tones)
        pulses = pulses_of(f0, high, tones, periods)
        carrier, level, freq = spectrum.spur(pulses, 0, periods)
        span = pulses[periods][0] - pulses[0][0]
        check(abs(level - want_level) < 0.25 and abs(freq - want_freq) < 1 / span,
              f"{name}: spur {level:.3f} dBc at {freq * 1e-6:.4f} MHz, "
              f"expected {want_level:.3f} dBc at {want_freq * 1e-6:.4f} MHz")
        check(abs(carrier * span / periods - 1) < 1e-12,
              f"{name}: carrier {carrier * 1e-6:.6f} MHz, the record's mean frequency")


def test_grid_matches_direct():
    """The block-wise grid transform equals the direct sum."""
    pulses = pulses_of(180e6, 2.5e-9, [(9e6, 4e-12)], 256)[:256]
    start = pulses[0][0]
    edges = [t - start for pulse in pulses for t in pulse]
    import numpy as np
    edges = np.array(edges)
    signs = np.tile([1.0, -1.0], 256)
    span = 256 / 180e6
    grid = spectrum.windowed_grid(edges, signs, span, 700)
    direct = spectrum.windowed(edges, signs, span, np.arange(1, 701) / (spectrum.PAD * span))
    worst = float(np.max(np.abs(grid - direct)) / np.max(direct))
    check(worst < 1e-9, f"grid transform against the direct sum: {worst:.2e} of the peak")


def test_bad_inputs():
    command = [sys.executable, os.path.join(HERE, "spectrum.py")]
    bad = ["spectrum_garbled.txt", "spectrum_overlap.txt", "spectrum_empty.txt",
           "spectrum_three_columns.txt", "no_such_file.txt"]
    for name in bad:
        run = subprocess.run(command + [os.path.join(CASES, name), "0", "64"],
                             capture_output=True, text=True)
        check(run.returncode != 0 and "spur_dbc" not in run.stdout,
              f"{name}: exit {run.returncode}, '{run.stderr.strip()}'")
    # too few pulses for the record
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        for rise, fall in pulses_of(180e6, 2e-9, [], 40):
            handle.write(f"{rise * 1e12:.4f} {fall * 1e12:.4f}\n")
    run = subprocess.run(command + [handle.name, "0", "64"], capture_output=True, text=True)
    os.unlink(handle.name)
    check(run.returncode != 0 and "spur_dbc" not in run.stdout,
          f"short record: exit {run.returncode}, '{run.stderr.strip()}'")


def main():
    test_tones()
    test_grid_matches_direct()
    test_bad_inputs()
    print(f"spectrum tests: {failures} failed")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
