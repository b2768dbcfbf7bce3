# synth: ten whole-circuit transients filled most of CI's 30 minutes

**Seen.** The last landing's CI run: about 13 minutes for each synth transient on one thread
with eight running at once, ten of them, 153 CPU-minutes for the whole .ci/run; the corners
step adds a pattern bench at every corner and ten mismatch samples at slow (review of the
step's plan, F5).

**Cause.** About 600 PSP devices through OSDI: the time goes into loading the devices at each
time point, and `.tran 10p` capped every step at 10 ps, so most of the 333 ns run was taken
in 10 ps steps whatever the circuit did.

**Fix.** The deck sets a largest step of 15 ps (`.tran 10p {tstop} 0 15p`) and the KLU solver.
Each was judged on one netlist (the landing's blocks with the doubled reset switch),
tt_1v20_27c, word 86016, plain ngspice on the netlist that `signoff sim` wrote (build/s10 and
its copies):

| setting | time points | fout_err_ppm | rst_margin_ns | min_period_ns | wakeup_cycles |
|---|---|---|---|---|---|
| 10 ps (as landed) | 37935 | 189.20 | 0.5078 | 5.3637 | 10.28 |
| 10 ps, KLU | 37935 | 189.20 | 0.5078 | 5.3637 | 10.28 |
| 15 ps | 29408 | 185.93 | 0.5060 | 5.3629 | 11.28 |
| 15 ps, KLU | 29408 | 185.93 | 0.5060 | 5.3629 | 11.28 |
| 25 ps | 24138 | 218.08 | 0.5021 | 5.3574 | 10.29 |
| 50 ps | 21506 | 233.90 | 0.5013 | 5.3609 | 10.29 |

KLU gives the same figures to the last digit and took about 10% less CPU time than the
sparse solver (434.6 s against 484.0 s user time, same load). 15 ps moves fout_err_ppm by
3.3 ppm and the margins by under 2 ps, inside the 5 ppm and 3 ps the issue allows; 25 ps
moves fout_err_ppm by 29 ppm and is refused. wakeup_cycles moves by one whole cycle at 15 ps:
one early period sits at the 1% line, so the count is a threshold, not a drift (limit 20).
The user times measured on this machine vary by 20% with the other jobs running, so the
saving is read from the time points: 22% fewer at 15 ps, and KLU's 10% on top.
