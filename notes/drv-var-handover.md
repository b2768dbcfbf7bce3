# sc_drv: the VAR length was a delay trim that moved 45 ps from tt to ss

**Seen.** var_len with the committed trim A: var_err_ps -20.4 at tt_1v20_27c and -7.7 at
ff_1v32_85c; trim B +0.1 at tt but -44.9 at ss_1v08_m20c (notes/drv-var-length-gain.md).
Design review F3: at slow a steering switch carries its group only with its gate below
about 0.1 V, so lines crossing near mid-rail starve the groups on every VAR edge.

**Cause.** VAR and VARB came from different depths of the flop (Q one inverter behind QB),
through NAND overlap gates and per-group drivers balanced by trims; a balance of unlike
delays does not hold over corners.

**Fix.** Symmetry instead of trims. The VAR flop's slave is a NAND set/reset latch clocked
by the gated clock, so Q rising (VAR on) and QB rising (VAR off) pass the same two NANDs;
its output NANDs drive the seven steering latches directly. Each group has one steering
latch (cross-coupled PMOS loads on two NMOS networks): a group leaves or enters CAP when
one node is pulled down by a 2-stack with V or VB next to the node and the other node is
then pulled up by its small PMOS, so both lines are low, both switches on, through every
hand-over. Two uses were run. (A) Every group on DUMP from the crossing to VAR: the K groups go
to CAP through V over K as VAR rises, the others through VB over OLB as it falls, the same
kind of transition on both edges. (B), committed: every group back on CAP as the reset
starts; a group with K low leaves CAP through V over KB as VAR rises and returns through VB
over OLB as it falls. Groups 0, 1, 2 and X take their lines from the latch;
groups 3, 4, 5 through an inverter and a final stage with P = N (fast pull-down, slow
pull-up), identical for S and SB. No trims, no padding.

**After (A).** var_len, var_err_ps: +0.50 at tt_1v20_27c (build/vl_tt3, flop outputs still
through buffers), +1.84 at ss_1v08_m20c (build/vl_ss11), -0.38 at ff_1v32_85c
(build/vl_ff13), against the 2 ps of the var_length row. pattern, the code step from L = 5
cycles alternating p = 0 and 63: 19.592 ps at tt (build/pat_tt8, 0.31% against T/64 =
19.531 ps; it was 4.5% long in synth with the trimmed driver), 19.720 ps at ff (0.97%,
build/pat_ff12). At ss it reads 29.4 ps (build/pat_ss10) because no reset settles there
(notes/drv-late-reset.md): the residue, not the VAR length. The L = 4 step of the code_step
row reads 6.8% at ff: after a p = 63 cycle the next crossing comes 88 ps earlier than after
a longer period, the comparator's kick into V_REF still decaying (notes/comp-vref-kickback.md).

**After (B), committed.** var_len at tt_1v20_27c (build/vl_tt23): var_err_ps +14.4. The
leave (S falls fast, SB rises slowly) and the return (SB falls fast, S rises slowly) are
mirror images only if the two switches share the current alike while both are on, which
the CAP side (drain at 0.1 V, gate-drain coupling into CAP) and the DUMP side do not. (A)
was left because it moves every crossing about 0.7 ns later (notes/drv-late-reset.md) and
broke synth's min_period and wakeup rows at tt; with (B) synth at tt, word 86016, reads
fout_err_ppm 65.94 (build/synth_tt22).

**Open.** (B) needs the two switches of a pair to share alike, or (A) needs the crossing
earlier. The common sources move by far more than 50 mV (notes/drv-csc-coupling.md).

**Where it stands.** This driver was built and measured on the driver branch (drv) and was not
landed: the first circuit's driver stays in spice/sc_drv.spice (notes/window-slow-corner.md).
