* sc_comp: continuous-time comparator for the ramp crossing CAP = VREF (first cut, typical).
* PMOS-input pair (INP = CAP, INN = VREF, common mode 0 to 0.27 V) loaded by NMOS mirror
* diodes with a partial cross-coupled pair (gain boost), an NMOS/PMOS mirror output stage
* into the high-impedance node out, and an inverter skewed to trip high to CMP.
* Ports: VDDA VSSA supply; INP, INN analog inputs; VBN NMOS bias line from sc_bias
*   (10 uA per w=2u l=1u copy); PDB enable, active high (low: tail and output stage off,
*   CMP low); CMP output, high when INP > INN, sets the OUTL latch in sc_drv.
* Current (comp_delay, tt_1v20_27c, with the 12u pair and tail): 193.8 uA mean over a cycle:
*   20 uA bias, 80 uA tail, output branches 1.5 x the diode currents (architecture.md
*   section 4: <= 200 uA).
* Delay (comp_delay, tt_1v20_27c, 12u pair): 0.676 ns to OUTL; with the earlier 8u pair
*   0.55 ns to CMP and 0.65 ns to OUTL at tt, 0.78 ns to OUTL at ss_1v08_m20c: over the
*   0.40 ns budget (notes/comp-delay-first-stage.md, signoff/pending t_d_budget).
.subckt sc_comp VDDA VSSA INP INN VBN PDB CMP

* bias: two copies of the sc_bias VBN device (10 uA each) into the PMOS diode vbpc
XMbn   vbpc  VBN   VSSA VSSA sg13_lv_nmos w=2u l=1u m=2
* PMOS diode 20 uA; l = 0.5u for tail mirror accuracy; w = 12u (with the tail) so the tail's
* Vdsat is 0.15 V at ss (headroom: make headroom, ss_1v08_m20c, CAP 0.27 V: tail 66 mV)
XMbp   vbpc  vbpc  VDDA VDDA sg13_lv_pmos w=12u l=0.5u
* power-down: vbpc pulled to VDDA turns the tail off (VBN is at VSSA then)
XMpdp  vbpc  PDB   VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* tail: 4 x the diode = 80 uA
XMtail tail  vbpc  VDDA VDDA sg13_lv_pmos w=12u l=0.5u m=4

* input pair, matched: 12u x 0.25u = 3 um2, sigma(Vt) 1.3 mV each (kit: 2.2 mV um);
* w = 12u, not 8u: its lower Vsg leaves the tail 66 mV into saturation at ss with CAP at
* 0.27 V (8u left -16 mV, notes/comp-tail-headroom.md); not 16u, for the gate charge
* kicked into VREF
XMinp  da    INP   tail VDDA sg13_lv_pmos w=12u l=0.25u
XMinn  db    INN   tail VDDA sg13_lv_pmos w=12u l=0.25u

* loads, matched: diodes 2u/0.3u (Vgs near 0.45 V at 40 uA, keeps the pair saturated)
* and a cross-coupled pair at 0.7 of the diode (gain 1/(1-0.7) on the diode nodes,
* no hysteresis)
XMda   da    da    VSSA VSSA sg13_lv_nmos w=2u l=0.3u
XMdb   db    db    VSSA VSSA sg13_lv_nmos w=2u l=0.3u
XMxa   da    db    VSSA VSSA sg13_lv_nmos w=1.4u l=0.3u
XMxb   db    da    VSSA VSSA sg13_lv_nmos w=1.4u l=0.3u

* output stage, matched NMOS pair at 1.5 x the diodes: the INP side through the PMOS
* mirror pulls out up, the INN side pulls it down; out falls when INP > INN
XMoa   pm    da    VSSA VSSA sg13_lv_nmos w=3u l=0.3u
XMob   out   db    VSSA VSSA sg13_lv_nmos w=3u l=0.3u
XMpm   pm    pm    VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMpo   out   pm    VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* power-down: out pulled high, so CMP is low
XMpdo  out   PDB   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* output inverter, skewed (P 3u against N 0.3u) to trip near 0.7 V: out has to fall
* about 0.5 V from VDDA, not 0.6 V, before CMP rises
XMon   CMP   out   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMop   CMP   out   VDDA VDDA sg13_lv_pmos w=3u l=0.13u

.ends sc_comp
