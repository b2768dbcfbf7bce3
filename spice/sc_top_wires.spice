* sc_top_wires: estimated wire loads between the stile-clock blocks, before layout.
* Each load is the kit's cparasitic (an area capacitance that follows the corner), to VSSA.
* Estimates: Metal2/Metal3 at about 0.1 fF/um plus the via stacks; lengths from the planned
* floorplan (sc_core about 60 um x 60 um with the 0.9 pF cap_cmim beside the unit array,
* sc_drv on the array's edge, sc_comp and sc_vref next to the capacitor).
* A drawn block's own wires come from its extraction: drop the lines of that block here.
.subckt sc_top_wires VDDA VSSA VBP VBPC VBN PDB VREF CAP CMP RST S6 S5 S4 S3 S2 S1 S0
+ SB6 SB5 SB4 SB3 SB2 SB1 SB0
* VBP/VBPC: gate lines along the 64 unit sources and 7 cascodes, about 150 um each
Xw_vbp   VBP  VSSA cparasitic c=15f
Xw_vbpc  VBPC VSSA cparasitic c=15f
* VBN: sc_bias to sc_comp, about 50 um
Xw_vbn   VBN  VSSA cparasitic c=5f
* PDB: sc_drv to sc_bias, sc_vref and sc_comp, about 150 um
Xw_pdb   PDB  VSSA cparasitic c=15f
* VREF: sc_vref to the comparator's INN, about 40 um
Xw_vref  VREF VSSA cparasitic c=4f
* CAP: capacitor top plate to the seven steering switches, the reset switch and INP, about 100 um
Xw_cap   CAP  VSSA cparasitic c=10f
* CMP: sc_comp to the OUTL latch in sc_drv, about 30 um
Xw_cmp   CMP  VSSA cparasitic c=3f
* RST: sc_drv to the reset switch, about 60 um
Xw_rst   RST  VSSA cparasitic c=6f
* S/SB: sc_drv to each group's steering pair; every group's route is drawn to the same
* length (about 60 um) so that VAR's delay to the switches is the same for every group
Xw_s6  S6  VSSA cparasitic c=6f
Xw_s5  S5  VSSA cparasitic c=6f
Xw_s4  S4  VSSA cparasitic c=6f
Xw_s3  S3  VSSA cparasitic c=6f
Xw_s2  S2  VSSA cparasitic c=6f
Xw_s1  S1  VSSA cparasitic c=6f
Xw_s0  S0  VSSA cparasitic c=6f
Xw_sb6 SB6 VSSA cparasitic c=6f
Xw_sb5 SB5 VSSA cparasitic c=6f
Xw_sb4 SB4 VSSA cparasitic c=6f
Xw_sb3 SB3 VSSA cparasitic c=6f
Xw_sb2 SB2 VSSA cparasitic c=6f
Xw_sb1 SB1 VSSA cparasitic c=6f
Xw_sb0 SB0 VSSA cparasitic c=6f
.ends sc_top_wires
