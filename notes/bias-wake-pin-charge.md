# bias: VBP settled 38 ns after PDB, the pin gave the copies' gate charge

**Bench first.** bias_wake's comparator load was out of date (a w=4u l=0.5u PMOS gate with its
source on VDDA for the INN input). The bench now instantiates sc_comp itself, CAP on INP, VREF on
INN, VBN and PDB as in sc_top, and prints its current as icomp_ua (ivdda_ua includes it). With the
unchanged sc_bias: vbp_settle_ns 37.6 before, 37.9 after at tt_1v20_27c (build/bw_old_tt,
build/bw_load_tt), 40.3 at ss_1v08_m20c and 38.1 at ff_1v32_85c (build/bw_load_ss,
build/bw_load_ff, against 39.9 and 37.8 before); vref_settle_ns 60.0 tt, 64.7 ss, 57.6 ff.

**Seen.** VBP within 2 mV 37.9 ns after PDB at tt, V_REF within 0.5% after 60 ns, against the
15 ns of the design description's section 4; at 200 MHz the first period was 4.929 ns, below the 4.98 ns
of design review R3.

**Cause.** Every VBN copy (VBP sink, VBPC sink, comparator) sat on one gate line, grounded in
power-down (design review F2) and joined to the reference diode when PDB rose. The line's gate
charge came out of the IREF pin, whose only restoring path is the 25 kOhm input resistor and the
diode: the pin fell 27 mV and came back with Cpin·(R + 1/gm), about 15 ns. A dev deck with the sink
cascode's gate on an ideal source showed the second part: the sink cascode (w=5u m=3, gate on the
pin) takes about 5 fC from the pin as VBP falls from VDDA and its channel forms, 11 mV of the dip.

**Fix.**
- The VBP and VBPC sinks keep their gates on the diode and the pin in power-down. The VBP sink is
  opened by a switch between the copy and its cascode, and VBPC is held at VSSA in power-down
  (no source conducts with VBP at VDDA), so neither copy conducts (F2). The VBPC diode's branch is
  opened by a switch in its drain, its gate stays on VBPC, so VBPC keeps its level.
- VBN now carries only the comparator's copy, still joined through the transmission gate.
- VBPC rises 0.1 to 0.35 V at wake-up instead of falling from VDDA.
- A w=8u l=0.13u NMOS with its gate on the pin and its source and drain on PDB gives the pin back
  about the charge that the sink cascode and the comparator's line take (pin within 1 mV of final
  from 10 ns at tt, dev deck build/dev/r_d5_tt).

**After** (signoff sim, schematic, samples 0; bias_wake in build/bw_fin_CORNER):

| figure | tt | ss | ff |
|---|---|---|---|
| vbp_settle_ns | 12.8 (37.9) | 12.5 (40.3) | 12.9 (38.1) |
| vref_settle_ns | 30.9 (60.0) | 38.0 (64.7) | 24.5 (57.6) |
| iref_margin_v | 0.527 (0.527) | 0.326 (0.326) | 0.728 (0.729) |
| ibias_ua | 37.7 (37.8) | 36.3 (36.4) | 38.8 (38.8) |

Bracketed: the unchanged sc_bias on the corrected bench (build/bw_load_CORNER). dac_dc at
ss_1v08_m20c: inl_lsb 9.6e-6 against 2.6e-5, i_change_pct 0.0202 against 0.0204, i_unit_ua 1.492
against 1.499 (build/dac_fin_ss, build/dac_old_ss). Headroom at ss: sat_margin_min_mv 55.4 against
54.6 (build/hr_new2, build/hr_old). powerdown at ff_1v32_85c (whole IP, clock running): 0.548 uA
against 0.603 uA (build/pd_new_ff, run on the version that still had the reference-branch switch
listed below, which carries only IREF). V_REF is now held by its own RC (18 kOhm and 0.2 pF plus the
comparator's gate, about 4.3 ns) after VBP settles, not by the bias.

**Rejected.**
- Copies' drains opened at VBP (switch above the cascode): the cascode's channel, in triode at
  power-down, gave 9 fC back, the pin rose 17 mV; vbp_settle_ns 19.7 at tt.
- VBN for the comparator from a PMOS unit copy on VBP into a w=0.28u l=1u NMOS diode: no charge
  from the pin, but the comparator's current was -10% at ff and +11% at ss (the narrow diode's vt
  across corners), and 1.5 uA more bias current.
- An always-on switch in the reference branch matching the sink's: raised the diode's vgs, and the
  comparator's second tail lost 1.3 mV of headroom at ss (53.3 mV).
- Kick device w=12u: overcompensates, the pin 6 mV high at 15 ns; vbp_settle_ns 11.3 at tt but
  VBP 1.8 mV below final at 20 ns.
