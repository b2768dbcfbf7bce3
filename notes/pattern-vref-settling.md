# pattern: the first cycles came before the bias and V_REF had settled at slow

**Seen.** First run of benches/pattern.sp at ss_1v08_m20c with 40 start states (50 ns;
build/pat_ss1): V_REF stayed at 0 V until about 30 ns, was 0.200 V at 54 ns when the first
measured cycle opened and 0.230 V at 60 ns. The first (3, 0) cycle crossed after the next
VAR state had opened and lost its edge.

**Cause.** At slow the bias line wakes about 30 ns after PDB rises, and V_REF then needs
its filter's settling on top. A margin taken on a V_REF still rising reads early crossings.

**Fix.** 72 start states (90 ns) before the lead-in state. The sequencer's own start count
(24 states) is not changed here: whether it is long enough at slow is the wake-up row's
question (the synth bench), not this bench's.

**After.** V_REF is settled to within the comparator's kick (below) when the first cycle
opens at 94 ns (build/pat_tt5, build/pat_ss6). V_REF still moves by 10 to 35 mV from cycle to
cycle (tt: 196 to 234 mV at the cycles' opening edges, build/pat_tt3): the comparator's
kick into V_REF (notes/comp-vref-kickback.md), left to the comparator and V_REF rework.

**Since.** With the low-voltage cascoded sc_bias (notes/bias-iref-pin-compliance.md) and the
bench started from 0 V (uic), the IREF pin and the bias had to charge from nothing during
the start count: a 40-state start, tried to save CI time, left V_REF at 139 mV (final near
200 mV) when the first cycle opened at ss_1v08_m20c (CI run of 84848be, pattern.dat). The bench
now takes its operating point powered down, as synth does with the first circuit's driver
(whose operating point converges, unlike the driver branch's), so the pin and the reference
diode are settled before PDB rises, then 56 start states (70 ns; bias_wake gives V_REF within
0.5% 65 ns after PDB at slow). A first fix, 50 powered-down states from 0 V, gave V_REF 205 mV
at the first cycle at slow (build/pv_ss) but cost 60 ns of simulated clock in every run.
