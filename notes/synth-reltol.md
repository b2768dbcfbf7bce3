# synth: reltol 1e-3 in the whole-circuit deck

**Seen.** The first whole-circuit run of benches/synth.sp with signoff's options
(method=gear, reltol=1e-4, .tran step 5 ps) was stopped unfinished after 20 minutes on one
thread (tt_1v20_27c, word 86016). The first 75 ns of the run, with a 10 ps step, took 3.4
minutes at reltol 1e-4 and 2.4 minutes at 1e-3 (36,022 against 23,477 iterations; build/dbgA,
build/dbgB). The first plan's budget was 8 minutes a
transient, and CI runs ten of them.

**Cause.** About 600 PSP devices through OSDI: nearly all of the time is spent loading the
devices (about 6 ms an iteration, `rusage` of a 10 ns run), and reltol 1e-4 takes about
1.5 times the iterations.

**Fix.** The synth deck sets `.option reltol=1e-3` after signoff's options (the other
benches keep 1e-4), with .tran's step of 10 ps as the largest time step.

**Check.** The same deck, word 86016 at tt_1v20_27c, run once with reltol=1e-4 (build/
reltol4, plain ngspice on the CI run's netlist) against the CI run at 1e-3: fout_err_ppm
170.68 against 166.20, wakeup_cycles 10.28 against 10.28, min_period_ns 5.3641 against
5.3641, rst_margin_ns 0.518 against 0.509, out_high_min_ns 2.0774 against 2.0773. A run at
1e-3 takes about 13 minutes on one thread, still over the 8-minute budget (signoff/pending,
sim_time).
