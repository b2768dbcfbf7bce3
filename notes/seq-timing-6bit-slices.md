# seq: 6-bit adder slices and the controller missed 1.25 ns at the slow corner (re-sliced)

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

**Cause.** At the slow corner a flop takes 0.30 to 0.44 ns clock to Q and 0.20 to 0.24 ns
setup, with the 5% derate, which leaves 0.6 to 0.7 ns: two or three gates (xor2 0.27 ns,
a21oi/o21ai 0.16 to 0.25 ns). A 6-bit ripple slice is eight; the binary counters and the decodes
in front of the k multiplexer are four to five. A ripple slice of two bits with its enable is
already four, so slices skewed by a state would need nine states for the accumulator alone, and
the new word would reach the period only after five cycles.

**Fix.** Every adder is a six-bit carry-lookahead slice that takes three states
(stile_seq_add6: generate and transmit with the first prefix level, two prefix levels, then
the sum and the write), so a slice adds once a cycle with no loop longer than two gates. The
low six bits of the accumulator add in the index's first cycle, the middle six in its second,
and the MASH second stage follows each by one cycle. The top six bits add W[17:12] in the first
cycle with the carry c1 of index j - 2, and Q_j = top_j + c2_{j-2}: the MASH fraction arrives
two cycles after the integer code, which keeps its noise shaping (the bench checks the exact
model). The increment by c2 reads all-ones flags that the top slice derives from its
generate and propagate terms, not from the sum. The controller is one-hot (start count as a
shift register, the states left in a cycle as a one-hot count) and decides each cycle's
opening and the stop one state early. The jump rule's compare p_j >= p_{j-1} - 1 takes two
states, with p_{j-1} - 1 made a cycle before. Synthesis merges flops with the same input, so
the write strobes sit inside each adder block (kept as a block) and the enables that load many
flops come from two sources.

A new W now shows in the period of the third cycle after the VAR state that first sees it
(the first cut: the second). The fraction below T/64 follows two cycles later.
`make check` tests both (W latency) and the phase against the model over every run.

**Method of the estimate after** (script under build/, not committed): Yosys 0.69 `synth
-flatten` (the adder block kept), `abc -D 1250` to the slow Liberty; OpenROAD 26Q2: floorplan
at 50% utilisation, global placement, the platform's setRC wire RC, `repair_design`,
`repair_timing -setup -setup_margin 0.15`, detailed placement, flop-to-flop setup with
`set_timing_derate -late 1.05`, clock 1.25 ns, ideal clock, no input or output delays.

**After.** On the committed RTL: setup WNS +0.02 ns, TNS 0, 69 of 467 endpoints within
+0.15 ns; hold at the fast Liberty (sg13g2_stdcell_fast_1p32V_m40C, ideal clock, 5% early
derate) WNS +0.12 ns. Netlists of the same design a step earlier read between -0.11 and +0.08
ns, so placement moves the figure by about 0.1 ns. The paths left are the strobes that load 15
to 25 flops (snap, en_st1, en_q, st1 | clr_d, open_next: a flop, two or three buffers, a
two-gate multiplexer) and the controller's decodes of hard and the start count. The +0.15 ns
aimed at for routing is not reached in this estimate; the stock flow's own figure is what the
flow rows judge. The sequencer grew from 126 to 467 flops (five adder blocks of 43, their
free-running steps included).
