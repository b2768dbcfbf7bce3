# CI over its budget: 264 CPU-minutes against 180

**Seen.** Issue 13: the clean-clone .ci/run of 2871cb7 took 46.4 minutes and 264 CPU-minutes
of user time on 8 cores, so a two-core machine would not end within CI's 120 minutes. The
budget is 180 CPU-minutes and 35 minutes on 8 cores (design description, section 4). By
bench, in minutes of one core from that run's folders: synth 103 (ten runs), model_spur 57 and
again about 57 for the planted driver fault (twenty samples each), agree 31, pattern 26,
var_len 13, the rest 32. `make run` and edge_code were to be added.

**Cause.** Whole-circuit transients at steps of a few ps, more of them than the rows read:
synth ran 48 output cycles for a window ending at period 44, agree 30 cycles for the mean of
24 periods, and the planted driver fault reran all twenty samples of the spur row.

**Fixes,** each judged on the figures it moves: a setting that moves a row's figure (signoff's
worst over the row's runs) by more than a tenth of that row's margin is refused. User times are
from /usr/bin/time on this machine with other runs going, so they vary by about 20%.

| change | where | judged on | CPU time |
|---|---|---|---|
| the planted driver fault aimed at an own row, spur_nominal (the spur row's limit at the nominal sample, one model run) | signoff/stile_clock.toml | the fault moves spur_nominal to -24.84 dBc against -36 (caught); the clean nominal sample reads -41.94 dBc | 2.3 minutes in place of about 57 |
| synth's window periods 12 to 35 in place of 21 to 44, and 38 cycles in place of 48 | benches/synth.sp, synth_post.py | notes/synth-window.md: fout_accuracy 119.20 → 124.99 ppm, function_tt 59.60 → 21.41, out_fall_tracking 10.16 → 8.80 ps, the rest unchanged | 17% less simulated time |
| synth: largest step 20 ps in place of 15 ps, and `set xtrtol=7` | benches/synth.sp | table below | about 30% fewer time points; 240 to 310 s a run in place of about 430 |
| agree: periods 5 to 16 in place of 5 to 28 | model/agree.py, benches/agree.sp | notes/agree-ci-time.md | 336 s in place of 563 s at tt |
| the model run by Verilator (--binary --timing) in place of Icarus | model/Makefile, model_spur.py | the pulses of three words, sample 1 at tt, equal Icarus's byte for byte | 0.03 s a word in place of 1.5 s |
| var_len: largest step 4 ps in place of 2 ps | benches/var_len.sp | var_err_ps -26.06 → -25.43 at tt, -83.65 → -83.39 at ss (a tenth of the margin: 2.4 ps); csrc_swing_mv 227.4 → 227.0 tt, 204.3 → 204.1 ss (17.7 mV) | 94 s in place of 225 s at tt, 123 s in place of 224 s at ss |
| drv_tran: largest step 10 ps in place of 5 ps | benches/drv_tran.sp | tt: out_high_min_ns 1.86438 → 1.86495, out_low_min_ns 3.11583 → 3.11557 (a tenth of the margins: 39 and 51 ps), edges and start quiet unchanged; var_off_spread_ps 2.915 → 2.825, no row | 102 s in place of 225 s |
| the KLU solver in pattern, var_len, bias_wake, powerdown, drv_tran and model/char_tran.sp, as synth | the decks | pattern (tt), var_len (tt), drv_tran (tt) and the model's parameters (tt, samples 1 and 2) to the last digit; bias_wake (ff) vref_settle_ns 25.339 → 25.379, icomp_ua 226.3836 → 226.3839 | within the run-to-run spread |

synth's step and xtrtol, from runs of the new deck (38 cycles, window 12 to 35) with both
settings (build/x7s20_CORNER_WORD, not kept), against the old deck's runs cut at the new stop
(notes/synth-window.md). xtrtol: XSPICE's bridges make ngspice cut trtol from 7 to 1 for the
whole circuit; the control variable xtrtol keeps 7.

| corner, word | fout_err_ppm | high_spread_ps | other figures |
|---|---|---|---|
| tt, 86016 | 12.36 → 18.50 | 7.93 → 11.77 | wakeup 8.23 → 8.23, min_period 5.3638 → 5.3655 |
| tt, 172032 | 21.41 → 33.18 | 8.13 → 8.84 | |
| tt, 116508 | 6.55 → 17.67 | 7.15 → 9.63 | |
| tt, 0 | | | iavdd_ma 0.5991 → 0.5997 (the old deck's window at this word reads the same current) |
| ss, 86016 | 17.82 → 14.17 | 8.80 → 10.05 | wakeup 9.38 → 9.38, min_period 5.3526 → 5.3534 |
| ss, 172032 | 124.99 → 109.51 | 2.86 → 4.21 | |
| ss, 116508 | 51.64 → 24.59 | 5.09 | old figure from the run of 7032f5a (same window modulo nine cycles) |
| ff, 86016 | 47.30 → 61.89 | 5.50 → 7.42 | |
| ff, 172032 | 67.08 → 91.94 | 3.77 → 7.10 | |
| ff, 116508 | 15.27 → 15.16 | 7.79 | old figure from the run of 7032f5a |

The rows' figures: fout_accuracy 124.99 → 109.51 ppm (a tenth of the margin: 37.5),
function_tt 21.41 → 33.18 (47.9), out_fall_tracking 8.80 → 11.77 ps (3.12, the closest),
supply_current 0.5991 → 0.5997 mA (5.1 uA); wakeup, min_period and one_edge_per_cycle within
a few ps or unchanged. Taken. The single runs' figures move by up to 15 ppm and 4 ps: the
step's error on an edge is a few ps, well inside synth's rows and below what edge_code and
agree judge, which keep their own steps.

**Refused.**
- powerdown with a largest step of 20 ps: ipd_ua 0.540 → 0.439 uA at ff (within a tenth of
  the row's 2.46 uA margin, but 19% off: the clock edges' current is sampled too coarsely); at
  10 ps 0.521 uA, for about one CPU-minute. Both left out: the figure is not settled at either.
- edge_code (tt, user time against 412 s at reltol 1e-4 and 20 ps): reltol 1e-3 took 267 s but
  moved td_vref_as_is_spread_ps from 1.73 to 3.39 ps and cross_step_err_ps from 19.83 to 15.96;
  reltol 1e-3 with 10 ps steps read 1.30 and 20.20 ps in 397 s; 40 ps steps read 2.90 and 18.03
  ps in 416 s. The deck's steps are set by its error control, not by the largest step, and its
  ps-level figures need reltol 1e-4 (build/e_r3, build/e_r3s10, build/z2_edge_code).
- agree with xtrtol at tt: edge_diff_max_ps 8.556 → 8.142, but the transistors' edges moved by
  2.3 ps (edge_diff_mean_ps 3.963 → 1.699); with 20 ps steps as well 9.378 and -1.618. A row at
  3 ps wants its reference edges to better than that, so agree keeps synth's former settings
  (build/ag_x7, build/ag_x7s20).
- hold with synth's new settings: the same edge counts in 82 s against 162 s at ss (rst_margin_ns
  -0.1538 → -0.1583), about one CPU-minute; left for the calibration step, which reworks hold.
- dac_dc with KLU: the same time (26 s for two samples either way).

- pattern with a largest step of 15 ps: step_err_pct 1.5755 → 1.5252 % at tt and
  0.3453 → 0.2866 % at ff, over a tenth of code_step's margin (0.042 %), for about 20% of
  pattern's time (build/p15_CORNER).
- drv_tran with a largest step of 15 ps: figures within 0.7 ps, but no time saved against
  10 ps (101 s against 102 s at tt): its steps are set by its error control.
- agree over periods 5 to 13, one whole pattern of codes at 116508: model_agreement's worst
  figure 0.0240 → 0.0009 %, over a tenth of its margin (0.0176 %), because a mean over a
  whole pattern cancels the edge errors that the row should see; 5 to 14 would save about one
  CPU-minute. Both computed from agree_edges.csv of the clean-clone run.

**After.** The clean-clone .ci/run of a889026 (empty HOME, 8 cores, nothing else running):
exit 0, 29.4 minutes of wall time, 187.8 CPU-minutes of user time and 1.3 of system time
(/usr/bin/time), down from 264; the README gives the table by bench from doc/ci_time.py. What
this issue adds costs part of the savings: edge_code 20.6 CPU-minutes, `make run` 4.7, and
drv_tran on the extracted core 7.3 for three corners (116 s a run on the old load,
notes/drv-tran-load.md). On 8 cores the budget is missed by 4%, so ci_time stays in
signoff/pending. On two cores of this machine (`taskset -c 0,1 bash .ci/run`, a clean clone of
d9b0e25, which differs from a889026 in documents only, empty HOME): exit 0, the same verdicts,
77.8 minutes of wall time, 151.4 CPU-minutes of user time. The same work costs about 24% more
CPU time when eight runs share the machine (synth 50.4 against 39.8 CPU-minutes, model_spur
28.5 against 21.9), so the budget is met on two cores and missed on eight; the 8-core figure
stands in signoff/pending.
