# V_REF: the level that the fast corner allows, and each lever's share at slow

x = C·V_REF/(64·I_u) and V_REF = 7·I_u·R, so x = 7·R·C/64. Figures below: R = V_REF/I_R
from bias_wake (build/bw2_CORNER, sc_vref with four 4.54 kOhm units, I_R = 7 units), C the
whole capacitance on CAP from comp_delay's slope (96 uA / slope), kick and t_d from
comp_delay (build/cd_g3ss, build/cd_g3ff, taken with the units at 4.76 kOhm; the kick scales
with the node, not with V_REF). T = 1.25 ns.

| corner | V_REF | I_R | C on CAP | x | kick | kick as delay | t_d |
|---|---|---|---|---|---|---|---|
| ff_1v32_85c (R, C -10%, 85 C) | 0.1756 V | 10.63 uA | 0.868 pF | 1.569 ns | 2.44 mV | 0.022 ns | 0.459 ns |
| ss_1v08_m20c (R, C +10%, -20 C) | 0.2027 V | 10.24 uA | 1.048 pF | 2.270 ns | 5.65 mV | 0.062 ns | 0.892 ns |

**Fast bound.** The crossing must come at least 0.25 ns after the VAR state ends for K = 63:
x + kick >= 63T/64 + 0.25 = 1.480 ns. At ff: 1.569 + 0.022 = 1.591 ns, 0.110 ns over the
bound. The comparator's 3-sigma offset (2.71 mV sigma, comp_offset, build/off_g) moves the
effective crossing by 0.074 ns at ff's slope, which leaves about 0.04 ns. So V_REF goes from
0.213 V to 0.190 V nominal (units 17.38u long), and no lower.

**Slow bound.** For (L, p) = (4, 63) and (3, 0): x + kick + t_d <= 2.5T - T/64 = 3.105 ns, and
the own row asks 0.15 ns of margin, so 2.955 ns. At ss: 2.270 + 0.062 + 0.892 = 3.224 ns, 0.12
ns late before any margin, 0.27 ns short of the row. Shares of what was available:

- V_REF: from 0.213 V (x = 2.42 ns at ss, first cut) to 0.190 V (2.27 ns): 0.15 ns gained.
- kick: from 8.6 mV on 0.15 pF (first cut, tt) to 4.5 mV on 0.2 pF (tt) and 5.65 mV at ss:
  about 0.03 ns gained at ss; what remains costs 0.062 ns.
- t_d: 0.892 ns at ss against the 0.40 ns budget: 0.49 ns over, the whole shortfall. With
  t_d at 0.40 ns the slow margin would be 3.105 - 2.270 - 0.062 - 0.40 = 0.37 ns, enough for
  the 0.15 ns row and 0.09 ns of 3-sigma offset.

The comparator's delay is the lever left (notes/comp-delay-ss.md).
