# sc_comp: offset of the first cut and of a fast preamplifier chain over 3 mV

**Seen.** comp_offset (new bench, 20 fixed-seed samples, tt_1v20_27c): the first cut (pair
12u/0.25u, NMOS diode and cross-coupled loads, mirror output stage) gave sigma 4.94 mV
(build/off_base). A first three-stage chain sized for speed (pair 8u/0.4u, 5 kOhm rppd loads,
second pair 4u/0.25u, output pair 3u/0.13u with a 1.5u/0.25u NMOS mirror) gave 6.45 mV
(build/off_d1); its comp_delay td_ns was 0.573 at tt (build/cd_d1).

**Cause.** Design review F4: each resistor-loaded stage had a gain of only about 1.6 (gm/Id
near 8 at the currents used), so the small later pairs and the NMOS mirror (3.9 mV um in the
kit, against 2.2 mV um for PMOS) reached the input almost undivided. The kit also draws one
rppd sheet error (1.5%) per instance, whatever its size. Making the output pair and mirror 4x
larger alone gave 4.48 mV, the second pair 4x larger alone 5.42 mV (build/exp/a, build/exp/b).

**Fix.** First stage with the input pair at w/l = 80 (16u/0.2u, ng = 8, gm/Id near 15 at
50 uA) for gain, 100 uA tail, each load four rppd units in series (one sheet error each,
so the load spread halves); second pair 4u/0.3u, output pair 4u/0.2u, mirror 2u/0.4u.

**After.** comp_offset sigma 2.71 mV (build/off_g, tt_1v20_27c), limit 3 mV. Lower first-stage
loads (4.7 kOhm) to give the second tail more room at ss raised it to 3.06 mV and did not
speed up ss (build/off_h, build/cd_h_ss), so they stay at 5.9 kOhm.
