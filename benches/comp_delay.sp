comp_delay: sc_comp delay from CAP crossing VREF to OUTL rising in sc_drv, its change over codes, and the kick into VREF, at the corner's ramp slope
* Two copies side by side, each with its own sc_vref, capacitor, reset switch and sc_drv:
* A ramps from 0 V (K = 0: no current in the VAR state), B from about 0.13 V (K = 63: 94.5 uA
* for one state). The ramp is 96 uA into 0.9 pF of cap_cmim, so its slope follows the
* corner's capacitance; reset each cycle by an NMOS switch on sc_drv's RST. L = 4 cycles.
* Both ramps run on into the reset, as the DAC does until OUTL steers it to DUMP, so the
* comparator never sees its input stop before it has decided.
* sc_vref on sc_bias's VBP and VBPC is enabled from t = 0, so VREF starts settled; the
* comparators wake with sc_drv's PDB. Wire loads as in sc_top_wires. The ramp current has
* a supply of its own, so VDDC carries only the comparators.
* Prints td_ns (copy B, third cycle), td_cmp_ns, td_code_change_ps = |td_A - td_B|,
* kick_mv (VREF at the crossing against its settled value with the comparator off),
* icomp_ua (mean over the copies and whole cycles) and slope_mvns.

Vdd VDDA 0 {vdd}
Vddc VDDC 0 {vdd}
Vclks CLKs 0 pulse(0 {vdd} 0.975n 50p 50p 575p 1.25n)
Rclk CLKs CLK 50
Vrmp VRMP 0 {vdd}
* bias from the off-chip 10 uA reference, a Norton source on a supply of its own
Vrefsup refsup 0 {vdd}
Iref refsup iref_pin 10u
Rref_out refsup iref_pin 10meg
Vbias_pdb bias_pdb 0 {vdd}
Xbias VDDA 0 iref_pin bias_pdb vbp_b vbpc_b vbn sc_bias
Xwvbp vbp_b 0 cparasitic c=15f
Xwvbpc vbpc_b 0 cparasitic c=15f
Vk0 KL 0 0
Vk1 KH 0 {vdd}

Vvari VARIs 0 pwl(0.000n 0 4.900n 0 4.950n {vdd} 11.150n {vdd} 11.200n 0 14.900n 0 14.950n {vdd} 16.150n {vdd} 16.200n 0 19.900n 0 19.950n {vdd} 21.150n {vdd} 21.200n 0 24.900n 0 24.950n {vdd} 26.150n {vdd} 26.200n 0)
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlasti LASTIs 0 pwl(0.000n 0 4.900n 0 4.950n {vdd} 9.900n {vdd} 9.950n 0 13.650n 0 13.700n {vdd} 14.900n {vdd} 14.950n 0 18.650n 0 18.700n {vdd} 19.900n {vdd} 19.950n 0 23.650n 0 23.700n {vdd} 24.900n {vdd} 24.950n 0 28.650n 0 28.700n {vdd})
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
Vpdbi PDBIs 0 pwl(0.000n 0 4.900n 0 4.950n {vdd})
Rpdbi PDBIs PDBI 1k
Cpdbi PDBI 0 5f

* copy a: K = 0
Ia VRMP capa pwl(0.0000n 0 11.0000n 0 11.0200n 0 12.2500n 0 12.2700n 9.6e-05 15.4722n 9.6e-05 15.4922n 0 16.0000n 0 16.0200n 0 17.2500n 0 17.2700n 9.6e-05 20.4722n 9.6e-05 20.4922n 0 21.0000n 0 21.0200n 0 22.2500n 0 22.2700n 9.6e-05 25.4722n 9.6e-05 25.4922n 0 26.0000n 0 26.0200n 0 27.2500n 0 27.2700n 9.6e-05 30.4722n 9.6e-05 30.4922n 0)
XCa capa 0 cap_cmim w=24.45u l=24.45u
XMra capa rsta 0 0 sg13_lv_nmos w=20u l=0.13u
Xva VDDA 0 vbp_b vbpc_b bias_pdb inna sc_vref
Xwva inna 0 cparasitic c=4f
Xwca capa 0 cparasitic c=10f
Xwma cmpa 0 cparasitic c=3f
Xca VDDC 0 capa inna vbn pdba cmpa sc_comp
Xda VDDA 0 CLK PDBI VARI KL KL KL KL KL KL LASTI cmpa s6a s5a s4a s3a s2a s1a s0a sb6a sb5a sb4a sb3a sb2a sb1a sb0a rsta pdba outa sc_drv
Couta outa 0 50f
* copy b: K = 63
Ib VRMP capb pwl(0.0000n 0 11.0000n 0 11.0200n 9.45e-05 12.2500n 9.45e-05 12.2700n 9.6e-05 15.4722n 9.6e-05 15.4922n 0 16.0000n 0 16.0200n 9.45e-05 17.2500n 9.45e-05 17.2700n 9.6e-05 20.4722n 9.6e-05 20.4922n 0 21.0000n 0 21.0200n 9.45e-05 22.2500n 9.45e-05 22.2700n 9.6e-05 25.4722n 9.6e-05 25.4922n 0 26.0000n 0 26.0200n 9.45e-05 27.2500n 9.45e-05 27.2700n 9.6e-05 30.4722n 9.6e-05 30.4922n 0)
XCb capb 0 cap_cmim w=24.45u l=24.45u
XMrb capb rstb 0 0 sg13_lv_nmos w=20u l=0.13u
Xvb VDDA 0 vbp_b vbpc_b bias_pdb innb sc_vref
Xwvb innb 0 cparasitic c=4f
Xwcb capb 0 cparasitic c=10f
Xwmb cmpb 0 cparasitic c=3f
Xcb VDDC 0 capb innb vbn pdbb cmpb sc_comp
Xdb VDDA 0 CLK PDBI VARI KH KH KH KH KH KH LASTI cmpb s6b s5b s4b s3b s2b s1b s0b sb6b sb5b sb4b sb3b sb2b sb1b sb0b rstb pdbb outb sc_drv
Coutb outb 0 50f
.save v(VDDA) v(capa) v(capb) v(inna) v(innb) v(xda.outl) v(xdb.outl) v(cmpa) v(cmpb) i(Vddc) v(rsta) v(rstb)
.control
* the operating point at ss_1v08_m20c does not converge without a shunt on every node;
* 1e12 ohm is far below any current that the measures read
option rshunt=1e12
tran 5p 31.000n
let vh = v(vdda)[0]/2
meas tran txa_s when v(capa)=v(inna) rise=1 td=21.000n
meas tran toa_s when v(xda.outl)=$&vh rise=1 td=21.000n
meas tran tca_s when v(cmpa)=$&vh rise=1 td=21.000n
meas tran txb_s when v(capb)=v(innb) rise=1 td=21.000n
meas tran tob_s when v(xdb.outl)=$&vh rise=1 td=21.000n
meas tran tcb_s when v(cmpb)=$&vh rise=1 td=21.000n
meas tran t15_s when v(capb)=0.15 rise=1 td=21.000n
meas tran t20_s when v(capb)=0.20 rise=1 td=21.000n
let slope_mvns = 50/((t20_s-t15_s)*1e9)
let td_ns = (tob_s-txb_s)*1e9
let tda = (toa_s-txa_s)*1e9
let td_cmp_ns = (tcb_s-txb_s)*1e9
let td_code_change_ps = abs(tda-td_ns)*1e3
meas tran vref_at_cross find v(innb) at=txb_s
let kick_mv = (vref_at_cross-v(innb)[0])*1e3
meas tran ic_a avg i(vddc) from=16.000n to=26.000n
let icomp_ua = -ic_a*1e6/2
echo "slope_mvns = $&slope_mvns"
echo "td_ns = $&td_ns"
echo "td to CMP only: td_cmp_ns = $&td_cmp_ns"
echo "td_code_change_ps = $&td_code_change_ps"
echo "kick_mv = $&kick_mv"
echo "icomp_ua = $&icomp_ua"
.endc
.end
