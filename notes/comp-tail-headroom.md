# comp: tail out of saturation at slow with CAP at its peak

**Seen.** `make headroom` (benches/headroom.sp, ss_1v08_m20c, CAP held at 0.27 V, all groups
on CAP): the comparator's tail was 16 mV into triode (Vds 0.191 V, Vdsat 0.207 V), the
least margin of all DAC and comparator devices; the budget is 50 mV into saturation.

**Cause.** At CAP = 0.27 V the pair is tripped and the INN side carries the tail: the tail's
drain sits at V_REF (0.227 V at ss) plus the INN device's Vsg (0.67 V at -20 C), leaving
0.19 V across a tail of 4 x 4u/0.5u whose Vdsat at 80 uA is 0.21 V.

**Fix.** Tail and its diode 12u/0.5u (Vdsat 0.15 V at the same 80 uA), and the input pair
12u/0.25u instead of 8u/0.25u (Vsg 35 mV lower; sigma(Vt) 1.3 mV instead of 1.6 mV).

**After.** `make headroom` at ss_1v08_m20c: tail 65.7 mV, INN device 102.6 mV, DAC units
81 mV, cascodes 93 mV, CAP-side switches 167 mV: every judged device above 50 mV.
