# sc_drv: OUT pulse width and the runt at disable

**Seen.** drv_tran at tt. (1) Delay PMOS 0.15u/8u: cd charged at about 0.03 V/ns; the pulse
latch p never reset, OUT stayed high. (2) 0.15u/0.8u: width 2.97 ns. (3) With p also reset
by NOT PDB, the last pulse before disable was cut to 0.87 ns (out_high_min_ns = 0.87).

**Cause.** (1)-(2) the weak device's current (W/L) was guessed, not sized. (3) PDB falls at
the clock edge after the last cycle, 0.6 to 2 ns after a late OUT edge.

**Fix.** 0.15u/0.5u into 20 fF: width 2.08 ns at tt. The pulse latch is reset only by its
own delay; in power-down RST holds OUTL low, so no pulse starts, and a pulse begun before
disable ends whole. drv_tran at tt: out_high_min_ns = 2.08, out_low_min_ns = 2.90.
