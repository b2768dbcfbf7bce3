headroom: DC operating point of the DAC and comparator at ss_1v08_m20c with CAP held at 0.27 V, every group on CAP; margin of each device into saturation
* sc_top's blocks joined as in spice/sc_top.spice, with the driver's outputs replaced by their
* static levels in the constant ramp (all groups on CAP, RST low, PDB high) and CAP held at its
* peak of 0.27 V (design description, section 1), the least headroom of the cycle.
* Post script benches/headroom_post.py reads the devices' operating points (show.txt) and prints
* each device's Vds - Vdsat; sat_margin_min_mv over the devices that must stay saturated.
Vdda VDDA 0 {vdd}
Vrefsup refsup 0 {vdd}
Iref refsup IREF 10u
Rref_out refsup IREF 10meg
Vpdb PDB 0 {vdd}
Vhi hi 0 {vdd}
Vcap CAP 0 0.27
Xbias VDDA 0 IREF PDB VBP VBPC VBN sc_bias
Xvref VDDA 0 VBP VBPC PDB VREF sc_vref
Xcore VDDA 0 VBP VBPC hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 CAP 0 sc_core
Xcomp VDDA 0 CAP VREF VBN PDB CMP sc_comp
* CMP drives the OUTL latch's gate in sc_drv: a few fF
Ccmp CMP 0 3f
.op
.control
run
show all : vds vdss vsat ids > show.txt
print v(vref) v(vbp) v(vbpc) v(cmp)
.endc
.end
