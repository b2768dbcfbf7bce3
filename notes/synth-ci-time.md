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

## pattern and var_len over 200 CPU-minutes

**Seen.** The clean-clone CI run of 8bbe192 took 205.6 CPU-minutes, 3% over the 200 that a
two-core machine allows: synth about 97, pattern about 45, var_len about 35.

**Cause.** Both decks spent most of their time settling. pattern ran 70 ns of start count
after a powered-down operating point before its first measured cycle (V_REF settles within
0.5% 65 ns after PDB at slow), and its ten mismatch samples ran 90 ns each for 23 ns of
cycles; var_len ran 82 ns of power-up and start count at 2 ps steps for 25 ns of cycles.

**Fix.** Each deck takes its operating point in the start count itself: PDBI, VARI and LASTI
high at t = 0, so the IREF pin, the bias lines and V_REF start settled, and nothing else
moves in the start count (CAP held at 0 V, the DAC off CAP). The flops' slaves and the K
latches hold while CLK is low, so .ic gives them the start count's state (VAR = LAST =
PDB = 1, K = 0); .nodeset did not hold them (the slaves came out at 0, V_REF at 0 V). Four
start states and the lead-in then open the first cycle. pattern runs 83 ns (part = 1:
22.5 ns), var_len 30 ns.

**After.** Same figures to within the solver's step: pattern at tt_1v20_27c margin_ns 0.2674
(0.27 before), step_err_pct 1.3594 (1.36), iavdd_ma 0.6855 (0.685), build/pn_tt; at
ss_1v08_m20c the first (3, 0) crossing 2.8696 ns after its clock edge, 2.869 ns before
(build/pn_ss, build/pa_ss). var_len var_err_ps -26.51 at tt against -26.81 from the old deck
in a worktree of 9fa135c (build/vl_tt_old there), -82.94 at ss against 83.2 in magnitude
(CI run). The CPU time of the whole .ci/run is in the README.

**powerdown.** The deck ran 120 ns and averaged the last 50; 50 ns with the mean of the last
20 (16 clock periods) reads 0.540016 uA at ff_1v32_85c against 0.540069 uA (build/pd50,
build/pd120), so it runs 50 ns.

**Still over.** The whole `signoff run` of stile_clock.toml before the comparator's offset
sizing took 244 CPU-minutes (build/signoff/stile_clock, /usr/bin/time): synth about 163,
15 to 18 minutes a run with as many time points as before (25,600 to 29,200). The synth of
9fa135c, the last landing, took 14.1 minutes here (846 s user, tt_1v20_27c, word 86016, a
worktree of that commit, under the same kind of load) against about 10 in its own CI run:
this machine is about 40% slower, not the new blocks. A largest step of 20 ps in place of
15 ps saved 12 to 16% of the time points but moved fout_err_ppm by 8.0 ppm at ss_1v08_m20c
(2.58 against 10.60, build/s15_ss_1v08_m20c, build/s20_ss_1v08_m20c; 2.0 ppm at tt), over the
5 ppm the issue allows, so it was refused.
