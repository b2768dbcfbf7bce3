.subckt sc_vref VDDA VSSA VBP VBPC PDB VREF

* power-down control: pd = not PDB
XPDN PD PDB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XPDP PD PDB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* I_R: seven DAC unit sources, each its own instance like sc_core's, so I_R = 7 I_u
XU0 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU1 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU2 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU6 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
* cascode: the DAC's per unit, m = 7, so the units see the DAC's vsd
XC VREF VBPC src VDDA sg13_lv_pmos w=0.5u l=0.13u m=7

* R = V_REF / I_R in four matched rppd units in series: the kit draws one sheet error per
* instance, so four halve V_REF's spread from R; 257 ohm/sq plus 70 ohm of heads each
XR0 VREF r1 VSSA rppd w=1u l=17.38u b=0
XR1 r1 r2 VSSA rppd w=1u l=17.38u b=0
XR2 r2 r3 VSSA rppd w=1u l=17.38u b=0
XR3 r3 VSSA VSSA rppd w=1u l=17.38u b=0
* filter: 0.2 pF, the most the plan allows, for the least kick per unit of charge
XCF VREF VSSA cap_cmim w=11.55u l=11.55u

* power-down pull-down
XNPD VREF PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

.ends sc_vref
