* sc_core: the integrating DAC core (architecture.md sections 1 and 3).
* 64 PMOS unit sources of 1.5 uA on the gate line VBP (binary groups 1, 2, 4, 8, 16, 32
* and the extra unit X), a PMOS cascode on VBPC and a PMOS steering pair per group,
* the 0.9 pF integrating capacitor and its NMOS reset switch.
* Ports:
*   VDDA, VSSA   analog supply and ground
*   VBP          in, unit source gate line from sc_bias (VDDA = units off)
*   VBPC         in, cascode gate bias from sc_bias (VDDA = cascodes off)
*   S6..S0       in, full-swing CMOS, high = group g steered to CAP (gate of the DUMP-side switch)
*   SB6..SB0     in, complements of S6..S0 (gate of the CAP-side switch)
*                g = 0..5: groups of 1, 2, 4, 8, 16, 32 units; g = 6: the extra unit X
*   RST          in, high closes the reset switch (CAP to VSSA)
*   CAP          out, top plate of the 0.9 pF capacitor (comparator input)
*   DUMP         in, sink for the groups steered away from CAP (VSSA at sc_top)
* Supply current: 95.6 uA from VDDA at tt (all 64 units, to CAP or DUMP; bias_wake,
*   tt_1v20_27c), budget line 'VDDA current, typical: DAC 96 uA'.
* Figures: dac_dc at tt_1v20_27c, 20 mismatch samples: inl_lsb worst 0.25 (budget 1),
*   dnl_lsb worst 0.32, allon_units 63.94..64.04; i_change_pct (CAP 0 to 0.3 V) 0.022%
*   at ss_1v08_m20c (budget 0.5%); ron_ohm 80 at ss_1v08_m20c (budget 110).
* Headroom, design DC point with sc_bias at ss_1v08_m20c, CAP 0.27 V, all on CAP
*   (Vds - Vdsat): unit 81 mV, cascode 93 mV, CAP-side switch 167 mV (budget 50 mV).
.subckt sc_core VDDA VSSA VBP VBPC S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST CAP DUMP

* --- group 0, binary group 0: 1 unit ---
* unit sources: w=0.5u l=1u, 1.5 uA at Vsg 0.59 V (tt); gm/Id 7.6/V, so
* sigma(I)/I = sqrt((7.6*2.2mV)^2+0.33%^2)/sqrt(0.5um2) = 2.4% (kit's Pelgrom
* terms, budget 3%); Vdsat 0.21 V at ss; Cgg 3.7 fF each, small for the VBP slew.
* Each unit is its own instance: its own mismatch draw.
XU0_0 src0 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
* cascode: w=0.5u l=0.13u per unit (m = units, same current density in every group);
* small gate so VBPC slews fast; bulk on VDDA with the units.
XC0 csc0 VBPC src0 VDDA sg13_lv_pmos w=0.5u l=0.13u m=1
* steering pair: matched, w=1u l=0.13u per unit; CAP side gate SB, DUMP side gate S;
* the pair sits in its own n-well tied to the common source, so no body effect:
* Vsg 0.56 V at ss leaves 0.52 V for unit and cascode. Both sides saturated at ss
* (gate at VSSA, drain at CAP <= 0.3 V or DUMP = VSSA), so the common source
* stays put when the group steers.
XSC0 CAP SB0 csc0 csc0 sg13_lv_pmos w=1u l=0.13u m=1
XSD0 DUMP S0 csc0 csc0 sg13_lv_pmos w=1u l=0.13u m=1

* --- group 1, binary group 1: 2 units ---
XU1_0 src1 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU1_1 src1 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC1 csc1 VBPC src1 VDDA sg13_lv_pmos w=0.5u l=0.13u m=2
XSC1 CAP SB1 csc1 csc1 sg13_lv_pmos w=1u l=0.13u m=2
XSD1 DUMP S1 csc1 csc1 sg13_lv_pmos w=1u l=0.13u m=2

* --- group 2, binary group 2: 4 units ---
XU2_0 src2 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU2_1 src2 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU2_2 src2 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU2_3 src2 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC2 csc2 VBPC src2 VDDA sg13_lv_pmos w=0.5u l=0.13u m=4
XSC2 CAP SB2 csc2 csc2 sg13_lv_pmos w=1u l=0.13u m=4
XSD2 DUMP S2 csc2 csc2 sg13_lv_pmos w=1u l=0.13u m=4

* --- group 3, binary group 3: 8 units ---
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

* --- group 4, binary group 4: 16 units ---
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

* --- group 5, binary group 5: 32 units ---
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

* --- group 6, X (extra unit, constant ramp only) ---
XU6_0 src6 VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XC6 csc6 VBPC src6 VDDA sg13_lv_pmos w=0.5u l=0.13u m=1
XSC6 CAP SB6 csc6 csc6 sg13_lv_pmos w=1u l=0.13u m=1
XSD6 DUMP S6 csc6 csc6 sg13_lv_pmos w=1u l=0.13u m=1

* --- integrating capacitor: MIM, 1.5 fF/um2 + 40 aF/um edge: 24.44u x 24.44u = 0.900 pF;
* top plate (PLUS) is CAP
XCAP CAP VSSA cap_cmim w=24.44u l=24.44u

* reset switch: w doubled so that a reset begun as late as the crossing still settles cap
* within 0.1 lsb before the next var state (tau near 40 ps at slow against 80 ps at w = 10u)
XRST CAP RST VSSA VSSA sg13_lv_nmos w=20u l=0.13u ng=10
.ends sc_core
