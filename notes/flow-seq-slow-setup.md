# flow: the first-cut sequencer misses 1.25 ns at slow by 0.84 ns, placed and routed

**Seen.** `signoff sim signoff/stile_clock.toml flow --out build/fl` on the RTL of d992705
(the first cut of `rtl/`, before the re-slice of issue 8 part 2), in the worktree and again in a
clean clone of fca4ccb with the same figures: OpenROAD-flow-scripts on
ihp-sg13g2, routed with no violations, then one timing run with the slow Liberty alone
(sg13g2_stdcell_slow_1p08V_125C), the flow's extraction, the committed SDC and its 5% derate.
slack_slow_ns = -0.838, 59 of 142 endpoints failing; slack_fast_ns = 0.101 (hold, the reset
chain rst_p[3] to rst_p[4]). Worst endpoint of each register at slow:

| registers | failing | worst slack |
|---|---|---|
| u_phase.acc_b (accumulator bits 6 to 11), from ca | 6 | -0.838 ns |
| u_phase.s_b (MASH second stage, high slice), cb | 6, 1 | -0.787, -0.758 ns |
| u_phase.acc_c, wrap | 6, 1 | -0.734, -0.642 ns |
| u_phase.s_a, c2, cs | 4, 1, 1 | -0.653, -0.621, -0.550 ns |
| u_phase.acc_a, ca | 4, 1 | -0.575, -0.537 ns |
| u_phase.q_cur (Q = k + c2) | 6 | -0.422 ns |
| mode, scnt, rem, st | 2, 5, 3, 3 | -0.392, -0.387, -0.375, -0.258 ns |
| k, lasti, vari, pdbi (output registers) | 6, 1, 1, 1 | -0.317, -0.298, -0.106, -0.062 ns |

The output ports themselves pass at 0.20 ns, the inputs at 0.71 ns.

**Cause.** The estimate without placement (notes/seq-timing-6bit-slices.md) gave -0.87 ns with
the same worst path, so wires cost little here; what it missed is the clock tree (0.47 ns of
latency, a few tens of ps of skew) and the end of every sliced path. Each slice register has
an enable (st0, st1, st2) and a synchronous clear, and synthesis builds both as a mux2 in front
of the flop: 0.54 ns of the 2.34 ns arrival on the worst path (u_phase.ca to acc_b[5]) is these
two muxes. So even the 2-bit slices of the first adder fail (acc_a, -0.575 ns).

**Fix (to do, issue 8 part 2).** The re-slice must also keep the clear and the enable off the
adders' critical path: registers that load every clock (a slice's result held by its own
state, not by an enable mux), or the clear folded into the first gate of the sum, and the
controller's counters one-hot. The flow prints the worst paths of each corner, so the re-slice
is judged by `make flow`.

**Parasitics.** Both timing runs read the flow's own extraction (the platform's OpenRCX rules,
one corner), as sign-off does for IHP. The same layout extracted with the kit's
magic-derived OpenRCX rules (libs.tech/librelane/openrcx) carries about 30% more capacitance
per net: slack at slow -1.11 ns with its nominal rules and -1.17 ns with its max rules; with the
flow's rules scaled by +11% (adjust_rc) it is -0.86 ns. Hold at fast is 0.10 ns in every case.
The re-slice should close with a margin of about 0.3 ns at slow to stand under either extraction.

**After.** The re-sliced RTL (notes/seq-timing-6bit-slices.md), `bash flow/run.sh` in the
working tree after the merge of the logic and flow branches: route_violations 0, slack_slow_ns
-0.0022 (one endpoint, from the reset flop `hard` through its buffer tree and three gates to
`open_k`), slack_fast_ns 0.1038, derate_pct 5.00. With SETUP_SLACK_MARGIN = 0.1 in
flow/config.mk, so that the flow's repair works to 0.1 ns past zero as it does for hold:
slack_slow_ns 0.0261 (u_phase.clr_d to u_phase.kh1[1]), slack_fast_ns 0.1021, no routing
violation (build/flow of the same tree). The margin is small: under the kit's own heavier
extraction rules, above, it would not hold.
