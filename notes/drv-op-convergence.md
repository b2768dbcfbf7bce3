# sc_drv: the operating point failed at slow for some sizes of the driver

**Seen.** drv_tran at ss_1v08_m20c (build/drv_ss2): "Transient op failed, timestep too
small" after the reset latch's series PMOS went from 4.8u to 7.2u; var_len at ss_1v08_m20c
(build/vl_ss9) the same after the VAR flop's output NANDs were widened. The same decks
converged before each change, at tt and ff, and again after any small change of width
(build/dbg4: the RST buffer, the latch PMOS, the flop NANDs or the steering PMOS, each
changed alone, all converge).

**Cause.** Not one loop: with PDB low at time zero the flops, the reset latch, the run latch
and seven steering latches are all bistable, and ngspice's gmin and source stepping fail
on some sets of sizes. Neither gminsteps, srcsteps nor itl1 helped (build/dbg4).

**Fix.** pattern, var_len and drv_tran start with uic: every node inside at 0 V, as at
power-up, with the supplies on. drv_tran's start_quiet window now opens at PDBI rising,
since the power-up may leave one self-timed OUT pulse near 0.5 ns (ss, build/dbg).

**Open.** synth and powerdown, which this block does not own, still take an operating point
of the same driver; they need the same start, or a check at each corner after every change
of sc_drv.

**Where it stands.** This driver was built and measured on the driver branch (drv) and was not
landed: the first circuit's driver stays in spice/sc_drv.spice (notes/window-slow-corner.md).
