# bias: uncascoded NMOS sink set the DAC unit current 10% low at slow

**Seen.** First cut of sc_bias: VBN diode fed by IREF, a plain 3x copy sinking the VBP
branch, with VBPC made one I*R (rppd) below VBP in the same branch, so the sink's drain
sat at VBPC. Design DC point (sc_bias + sc_core, all on CAP): sink 26.9 uA instead of
30 uA at ss_1v08_m20c (drain 0.24 V against the diode's 0.48 V), 32.6 uA at ff_1v32_85c;
dac_dc (samples 0) i_unit_ua = 1.343 at ss_1v08_m20c, -10.5%. The comparator's slope at
slow (97 mV/ns in the design description, section 4) would have dropped to 87 mV/ns.

**Cause.** Channel-length modulation of the l=1u sink with 0.24 V of Vds against the
diode's Vgs; the I*R branch put the sink's drain at the lowest node, where no cascode
fits at 1.08 V.

**Fix.** The sink drives VBP directly and is cascoded: the input is a cascoded diode
(cascode diode-connected on the pin), the sink's cascode gate is on the pin, so its drain
sits at VBN. VBPC comes from a separate weak PMOS diode on its own small sink.

**After.** Sink 29.8 uA at tt, 29.2 uA at ss (VBP 0.43 V leaves its cascode near triode),
30.3 uA at ff; dac_dc i_unit_ua 1.494 (tt), 1.457 (ss), 1.517 (ff), samples 0.
