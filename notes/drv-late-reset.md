# sc_drv: the half-state reset lost the late edges; a later reset does not settle in time

**Seen.** (1) CI run of the first circuit at ss_1v08_m20c: rst_margin_ns 0.015 to 0.061 and
edges lost at every test word (signoff/pending): RST = LAST AND NOT CLK started half a state
before the clock edge whatever the crossing did. (2) A later reset with the groups returned
to CAP through OUTL, pattern at tt_1v20_27c (build/pat_tt4, build/pat_tt6): CAP never came
within 0.2 mV of a steady level before the edge: it dipped to -7 mV as the CAP-side lines
fell (their gate-drain capacitance) and was still climbing towards 96 uA x R_on at the edge,
1.1 to 3.2 mV depending on when the groups had come back. (3) The groups held on DUMP from
the crossing to VAR instead, so that CAP resets to 0 V with no current (build/pat_tt8,
build/pat_tt16: settle_ns 0.394, rst_lag_ns 0.213): CAP then only starts charging when VAR
reaches the switches, 0.3 to 0.4 ns after the edge, and the CAP-side lines' kick (about
40 mV) lands on CAP after the release, so every crossing came about 0.7 ns later. synth at
tt_1v20_27c, word 86016 (build/synth_tt19): min_period_ns 4.9755 and wakeup_cycles 48.4,
rows met before; the (4, 42) cycle's crossing moved past the half state, its reset was cut
short and the next edge came 0.43 ns early.

**Cause.** The reset switch does not settle CAP within 0.2 mV in the time the later reset
leaves: from about 0.35 V the tail below 1 mV is slower than R_on C (0.3 mV left 0.15 ns
before the edge at tt, build/pat_tt16), and the logic from OUTL to RST takes 0.15 (ff) to
0.34 ns (ss). A reset that starts later than the half state leaves a residue that depends on
the crossing time, and the next edge moves by it.

**Fix (committed).** A reset latch: RST starts at the later of the half state and OUTL,
holds, and ends on the clock edge that opens the next VAR state, three gates after CLK. The
latch itself clears OUTL (one gate to the steering latches), so the groups return to CAP as
the reset starts, the lines' kick falls in the reset and CAP charges from the release, as in
the first circuit. START (VAR AND LAST, with the LAST flop's master) and power-down force RST
on; the lead-in state gets its half-state reset from a run flag cleared by START. The RST
buffer drives the 20u ng = 10 switch with 9.6u / 4.8u: at 19.2u / 9.6u synth at word 0 read
iavdd_ma 0.674 against the supply_current row's 0.65 (build/synth_tt23), at 9.6u / 4.8u
0.646 (build/synth_tt25).

**After.** With the 19.2u / 9.6u RST buffer: synth at tt_1v20_27c, word 86016
(build/synth_tt22): fout_err_ppm 65.94 (166.2 in the CI run of the first circuit),
wakeup_cycles 11.28, min_period_ns 5.3759, one edge in every cycle; pattern at tt
(build/pat_tt22): every cycle keeps its edge, but no reset settles within 0.2 mV (reset
level 7.5 mV, rst_lag_ns 0.241), so margin_ns is -1 and the L = 4 code step reads 11.8% (the
L = 5 one 2.2%): the residue of the short resets. With the committed 9.6u / 4.8u buffer:
synth at tt, word 0 (build/synth_tt25): one edge a cycle, wakeup_cycles 10.85, iavdd_ma
0.646; word 86016 (build/synth_tt27): fout_err_ppm 64.76, wakeup_cycles 11.27,
min_period_ns 5.3764. pattern at tt (build/pat_tt27): every cycle keeps its edge; no reset
settles within 0.2 mV (reset level 7.29 mV, rst_lag_ns 0.218), margin_ns -1; (3, 0) crosses
at 2.614 ns, OUTL 0.722 ns later at 3.337 ns; code step 8.0% at L = 4, 2.1% at L = 5;
iavdd_ma 0.707.

**Open.** The pattern_margin row needs the crossing earlier by the comparator and V_REF
reworks (td_ns 0.738 at tt on the (3, 0) cycle, crossing 2.622 ns, OUTL 3.360 ns) and a
reset that settles faster: a larger or lower-resistance switch in sc_core, or RST driven
from fewer gates after OUTL.

**Where it stands.** This driver was built and measured on the driver branch (drv) and was not
landed: the first circuit's driver stays in spice/sc_drv.spice (notes/window-slow-corner.md).
