# sc_comp: delay of the first cuts far over 0.40 ns

**Seen.** Dev runs at tt (real ramp: 96 uA into 0.9 pF cap_cmim, VREF 0.213 V through
20 kOhm and 0.2 pF). (1) PMOS pair 8u/0.5u, one NMOS mirror load, NMOS common-source
second stage: CMP never rose in three cycles; the mirror output o1 rose from 0.07 V at
only about 0.2 V/ns. (2) Symmetric OTA (NMOS diode loads mirrored into a PMOS mirror
output): 0.66 to 0.94 ns from the crossing to CMP. Final cut (comp_delay, tt_1v20_27c):
td_cmp_ns = 0.55, td_ns = 0.65 to OUTL.

**Cause.** The ramp is slow (about 103 mV/ns with the input and switch capacitance): the
input pair only moves its current by gm x 107 mV/ns x t, and the high-impedance node it
drives starts at a rail and must swing 0.5 to 0.6 V. t is about sqrt(2 C dV / (gm s)):
0.3 to 0.5 ns for one stage at 80 uA of tail, before the mirror poles. In (1) the pair's
drain also sat in triode (NMOS diode 1u/0.5u needed 0.71 V at 80 uA).

**Fix so far.** Diode loads sized for Vgs near 0.45 V, a cross-coupled pair at 0.7 of the
diodes (gain boost without hysteresis), output branches at 1.5 x, a skewed output inverter
(trip near 0.7 V), a faster OUTL latch in sc_drv: 0.94 -> 0.65 ns at tt. Positive
feedback with hysteresis (cross pair 1.2 to 2 x the diodes) was slower (no trip or
> 1.3 ns).

**Open.** t_d <= 0.40 ns is not met. Next: a wideband, small-swing preamplifier chain
(two or three diode-loaded stages of gain 3 with small devices after the matched input
pair) so that no high-impedance node slews from a rail, within the 200 uA budget.
