# agree: the transistor run went on past what the rows read

**Seen.** agree took 563 s of user time at tt_1v20_27c (build/h_agree_base_tt, /usr/bin/time,
the block runs included), and 12 to 14 minutes a corner in the clean-clone CI run of 9de3e39.
The transistor transient ran 30 output cycles after the start count, 201.6 ns from EN and
18,384 time points, for a window of periods 5 to 28; the window's last edge (29) came 7 ns
before the run stopped.

**Cause.** model_agreement takes the mean period over the window, not the window's length.
Twenty-four periods add nothing that twelve do not hold: at word 116508 the codes repeat
every nine cycles (40 states), and the model's and the transistors' edges repeat with them,
to 0.25 ps from edge 5 on at tt and 0.45 ps at ss_1v08_m20c. The stop was two cycles past
the last edge the window reads.

**Fix.** The window is periods 5 to 16 (edges 5 to 17, model/agree.py) and the deck stops a
cycle and a state after the 16th cycle's start (benches/agree.sp), 2.7 ns after edge 17 at
tt. A late edge makes agree fail with too few edges, not pass. Every window below comes
from the one run of build/h_agree_base_tt (its waveform up to a time does not depend on
tstop, since the largest step is set: the shortened deck's edges, build/h_agree_diag,
equal that run's to the femtosecond). A setting is refused when it moves a row's figure by
more than a tenth of that row's margin: 0.019 % for model_agreement (0.2 - 0.0098) and, for
the missed model_edge_agreement, 0.58 ps in either direction (a tenth of |3 - 8.830|).

| periods | edges | last edge from EN | period_diff_pct | edge_diff_mean_ps | edge_diff_max_ps | |
|---|---|---|---|---|---|---|
| 5 to 28 (before) | 25 | 194.6 ns | 0.0098 | +4.226 | 8.830 | |
| 5 to 16 | 13 | 128.0 ns | 0.0126 | +3.963 | 8.556 | taken |
| 4 to 15 | 13 | 122.4 ns | 0.0016 | +3.894 | 8.487 | refused: edge 4 is 2.2 ps from its value nine cycles on |
| 3 to 14 | 13 | 116.9 ns | 0.0216 | +2.885 | 11.495 | refused: edge 3 still settles, and moves edge_diff_max_ps by 2.7 ps |
| 6 to 17 | 13 | 133.6 ns | 0.0040 | +4.760 | 9.353 | one cycle more for nothing |
| 5 to 22 | 19 | 161.3 ns | 0.0002 | +3.736 | 8.341 | six cycles more |

With twelve periods, model_agreement fails past about 133 ps of edge error at the window's
ends (0.2 % of 12 periods), against about 267 ps before.

Kept: EN at 17 ns, since the sequencer wants rst_n low for 12 clocks (RST_PIPE + 2, 15 ns)
before it is cleared from any state, and the largest step of 15 ps with KLU and reltol
1e-3, as synth (notes/synth-ci-time.md), so that the model is compared with the
transistors as synth runs them. The block runs (about 1.5 CPU-minutes) are the model's and
were not changed.

**After.** tt_1v20_27c with the shortened deck through signoff (build/h_agree_tt_1v20_27c):
the figures of the table's second row to the last digit, 12,313 time points against 18,384,
336 s of user time against 563 s. ss_1v08_m20c 303 s (build/h_agree_ss_1v08_m20c),
ff_1v32_85c 374 s (build/h_agree_ff_1v32_85c), on a machine shared with other runs.
