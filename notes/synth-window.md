# synth: the frequency window moved from periods 21 to 44 to periods 12 to 35

**Seen.** Issue 13: synth took about 10 CPU-minutes a run, ten runs in CI and one more for
`make run`, over half of CI's 180 CPU-minutes. Each run simulated 48 output cycles after EN
for a window that ended at period 44; the slowest wake-up ends by period 10 (9.38 cycles at
ss_1v08_m20c, word 86016).

**Change.** The window is periods 12 to 35 from EN, the same for every word (design review R1),
and the deck stops after 38 cycles in place of 48: 17% less simulated time at M = 4 + 21/64.
Period 12 starts two cycles after the slowest wake-up; by then every edge sits within 1 ps of
the same code's edge a pattern later (edges from EN against their ideal times, base run at
tt_1v20_27c, word 116508: the fourth edge on).

**Judged.** One run of the old deck (48 cycles, 15 ps steps) at each of seven corner and word
pairs, cut at the new deck's stop time and read by the new post script, against the old
script on the whole run (run folders build/base_synth_CORNER_WORD of this work, not kept).
A run's waveform up to a time does not depend on the stop time, since the largest step is
set, so the cut run is what the new deck computes.

| corner, word | fout_err_ppm, 21 to 44 | fout_err_ppm, 12 to 35 | high_spread_ps | iavdd_ma |
|---|---|---|---|---|
| tt, 86016 | 15.07 | 12.36 | 10.16 → 7.93 | 0.6329 → 0.6354 |
| tt, 172032 | 59.60 | 21.41 | 8.13 → 8.13 | 0.6095 → 0.6077 |
| tt, 116508 | 6.64 | 6.55 | 7.15 → 7.15 | 0.6264 → 0.6264 |
| ss, 86016 | 2.58 | 17.82 | 8.80 → 8.80 | 0.5320 → 0.5263 |
| ss, 172032 | 97.51 | 124.99 | 2.86 → 2.86 | 0.5332 → 0.5316 |
| ff, 86016 | 39.30 | 47.30 | 6.71 → 5.50 | 0.7223 → 0.7256 |
| ff, 172032 | 119.20 | 67.08 | 3.77 → 3.77 | 0.6936 → 0.6914 |

wakeup_cycles, min_period_ns, edges_per_cycle_max, rst_margin_ns and the OUT high and low
times are unchanged in every pair: they come from the start of the run. At 116508 the codes
repeat every nine cycles and the windows are nine cycles apart, so ss and ff at that word,
not run, read as before.

The rows' figures (the worst over the runs) move as follows, each against a tenth of the
row's margin, the most a saving may move it (issue 13): fout_accuracy 119.20 → 124.99 ppm
(+5.8 against 38.1), function_tt 59.60 → 21.41 ppm (-38.2 against 44.0), out_fall_tracking
10.16 → 8.80 ps (-1.4 against 3.0); wakeup, min_period and one_edge_per_cycle do not move.
The saving is taken.

**What it shows.** One pair's figure moves by up to 52 ppm with the window (ff, 172032), and
over the sixteen windows from period 6 to 21 the figure at ss, 86016 runs from 0.6 to 120 ppm:
a 24-period mean carries the edge errors at its two ends over 24 periods, and those errors
follow the code by ±10 to 20 ps (the comparator's delay against the code, design review E1,
and the VAR length, var_length). The row holds with any window; the errors themselves are
bounded by edge_code and model_edge_agreement.

**Refused.** A largest step of 20 ps and `set xtrtol` (notes/ci-time.md).
