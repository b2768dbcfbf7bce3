#!/usr/bin/env python3
"""Figures of the synth bench, from the waveforms that benches/synth.sp wrote in $SIGNOFF_DIR.

Reads synth.dat (one time column, then the vectors named in its header line) and prints:
  fout_err_ppm      |f/f0 - 1| of the mean of output periods 12 to 35 counted from EN, f0 = 800 MHz / M
  fout_digital_ppm  the same window from the sequencer's ideal edge times
  wakeup_cycles     (MASH-zero words only) time from EN's edge to the end of the first period
                    after which every period of the run is within 1% of M*T, over M*T
  iavdd_ma          mean VDDA current over output periods 12 to 35
  min_period_ns     shortest output period from EN on
  edges_per_cycle_max  most OUT rising edges in one cycle (exactly one is right)
  rst_margin_ns     least time from OUTL setting to RST rising, over all cycles (design review D3)
  out_high_min_ns, out_low_min_ns   shortest OUT high and low times from EN on
  high_spread_ps    spread (largest less smallest) of OUT's high time over the run: OUT falls a
                    self-timed delay after it rises, so its falling edges are interpolated too
  vref_window_drift_mv  spread of V_REF at the starts of the window's cycles (design review R2)
A cycle with no OUT edge or more than one, or an edge during the start count, makes
fout_err_ppm 1e6, so the row fails. Missing data or too few edges exit non-zero.
"""
import os
import sys

from waveforms import column, crossings, read, value_at

WHERE = "synth_post: synth.dat"
T = 1.25e-9          # state period
# the 24 output periods of the frequency window: the slowest wake-up ends by period 10
# (notes/synth-window.md)
CYCLE_FIRST, CYCLE_LAST = 12, 35


def fail(message):
    print(f"synth_post: {message}", file=sys.stderr)
    sys.exit(1)




def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    word = int(float(os.environ.get("SIGNOFF_WORD", "nan") if "SIGNOFF_WORD" in os.environ else sys.argv[1]))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    m = 4 + word / 2 ** 18
    ideal = m * T
    data = read(os.path.join(folder, "synth.dat"), "synth_post")
    time = column(data, "time", WHERE)
    out = crossings(time, column(data, "out", WHERE), vdd / 2)
    t_en = crossings(time, column(data, "en", WHERE), vddd / 2)
    if not t_en:
        fail("EN never rose")
    t_en = t_en[0]
    # Cycle boundaries in the sequencer's view: LASTI falls as the next cycle's VAR state is sent;
    # the driver retimes it, so the analog cycle starts one state later.
    lasti = column(data, "lasti_s", WHERE)
    starts = [t for t in crossings(time, lasti, vddd / 2, rising=False) if t > t_en]
    if len(starts) < CYCLE_LAST + 2:
        fail(f"only {len(starts)} cycles were sent; the window needs {CYCLE_LAST + 2}")
    # The whole clock states between boundaries, and each cycle's code K = 63 - p.
    lengths = [round((b - a) / T) for a, b in zip(starts, starts[1:])]
    kbits = [column(data, f"k{i}_s", WHERE) for i in range(6)]
    codes = [sum((value_at(time, bit, t + T / 2) > vddd / 2) << i for i, bit in enumerate(kbits)) for t in starts]
    phases = [63 - k for k in codes]
    # Ideal edges: each cycle's start plus (p + 1) T/64, on the exact clock grid.
    ideal_edges, at = [], 0.0
    for n, p in enumerate(phases):
        ideal_edges.append(at + (p + 1) * T / 64)
        if n < len(lengths):
            at += lengths[n] * T
    # One OUT rising edge in each analog cycle [start + T, next start + T); none before the first.
    windows = [(a + T, b + T) for a, b in zip(starts, starts[1:])]
    counts = [sum(a <= t < b for t in out) for a, b in windows]
    early = sum(t < windows[0][0] for t in out)
    edges_ok = early == 0 and all(c == 1 for c in counts)
    edges_max = max(counts + [early])
    edges_min = min(counts)
    periods = [b - a for a, b in zip(out, out[1:])]
    falls = crossings(time, column(data, "out", WHERE), vdd / 2, rising=False)
    highs = [next(f for f in falls if f > t) - t for t in out if any(f > t for f in falls)]
    lows = [next(r for r in out if r > f) - f for f in falls if f > out[0] and any(r > f for r in out)]
    if not highs or not lows:
        fail("OUT never fell")
    if len(out) < CYCLE_LAST + 1:
        fout_err = 1e6
        print(f"synth_post: only {len(out)} output edges; the window needs {CYCLE_LAST + 1}", file=sys.stderr)
    else:
        mean = (out[CYCLE_LAST] - out[CYCLE_FIRST - 1]) / (CYCLE_LAST - CYCLE_FIRST + 1)
        fout_err = abs(ideal / mean - 1) * 1e6 if edges_ok else 1e6
    mean_digital = (ideal_edges[CYCLE_LAST] - ideal_edges[CYCLE_FIRST - 1]) / (CYCLE_LAST - CYCLE_FIRST + 1)
    fout_digital = abs(ideal / mean_digital - 1) * 1e6
    # Supply current over the frequency window.
    ivdda = column(data, "ivdda", WHERE)
    t0, t1 = out[CYCLE_FIRST - 1], out[min(CYCLE_LAST, len(out) - 1)]
    charge = 0.0
    for i in range(1, len(time)):
        if time[i] > t0 and time[i - 1] < t1:
            a, b = max(time[i - 1], t0), min(time[i], t1)
            charge += -(ivdda[i - 1] + ivdda[i]) / 2 * (b - a)
    iavdd = charge / (t1 - t0)
    # Crossing margin to RST (design review D3): from each OUTL set to the next RST rise.
    outl = crossings(time, column(data, "outl", WHERE), vdd / 2)
    rst = crossings(time, column(data, "rst", WHERE), vdd / 2)
    margins = []
    for t in outl:
        later = [r for r in rst if r > t]
        if later:
            margins.append(later[0] - t)
    if not margins:
        fail("OUTL never set before a reset")
    # V_REF at the start of each cycle of the frequency window (design review R2): its drift
    # there moves every crossing of the window by x times its relative change.
    vref = column(data, "vref", WHERE)
    window_starts = [t + T for t in starts[CYCLE_FIRST - 1:CYCLE_LAST + 1]]
    vref_window = [value_at(time, vref, t) for t in window_starts]
    vref_drift = max(vref_window) - min(vref_window)
    print("output periods from EN (ns): " + " ".join(f"{p * 1e9:.4f}" for p in periods))
    print("sequencer phases p from EN: " + " ".join(map(str, phases)))
    print(f"ideal period M*T = {ideal * 1e9:.5f} ns, M = {m:.6f}, f0 = {1e-6 / ideal:.4f} MHz")
    # each edge's cycle (the window that holds it), its phase code and its delay from the
    # clock edge that opened the cycle's VAR state, for the datasheet's plot
    with open(os.path.join(folder, "periods.csv"), "w") as handle:
        handle.write("n,t_edge_ns,period_ns,ideal_edge_ns,p,delay_ns\n")
        for n, t in enumerate(out):
            period = f"{periods[n] * 1e9:.5f}" if n < len(periods) else ""
            ideal_t = f"{ideal_edges[n] * 1e9:.5f}" if n < len(ideal_edges) else ""
            cycle = next((i for i, (a, b) in enumerate(windows) if a <= t < b), None)
            code = str(phases[cycle]) if cycle is not None else ""
            delay = f"{(t - windows[cycle][0]) * 1e9:.5f}" if cycle is not None else ""
            handle.write(f"{n + 1},{t * 1e9:.5f},{period},{ideal_t},{code},{delay}\n")
    print(f"fout_err_ppm = {fout_err:.2f}")
    print(f"fout_digital_ppm = {fout_digital:.2f}")
    if word % 4096 == 0:
        good = len(periods)
        while good > 0 and abs(periods[good - 1] / ideal - 1) <= 0.01:
            good -= 1
        if good == len(periods):
            wakeup = 1e3
            print("synth_post: the last period is not within 1%", file=sys.stderr)
        else:
            # periods[good] is the first good period; it ends at OUT edge good + 2 (1-based).
            wakeup = (out[good + 1] - t_en) / ideal
        print(f"wakeup_cycles = {wakeup:.2f}")
    print(f"iavdd_ma = {iavdd * 1e3:.4f}")
    print(f"min_period_ns = {min(periods) * 1e9:.4f}")
    print(f"edges_per_cycle_max = {edges_max}")
    print(f"edges_per_cycle_min = {edges_min}")
    print(f"rst_margin_ns = {min(margins) * 1e9:.4f}")
    print(f"out_high_min_ns = {min(highs) * 1e9:.4f}")
    print(f"out_low_min_ns = {min(lows) * 1e9:.4f}")
    print(f"high_spread_ps = {(max(highs) - min(highs)) * 1e12:.2f}")
    print(f"vref_window_drift_mv = {vref_drift * 1e3:.3f}")


if __name__ == "__main__":
    main()
