* comp_noise: sc_comp input-referred noise at its trip point, .noise, and the period jitter
* it implies at the typical ramp slope (107 mV/ns). INN = 0.19 V (V_REF at tt); INP is set to the trip
* point found by a DC sweep (the pair balanced, out at the output inverter's threshold).
* The output noise at the high-impedance node out is integrated over 1 kHz to 100 GHz
* (bounded by out's own pole) and divided by the low-frequency gain from INP to out: the
* input noise over the comparator's own noise bandwidth. Default sparse solver (not KLU).

Vdd VDDA 0 {vdd}
* VBN from sc_bias, fed by the off-chip 10 uA reference (a Norton source on a supply of
* its own, so its current is not the comparator's); VBP/VBPC load nothing here
Vrefsup refsup 0 {vdd}
Iref refsup iref_pin 10u
Rref_out refsup iref_pin 10meg
Vbias_pdb bias_pdb 0 {vdd}
Xbias VDDA 0 iref_pin bias_pdb vbp_b vbpc_b vbn sc_bias
Cvbp vbp_b 0 15f
Cvbpc vbpc_b 0 15f
Vpdb PDB 0 {vdd}
Vinn INN 0 0.19
Vinp INP 0 dc 0.19 ac 1
Xdut VDDA 0 INP INN vbn PDB CMP sc_comp
* next stage: the OUTL set input of sc_drv (a NOR gate input, about 2 fF)
Ccmp CMP 0 2f

.control
dc vinp 0.16 0.23 0.0001
let vh = v(vdda)[0]/2
meas dc vtrip_v when v(cmp)=$&vh rise=1
alter vinp dc = $&vtrip_v
ac dec 20 1k 100G
let a = abs(v(xdut.out))
let a0 = a[0]
meas ac f3db_hz when a=$&a0*0.7071 fall=1
let vtrip_off_mv = (dc1.vtrip_v-0.19)*1e3
let f3db_mhz = f3db_hz/1e6
echo "trip point: INP - INN = $&vtrip_off_mv mV (systematic offset, no mismatch)"
echo "gain to out = $&a0, out pole = $&f3db_mhz MHz"
let gain0 = a0
noise v(xdut.out) vinp dec 20 1k 100G
let vn_in_uv = noise2.onoise_total/ac1.gain0*1e6
let period_jitter_ps = sqrt(2)*vn_in_uv*1e-6/0.107e9*1e12
echo "vn_in_uv = $&vn_in_uv"
echo "estimate from .noise: period jitter = sqrt(2) * vn_in / (107 mV/ns)"
echo "period_jitter_ps = $&period_jitter_ps"
.endc
.end
