# drv: OUTL set again as RST released, before the comparator had come back

**Seen.** synth at tt_1v20_27c, word 86016 (first whole run): the first cycle's edge was
right, then the second cycle's OUTL set 0.16 ns after its VAR state opened (58.13 ns against
a cycle start at 57.97 ns), so that cycle had two OUT edges and a 2.6 ns period;
fout_err_ppm = 1e6 (the missing/extra edge check), edges_per_cycle_max = 2.
A first fix that cleared OUTL with VAR as well as RST still set it 0.16 ns into the cycle.

**Cause.** The comparator's output falls about 0.6 ns after CAP is reset, and the reset is
only half a state long, so CMP is still high when RST falls on the clock edge. OUTL is a
level-set latch: as soon as its reset goes, CMP sets it again. VAR, retimed by a flop, rises
a clock-to-Q after RST falls, which leaves the same gap.

**Fix.** OUTL's reset is RST OR VAR OR VARM, where VARM is the VAR flop's master latch: it
holds VARI = 1 from the clock's fall in the last state, so the reset runs without a gap from
the middle of the last state to the end of the VAR state. The crossing never falls in that
time (design description, section 1: it comes at least 0.25 ns after VAR ends, and OUTL must set
0.1 ns before RST), so no edge can be cleared by it.

**After.** See REVIEW.md, R3 (synth, tt_1v20_27c, word 86016).
