# model: one VAR length does not hold for every group

**Seen.** model_spur at tt_1v20_27c, mismatch sample 1 (build/ms2): the model's equations,
with one VAR length from the K = 0 and 63 cycles, missed the K = 32 cycle's crossing by
-8.44 ps, over the 5 ps that model/characterise.py then allowed, and the run stopped. At
sample 2 and without mismatch the miss was under 2.6 ps.

**Cause.** Each group's S and SB lines have their own drivers in sc_drv, with their own
delays and, in a mismatch sample, their own threshold errors, so each group is off CAP for its
own time in the VAR state. Group 5 carries half the code: its VAR length against the others'
is a step at half scale, which one VAR length cannot hold.

**Fix.** Two VAR lengths, group 5's from the K = 32 cycle and groups 0 to 4's from the rest
of the K = 63 cycle; the charge the K units leave is I_msb t_msb + (I_K - I_msb) t_lsbs. The
three measured cycles now fix the VAR lengths and the ramp start, so no crossing is left to
check them against; the agree bench checks the whole model against the transistors.

**After.** tt_1v20_27c without mismatch (build/char_try3): t_msb 1221.6 ps, t_lsbs 1242.3 ps,
a 20.7 ps step at half scale that the single length had spread over the code.
