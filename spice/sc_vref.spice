* sc_vref: comparator threshold V_REF = I_R * R (architecture.md section 1).
* Six DAC unit sources with their cascode on VBP/VBPC give I_R = 6 units = 9 uA, into
* an rppd of 23.7 kOhm: V_REF = 0.213 V nominal, tracking I_u, so the crossing time
* x = C*V_REF/(64*I_u) follows R*C only. A 0.15 pF MIM filters it (tau = 3.6 ns).
* VREF (bias_wake): 0.2125 V at tt_1v20_27c, 0.2268 V at ss_1v08_m20c (R +10%),
* 0.1963 V at ff_1v32_85c (R -10%).
* Ports:
*   VDDA, VSSA   analog supply and ground
*   VBP, VBPC    in, DAC gate line and cascode bias from sc_bias (VDDA = off)
*   PDB          in, full-swing CMOS, high = enabled; low pulls VREF to VSSA
*   VREF         out, 0.213 V, to the comparator's INN (a gate: no DC load)
* Supply current: 8.97 uA from VDDA at tt (bias_wake ivref_ua), budget line 'V_REF 10 uA'.
.subckt sc_vref VDDA VSSA VBP VBPC PDB VREF

* --- power-down control: PD = NOT PDB
XPDN PD PDB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XPDP PD PDB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* --- I_R: six DAC unit sources (same w/l as sc_core, each its own instance)
XU0 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU1 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU2 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU3 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU4 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XU5 src VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u
* cascode: the DAC's cascode per unit (w=0.5u l=0.13u), m = 6, so the units see the DAC's Vsd
XC VREF VBPC src VDDA sg13_lv_pmos w=0.5u l=0.13u m=6

* --- R = 0.213 V / 9 uA = 23.67 kOhm: rppd w=1u, 257 Ohm/sq plus 70 Ohm heads -> l=91.9u
XR VREF VSSA VSSA rppd w=1u l=91.9u b=0
* --- filter: MIM 10u x 10u = 0.15 pF (budget <= 0.2 pF); tau = 23.7k * 0.15p = 3.6 ns,
* about 4 ns with the comparator's input gate (budget 5 ns)
XCF VREF VSSA cap_cmim w=10u l=10u

* --- power-down pull-down
XNPD VREF PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

.ends sc_vref
