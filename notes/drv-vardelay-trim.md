# sc_drv: VAR rise and fall delays to S/SB mismatched

**Seen.** drv_tran at tt, K = 0 cycle: |t_f - t_r| from the CLK edge to each S/SB line 9 to
26 ps (budget 2 ps). t_f was the longer on every line.

**Cause.** (1) The VAR flop's outputs were about 11 ps slower for D = 0 than for D = 1 on
both Q and QB. (2) Groups 4 and 5 have a larger pre-driver/driver fanout than the others,
so their S lines had a different rise/fall balance (+6.6 and +14.4 ps after (1) was
trimmed). (3) The group gates' OUTL input hung on the OUTL latch itself, a weak node that
the 14 group gates kicked at every VAR edge; buffering it moved all lines by 3 to 7 ps.

**Fix.** A VAR flop of its own with skewed output inverters (Q NMOS 0.65u, QB PMOS 1.5u),
OUTL and OUTLB to the group gates through x4 buffers, and per-group trims of the driver's
S-line PMOS and SB-line NMOS (groups 2 to 5). drv_tran at tt: vardelay_match_ps <= 2.

**Open.** The VAR falling delay differs by about 5 ps between cycles with different K
(22.672 against 27.677 ns in the same run): the AOI/OAI input capacitance on VAR depends
on the K inputs. That is a code-dependent t_f and needs per-group VAR buffers (a load on
VAR that does not depend on K) before the corners are closed.
