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
* reference diode: w=2u l=1u at 10 uA, the device that every copy mirrors
XNREF nref vbnd VSSA VSSA sg13_lv_nmos w=2u l=1u

* comparator's gate line vbn: joined to the diode by pdb, grounded in power-down, so its
* copy does not conduct while the diode stays biased (design review F2)
* transmission gate: carries no dc current, so its size only sets how fast the line charges
XTGN vbnd PDB VBN VSSA sg13_lv_nmos w=1u l=0.13u
XTGP vbnd PD  VBN VDDA sg13_lv_pmos w=2u l=0.13u
* pull-down: holds the line at vssa against the gates' leakage
XNPD VBN PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u

* vbp branch sink, 30 uA: three copies of the diode and of its cascode. Their gates stay on
* the diode and the pin in power-down, and the switch between them opens the branch, so at
* wake-up the pin gives no charge to a gate line (design review F2: no copy conducts)
XNSNK nsnk vbnd VSSA VSSA sg13_lv_nmos w=2u l=1u m=3
* switch: w=2u keeps its drop to a few mv, under 0.5% of the sink current at ss
XSWS nsnkc PDB nsnk VSSA sg13_lv_nmos w=2u l=0.13u m=3
XNSNC VBP IREF nsnkc VSSA sg13_lv_nmos w=5u l=0.13u m=3
* wake-up kick: the sink cascode's gate takes about 5 fC from the pin as VBP falls and its
* channel forms; this gate, its source and drain on pdb, gives about as much back at the edge
XKICK PDB IREF PDB VSSA sg13_lv_nmos w=8u l=0.13u

* 20 copies of the dac unit and its cascode at the same current density: 1.5 uA a unit
XPD  dsrc VBP VDDA VDDA sg13_lv_pmos w=0.5u l=1u m=20
XPDC VBP VBPC dsrc VDDA sg13_lv_pmos w=0.5u l=0.13u m=20

* cascode bias vbpc: weak pmos diode, w/l 0.4, on a 3/4 sink; its accuracy does not matter.
* vbpc is held at vssa in power-down (no source conducts with VBP at VDDA), so at wake-up it
* rises 0.1 to 0.35 v instead of falling 0.8 to 1.2 v; the sink's drain is then at vssa
XNSKC VBPC vbnd VSSA VSSA sg13_lv_nmos w=1.5u l=1u
* gate on vbpc, the switch in the drain: vbpc keeps the diode's vsg, the drop is in its vsd
XPW pwd VBPC VDDA VDDA sg13_lv_pmos w=0.8u l=2u
XSWC pwd PDB VBPC VSSA sg13_lv_nmos w=1u l=0.13u

* power-down: vbp to vdda, vbpc to vssa
XPUP VBP PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XNPC VBPC PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

.ends sc_bias
