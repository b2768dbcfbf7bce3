# sc_drv: the steering pairs' common sources move by about 0.3 V at every hand-over (open)

**Seen.** var_len: csrc_swing_mv 319 at tt_1v20_27c (build/vl_tt3), 250 at ss_1v08_m20c
(build/vl_ss11), 394 at ff_1v32_85c (build/vl_ff13), against the 50 of the var_len_csrc
row; every group alike at tt (csc0 0.227 to 0.494 V, csc5 0.192 to 0.501 V). A debug
run of the same deck (build/dbg2) shows csc0 at 0.451 V dropping to 0.227 V within 50 ps as
S0 falls from 1.2 V, before SB0 has moved, then overshooting to 0.488 V as SB0 rises.

**Cause.** Coupling, not starvation: in sc_core each steering pair sits in its own n-well
tied to the common source, so a switch's whole gate capacitance (to the well, plus overlap,
about 2.5 fF a unit) couples its line into csc, which has about 5 fF a unit and is fed only
by the cascode's 1.5 uA a unit. A line moving alone by 1.2 V moves csc by 0.2 to 0.3 V
whatever its edge rate within the VAR state (1.5 uA restores 3 fC in 2 ns). The fast
pull-down and slow pull-up that keep both switches on through the hand-over (design review
F3) make the lines move one after the other, so nothing cancels. The movement is the same
on both VAR edges, mirror for mirror, so the VAR length holds (var_err_ps +0.50 at tt).

**What would meet it.** Either both lines moving at once in opposite directions (their
coupling cancels; the starvation then lasts only the overlap of the two edges, about 20 mV
for 50 ps edges) or a change in sc_core: csc decoupled to VDDA (a MIM of about 20 fF a unit
would bring 0.25 V down to about 50 mV) or the switch wells on VDDA (body effect instead).
Neither was done: sc_core is not this block's, and the first goes against the prescribed
hand-over.

**Where it stands.** This driver was built and measured on the driver branch (drv) and was not
landed: the first circuit's driver stays in spice/sc_drv.spice (notes/window-slow-corner.md).
