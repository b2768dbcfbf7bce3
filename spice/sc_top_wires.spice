.subckt sc_top_wires VDDA VSSA VBP VBPC VBN PDB VREF CAP CMP RST S6 S5 S4 S3 S2 S1 S0
+ SB6 SB5 SB4 SB3 SB2 SB1 SB0

* estimated routes between the blocks, the kit's cparasitic to vssa (it follows the corner),
* metal2/metal3 near 0.1 ff/um with the via stacks; the drawn core's own wires come from
* its extraction, so only the routes outside it stand here

* vbp, vbpc: sc_bias to the core's left edge, about 50 um each
Xw_vbp   VBP  VSSA cparasitic c=5f
Xw_vbpc  VBPC VSSA cparasitic c=5f
* vbn: sc_bias to sc_comp, about 50 um
Xw_vbn   VBN  VSSA cparasitic c=5f
* pdb: sc_drv to sc_bias, sc_vref and sc_comp, about 150 um
Xw_pdb   PDB  VSSA cparasitic c=15f
* vref: sc_vref to the comparator's inn, about 40 um
Xw_vref  VREF VSSA cparasitic c=4f
* cap: the core's cap pin to the comparator's inp, about 40 um
Xw_cap   CAP  VSSA cparasitic c=4f
* cmp: sc_comp to the outl latch in sc_drv, about 30 um
Xw_cmp   CMP  VSSA cparasitic c=3f
* rst: sc_drv to the core's lower edge, about 30 um
Xw_rst   RST  VSSA cparasitic c=3f

* s, sb: sc_drv below the core's lower edge pins, every route drawn to one length (about
* 30 um), so var reaches every group with the same delay
Xw_s6  S6  VSSA cparasitic c=3f
Xw_s5  S5  VSSA cparasitic c=3f
Xw_s4  S4  VSSA cparasitic c=3f
Xw_s3  S3  VSSA cparasitic c=3f
Xw_s2  S2  VSSA cparasitic c=3f
Xw_s1  S1  VSSA cparasitic c=3f
Xw_s0  S0  VSSA cparasitic c=3f
Xw_sb6 SB6 VSSA cparasitic c=3f
Xw_sb5 SB5 VSSA cparasitic c=3f
Xw_sb4 SB4 VSSA cparasitic c=3f
Xw_sb3 SB3 VSSA cparasitic c=3f
Xw_sb2 SB2 VSSA cparasitic c=3f
Xw_sb1 SB1 VSSA cparasitic c=3f
Xw_sb0 SB0 VSSA cparasitic c=3f

.ends sc_top_wires
