#!/usr/bin/env python3
"""Verdict of `make run` from the log of `signoff sim ... synth --at word=W`.

signoff sim holds one run to every row of the synth bench. Two rows are set at other words:
wakeup only with the MASH bits zero (W a multiple of 4096) and supply_current at 200 MHz
(W = 0). At any other word they are named as not applying; every other row must be met, and
the bench must have printed its figures.
"""
import re
import sys


def main():
    log, word = sys.argv[1], int(sys.argv[2])
    not_here = {
        "wakeup": (word % 4096 != 0, f"the MASH bits of word {word} are nonzero; wake-up is set with them zero"),
        "supply_current": (word != 0, "set at 200 MHz (word 0)"),
    }
    rows, figures = [], False
    with open(log) as handle:
        for line in handle:
            if re.match(r"synth \S+ word=", line):
                figures = True
            found = re.match(r"row (\w+), ([^:]+):", line)
            if found:
                rows.append((found.group(1), found.group(2)))
    if not figures or not rows:
        print(f"make run: no figures of the synth bench in {log}")
        return 1
    failed = 0
    for name, status in rows:
        applies_not, reason = not_here.get(name, (False, ""))
        if applies_not:
            print(f"make run: row {name} does not apply: {reason}")
        elif not status.startswith("met"):
            print(f"make run: row {name} {status}")
            failed += 1
    print(f"make run: word {word}, {len(rows) - failed} rows met or not applying, {failed} not met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
