# agree: the model's edges miss the transistors' by up to 49 ps once the mean is out

**Seen.** agree now prints edge_diff_max_ps (design review E2): over the window's OUT rising
edges (5 to 17 from EN, word 116508), the largest |t_model - t_transistor - mean|.

| corner | edge_diff_max_ps | where | edge_diff_mean_ps | period_diff_pct | run |
|---|---|---|---|---|---|
| tt_1v20_27c | 8.556 | edge 12, K = 7 (-8.6); edge 11, K = 36, +7.2 | +3.963 | 0.0126 | build/h_agree_tt_1v20_27c |
| ss_1v08_m20c | 48.722 | edge 10, K = 0 (p = 63), -48.7 | -6.505 | 0.0239 | build/h_agree_ss_1v08_m20c |
| ff_1v32_85c | 6.786 | edge 11, K = 36, +6.8 | -3.530 | 0.0123 | build/h_agree_ff_1v32_85c |

The row's limit is 3 ps. The differences repeat with the codes, every nine cycles. At tt
they run from -4.6 ps (K = 7) to +11.1 ps (K = 36). The model gets each cycle's code from the
same sequencer as the transistors (decoded from its edges and parameters), so K is known for
every edge. The 22 ps of the review came from an earlier characterisation
(notes/model-comparator-history.md).

**Cause.** It is not the missing term for the time since the last crossing. At one word the
edges are evenly spaced, and the transistors' periods lie within 5539.6 to 5571.5 ps at tt.
The delay moved 23 ps between 5.0 and 6.2 ns at K = 0 (about 20 ps a ns), so this spread
moves an edge by under 0.7 ps. Two diagnostic runs split each edge where CAP crosses the
characterisation's V_REF level: copies of the decks saving CAP, V_REF and OUTL (build/h_agree_diag and
build/h_agree_diag_ss, with char_tran beside them; the copy's edges equal agree's to the
femtosecond). Each part below is model minus transistors, at tt:

| K | 0 | 7 | 14 | 21 | 28 | 36 | 42 | 50 | 57 |
|---|---|---|---|---|---|---|---|---|---|
| crossing, ps | +0.9 | -4.8 | -7.0 | -8.7 | -10.1 | -0.3 | -0.9 | 0.0 | +1.2 |
| comparator delay, ps | -2.6 | +0.2 | +5.4 | +13.2 | +18.8 | +11.5 | +8.8 | +5.8 | +5.3 |
| V_REF at the crossing, mV over its level | 4.18 | 3.95 | 3.58 | 3.22 | 2.73 | 3.08 | 2.75 | 2.42 | 2.01 |

- The delay part follows V_REF's level at the crossing, which costs 10.5 ps a mV at the
  ramp's slope. The characterisation's K = 0, 32 and 63 cycles cross at +4.11, +4.71 and
  +2.14 mV. Running, K = 0 and 57 cross within 0.13 mV of those, and their delays agree
  within 2.6 ps. Near K = 32 the running cycles cross 1.6 to 2.0 mV lower than the K = 32
  cycle, and the model's delay there is 11.5 to 18.8 ps long.
- That cycle is the first one measured after the characterisation's still start. V_REF
  moves by about ±11 mV inside every cycle. Its mean over a cycle drifts from +3.1 mV to
  -1.6 mV through the characterisation run, but it holds at +0.1 mV in running. So the
  history that the model lacks is V_REF's state, left by the cycles before. The delay's
  recovery time is not it.
- The crossing part: for K = 7 to 28, group 5 is off, and the model crosses 4.8 to 10.1 ps
  early. The lower groups' charge then falls short of their VAR length from the K = 63
  cycle. The jump from K = 0 to 7 is about 5.7 ps, and the slope after it is about 0.25 ps a
  code, so part of the shortfall comes with any group switching, not with the length.
- At ss, the crossing part dominates. K = 0 crosses 52 ps late against the model. In that
  cycle CAP rises at about the all-on slope for about 0.8 ns after RST falls, then holds
  until the ramp. Running, it holds at 69.3 mV, against 73.9 mV in the characterisation's
  K = 0 cycle (the previous cycles are K = 28 and K = 32, both with L = 4). At tt both hold
  at 52.28 mV. The previous cycle's code is the suspect; the two were not separated.

**Fix.** Not made, because the model and its characterisation are outside this change. The
row stands in signoff/pending. Four changes would address the causes:

1. Measure the characterisation's cycles after a run of running cycles, so that V_REF is in
   its running state, or make V_REF's level at the crossing a term of the model.
2. Measure a fourth cycle with group 5 off and the lower groups on, for example K = 31.
3. Find the previous code's effect on the K = 0 cycle at ss.
4. Have the comparator delay follow the code, as in design review E1.

**After.** Open at every corner. The figures above are from this change's runs.
