comp_offset: sc_comp input offset, INP swept at dc against VREF from sc_vref, trip point of CMP
* sc_bias and sc_vref as in sc_top give VBN and VREF, so VREF carries its own mismatch and the
* offset is taken against the VREF of the same run. INP is swept in 20 uV steps through 1 kOhm
* (the source stands for CAP, which is held by the DAC's cascodes). The trip point is where CMP
* crosses VDDA/2 rising; offset_mv = V(INP) - V(VREF) there, signed, systematic part included.
* CMP is loaded by the OUTL latch's input and its wire (a few fF, no effect at dc).

Vdd VDDA 0 {vdd}
* off-chip reference: its own supply node, 10 uA with a 10 MOhm source impedance
Vrefsup refsup 0 {vdd}
Iref refsup iref_pin 10u
Rref_out refsup iref_pin 10meg
Vpdb pdb_src 0 {vdd}
Rpdb pdb_src PDB 1k
Xbias VDDA 0 iref_pin PDB vbp vbpc vbn sc_bias
Xwvbp vbp 0 cparasitic c=15f
Xwvbpc vbpc 0 cparasitic c=15f
Xvref VDDA 0 vbp vbpc PDB vref sc_vref
Vinp inp_src 0 0.2
Rinp inp_src INP 1k
Xdut VDDA 0 INP vref vbn PDB CMP sc_comp
Xwcmp CMP 0 cparasitic c=3f
.save v(vref) v(INP) v(CMP) v(VDDA)

.control
op
let vref_v = v(vref)
let lo = vref_v - 0.04
let hi = vref_v + 0.04
dc vinp $&lo $&hi 2e-5
let vh = v(vdda)[0]/2
meas dc vinp_trip when v(cmp)=$&vh rise=1
meas dc vref_trip find v(vref) when v(cmp)=$&vh rise=1
meas dc vin_trip find v(inp) when v(cmp)=$&vh rise=1
let offset_mv = (vin_trip-vref_trip)*1e3
let vref_v = op1.vref_v
echo "vref_v = $&vref_v"
echo "offset_mv = $&offset_mv"
.endc
.end
