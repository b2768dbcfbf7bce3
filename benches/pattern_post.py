#!/usr/bin/env python3
"""Figures of the pattern bench from pattern.dat, which benches/pattern.sp writes in $SIGNOFF_DIR.

Prints margin_ns (least time from OUTL setting to RST rising), its parts on the worst cycle
(cross_ns, outl_ns, rst_ns from the cycle's opening edge; td_ns from the crossing to OUTL),
rst_lag_ns (RST rising after the half state), reset_residue_mv (spread of CAP 0.1 ns after
RST releases it), edges_per_cycle_max and edges_per_cycle_min; step_ps and step_err_pct from the
L = 4 alternating cycles. A cycle
without an OUTL edge gets margin -1 ns; a code step whose cycles lost an edge is not printed,
so its row fails. With SIGNOFF_PART = 1 the deck stops after the worst loop, and only the
margin and the edges are printed.
"""
import os
import sys

from waveforms import crossings, read

T = 1.25e-9
OFF_STATES = 0
START_STATES = 4
CYCLES = [(3, 0), (4, 63), (5, 63)] * 2 + [(4, 0), (4, 63), (4, 0), (4, 63), (4, 0)] \
    + [(4, 21), (4, 42), (4, 63), (4, 0)]
WORST_LOOP = 3
ALT_FIRST = 6


def fail(message):
    print(f"pattern_post: {message}", file=sys.stderr)
    sys.exit(1)


def first_in(times, lo, hi):
    for t in times:
        if lo <= t < hi:
            return t
    return None


def value_at(time, values, t):
    for i in range(1, len(time)):
        if time[i] >= t:
            a = (t - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + a * (values[i] - values[i - 1])
    fail(f"no sample at {t}")


def main():
    data = read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pattern.dat"), "pattern_post")
    part = int(float(os.environ.get("SIGNOFF_PART", "0")))
    cycle_list = CYCLES[:WORST_LOOP] if part > 0 else CYCLES
    time = data.get("time")
    if not time:
        fail("pattern.dat has no time column")
    clk, out, cap, vref, rst, outl = (data[n] for n in ("clk", "out", "cap", "vref", "rst", "outl"))
    vh = max(clk) / 2

    clk_rise = crossings(time, clk, vh)
    clk_fall = crossings(time, clk, vh, rising=False)
    out_rise = crossings(time, out, vh)
    outl_rise = crossings(time, outl, vh)
    rst_rise = crossings(time, rst, vh)
    rst_fall = crossings(time, rst, vh, rising=False)
    diff = [c - r for c, r in zip(cap, vref)]
    cap_cross = crossings(time, diff, 0.0)

    # state index of each cycle's opening edge: the off states, the start count, the lead-in
    opens_idx = []
    j = OFF_STATES + START_STATES + 1
    for length, _ in cycle_list:
        opens_idx.append(j)
        j += length
    opens_idx.append(j)
    if len(clk_rise) <= opens_idx[-1]:
        fail("the run ends before the last cycle's closing edge")
    opens = [clk_rise[i] for i in opens_idx]

    cycles = []
    for c, (length, p) in enumerate(cycle_list):
        t0, t1 = opens[c], opens[c + 1]
        half = first_in(clk_fall, clk_rise[opens_idx[c + 1] - 1], t1)
        edges = [t for t in out_rise if t0 + 0.3e-9 <= t < t1 + 0.3e-9]
        cycles.append({
            "L": length, "p": p, "open": t0, "next": t1, "half": half,
            "cross": first_in(cap_cross, t0, t1 + 0.3e-9),
            "outl": first_in(outl_rise, t0 + T, t1 + 0.3e-9),
            "rst_on": first_in(rst_rise, t0 + 0.5e-9, t1),
            "rst_off": first_in(rst_fall, t1 - 0.3e-9, t1 + 0.5e-9),
            "edges": edges,
        })

    # margin: OUTL must set before RST rises, since RST clears OUTL and holds it clear; an OUTL
    # edge after RST's rise (inside OLR's lag) is late, so its margin is negative
    for c in cycles:
        if c["outl"] is None or c["rst_on"] is None:
            c["margin"] = -1e-9
        else:
            c["margin"] = c["rst_on"] - c["outl"]

    lags = [c["rst_on"] - c["half"] for c in cycles if c["rst_on"] is not None and c["half"] is not None]
    if not lags:
        fail("no cycle with a reset and a half state")

    # reset residue: CAP 0.1 ns after RST releases it at the end of each cycle (RST's edge has
    # passed, every group is on CAP); its spread moves the next edges by spread / slope
    residue = [value_at(time, cap, c["rst_off"] + 0.1e-9) for c in cycles if c["rst_off"] is not None]
    if len(residue) < len(cycles):
        fail("a cycle without a reset release")

    for n, c in enumerate(cycles):
        def ns(key):
            return "none" if c.get(key) is None else f"{(c[key] - c['open']) * 1e9:.4f}"
        print(f"cycle {n} (L {c['L']}, p {c['p']}): cross {ns('cross')} ns, outl {ns('outl')} ns, "
              f"rst {ns('rst_on')} ns, next {ns('next')} ns, margin {c['margin'] * 1e9:.4f} ns, "
              f"edges {len(c['edges'])}")

    worst = min(cycles, key=lambda c: (c["margin"], c["outl"] is not None))
    print(f"worst cycle: L {worst['L']}, p {worst['p']}")
    print(f"margin_ns = {worst['margin'] * 1e9:.4f}")
    if worst["outl"] is not None:
        if worst["cross"] is not None:
            print(f"cross_ns = {(worst['cross'] - worst['open']) * 1e9:.4f}")
            print(f"td_ns = {(worst['outl'] - worst['cross']) * 1e9:.4f}")
        print(f"outl_ns = {(worst['outl'] - worst['open']) * 1e9:.4f}")
        print(f"rst_ns = {(worst['rst_on'] - worst['open']) * 1e9:.4f}")
    print(f"rst_lag_ns = {max(lags) * 1e9:.4f}")
    print(f"reset_residue_mv = {(max(residue) - min(residue)) * 1e3:.4f}")

    counts = [len(c["edges"]) for c in cycles]
    print(f"edges_per_cycle_max = {max(counts)}")
    print(f"edges_per_cycle_min = {min(counts)}")

    if part > 0:
        return
    alt = cycles[ALT_FIRST:ALT_FIRST + 5]
    if any(len(c["edges"]) != 1 for c in alt):
        print("pattern_post: no step: an alternating cycle without exactly one OUT edge, so the "
              "code step's row fails", file=sys.stderr)
        return
    e = [c["edges"][0] for c in alt]
    later = [e[1] - e[0], e[3] - e[2]]
    earlier = [e[2] - e[1], e[4] - e[3]]
    step = abs(sum(later) - sum(earlier)) / 2 / 126
    print(f"step_ps = {step * 1e12:.4f}")
    print(f"step_err_pct = {abs(step / (T / 64) - 1) * 100:.4f}")


if __name__ == "__main__":
    main()
