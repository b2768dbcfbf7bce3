# sc_comp: delay at slow, fifth attempt; two stages, 0.45 ns in place not reached (open)

**Seen.** The slow window needs CAP's crossing to CMP at most 0.45 ns at ss_1v08_m20c; it was
0.69 ns in place (pattern, (3, 0) cycle, /work/main/build/pn_ss; 0.692 ns in build/pa_c0_ss). comp_delay on the
three-stage comparator: td_cmp_ns 0.689, td_ns 0.838 at ss; 0.549 and 0.654 at tt; 0.396 and
0.475 at ff; icomp_ua 224 at tt, over the 200 uA budget (build/cd_base_ss, build/cd_base_tt,
build/cd_base_ff). comp_offset: sigma 2.897 mV, mean -2.86 mV (it trips early), over the 20
samples (build/co_base).

**Cause.** A dev bench (one comparator, INP an ideal ramp at 88 mV/ns, INN 0.2 V through
20 kOhm and 0.2 pF, CMP loaded by the OUTL latch's gates) gives the same 0.690 ns as in place,
and its stage outputs show where the time went at ss (build/dev/f_c0_ss):

| from | to | time |
|---|---|---|
| crossing | a1 - b1 through zero | 150 ps (first stage, 6.5 kOhm at ss on about 23 fF) |
| a1 - b1 zero | a2 - b2 zero | 180 ps (second stage, gain only 1.65) |
| a2 - b2 zero | out at the inverter's dc trip (0.55 V) | 170 ps |
| out at 0.55 V | CMP at VDDA/2 | 180 ps (out falls at 1.5 V/ns, the inverter lags) |

The second stage added 180 ps for a gain of 1.65, and it did not buy offset: without it,
and with the output pair at 4u/0.13u, the sigma was 2.53 mV (build/co_p2). Before the crossing the output stage is switched hard and out sits at 0.9 V, so out
must come down 0.35 V on a current that starts from zero at the crossing.

**Fix.** The second stage is removed and the output pair is driven from a1 and b1: the
output pair 4u/0.13u (ng = 2) on a 50 uA tail, the first stage at 110 uA with 4.8 kOhm loads
(a1 and b1 near 0.26 V, so the output tail keeps 60 mV at ss with CAP at 0.27 V), the output
inverter at half size (0.5u/1u). 17 tail units instead of 20. Then a dummy PMOS (4u/0.13u,
source and drain on the drain node) on each first-stage drain, gated by the other input,
takes back through its two overlaps half the charge that the pair's gate-drain overlap
puts into INN as the drains swing. The dev bench's kick at ss, V_REF at the crossing
against V_REF before the ramp: 10.63 mV before, 10.88 mV with two stages, 6.89 mV with the
4u dummies (8.86 mV at 2u, 3.11 mV at 8u, for 10, 20 and 40 ps of delay; build/dev/f_nt*_ss).
In place the kick is worth its delay: with 4u dummies the (3, 0) crossing at ss comes 40 ps
earlier and OUTL 20 ps earlier (build/pa_nt4_ss). 8u would cancel the overlap whole, but
each mV of kick taken away also moves the fast corner's crossing earlier, and the fast
window (notes/vref-level.md) is not run here, so half is taken.

**Tried** (dev bench at ss unless named; runs build/dev/f_TAG_ss, offsets build/co_TAG,
dc trip points build/dev/d_TAG_CORNER):

- Three stages with the output pair 4u/0.13u (w1): 0.630 ns, sigma 2.90 mV, mean -3.18 mV;
  comp_delay 0.777 / 0.588 / 0.384 ns td_ns at ss / tt / ff, td_code_change_ps 2.02 at ff,
  over 2 (build/cd_f_ss, build/cd_f_tt, build/cd_f_ff). Not taken.
- Output pair 2u/0.13u or a 24u/0.13u input pair, and an inverter skewed to n 0.5u /
  p 2u: 0.51 to 0.56 ns, but sigma 3.01 to 3.33 mV (build/co_q1, build/co_t3, build/co_t5)
  and the trip 3 mV earlier; the skewed inverter gains 18 to 25 ps, all of it by tripping
  earlier, and moves the ff trip to -14 mV.
- 1u fingers on the output pair and the mirror (ng = 4 and 2): 12 ps faster, but sigma
  3.32 mV against 2.26 mV with the same draws (build/co_z3, build/co_n8): the kit's
  mismatch model penalises the narrow fingers.
- Swing clamps on out: a resistor to the mirror gate (4, 8, 16 kOhm: 0.87, 0.77, 0.71 ns
  against 0.69); an NMOS diode matched to the mirror at k = 0.15 to 0.5 of it, with the
  mirror's copy at 1 - k so it draws nothing at balance (no gain). A clamp lowers the gain as
  much as the swing.
- A trip stage referred to the mirror (matched NMOS, a tail copy as its load, two
  inverters): 0.81 to 0.86 ns; 10 to 30 uA slews its node too slowly. Three inverters in
  place of one: 0.61 to 0.64 ns.
- NMOS bleeds on VBN under the first-stage loads (10 to 30 uA) with the loads raised for the
  same drop: more gain but the same gm/C, 0.50 to 0.53 ns.
- Current moved between the stages of the three-stage chain (first 80 to 110 uA, second 30
  to 60 uA, output 30 to 60 uA): 0.678 to 0.695 ns throughout.

**After.** comp_delay (build/cd_fin2_ss, build/cd_fin2_tt, build/cd_fin2_ff), comp_offset at
tt_1v20_27c over the 20 samples (build/co_fin3), in place from pattern with part = 1, the
first worst loop, in a copy of the deck that also saves CMP (build/pa_fin2_ss,
build/pa_fin2_tt; before: build/pa_c0_ss, build/pa_c0_tt), `make headroom`
(build/headroom_fin3), powerdown at ff_1v32_85c (build/pd_fin_ff, before the dummies, which
carry no current). The comp_delay and pattern runs had the dummies listed before the output
stage; build/cd_fin3_ss, in the committed order, gives the same figures at ss:

| figure | before | after |
|---|---|---|
| td_cmp_ns ss / tt / ff | 0.689 / 0.549 / 0.396 | 0.536 / 0.377 / 0.219 |
| td_ns ss / tt / ff | 0.838 / 0.654 / 0.475 | 0.695 / 0.488 / 0.299 |
| td_code_change_ps ss / tt / ff | 1.01 / 0.67 / 1.17 | 0.95 / 0.44 / 0.64 |
| kick_mv ss / tt / ff | 1.35 / 2.82 / 0.53 | 0.81 / 2.56 / 0.95 |
| icomp_ua tt | 224 | 189 |
| offset sigma, mean | 2.90 mV, -2.86 mV | 2.26 mV, -4.76 mV |
| in place at ss: crossing to CMP, to OUTL | 0.692, 0.841 ns | 0.540, 0.700 ns |
| in place at tt: crossing to CMP, to OUTL | 0.550, 0.656 ns | 0.379, 0.490 ns |
| V_REF's rise over the 1.5 ns before each crossing, ss | 6.66, 7.29, 7.63 mV | 4.24, 4.57, 4.84 mV |
| same at tt | 7.57, 8.54, 8.91 mV | 4.92, 5.62, 5.85 mV |
| margin_ns at ss, (3, 0) / (4, 63) / (5, 63) | lost / -0.142 / 1.118 | -0.072 / 0.065 / 0.906 |
| margin_ns at tt, same cycles | 0.267 / 0.329 / 1.586 | 0.468 / 0.521 / 1.776 |
| least comparator margin into saturation, ss, CAP 0.27 V | 54.6 mV | 61.8 mV (71.8 mV at 0.35 V) |
| powerdown ipd_ua, ff | 0.603 (last landing) | 0.587 |

At ss the (3, 0) edge still comes 0.072 ns after RST rises, so the (4, 63) cycle sees two
edges. comp_delay's kick_mv at ff, V_REF at the crossing against V_REF with the comparator
off, is 0.42 mV higher; the dev bench's kick at ff is 6.56 mV against 9.22 mV before
(build/dev/f_knt4_ff, build/dev/f_kc0_ff). The dc trip moves early with the first stage's
lower gain: -0.77 / -5.07 / -12.58 mV at ss / tt / ff against -0.18 / -2.66 / -9.72 mV
(build/dev/d_n8_CORNER, build/dev/d_c0_CORNER), because the inverter's trip follows VDDA
and the mirror's level does not; at ff the comparator decides about 25 ps sooner before the
crossing than it did.

The whole pattern (15 cycles) with the committed file: at tt margin_ns 0.468, code_step
1.22 %, 0.651 mA (build/pa_full_tt); at ff margin_ns 0.970, code_step 0.34 %, 0.745 mA
(build/pa_full_ff). The last CI run, on the older pattern deck, gave 1.36 % and 0.22 %.

The offset sigma is a 20-sample estimate and moves with the draw: with the dummies listed
before the output stage, the same seeds give its devices other values and the sigma reads
3.16 mV (build/co_fin2); listed last, 2.264387 mV against 2.264386 mV without them
(build/co_fin3, build/co_n8). The dummies carry no dc current, so the difference is the
draw alone, and the 3 mV row has about that much noise in it.

**Open.** 0.45 ns at ss is not met: 0.54 ns in place, and the (3, 0) cycle still sets OUTL
0.072 ns after RST rises. What is left in place is the output stage: out at 0.9 V
before the crossing and an inverter that needs out 0.3 V below its trip at ss. The first
stage's gain (3) is bounded by the drop its loads may take at slow and its time constant by
the input pair that the offset needs, so the next step is a faster output stage, not more
stages.

## Offset in the whole run

**Seen.** The whole `signoff run` of the merged blocks (the new sc_bias adds devices, so every
mismatch draw after it moved) read comp_offset 3.98 mV over its 20 samples against at most 3
(build/signoff/stile_clock), and 3.21 mV over 60 samples (build/co60): the 2.26 mV above was a
lucky draw, as the note feared.

**Cause.** The first stage's gain is about 3, so the output pair (0.52 um2, sigma(vt) near
5 mV) and the mirror still reach the input at 2 and 1 mV; with the input pair's 1.7 mV the
whole is near 3 mV.

**Tried** (comp_offset at tt over the CI's 20 samples and over 60; comp_delay at ss; scratch
worktrees, build/co20, build/co60, build/cd of each):

| variant | 20 samples | 60 samples | td_ns at ss | kick_mv at ss |
|---|---|---|---|---|
| as above, output pair 4u/0.13u | 3.98 | 3.21 | 0.695 | 0.81 |
| A: output pair 8u/0.2u | 3.51 | 2.73 | 0.769 | 3.31 |
| A with the mirror 4u/0.6u | 3.19 | 2.53 | 0.801 | 3.29 |
| output pair 12u/0.2u | 3.15 | 2.46 | 0.839 | 3.07 |
| A with the input pair 24u/0.2u (taken) | 2.93 | 2.28 | 0.769 | 5.43 |
| the same, kick dummies 6u | 2.93 | | 0.778 | 5.03 |

**Fix.** Output pair 8u/0.2u and input pair 24u/0.2u (ng = 12). **After.** In place, pattern
with part = 1 (build/c3_pa_ss, build/c3_pa_tt): the wider input pair kicks V_REF harder, so
the crossings come about 70 ps later at ss and tt, and OUTL 0.78 ns after the crossing at ss
(0.665 before): the first (3, 0) and (4, 63) cycles lose their edges at ss again (margin
-0.11 ns on (4, 63)); tt margin 0.299 ns. The offset's 3 sigma at the slow slope is 0.08 ns
now against 0.11 ns, so the window lost more to the delay than it gained; the offset row is
the design description's budget (section 4) and was met by the landed comparator, so it is kept met.
