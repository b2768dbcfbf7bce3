# crossed corners: each block's shortest bench at the crossings the ranges allow

**Run.** `make crossed` (benches/crossed/crossed.toml, `signoff sim`, schematic blocks with the
extracted core), outside CI, at four corners that the locked three do not cover:
ss_1v08_85c (slow MOS, hot), ff_1v08_85c (fast MOS, hot, low supply), ss_rcbcs_1v08_m20c
(slow MOS, R and C bcs) and ff_rcwcs_1v32_85c (fast MOS, R and C wcs). Run folders
build/crossed_bd (bias_wake, dac_dc) and build/crossed_cd (comp_delay, drv_tran) of the
commits cc0db93 and before it, with the blocks as landed here.

| bench, figure | ss_1v08_85c | ff_1v08_85c | ss_rcbcs_1v08_m20c | ff_rcwcs_1v32_85c | limit |
|---|---|---|---|---|---|
| bias_wake iref_margin_v | 0.346 | 0.489 | 0.372 | 0.683 | at least 0.25 |
| bias_wake vref_v | 0.237 | 0.198 | 0.191 | 0.244 | |
| dac_dc inl_lsb (no mismatch) | 0.0001 | 0.0075 | 0.0000 | 0.0074 | at most 1 |
| dac_dc i_change_pct | 0.017 | 0.034 | 0.020 | 0.028 | at most 0.5 |
| comp_delay td_ns | 0.866 | 0.614 | 0.799 | 0.550 | budget 0.40 |
| comp_delay td_code_change_ps | 0.76 | 0.45 | 1.62 | 0.31 | budget 2 |
| drv_tran out_high_min_ns | -7.03 | 2.09 | 2.89 | 1.79 | at least 1 |
| drv_tran out_low_min_ns | 6.58 | 2.89 | 2.09 | 3.19 | at least 1.5 |
| drv_tran out_edges_start | 0 | 0 | 0 | 0 | 0 |

The bias_wake and dac_dc figures came from the sc_vref and sc_comp before the comparator
branch was merged (build/crossed_bd); vref_v there is six units into 23.7 kOhm.

**Rerun** after the comparator, driver and bias changes of attempt 5 (notes/window-slow-corner.md),
the same command, run folder build/crossed (schematic blocks, extracted core):

| bench, figure | ss_1v08_85c | ff_1v08_85c | ss_rcbcs_1v08_m20c | ff_rcwcs_1v32_85c | limit |
|---|---|---|---|---|---|
| bias_wake iref_margin_v | 0.345 | 0.489 | 0.372 | 0.682 | at least 0.25 |
| bias_wake vbp_settle_ns | 15.5 | 13.3 | 13.1 | 12.8 | budget 15 |
| bias_wake vref_v | 0.211 | 0.176 | 0.170 | 0.217 | |
| dac_dc inl_lsb (no mismatch) | 0.0001 | 0.0076 | 0.0000 | 0.0074 | at most 1 |
| dac_dc i_change_pct | 0.017 | 0.034 | 0.020 | 0.028 | at most 0.5 |
| comp_delay td_ns | 0.662 | 0.413 | 0.621 | 0.324 | budget 0.40 |
| comp_delay td_code_change_ps | 0.50 | 0.44 | 3.93 | 0.22 | budget 2 |
| drv_tran out_high_min_ns | 3.417 | 1.880 | 2.594 | 1.603 | at least 1 |
| drv_tran out_low_min_ns | 1.557 | 3.101 | 2.386 | 3.377 | at least 1.5 |
| drv_tran out_edges_start | 0 | 0 | 0 | 0 | 0 |

OUT now starts low from the operating point at ss_1v08_85c (the pulse's delay reads done in
power-down), and its low time there is 1.557 ns with the 17.5 fF delay capacitor
(notes/drv-set-return-powerup.md). Still failing: the comparator's delay at three crossings
(0.41 to 0.66 ns against 0.40) and its change over codes at slow MOS with R and C bcs
(3.93 ps against 2), both budgets of the design description, section 4; VBP settles in 15.5 ns at slow MOS hot,
just over its 15 ns.

**Failed in the first run.** (1) The comparator's delay misses its 0.40 ns budget at every
crossing, as at the locked corners (signoff/pending, t_d_budget); the slowest is slow MOS hot, 0.866 ns, as slow
as slow and cold. (2) drv_tran at ss_1v08_85c: OUT starts high from the operating point and
falls 7.1 ns later by its own delay, before the first cycle's edge, so the bench's first high
time reads -7.03 ns. The OUT pulse latch is not reset by PDB (so that a pulse begun before
disable ends whole, notes/drv-out-pulse.md), and at this corner the operating point leaves it
set: OUT can give one pulse of up to about 7 ns after power-up while the IP is still disabled.
Mended in the rerun above. (The 6.58 ns low time of that run paired the wrong edges.)

**The whole circuit at the crossings.** Every block's own bench works at the four crossings;
at slow MOS hot (ss_1v08_85c) the whole circuit's worst cycles (3, 0) and (4, 63) lose their
edges, as at ss_1v08_m20c (issue 19, from runs of sc_top and of the whole synthesizer that no
bench here makes). The cause is the one listed for ss_1v08_m20c: x = 7·R·C/64 from a
fixed V_REF against the slow transistors' delays (notes/window-slow-corner.md, five attempts
recorded). `make crossed` runs the block benches only.
