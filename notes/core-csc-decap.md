# sc_core: a decoupling capacitor on each common source meets the swing row and breaks the VAR length

**Seen.** var_len_csrc: the steering pairs' common sources move 204 to 228 mV at every VAR
edge (var_len, build/vl_tt_1v20_27c and build/vl_ss_1v08_m20c of main, against at most 50 mV),
because each pair's n-well is tied to its common source and its lines' gate capacitance
couples into it (notes/drv-csc-coupling.md).

**Tried.** 20 fF from each common source to VDDA per unit (group g 2^g x 20 fF, ideal
capacitors in a schematic copy of sc_core, the size notes/drv-csc-coupling.md proposes).
var_len at tt_1v20_27c, schematic core: csrc_swing_mv 33.0 against 292.5 without it, but
var_err_ps +42.5 against -20.7 (build/vl_dc of a scratch worktree, build/vl_base of another).

**Cause.** The common source sits one source-gate voltage above whichever side carries the
group, so it must move by the difference between CAP and DUMP at every hand-over. With 20 fF
a unit behind it, that move takes charge: 20 fF x 0.1 V = 2 fC a unit, 1.3 ns of the unit's
own current, goes to DUMP when a group leaves CAP and is taken from CAP when it returns. In
use CAP ramps from 0 to 0.3 V, so the error would also depend on CAP's voltage at each
hand-over: a nonlinearity, not only a gain error.

**Not taken.** The row stays open (signoff/pending). A decoupling capacitor helps only if
DUMP follows CAP, which would need a buffer on DUMP (a feedback amplifier, with its own
stability row); both lines moving at once in opposite directions would cancel the coupling
but not keep both switches on through the hand-over (design review F3).
