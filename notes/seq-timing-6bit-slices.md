# seq: 6-bit adder slices and the controller miss 1.25 ns at the slow corner (open)

**Seen.** First cut of the sequencer (6-bit accumulator and MASH slices, one slice a state;
binary start and state counters). Estimate, not the project's flow: Yosys `synth` + `abc -D 1250`
to sg13g2_stdcell_slow_1p08V_125C, then OpenROAD `repair_design` (max fanout 8) and
`repair_timing` without placement (wire RC set near zero), clock 1.25 ns, 5% late derate,
0.2 ns input/output delay. WNS -0.87 ns, 47 of 126 endpoints failing:

| path | worst slack |
|---|---|
| accumulator slice, carry out of bit 5 (acc_c[5], wrap) | -0.87 ns |
| MASH second stage (s_b, c2, cs) | -0.73 ns |
| adder bit 2 (acc_a[2]) | -0.04 ns; bits 0 and 1 pass |
| Q = k + c2 increment (q_cur[5]) | -0.33 ns |
| start count scnt, state count rem | -0.45 ns, -0.40 ns |
| k load multiplexer | -0.23 ns |

**Cause.** At the slow corner a flop takes 0.32 ns clock to Q and 0.23 ns setup, which leaves
about 0.65 ns after the derate: three gates (xor2 0.26 ns, a21oi/o21ai 0.16 to 0.25 ns). A
6-bit ripple slice is eight; the binary counters and the decodes in front of the k multiplexer
are four to five.

**Fix (to do).** Adder slices of 2 bits or a carry-save accumulator, each slice skewed one state
after the one below (a cycle has at least three states, so a slice still adds once a cycle);
the MASH second stage the same way; the Q increment split; the controller with one-hot start and
state counters and its decodes registered a state early. The skew adds states between W and
the top bits, so the rule "a new W shows in the period within 3 cycles" must be rechecked
(today: the period of the cycle two after the VAR state that first sees W).

**After.** Not yet done; this first cut is functionally checked only (`make -C rtl check`).
