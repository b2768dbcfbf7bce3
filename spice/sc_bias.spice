* sc_bias: bias lines of stile-clock from the 10 uA IREF (architecture.md section 3).
* IREF enters a cascoded NMOS diode whose lower device is the comparator bias diode (VBN);
* a cascoded 3x copy sinks 30 uA from a PMOS cascoded diode of 20 DAC unit sources (VBP);
* a 3/4 copy feeds a weak PMOS diode that sets the cascode bias VBPC (wide-swing cascode).
* Ports:
*   VDDA, VSSA   analog supply and ground
*   IREF         in, 10 uA sunk from the pin (off-chip reference, not VDDA current);
*                the pin sits at VBN + one cascode Vgs: 0.89 V at tt, 1.03 V at ss_1v08_m20c
*   PDB          in, full-swing CMOS, high = enabled; low = power-down
*   VBP          out, DAC unit gate line: 1.5 uA per unit (w=0.5u l=1u, with VBPC)
*   VBPC         out, DAC cascode gate bias (w=0.5u l=0.13u per unit)
*   VBN          out, gate of the NMOS diode w=2u l=1u carrying IREF = 10 uA (comparator bias)
* Power-down (PDB low): VBP and VBPC to VDDA, VBN to VSSA (IREF then flows from the pin
* through the input cascode and the VBN pull-down to VSSA); no VDDA current path.
* Supply current: 36.6 uA from VDDA at tt (29.8 uA VBP branch, 6.8 uA VBPC branch; bias_wake
* ibias_ua at tt_1v20_27c; 35.1 at ss_1v08_m20c, 37.7 at ff_1v32_85c); budget 'bias <= 40 uA'.
* Wake-up: VBP within 2 mV of final 13.5 ns after PDB rises (bias_wake, tt_1v20_27c;
* 14.1 ns ss, 14.3 ns ff); budget 15 ns.
.subckt sc_bias VDDA VSSA IREF PDB VBP VBPC VBN

* --- power-down control: PD = NOT PDB (gate of the NMOS pull-down)
XPDN PD PDB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XPDP PD PDB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* --- cascoded NMOS input mirror
* input cascode: a diode on the pin, wide (w/l = 38) so its Vgs stays near Vt and the pin
* below VDDA at ss (1.03 V at 1.08 V); not wider, its gate and its copies' load the pin,
* which IREF alone charges at wake-up
XNIC IREF IREF VBN VSSA sg13_lv_nmos w=5u l=0.13u
* comparator bias diode (interface contract): w=2u l=1u, ng=1, source on VSSA, 10 uA
XNREF VBN VBN VSSA VSSA sg13_lv_nmos w=2u l=1u
* VBP branch sink, 30 uA: three copies of the diode and of its cascode (gate on the pin),
* so the sink's drain follows VBN (0.40 against 0.42 V at tt): 29.8 uA at tt; 29.2 uA at
* ss, where VBP (0.43 V) leaves the cascode near triode
XNSNK nsnk VBN VSSA VSSA sg13_lv_nmos w=2u l=1u m=3
XNSNC VBP IREF nsnk VSSA sg13_lv_nmos w=5u l=0.13u m=3

* --- PMOS cascoded diode: 20 copies of the DAC's unit source and cascode (same w/l per
* unit, same current density), so each DAC unit carries 30 uA / 20 = 1.5 uA
XPD  dsrc VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u m=20
XPDC VBP VBPC dsrc VDDA sg13_lv_pmos w=0.5u l=0.13u m=20

* --- cascode bias VBPC: weak PMOS diode (w/l = 0.4, Vsg 0.96 V at tt) on a 3/4-size sink
* (6.8 uA at tt; the current slews the 90 cascode gates on VBPC at wake-up). Puts the DAC
* units 81 mV and cascodes 93 mV beyond Vdsat at ss_1v08_m20c with CAP at 0.27 V (design
* DC point). The accuracy of this current is not critical.
XNSKC VBPC VBN VSSA VSSA sg13_lv_nmos w=1.5u l=1u
XPW VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.8u l=2u

* --- power-down switches
XPUP VBP PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XPUC VBPC PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XNPD VBN PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u

.ends sc_bias
