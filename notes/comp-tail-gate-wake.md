# sc_comp: tails not awake within the bench after widening the tail mirror

**Seen.** comp_delay at tt_1v20_27c with the bias diode and the 19 tail units at w = 8u,
l = 0.5u: icomp_ua = 90.7 against 172 the run before, td_code_change_ps = 11.5
(build/cd_g2).

**Cause.** The tail gate line pb is pulled to VDDA in power-down and is discharged only by the
10 uA bias copy. Twenty 4 um2 gates make about 1 pF, so pb needs some 50 ns to settle after
PDB rises, longer than the bench's first cycles (and the start count).

**Fix.** Bias diode and tails at w = 2.4u, l = 0.15u (same w/l, so the same vdsat): about
0.1 pF on pb.

**After.** icomp_ua = 207 at tt, td_code_change_ps = 0.33 (build/cd_g3); `make headroom` at
ss_1v08_m20c: tails 105.6, 85.3 and 160.4 mV into saturation, input pair 333 mV.
