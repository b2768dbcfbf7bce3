# sc_comp: kickback into VREF

**Seen.** Dev run at tt, first cut (PMOS pair 8u/0.5u): INN, fed from 0.213 V through
20 kOhm with 0.2 pF, rose 12 to 25 mV during each ramp and decayed with tau = 4 ns; in one
version CMP never rose because INN was kicked above the ramp's end.

**Cause.** The tail node follows CAP (tail = CAP + Vsg) and the INN-side drain swings by
0.4 V; both couple into INN through the INN device's Cgs and Cgd. The charge is the same
each cycle but its timing depends on the code, so with a 4 ns VREF time constant the
crossing could move with the code.

**Fix.** Input devices narrower (8u/0.25u instead of 8u/0.5u or 16u), diode loads that
swing less. comp_delay (tt_1v20_27c), each copy with its own VREF network:
td_code_change_ps = 0.38 between CAP starting at 0.0 and at 0.13 V. The remaining kick
still offsets the trip point (same every cycle); sc_vref's filter and R set its size.

**Open.** At ss_1v08_m20c the same bench gives td_code_change_ps = 21.9 (0.72 at tt, 0.21 at
ff): the slow corner's comparator has not settled (or VREF has not recovered) by the time
the K = 0 ramp crosses. Not yet traced.

**After (second step).** comp_delay now drives each copy's INN from its own sc_vref and prints
kick_mv, VREF at the crossing against its settled value. First cut with the 0.15 pF sc_vref:
8.6 mV at tt (build/cd_base2). Three-stage comparator with its 3.2 um2 input pair and sc_vref
at 0.2 pF: 4.5 mV at tt (build/cd_g3), 5.65 mV at ss, 2.44 mV at ff.
