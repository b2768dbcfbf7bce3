#!/usr/bin/env python3
"""Spectrum of the whole OUT waveform from its pulse times, and its largest non-harmonic line.

OUT is a train of unit pulses [r_n, f_n), so its Fourier transform is an exact sum over the
edges, rising and falling both:
    X(f) = sum_n (exp(-j 2 pi f r_n) - exp(-j 2 pi f f_n)) / (j 2 pi f)
The record is N whole output periods from the rising edge of pulse 'skip', T_w = r_(skip+N) -
r_skip, under a 4-term Blackman-Harris window (sidelobes below -92 dB). The window is a sum of
cosines at k / T_w, so the windowed transform is the same sum of X at f - k / T_w and f + k / T_w:
no sampling, no interpolation of edges. Lines are searched on a grid of 1 / (2 T_w) and each
candidate is refined in two passes of nine points (one grid step, then a quarter), so a line
off the grid loses no level.
The carrier is the line at the record's mean frequency N / T_w. The search runs from DC to twice
the carrier; DC, the carrier and its second harmonic are left out within 4.5 / T_w, the
window's main lobe. spur_dbc is the largest other line against the carrier.
"""
import math
import os
import sys

# one thread, as every run on this project's machines
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
import numpy as np  # noqa: E402

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)   # w = a0 - a1 cos + a2 cos - a3 cos
PAD = 2            # grid points per 1 / T_w
REFINE = 4         # refinement points each side, per pass
BLOCK = 128        # frequencies per block of the grid's transform
LOBE = 4.5         # main-lobe half width, in 1 / T_w
CANDIDATES = 12    # grid peaks refined


class SpectrumError(Exception):
    pass


def read_pulses(path):
    """Pulses (rise, fall) in seconds from a file of 'rise_ps fall_ps' lines; '#' starts a comment.
    Anything else, times out of order, or a pulse that does not end before the next, is an error."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}")
    pulses = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        try:
            rise, fall = (float(word) * 1e-12 for word in words)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not two times in ps: '{line.strip()}'")
        if not (math.isfinite(rise) and math.isfinite(fall)) or fall <= rise:
            raise SpectrumError(f"{path}:{number}: a pulse must fall after it rises: '{line.strip()}'")
        if pulses and rise <= pulses[-1][1]:
            raise SpectrumError(f"{path}:{number}: pulse rises before the last one fell")
        pulses.append((rise, fall))
    return pulses


def transform(edges, signs, freqs):
    """X(f) of the pulse train at each of freqs."""
    result = np.empty(len(freqs), dtype=complex)
    for start in range(0, len(freqs), 256):
        chunk = freqs[start:start + 256]
        phase = np.exp(-2j * np.pi * np.outer(chunk, edges))
        with np.errstate(divide="ignore", invalid="ignore"):
            result[start:start + 256] = (phase @ signs) / (2j * np.pi * chunk)
    result[freqs == 0] = -np.dot(signs, edges)
    return result


def grid_transform(edges, signs, step, count):
    """X(m step) for m = 0 .. count - 1: exponentials from a table of BLOCK powers, so that
    each block costs one exponential an edge."""
    powers = np.exp(-2j * np.pi * step * np.outer(np.arange(BLOCK), edges))
    result = np.empty(count, dtype=complex)
    for start in range(0, count, BLOCK):
        rows = min(BLOCK, count - start)
        base = np.exp(-2j * np.pi * step * start * edges)
        result[start:start + rows] = (powers[:rows] * base) @ signs
    m = np.arange(1, count)
    result[1:] /= 2j * np.pi * step * m
    result[0] = -np.dot(signs, edges)
    return result


def window_terms():
    """The window as weights of X at f + k / T_w, k = -3 .. 3."""
    terms = {0: BLACKMAN_HARRIS[0]}
    for k in (1, 2, 3):
        weight = (-1) ** k * BLACKMAN_HARRIS[k] / 2
        terms[k] = terms[-k] = weight
    return terms


def windowed(edges, signs, span, freqs):
    """|windowed transform| at freqs; edges counted from the record's start."""
    total = np.zeros(len(freqs), dtype=complex)
    for k, weight in window_terms().items():
        total += weight * transform(edges, signs, freqs + k / span)
    return np.abs(total)


def windowed_grid(edges, signs, span, count):
    """|windowed transform| at m / (PAD T_w), m = 1 .. count."""
    shift = 3 * PAD
    raw = grid_transform(edges, signs, 1 / (PAD * span), count + shift + 1)
    # X(-f) = conj X(f): the signal is real
    full = np.concatenate([np.conj(raw[shift:0:-1]), raw])
    total = np.zeros(count, dtype=complex)
    for k, weight in window_terms().items():
        first = shift + 1 + k * PAD
        total += weight * full[first:first + count]
    return np.abs(total)


def refine(edges, signs, span, centre, step):
    """Largest level within one grid step of centre, and its frequency."""
    for width in (step, step / 4):
        freqs = centre + width * np.linspace(-1, 1, 2 * REFINE + 1)
        freqs = freqs[freqs > 0]
        levels = windowed(edges, signs, span, freqs)
        best = int(np.argmax(levels))
        centre = freqs[best]
    return levels[best], centre


def spur(pulses, skip, periods):
    """The record's carrier frequency, and its largest non-harmonic line: (dBc, frequency)."""
    if skip < 0 or periods < 64:
        raise SpectrumError("a record needs at least 64 periods")
    if len(pulses) < skip + periods + 1:
        raise SpectrumError(f"{len(pulses)} pulses; the record needs {skip + periods + 1}")
    record = pulses[skip:skip + periods]
    start = record[0][0]
    span = pulses[skip + periods][0] - start
    edges = np.array([t - start for pulse in record for t in pulse])
    signs = np.tile([1.0, -1.0], periods)
    carrier = periods / span
    step = 1 / (PAD * span)
    top = 2 * carrier + LOBE / span
    grid = step * np.arange(1, int(top / step) + 1)
    levels = windowed_grid(edges, signs, span, len(grid))
    keep = np.ones(len(grid), dtype=bool)
    for harmonic in (0, 1, 2):
        keep &= np.abs(grid - harmonic * carrier) > LOBE / span
    peaks = [i for i in range(1, len(grid) - 1)
             if keep[i] and levels[i] >= levels[i - 1] and levels[i] >= levels[i + 1]]
    if not peaks:
        raise SpectrumError("no line outside the carrier's harmonics")
    peaks.sort(key=lambda i: levels[i], reverse=True)
    carrier_level, _ = refine(edges, signs, span, carrier, step)
    best = (0.0, 0.0)
    for i in peaks[:CANDIDATES]:
        level, freq = refine(edges, signs, span, grid[i], step)
        if min(abs(freq - h * carrier) for h in (0, 1, 2)) > LOBE / span and level > best[0]:
            best = (level, freq)
    if best[0] <= 0:
        raise SpectrumError("no line outside the carrier's harmonics")
    return carrier, 20 * math.log10(best[0] / carrier_level), best[1]


def main():
    if len(sys.argv) != 4:
        print("usage: spectrum.py PULSES SKIP PERIODS", file=sys.stderr)
        sys.exit(2)
    try:
        pulses = read_pulses(sys.argv[1])
        carrier, level, freq = spur(pulses, int(sys.argv[2]), int(sys.argv[3]))
    except (SpectrumError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"carrier_mhz = {carrier * 1e-6:.6f}")
    print(f"spur_dbc = {level:.3f}")
    print(f"spur_mhz = {freq * 1e-6:.6f}")


if __name__ == "__main__":
    main()
