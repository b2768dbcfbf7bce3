# bias: VBPC slewed too slowly at wake-up, VBP settled in 29 ns

**Seen.** bias_wake at tt_1v20_27c, weak VBPC diode on a 4.4 uA sink, DAC cascodes
w=1u l=0.13u per unit: vbp_settle_ns = 29.4 (budget 15), vref_settle_ns = 43.5. VBPC was
still 0.70 V 15 ns after PDB rose; VBP overshot to 0.47 V (final 0.605 V) because the
diode's cascode stayed off while VBPC was high.

**Cause.** VBPC starts at VDDA and only the VBPC sink pulls it down: 4.4 uA into about
0.15 pF of cascode gates (90 of them) over 0.95 V is about 30 ns.

**Fix.** Cascodes halved to w=0.5u l=0.13u per unit (the switch's own well keeps the
headroom), VBPC sink 1.5u/1u (6.8 uA at tt), weak diode w=0.8u l=2u, pull-ups halved.
Then (13.5 ns, below) the input cascode and its copies narrowed from w=8u to w=5u, as
IREF alone charges the pin at wake-up (15.8 ns at tt with w=8u).

**After.** bias_wake: vbp_settle_ns 13.5 (tt_1v20_27c), 14.1 (ss_1v08_m20c), 14.3
(ff_1v32_85c); bias current 36.6 uA at tt (budget 40).
