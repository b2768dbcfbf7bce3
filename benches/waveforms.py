"""Waveforms for the bench post scripts: the columns that ngspice's wrdata writes, and level
crossings interpolated between samples."""
import sys


def read(path, script):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            words = line.split()
            if len(words) != len(names):
                print(f"{script}: {path}: a line with {len(words)} values under {len(names)} names",
                      file=sys.stderr)
                sys.exit(1)
            for name, word in zip(names, words):
                columns[name].append(float(word))
    return columns


def crossings(time, values, level, rising=True):
    """Times at which values cross level, linearly interpolated."""
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            found.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return found
