# window: the crossing after the reset at slow, three attempts (open)

**Seen.** The first circuit's CI run at ss_1v08_m20c lost edges at every test word: the
crossing came after the half-state reset had begun (rst_margin_ns 0.015 to 0.061), so
fout_accuracy, wakeup, one_edge_per_cycle and min_period failed there (review of the first
circuit, T1; design review F1). The worst cycles, (L, p) = (4, 63) and (3, 0), are visited by
no test word; the pattern bench drives them.

**Cause.** The edge lands x + t_d + (p + 1)·T/64 after the cycle opens, plus the time the
driver takes to put the groups on CAP. At slow each part is long: x = 7·R·C/64 with R and C
10% high, t_d 0.86 ns against the 0.40 ns budget, and the driver's gates at 1.08 V and -20 C
about twice as slow as at typical, so that RST rises 0.33 ns after the clock's fall, OUTL is
cleared and the groups come back to CAP after the reset has been released, and the charge
starts 0.7 ns after the clock edge, not at the release (pattern, ss_1v08_m20c, first
circuit's driver with the new comparator and V_REF, build/pa_ss of the trial tree).

**Attempt 1, the first circuit.** V_REF 0.213 V, the first comparator (t_d 0.68 ns tt, 0.78 ns
ss), half-state reset: edges lost at ss at every test word (the last landing's CI run).

**Attempt 2, a later reset.** The driver branch: a reset latch that starts RST at the later of
the half state and OUTL and ends it on the clock edge, every group held on DUMP from the
crossing to the VAR state so that CAP resets with no DAC current (notes/drv-late-reset.md).
The deadline moved only 0.02 ns (settling 0.39 ns and a lag of 0.21 ns from OUTL to RST
against the half state's 0.625 ns), while the groups now reached CAP when VAR reached the
switches, 0.3 to 0.4 ns after the edge, with a 40 mV kick after the release: the crossing
came 0.7 ns later at typical. pattern at tt_1v20_27c: margin_ns -0.825 on (3, 0); synth at
tt, word 86016: wakeup_cycles 48.4 and min_period_ns 4.9755, two rows that the first circuit
met (build/pat_tt20, build/synth_tt19 of the driver branch). Not taken.

**Attempt 3, the comparator and V_REF.** A three-stage resistor-loaded comparator sized for
offset (t_d 0.661 tt, 0.861 ss, 0.463 ff), a kick into V_REF of 2.8 mV instead of 8.6 mV, and
V_REF lowered from 0.213 V to 0.190 V, the least the fast corner allows
(notes/vref-level.md, notes/comp-delay-ss.md), with the first circuit's driver. At typical
every pattern cycle keeps its edge and the code step is 1.47% long (pattern, tt_1v20_27c,
build/q_pattern of the trial tree); at slow the (3, 0), (4, 63) and (4, 42) cycles lose
their edges, and synth at word 86016 still loses edges (rst_margin_ns 0.0076, build/sy_ss of
the trial tree). Taken: it keeps every row met at typical and fast.

**Attempt 4, a faster reset path in the first circuit's driver.** OUTL cleared from the reset
gate's own node rather than from the buffered RST, and a reset buffer twice as wide for the
doubled switch (branch fix). pattern at ss_1v08_m20c: the (5, 63) crossing came 0.4 ns earlier
(3.98 against 4.39 ns), but RST itself now rose 0.39 ns after the clock's fall, and (3, 0),
(4, 63) and (4, 42) still lost their edges; synth at ss, word 86016: edges lost, rst_margin_ns
0.031 (build/fp_ss, build/fs_ss of that tree). Not taken.

**Attempt 5, a two-stage comparator, a one-gate OUTL set and groups back from the clock's
fall.** sc_comp loses its second resistor-loaded stage (180 ps at ss for a gain of 1.65) and
drives the output pair from the first (notes/comp-delay-ss-attempt5.md): comp_delay td_ns
0.695 ss, 0.488 tt, 0.299 ff (0.838, 0.654, 0.475 before), offset sigma 2.26 mV, 189 uA. sc_drv
sets OUTL through one PMOS (CMP to OUTL 114 ps at ss, 148 before) and returns the groups to
CAP from the clock's fall, so they are on CAP before RST releases it after a late crossing
(notes/drv-set-return-powerup.md). sc_bias wakes in 12.5 to 12.9 ns
(notes/bias-wake-pin-charge.md). pattern, whole deck, on the merged blocks (build/m_pa_CORNER):
margin_ns -0.037 at ss_1v08_m20c, the first (3, 0) cycle after the lead-in, whose edge is lost;
every later cycle keeps its edge, (3, 0) by 0.021 ns and (4, 63) by 0.069 to 0.120 ns. At tt
0.495, at ff 0.994 ns. Taken: every figure at tt and ff is better, and the slow corner is
0.19 ns short of the row instead of lost at three cycles. The code step at ss reads 8.2%:
the VAR length, 83 ps short at ss (var_len), not the window.

**After the offset sizing.** The whole run of the merged blocks read comp_offset 3.98 mV over
the CI's 20 samples (3.21 over 60), so the comparator's pairs grew (input 24u, output 8u/0.2u:
2.93 and 2.28 mV; notes/comp-delay-ss-attempt5.md). Its wider input pair kicks V_REF harder
and the crossings come about 70 ps later; OUTL comes 0.78 ns after the crossing at ss. The
clean-clone CI run of 1ff844a: every test word keeps every edge at ss (least rst_margin_ns
0.303, word 86016; fout_err_ppm 2.6 / 97.5 / 115.6 at 86016 / 172032 / 116508), so
fout_accuracy, wakeup, one_edge_per_cycle and min_period are met at all three corners; the
pattern's first (3, 0) and (4, 63) cycles lose their edges at ss (margin_ns -1), tt 0.299 and
ff 0.793 ns.

**Open.** The slow corner's worst cycles need about 0.35 ns more for the row's 0.15 ns of
margin on the first (3, 0) cycle: in place at ss the crossing comes 2.90 ns after the clock
edge and OUTL 0.78 ns after it, against RST at 3.455 ns (build/c3_pa_ss). The comparator's
output stage is what is left (notes/comp-delay-ss-attempt5.md); V_REF cannot go lower, since
at ff the (3, 0) crossing comes about 0.29 ns after X returns to CAP (X's return read in
build/pa_ff, before the merge; the VAR path did not change) and the comparator now trips
12.6 mV early there.
