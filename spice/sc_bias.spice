.subckt sc_bias VDDA VSSA IREF PDB VBP VBPC VBN

* power-down control
XPDN PD PDB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XPDP PD PDB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* low-voltage cascoded input: the pin is the cascode's gate, one IREF·R above the diode's
* gate, so it sits one vgs and 0.25 v up instead of two vgs; it stays biased in power-down, so
* the pin does not re-settle at wake-up (only iref flows, none from vdda)
* 10 uA x 25 kohm = 0.25 v: the diode keeps about 0.2 v of vds, clear of triode, so the
* copies' drains need not match it closely
XRIN IREF vbnd VSSA rppd w=0.5u l=47.5u b=0
* w/l 38 keeps vgs near vt, so the diode's drain sits well above its vdsat
XNIC vbnd IREF nref VSSA sg13_lv_nmos w=5u l=0.13u
* reference diode: w=2u l=1u at 10 uA, the device that every vbn copy mirrors
XNREF nref vbnd VSSA VSSA sg13_lv_nmos w=2u l=1u

* copies' gate line vbn: joined to the diode by pdb, grounded in power-down, so no copy
* conducts while the diode stays biased (design review F2)
* transmission gate: carries no dc current, so its size only sets how fast the line charges
XTGN vbnd PDB VBN VSSA sg13_lv_nmos w=1u l=0.13u
XTGP vbnd PD  VBN VDDA sg13_lv_pmos w=2u l=0.13u
* pull-down: holds the line at vssa against the gates' leakage
XNPD VBN PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u

* vbp branch sink, 30 uA: three copies of the diode and of its cascode, gates on vbn and on
* the pin, so the sink's drain matches the diode's
XNSNK nsnk VBN VSSA VSSA sg13_lv_nmos w=2u l=1u m=3
XNSNC VBP IREF nsnk VSSA sg13_lv_nmos w=5u l=0.13u m=3

* 20 copies of the dac unit and its cascode at the same current density: 1.5 uA a unit
XPD  dsrc VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u m=20
XPDC VBP VBPC dsrc VDDA sg13_lv_pmos w=0.5u l=0.13u m=20

* cascode bias vbpc: weak pmos diode, w/l 0.4, on a 3/4 sink; about 7 uA slews the
* 90 cascode gates at wake-up, and its accuracy does not matter
XNSKC VBPC VBN VSSA VSSA sg13_lv_nmos w=1.5u l=1u
XPW VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.8u l=2u

* power-down pull-ups
XPUP VBP PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XPUC VBPC PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

.ends sc_bias
