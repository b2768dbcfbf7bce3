# sc_comp: 136 uA in power-down through the output stage

**Seen.** powerdown at ff_1v32_85c with the three-stage comparator: ipd_ua = 135.9 against
the 3 uA row (build/pd_ff); the first cut gave 0.69 uA. An operating point of the same deck
put 80 uA in the out pull-up, 55 uA through the output inverter and 38 to 42 uA in the
output pair and its NMOS mirror.

**Cause.** In power-down the second stage carries no current, so a2 and b2 sit at VSSA and
the output pair is fully on. The pull-up that holds out high (so CMP is low) then feeds the
mirror through the pair: out, the out-side device backwards into t3, the other device into
m3, the mirror diode and its copy to VSSA. out settles near mid-supply and the inverter
conducts too.

**Fix.** An NMOS footer (w=4u l=0.13u, gate PDB) under the mirror's two sources: in
power-down nothing below out reaches VSSA.

**After.** powerdown at ff_1v32_85c: ipd_ua = 0.612 (build/pd_ff2).
