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


def column(data, name, where):
    """The vector name, or v(name), of columns read by read(); where names the script and the
    file for the message if it is missing."""
    for key in data:
        if key.lower() in (name.lower(), f"v({name.lower()})"):
            return data[key]
    print(f"{where}: no vector {name} (has {', '.join(data)})", file=sys.stderr)
    sys.exit(1)


def value_at(time, values, when):
    """The sample at or before when."""
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= when:
            lo = mid
        else:
            hi = mid
    return values[lo]
