.subckt sc_core VDDA VSSA VBP VBPC S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST CAP DUMP

* group 0: 1 unit
* unit: 1.5 ua at vsg 0.59 v; gm/id 7.6/v gives sigma(i)/i 2.4% on 0.5 um2 (budget 3%),
* vdsat 0.21 v at ss; each unit its own instance, so each draws its own mismatch
XU0_0 src0 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
* cascode: 0.5u/0.13u a unit, same density in every group; small gate so vbpc slews fast
XC0 csc0 VBPC src0 VDDA sg13_lv_pmos w=0.5u l=0.13u m=1
* steering pair, matched, 1u/0.13u a unit, in its own n-well on the common source: no body
* effect, so vsg 0.56 v at ss leaves 0.52 v for unit and cascode; both sides saturated
XSC0 CAP SB0 csc0 csc0 sg13_lv_pmos w=1u l=0.13u m=1
XSD0 DUMP S0 csc0 csc0 sg13_lv_pmos w=1u l=0.13u m=1

* group 1: 2 units
XU1_0 src1 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU1_1 src1 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC1 csc1 VBPC src1 VDDA sg13_lv_pmos w=0.5u l=0.13u m=2
XSC1 CAP SB1 csc1 csc1 sg13_lv_pmos w=1u l=0.13u m=2
XSD1 DUMP S1 csc1 csc1 sg13_lv_pmos w=1u l=0.13u m=2

* group 2: 4 units
XU2_0 src2 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU2_1 src2 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU2_2 src2 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU2_3 src2 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC2 csc2 VBPC src2 VDDA sg13_lv_pmos w=0.5u l=0.13u m=4
XSC2 CAP SB2 csc2 csc2 sg13_lv_pmos w=1u l=0.13u m=4
XSD2 DUMP S2 csc2 csc2 sg13_lv_pmos w=1u l=0.13u m=4

* group 3: 8 units
XU3_0 src3 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3_1 src3 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3_2 src3 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3_3 src3 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3_4 src3 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3_5 src3 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3_6 src3 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3_7 src3 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC3 csc3 VBPC src3 VDDA sg13_lv_pmos w=0.5u l=0.13u m=8
XSC3 CAP SB3 csc3 csc3 sg13_lv_pmos w=1u l=0.13u m=8
XSD3 DUMP S3 csc3 csc3 sg13_lv_pmos w=1u l=0.13u m=8

* group 4: 16 units
XU4_0 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_1 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_2 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_3 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_4 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_5 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_6 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_7 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_8 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_9 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_10 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_11 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_12 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_13 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_14 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4_15 src4 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC4 csc4 VBPC src4 VDDA sg13_lv_pmos w=0.5u l=0.13u m=16
XSC4 CAP SB4 csc4 csc4 sg13_lv_pmos w=1u l=0.13u m=16
XSD4 DUMP S4 csc4 csc4 sg13_lv_pmos w=1u l=0.13u m=16

* group 5: 32 units
XU5_0 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_1 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_2 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_3 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_4 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_5 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_6 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_7 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_8 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_9 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_10 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_11 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_12 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_13 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_14 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_15 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_16 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_17 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_18 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_19 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_20 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_21 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_22 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_23 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_24 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_25 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_26 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_27 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_28 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_29 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_30 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5_31 src5 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC5 csc5 VBPC src5 VDDA sg13_lv_pmos w=0.5u l=0.13u m=32
XSC5 CAP SB5 csc5 csc5 sg13_lv_pmos w=1u l=0.13u m=32
XSD5 DUMP S5 csc5 csc5 sg13_lv_pmos w=1u l=0.13u m=32

* group 6: the extra unit x, on cap only in the constant ramp
XU6_0 src6 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC6 csc6 VBPC src6 VDDA sg13_lv_pmos w=0.5u l=0.13u m=1
XSC6 CAP SB6 csc6 csc6 sg13_lv_pmos w=1u l=0.13u m=1
XSD6 DUMP S6 csc6 csc6 sg13_lv_pmos w=1u l=0.13u m=1

* integrating capacitor: 1.5 ff/um2 and 40 af/um of edge give 0.900 pf; top plate on cap
XCAP CAP VSSA cap_cmim w=24.44u l=24.44u

* reset switch: r_on near 40 ohm at slow, tau near 40 ps with cap, half that of w = 10u, so the
* half-state reset has room left when the crossing comes late
XRST CAP RST VSSA VSSA sg13_lv_nmos w=20u l=0.13u ng=10
.ends sc_core
