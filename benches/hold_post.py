#!/usr/bin/env python3
"""Figures of the hold bench, from the waveforms that benches/hold.sp wrote in $SIGNOFF_DIR.

Cycles are counted from the sequencer's boundaries (LASTI falling as the next VAR state is
sent; the driver retimes it, so the analog cycle runs from one state later), after the start
count. Prints:
  cycles               cycles checked
  edges_per_cycle_max  most OUT rising edges in one cycle, edges before the first cycle included
  edges_per_cycle_min  fewest OUT rising edges in one cycle: a lost edge gives 0
  code_errors          cycles whose K is not KH or whose length is not 4 states
  rst_margin_ns        least time from OUTL setting to RST rising in the same cycle, negative
                       when OUTL sets after RST has risen; -1 when OUTL does not set at all
  period_min_ns, period_max_ns   OUT periods after the first cycle
Missing data or fewer than 8 cycles exit non-zero.
"""
import os
import sys

from waveforms import column, crossings, read, value_at

WHERE = "hold_post: hold.dat"
T = 1.25e-9


def fail(message):
    print(f"hold_post: {message}", file=sys.stderr)
    sys.exit(1)




def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    kh = int(float(os.environ.get("SIGNOFF_KH", "0")))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    data = read(os.path.join(folder, "hold.dat"), "hold_post")
    time = column(data, "time", WHERE)
    t_en = crossings(time, column(data, "en", WHERE), vddd / 2)
    if not t_en:
        fail("EN never rose")
    starts = [t for t in crossings(time, column(data, "lasti_s", WHERE), vddd / 2, rising=False) if t > t_en[0]]
    if len(starts) < 9:
        fail(f"only {len(starts)} cycle boundaries were sent; 9 are needed")
    if starts[8] + T > time[-1]:
        fail("the run ends before the eighth cycle is over")
    out = crossings(time, column(data, "out", WHERE), vdd / 2)
    outl = crossings(time, column(data, "outl", WHERE), vdd / 2)
    rst = crossings(time, column(data, "rst", WHERE), vdd / 2)
    kbits = [column(data, f"k{i}_s", WHERE) for i in range(6)]
    windows = [(a + T, b + T) for a, b in zip(starts, starts[1:]) if b + T <= time[-1]]
    counts, margins, errors = [], [], 0
    for a, b in windows:
        counts.append(sum(a <= t < b for t in out))
        code = sum((value_at(time, bit, a) > vddd / 2) << i for i, bit in enumerate(kbits))
        if code != kh or round((b - a) / T) != 4:
            errors += 1
        resets = [r for r in rst if a <= r < b]
        if not resets:
            fail(f"no reset in the cycle from {a * 1e9:.3f} ns")
        sets = [t for t in outl if a <= t < b]
        margins.append(resets[0] - sets[0] if sets else -1e-9)
    early = sum(t < windows[0][0] for t in out)
    periods = [b - a for a, b in zip(out, out[1:]) if a >= windows[0][0]]
    print("edges per cycle: " + " ".join(map(str, counts)))
    print("outl to rst margins (ns): " + " ".join(f"{m * 1e9:.4f}" for m in margins))
    print(f"cycles = {len(counts)}")
    print(f"edges_per_cycle_max = {max(counts + [early])}")
    print(f"edges_per_cycle_min = {min(counts)}")
    print(f"code_errors = {errors}")
    print(f"rst_margin_ns = {min(margins) * 1e9:.4f}")
    if periods:
        print(f"period_min_ns = {min(periods) * 1e9:.4f}")
        print(f"period_max_ns = {max(periods) * 1e9:.4f}")


if __name__ == "__main__":
    main()
