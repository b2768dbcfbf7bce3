# sc_drv: the reset released 0.37 ns (tt) to 0.6 ns (ss) after the clock edge

**Seen.** pattern at tt_1v20_27c (build/pat_tt3): RST fell 0.373 ns after the clock edge
that opens a VAR state, in every cycle; drv_tran at ss_1v08_m20c with extra probes
(build/dbg): RST fell 0.594 ns after the edge, later than VAR (0.64 ns), so the groups
left CAP while the switch still held it.

**Cause.** Two. START was decoded as VAR AND LAST: across the edge that opens a VAR state,
VAR rises (0.64 ns at ss) before LAST falls (0.57 ns, a slower flop output), and the
overlap held RST on. And the reset gate took the gated clock, whose NAND drove about 9u of
gate at x1.

**Fix.** START = VAR AND LAST AND the LAST flop's master, which is low across that edge; the
reset latch takes CLK itself, so the release is three gates after CLK; the clock gate's
NAND and inverter made x2 and x4.

**After.** Release 0.118 ns after the edge at tt (build/pat_tt4), 0.174 ns at ss (drv_tran
with probes, build/dbg).

**Where it stands.** This driver was built and measured on the driver branch (drv) and was not
landed: the first circuit's driver stays in spice/sc_drv.spice (notes/window-slow-corner.md).
