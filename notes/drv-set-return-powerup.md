# sc_drv: slow set of OUTL, groups back on CAP after the release, OUT high at power-up

**Seen.** (1) pattern part = 1 at ss_1v08_m20c (build/pab_ss, the previous driver): CMP to
OUTL 148 ps (104 ps at tt, build/pab_tt), through n1 and then OUTL's NOR with two 2.4u PMOS
in series. (2) Same run, (5, 63) cycle: the groups came back to CAP only when OLR had cleared
OUTL (OLR 0.52 ns after the clock's fall, OUTL falling at the next clock edge), five gates
later, so the S and SB lines crossed 50% 80 to 268 ps after RST had released CAP;
reset_residue_mv 6.41 (3.11 at tt, where the lines crossed only 69 to 191 ps before the
release). (3) drv_tran at ss_1v08_85c (notes/crossed-corners.md): OUT high from the
operating point for 7.1 ns, because the OUT pulse latch has no power-down reset.

**Cause.** (1) The reset (OLR) sat in OUTL's pull-up stack, on the set path. (2) The lines
followed OUTL, which OLR clears 0.19 ns after RST at ss. (3) The pulse latch and its delay
form a loop with one stable state only while the delay runs; the operating point can leave
it anywhere, and nothing in power-down forced it.

**Fix.** (1) n1 = NOT(olrb AND (CMP OR OUTL)), OUTL = NOT n1: the reset gates the set at the
foot of n1's NMOS stack (its node sits at VSSA), OUTL rises through one 2.4u PMOS, and CMP's
load stays 2.4u. OLR's NOR3 drives the latch directly; its inverter is gone.
(2) outlb = NOT(OUTL AND NOT VARM AND (LASTB OR CLK)): the groups return to CAP from the
clock's fall in the last state, one gate from CLK, and VARM (the VAR flop's master, high to
the VAR state's clock fall, now also brought out inverted) holds them there past the clock
edge until OLR has cleared OUTL. RST's buffer carries no new load. The OUT set (setb) also
takes olrb, so an OUTL set in OLR's lag, after RST has risen, makes no OUT edge in the next
cycle. (3) The delay's enable is dn = NOR(p, NOT PDB): in power-down the delay capacitor
charges and reads done, so rpb holds the pulse latch reset; a pulse begun before PDB falls
already has dn low and ends by its own delay.

**After** (drv5, schematic blocks with the extracted core, samples 0; every run folder under build/).

| figure | before | after | runs (before; after) |
|---|---|---|---|
| CMP to OUTL, ss / tt | 148 / 104 ps | 114 / 80 ps | pab_ss, pab_tt; pa_ssD, pa_tt9 |
| lines at 50% against RST falling, (5, 63), ss | 80 to 268 ps after | 284 to 473 ps before | pab_ss; pa_ssD |
| last line within 10% of its level, ss / tt | after the release / 33 ps before | 222 / 381 ps before | pab_ss, pab_tt; pa_ssD, pa_tt9 |
| reset_residue_mv, part = 1, ss / tt | 6.41 / 3.11 | 1.19 / 0.19 | pab_ss, pab_tt; pa_ssD, pa_tt9 |
| margin_ns, part = 1, tt | 0.2674 | 0.2926 | pab_tt; pa_tt9 |
| RST rise after the clock's fall, ss | 333.5 to 333.7 ps | 332.7 to 333.1 ps | pab_ss; pa_ssD |
| RST fall after the clock's rise, ss | 303.7 to 304.6 ps | 303.8 to 304.7 ps | pab_ss; pa_ssD |
| var_err_ps, tt / ss | -26.51 / -82.94 | -25.89 / -82.43 | vlq_base, main tree vl_ss_1v08_m20c; vl_tt9, vl_ss9 |
| csrc_swing_mv, tt / ss | 228.04 / 204.33 | 227.24 / 203.95 | vlq_base, main tree vl_ss_1v08_m20c; vl_tt9, vl_ss9 |
| drv_tran idrv_ua, tt / ss / ff | 266.7 / 231.1 / 315.8 | 263.8 / 228.6 / 321.6 | dtb_tt, dtb_ss, dtb_ff; dt_tt9, dt_ss9, dt_ff9 |
| drv_tran ipd_ua, tt / ss / ff | 0.067 / 0.041 / 0.503 | 0.094 / 0.070 / 0.553 | same |
| drv_tran out_high_min_ns, tt / ss / ff | 2.077 / 3.312 / 1.546 | 2.055 / 3.271 / 1.533 | same |
| drv_tran out_low_min_ns, tt / ss / ff | 2.903 / 1.668 / 3.435 | 2.926 / 1.709 / 3.448 | same |
| drv_tran at ss_1v08_85c: out_high_min_ns, out_edges_start | -7.03, 0 | 3.77, 0 | crossed_cd (notes/crossed-corners.md); dtx_9 |

At ss the (3, 0) and (4, 63) cycles still lose their edges (margin_ns -1): CMP comes 0.69 ns
after the crossing there, after RST has risen; that is the comparator's share. At tt RST
rises 0.1 to 0.3 ps later than before (216.3 against 216.0 to 216.2 ps, pa_tt9, pab_tt).

**Rejected.** (a) The return taken from rst1, RST's pre-driver (build/pa_ss1, pa_ss2): the
added gate load moved RST's fall 31 to 35 ps later, which delays every ramp and crossing by as
much (crossings 27 to 29 ps later). From rst1 alone the lines also crossed 50% only 0.11 ns
before RST fell. (b) OUTL's NMOS at 1.0u and n1's reset PMOS at 1.2u to clear a late OUTL
before it can fire OUT (build/pa_ss4): CMP to OUTL rose to 125 ps; gating setb with olrb does
it off the set path. Without either (build/pa_ss3), an OUTL set 0.11 ns after RST rose fired
OUT 0.35 ns after the next cycle's edge: two edges in that cycle. (c) The NOR3's VAR NMOS at
0.6u: var_err_ps -27.50 at tt (build/vlq_cur); at 0.3u -26.38 at tt (vlq_vA) but -83.47 at
ss (vlq_ss7), worse than before; 0.15u is taken.

**Low time at ss_1v08_85c.** With the power-up fix the pulse there read 3.77 ns long, so
out_low_min_ns was 1.20 against 1.5 (build/dtx_9 of drv5): the delay's weak PMOS is slowest
hot. The earlier reading there (6.58 ns) paired the wrong edges. The delay capacitor went from
20 to 17.5 fF: drv_tran out_high_min_ns / out_low_min_ns 3.417 / 1.557 at ss_1v08_85c
(build/dtx of main), 1.864 / 3.116 at tt, 2.970 / 2.009 at ss_1v08_m20c, 1.390 / 3.590 at
ff_1v32_85c (build/dt_CORNER of main).
