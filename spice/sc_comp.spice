.subckt sc_comp VDDA VSSA INP INN VBN PDB CMP

* bias
* one 10 uA copy of the VBN diode into the PMOS diode that sets every tail
XMbn   pb   VBN  VSSA VSSA sg13_lv_nmos w=2u l=1u
* w/l = 16 at 10 uA: vdsat near 0.12 V at ss with CAP at its peak; l = 0.15u keeps the
* gate line near 0.1 pF, so it wakes from power-down in a few ns on 10 uA
XMbp   pb   pb   VDDA VDDA sg13_lv_pmos w=2.4u l=0.15u
* power-down: pb to VDDA turns every tail off
XMpdp  pb   PDB  VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* first stage, sized for offset: the later stages see its gain of about 3
* tail 10 x the bias diode, 100 uA
XMt1   t1   pb   VDDA VDDA sg13_lv_pmos w=2.4u l=0.15u m=10
* input pair, matched: 3.2 um2 each for sigma(vt) 1.2 mV; w/l = 80 for gm/id near 15 at 50 uA;
* ng = 8 halves the drain area against ng = 4
XM1a   a1   INP  t1   VDDA sg13_lv_pmos w=16u l=0.2u ng=8
XM1b   b1   INN  t1   VDDA sg13_lv_pmos w=16u l=0.2u ng=8
* loads, matched: rppd, no vt mismatch; four units in series each, since the kit draws one
* sheet error per instance; 5.9 kOhm puts a1 and b1 near 0.3 V, where the second pair's tail
* still has 0.1 V at ss
XR1a1  a1   a1x  VSSA rppd w=1u l=5.5u b=0
XR1a2  a1x  a1y  VSSA rppd w=1u l=5.5u b=0
XR1a3  a1y  a1z  VSSA rppd w=1u l=5.5u b=0
XR1a4  a1z  VSSA VSSA rppd w=1u l=5.5u b=0
XR1b1  b1   b1x  VSSA rppd w=1u l=5.5u b=0
XR1b2  b1x  b1y  VSSA rppd w=1u l=5.5u b=0
XR1b3  b1y  b1z  VSSA rppd w=1u l=5.5u b=0
XR1b4  b1z  VSSA VSSA rppd w=1u l=5.5u b=0

* second stage
* tail 40 uA
XMt2   t2   pb   VDDA VDDA sg13_lv_pmos w=2.4u l=0.15u m=4
* pair, matched: 1.2 um2 each, its offset divided by the first stage's gain
XM2a   a2   a1   t2   VDDA sg13_lv_pmos w=4u l=0.3u ng=2
XM2b   b2   b1   t2   VDDA sg13_lv_pmos w=4u l=0.3u ng=2
* loads, matched: 9.5 kOhm in four units, a2 and b2 near 0.2 V
XR2a1  a2   a2x  VSSA rppd w=1u l=9u b=0
XR2a2  a2x  a2y  VSSA rppd w=1u l=9u b=0
XR2a3  a2y  a2z  VSSA rppd w=1u l=9u b=0
XR2a4  a2z  VSSA VSSA rppd w=1u l=9u b=0
XR2b1  b2   b2x  VSSA rppd w=1u l=9u b=0
XR2b2  b2x  b2y  VSSA rppd w=1u l=9u b=0
XR2b3  b2y  b2z  VSSA rppd w=1u l=9u b=0
XR2b4  b2z  VSSA VSSA rppd w=1u l=9u b=0

* output stage: out falls when INP > INN
* tail 50 uA
XMt3   t3   pb   VDDA VDDA sg13_lv_pmos w=2.4u l=0.15u m=5
* pair, matched: l = 0.2u for speed, 0.8 um2
XM3a   out  a2   t3   VDDA sg13_lv_pmos w=4u l=0.2u
XM3b   m3   b2   t3   VDDA sg13_lv_pmos w=4u l=0.2u
* nmos mirror, matched: l = 0.4u keeps its pole near 1 GHz at 25 uA
XMm3   m3   m3   ms   VSSA sg13_lv_nmos w=2u l=0.4u
XMo3   out  m3   ms   VSSA sg13_lv_nmos w=2u l=0.4u
* power-down: out high, so CMP is low. The mirror's footer opens, because with a2 and b2 at
* VSSA the output pair conducts from out into the mirror; 4u leaves about 10 mV at 50 uA
XMpdo  out  PDB  VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMen   ms   PDB  VSSA VSSA sg13_lv_nmos w=4u l=0.13u

* output inverter: p/n = 2 trips near mid-supply; drives the OUTL latch's 1.2u gates
XMon   CMP  out  VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMop   CMP  out  VDDA VDDA sg13_lv_pmos w=2u l=0.13u

.ends sc_comp
