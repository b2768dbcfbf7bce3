# V_REF: the level that the fast corner allows, and each lever's share at slow

x = C·V_REF/(64·I_u) and V_REF = 7·I_u·R, so x = 7·R·C/64. Figures below: R = V_REF/I_R
from bias_wake (build/bw2_CORNER, sc_vref with four 4.54 kOhm units, I_R = 7 units), C the
whole capacitance on CAP from comp_delay's slope (96 uA / slope), kick and t_d from
comp_delay with the final sc_vref and both ramps running into the reset (build/cd_fin_ss,
build/cd_fin_ff). T = 1.25 ns.

| corner | V_REF | I_R | C on CAP | x | kick | kick as delay | t_d |
|---|---|---|---|---|---|---|---|
| ff_1v32_85c (R, C -10%, 85 C) | 0.1756 V | 10.63 uA | 0.868 pF | 1.569 ns | 0.55 mV | 0.005 ns | 0.458 ns |
| ss_1v08_m20c (R, C +10%, -20 C) | 0.2027 V | 10.24 uA | 1.048 pF | 2.270 ns | 4.03 mV | 0.044 ns | 0.856 ns |

**Fast bound.** The crossing must come at least 0.25 ns after the VAR state ends for K = 63:
x + kick >= 63T/64 + 0.25 = 1.480 ns. At ff: 1.569 + 0.005 = 1.574 ns, 0.093 ns over the
bound. The comparator's 3-sigma offset (2.71 mV sigma, comp_offset, build/off_g) moves the
effective crossing by 0.074 ns at ff's slope, which leaves about 0.02 ns. So V_REF goes from
0.213 V to 0.190 V nominal (units 17.38u long), and no lower.

**Slow bound.** For (L, p) = (4, 63) and (3, 0): x + kick + t_d <= 2.5T - T/64 = 3.105 ns, and
the own row asks 0.15 ns of margin, so 2.955 ns. At ss: 2.270 + 0.044 + 0.856 = 3.170 ns,
0.065 ns late before any margin, 0.215 ns short of the row. Shares of what was available:

- V_REF: from 0.213 V (x = 2.42 ns at ss, first cut) to 0.190 V (2.27 ns): 0.15 ns gained.
- kick: from 8.6 mV on 0.15 pF (first cut, tt) to 2.8 mV at tt and 4.0 mV at ss on 0.2 pF:
  about 0.05 ns gained at ss; what remains costs 0.044 ns.
- t_d: 0.856 ns at ss against the 0.40 ns budget: 0.46 ns over, the whole shortfall. With
  t_d at 0.40 ns the slow margin would be 3.105 - 2.270 - 0.044 - 0.40 = 0.39 ns, enough for
  the 0.15 ns row and 0.09 ns of 3-sigma offset.

The comparator's delay is the lever left (notes/comp-delay-ss.md).
