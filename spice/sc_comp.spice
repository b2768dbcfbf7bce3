.subckt sc_comp VDDA VSSA INP INN VBN PDB CMP

* bias
* one 10 uA copy of the VBN diode into the PMOS diode that sets every tail
XMbn   pb   VBN  VSSA VSSA sg13_lv_nmos w=2u l=1u
* w/l = 16 at 10 uA: vdsat near 0.15 V at ss with CAP at its peak; l = 0.15u keeps the
* gate line near 0.1 pF, so it wakes from power-down in a few ns on 10 uA
XMbp   pb   pb   VDDA VDDA sg13_lv_pmos w=2.4u l=0.15u
* power-down: pb to VDDA turns every tail off
XMpdp  pb   PDB  VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* first stage, sized for offset: the output stage sees its gain of about 3
* tail 11 x the bias diode, 110 uA
XMt1   t1   pb   VDDA VDDA sg13_lv_pmos w=2.4u l=0.15u m=11
* input pair, matched: 4.8 um2 each for sigma(vt) near 1 mV; w/l = 120, the 16u pair's
* density at 1.5 times its area; 2u fingers, ng = 12, as the 16u pair's ng = 8
XM1a   a1   INP  t1   VDDA sg13_lv_pmos w=24u l=0.2u ng=12
XM1b   b1   INN  t1   VDDA sg13_lv_pmos w=24u l=0.2u ng=12
* loads, matched: rppd, no vt mismatch; four units in series each, since the kit draws one
* sheet error per instance; 4.8 kOhm puts a1 and b1 near 0.26 V, where the output tail
* still has 60 mV into saturation at ss with CAP at 0.27 V
XR1a1  a1   a1x  VSSA rppd w=1u l=4.5u b=0
XR1a2  a1x  a1y  VSSA rppd w=1u l=4.5u b=0
XR1a3  a1y  a1z  VSSA rppd w=1u l=4.5u b=0
XR1a4  a1z  VSSA VSSA rppd w=1u l=4.5u b=0
XR1b1  b1   b1x  VSSA rppd w=1u l=4.5u b=0
XR1b2  b1x  b1y  VSSA rppd w=1u l=4.5u b=0
XR1b3  b1y  b1z  VSSA rppd w=1u l=4.5u b=0
XR1b4  b1z  VSSA VSSA rppd w=1u l=4.5u b=0

* output stage on the first stage: out falls when INP > INN
* tail 50 uA
XMt2   t2   pb   VDDA VDDA sg13_lv_pmos w=2.4u l=0.15u m=5
* pair, matched: 1.6 um2 each, its offset divided by the first stage's gain of about 3
* (at 0.52 um2 the whole read 3.2 mV sigma); ng = 2, as 1u fingers raise the offset
XMoa   out  b1   t2   VDDA sg13_lv_pmos w=8u l=0.2u ng=2
XMob   md   a1   t2   VDDA sg13_lv_pmos w=8u l=0.2u ng=2
* nmos mirror, matched: 0.8 um2, l = 0.4u for matching; its pole near 1 GHz at 25 uA
XMmd   md   md   ms   VSSA sg13_lv_nmos w=2u l=0.4u
XMmo   out  md   ms   VSSA sg13_lv_nmos w=2u l=0.4u
* power-down: out high, so CMP is low. The mirror's footer opens, because with a1 and b1 at
* VSSA the output pair conducts from out into the mirror; 4u leaves about 10 mV at 50 uA
XMpdo  out  PDB  VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMen   ms   PDB  VSSA VSSA sg13_lv_nmos w=4u l=0.13u

* output inverter: p/n = 2 trips near the mirror level at ss; half the old size puts 1.5 um
* of gate on out and reaches OUTL 5 ps sooner at ss than 1u/2u
XMon   CMP  out  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMop   CMP  out  VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* kick cancellation, matched: each drain carries a dummy gated by the other input, whose
* two overlaps (8 um) take back part of the charge that the pair's gate-drain overlap puts
* into INN as the drains swing; 4u: with the 16u pair the kick was 37% lower for 20 ps at ss,
* and 6u with the 24u pair took 9 ps more for 0.4 mV less
XMka   a1   INN  a1   VDDA sg13_lv_pmos w=4u l=0.13u
XMkb   b1   INP  b1   VDDA sg13_lv_pmos w=4u l=0.13u

.ends sc_comp
