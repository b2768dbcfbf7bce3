# layout: dummy units with their gate on VBP made LVS fail

**Seen.** First cut of the drawn core, before commit f92649a (`signoff extract
signoff/sc_core.toml sc_core`, build/extracted): sg13_lv_pmos 29 in the layout against 28 in
the schematic (parallel devices as one), with one extra device on VDDA (body, source and
drain) and VBP (gate). The 36 dummies of the ring had their gate on the row's VBP line and
source and drain on VDDA.

**Cause.** The match drops a dummy only when all its terminals are on one net; a dummy
with its gate on VBP is a real device to netgen.

**Fix.** Each dummy's gate and drain are tied to its source on metal1 beside the device. VBP
now joins only the eight units of a row, from a metal3 spine at the array's left edge that
passes over the dummy column and comes down through a via1/via2 stack between the dummy
and the first unit.

**After.** LVS match (`signoff extract`, same folder), the 36 dummies dropped as shorted.
