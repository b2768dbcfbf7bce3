# sc_drv: slow set of OUTL, groups back on CAP after the release, OUT high at power-up

**Seen.** (1) pattern at ss_1v08_m20c (build/pn_ss of the main tree): CMP to OUTL 148 to
150 ps, through n1 and then OUTL's NOR with two 2.4u PMOS in series. (2) Same run: after a
late OUTL the groups came back to CAP only through OLR clearing OUTL (OLR 0.52 ns after the
clock's fall, OUTL falling at the next clock edge) and five more gates, so S5, S6, SB5 and
SB6 crossed 50% 95 to 292 ps after RST had released CAP, whose residue then spread by
6.4 mV. (3) drv_tran at ss_1v08_85c (notes/crossed-corners.md): OUT high from the
operating point for 7.1 ns, because the OUT pulse latch has no power-down reset.

**Cause.** (1) The reset (OLR) was in OUTL's pull-up stack, on the set path. (2) The lines
followed OUTL, and OUTL is cleared by OLR, which lags RST by 0.19 ns at ss. (3) The pulse
latch and its delay form a loop with one stable state only while the delay runs; the
operating point can leave it anywhere, and nothing in power-down forced it.

**Fix.** (1) n1 = NOT(olrb AND (CMP OR OUTL)), OUTL = NOT n1: the reset gates the set at the
foot of n1's NMOS stack (its node sits at VSSA), OUTL rises through one 2.4u PMOS, CMP's load
stays 2.4u. OLR's NOR3 drives the latch directly (NMOS 0.3u to 0.6u), its inverter is gone.
(2) outlb = NOT(OUTL AND NOT VARM AND (LASTB OR CLK)): the groups return to CAP from the
clock's fall in the last state, one gate from CLK, and VARM (the VAR flop's master, high to
the VAR state's clock fall, now also brought out inverted) holds them there past the clock
edge until OLR has cleared OUTL. RST's buffer carries no new load. The OUT set (setb) also
takes olrb, so an OUTL set in OLR's lag, after RST has risen, makes no OUT edge in the next
cycle. (3) The delay's enable is dn = NOR(p, NOT PDB): in power-down the delay capacitor
charges and reads done, so rpb holds the pulse latch reset; a pulse begun before PDB falls
already has dn low and ends by its own delay.

**After.** pattern part = 1 at ss_1v08_m20c (build/pa_ss6 of drv5): CMP to OUTL 113 to
118 ps; in the (5, 63) cycle the last line is within 10% of its final level 223 ps before
RST falls (S lines cross 50% 0.45 ns, SB lines 0.30 ns before it); reset_residue_mv 1.19;
RST rises 333.1 to 333.5 ps after the clock's fall and falls 304.4 to 304.6 ps after its
rise (333.5 to 333.7 and 303.7 to 304.6 ps before, build/pn_ss). One OUT edge a cycle.
drv_tran at ss_1v08_85c (build/dtx_1): OUT low from the operating point,
out_edges_start 0, out_high_min_ns 3.77 with the last pulse before disable.

**Rejected.** (a) The return taken from rst1, RST's pre-driver (build/pa_ss1, pa_ss2): the
added gate load moved RST's fall 31 to 35 ps later, which delays every ramp and crossing by as
much (crossings 27 to 29 ps later). (b) From rst1 alone, the lines crossed 50% only 0.11 ns
before RST fell (build/pa_ss1): too late to settle. (c) OUTL's NMOS at 1.0u and n1's reset
PMOS at 1.2u to clear a late OUTL before it can fire OUT (build/pa_ss4): CMP to OUTL rose to
125 ps; gating setb with olrb does it without touching the set path. (d) Without that gate
(build/pa_ss3), an OUTL set 0.11 ns after RST rose fired OUT 0.35 ns after the next cycle's
edge: two edges in that cycle.

**Open.** At ss_1v08_85c the pulse is 3.77 ns long, so out_low_min_ns reads 1.21 against
1.5 (build/dtx_1): the delay's weak PMOS is slowest hot. The earlier reading there (6.58 ns)
paired the wrong edges. pattern at ss still loses the (3, 0) and (4, 63) edges: CMP comes
0.69 ns after the crossing there, after RST has risen.
