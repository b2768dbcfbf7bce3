# model: the comparator delay depends on the time since the last crossing

**Seen.** The model's first characterisation measured the comparator delay in three cycles
run in the order K = 0, 63, 0, 32 (model/char_tran.sp as first written, build/char_try at
tt_1v20_27c): 978.8, 996.6 and 978.9 ps at K = 0, 63 and 32, an 18 ps step that the model put
on the ramp's start. With it, model_spur read -34.19 dBc at tt (build/ms2, sample 2), worst at
word 131072 (M = 4.5, p alternating 0 and 32), over the -36 dBc row. The transistors at that
word (agree at --at word=131072, build/ag_131072) alternate their periods by 17.0 ps peak to
peak (5616.5 and 5633.5 ps); the model alternated by 66.6 ps, of the opposite sign.

**Cause.** At 131072 every crossing comes 4.5 T after the last one, so the transistors'
alternation is the ramp's start and the VAR lengths alone. In the first characterisation the
measured cycles followed their last crossing after 3.8 ns (K = 63), 6.2 ns (K = 0) and 4.4 ns
(K = 32): the delay moves with that time (V_REF and the comparator still recover from the
last crossing), and the model read the difference as a change with the ramp's start. Cycles
run twice with the same code (5 ns between crossings) gave 1002.1, 962.4 and 965.1 ps
(build/char_try2): the delay at K = 0 moves 23 ps with the time since the last crossing.

**Fix.** The measured cycles are (K, L) = (32, 5), (63, 4) and (0, 5) after a (63, 4) cycle,
with a (32, 4) cycle before the last: each comes 5.6 to 5.65 ns after the crossing before it,
as in running near 180 MHz. The last has L = 5 because at ss_1v08_m20c its crossing misses
the reset of L = 4 (the (4, 63) cycle of signoff/pending, pattern_margin; build/ag_ss). The model keeps one delay per ramp start; the time since the last
crossing is not a parameter of it.

**After.** tt_1v20_27c, no mismatch (build/char_try3): delays 974.0, 951.9 and 978.6 ps at
K = 0, 63, 32 (the last cycle still with L = 4). Against the transistor runs of build/ag_131072 and build/ag_tt, the model's
edges now differ from the transistors' by 6.4 and 10.4 ps alternately at 131072 (4 ps of the
17 ps alternation left) and by -2.4 to 19.9 ps over the window at 116508; the largest spur
over the twelve words is -41.9 dBc (131072). The characterisation's transient takes 5 cycles
instead of 4, about 2.2 CPU-minutes with the dc runs.

With mismatch, the 20 fixed-seed samples at tt_1v20_27c (build/ms20) give -43.69 to -36.40
dBc, the worst at word 131072 in sample 8, 0.4 dB inside the -36 dBc row. At that word the
model's alternation was 4 ps larger than the transistors' without mismatch (21 against 17 ps
peak to peak), about 1.8 dB on the spur, so the row's figure leans to the safe side there.
