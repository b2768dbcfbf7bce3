# bias: the IREF pin sat 50 mV below VDDA at slow

**Seen.** The first circuit's sc_bias took IREF into a diode-connected input cascode stacked
on the reference diode, so the pin sat at two gate-source voltages: 0.89 V at tt and 1.03 V
at ss_1v08_m20c, 50 mV below VDDA, where a PMOS reference source feeding the pin from VDDA
leaves saturation (review of the first circuit, T4). In power-down the reference diode's
gate was pulled to VSSA, so the pin fell to one gate-source voltage and had to be recharged
by IREF alone at wake-up: with the pin's 0.5 pF (as synth models it) bias_wake gives VBP
within 2 mV 58.9 ns after PDB at tt (build/bw_tt_1v20_27c, the old sc_bias put back into
the same run folder).

**Cause.** Two stacked diodes; and a power-down that discharged the pin.

**Fix.** A low-voltage cascode: IREF enters the cascode's gate and reaches the diode's gate
through an rppd of 25 kOhm, so the pin sits one gate-source voltage plus 0.25 V up and the
diode keeps about 0.2 V of drain voltage. The diode stays biased in power-down (only IREF
flows, nothing from VDDA). Every copy of VBN hangs on its own gate line, joined to the diode
by a transmission gate on PDB and grounded in power-down, so no copy conducts while its drain
is pulled to VDDA (design review F2).

**After.** bias_wake (signoff sim, schematic, run folders build/bw_CORNER): iref_margin_v
(VDDA less the pin) 0.527 tt, 0.326 ss_1v08_m20c, 0.729 ff_1v32_85c, against at least 0.25 V.
vbp_settle_ns 37.3 tt, 39.6 ss, 37.5 ff with the pin's 0.5 pF in the bench (the old sc_bias
58.9 at tt in the same bench): the copies' gate line takes its charge from the pin when PDB
rises, and the pin gives it back through 25 kOhm, so the last 2 mV settle slowly. The
design description's 15 ns for VBP (section 4) was met only by a bench without the pin's capacitance; it stays
listed. x = C·V_REF/(64·I_u) is a ratio of I_R and I_u, both from VBP, so the drift moves the
crossing far less than the unit current.
