* var_len: the VAR state's length as the DAC sees it: charge into CAP held at 0.10 V, K = 0 and K = 63 cycles, 800 MHz
* sc_bias, sc_core and sc_drv joined as in sc_top, with sc_top_wires' loads. CAP is held at
* 0.10 V by a source and sc_core's RST pin is on VSSA (reset switch always open), so the
* source's current is the DAC's current into CAP; OUTL never sets (CMP held low), so all 64
* units are on CAP except in the VAR state, where the groups with K_g = 0 and X are on DUMP.
* Sequence (sequencer one state ahead, inputs change 0.1 ns after CLK rising): two states
* powered down, a start count of 64 states (VARI = LASTI = 1, K = 0), long enough for the
* unit current to settle within 0.01% (it is a ratio of charges), a lead-in state (VARI = 0,
* LASTI = 1), then five cycles of L = 4 with K = 0, 63, 0, 63, 0.
* Window: from 0.4 ns before the cycle's opening CLK edge to 2.0 ns after the VAR state's
* closing edge (CLK 50% points): the lines reach the switches 0.6 ns (tt) to 1.1 ns (ss)
* after the edge and the steering pairs' common sources give their charge back to CAP over
* about 0.6 ns more, so a window that ends 0.8 ns after the edge misses 20 ps of VAR length
* at tt. Cycles 2, 3, 4 (K = 0, 63, 0): Q63 - (Q0a + Q0b)/2 cancels a linear drift of the
* unit current; T_off = that / (63 I_u), I_u = all-on current / 64 averaged over the last
* state of cycle 3 (every switch settled).
* Prints var_len_ps = T_off, var_err_ps = T_off - T (T = 1.25 ns), var_err_abs_ps,
* i_unit_ua, iu_k_ppm (all-on current in the last state after a K = 63 VAR state against
* after K = 0: the bias lines' recovery from the switching), csrc_swing_mv (largest
* excursion of a steering pair's common source csc0..csc6 over the three windows).
* Sources: CLK 50 ps edges through 50 Ohm; sequencer outputs 50 ps edges through 1 kOhm and
* 5 fF; IREF 10 uA with 10 MOhm from its own supply node (as dac_dc and bias_wake).
* Loads: S/SB lines drive sc_core's steering pairs and sc_top_wires' 6 fF each; sc_drv's RST
* drives a dummy of the reset switch's gate (w=20u l=0.13u ng=10) and its 6 fF of wire.

.include ../spice/sc_top_wires.spice

Vdda VDDA 0 {vdd}
* off-chip reference: its own supply node, 10 uA with a 10 MOhm source impedance
Vrefsup refsup 0 {vdd}
Iref refsup IREF 10u
Rref refsup IREF 10meg

* 800 MHz state clock, rising from 0.3 ns + n*1.25 ns (50% at +25 ps)
Vclks CLKs 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
Rclk CLKs CLK 50

* sequencer outputs (PWL made from the state list in the title comment)
Vpdbi PDBIs 0 pwl(0.000n 0 1.650n 0 1.700n {vdd})
Rpdbi PDBIs PDBI 1k
Cpdbi PDBI 0 5f
Vvari VARIs 0 pwl(0.000n {vdd} 81.650n {vdd} 81.700n 0 82.900n 0 82.950n {vdd} 84.150n {vdd} 84.200n 0
+ 87.900n 0 87.950n {vdd} 89.150n {vdd} 89.200n 0 92.900n 0 92.950n {vdd} 94.150n {vdd} 94.200n 0
+ 97.900n 0 97.950n {vdd} 99.150n {vdd} 99.200n 0 102.900n 0 102.950n {vdd} 104.150n {vdd} 104.200n 0)
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlasti LASTIs 0 pwl(0.000n {vdd} 82.900n {vdd} 82.950n 0 86.650n 0 86.700n {vdd} 87.900n {vdd} 87.950n 0
+ 91.650n 0 91.700n {vdd} 92.900n {vdd} 92.950n 0 96.650n 0 96.700n {vdd} 97.900n {vdd} 97.950n 0
+ 101.650n 0 101.700n {vdd} 102.900n {vdd} 102.950n 0 106.650n 0 106.700n {vdd})
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
* K = 0 or 63: one source, each line through its own 1 kOhm and 5 fF
Vk Ks 0 pwl(0.000n 0 87.900n 0 87.950n {vdd} 92.900n {vdd} 92.950n 0 97.900n 0 97.950n {vdd}
+ 102.900n {vdd} 102.950n 0)
Rk0 Ks K0 1k
Ck0 K0 0 5f
Rk1 Ks K1 1k
Ck1 K1 0 5f
Rk2 Ks K2 1k
Ck2 K2 0 5f
Rk3 Ks K3 1k
Ck3 K3 0 5f
Rk4 Ks K4 1k
Ck4 K4 0 5f
Rk5 Ks K5 1k
Ck5 K5 0 5f
* comparator output held low: OUTL never sets
Vcmp CMP 0 0

Xbias VDDA 0 IREF PDB VBP VBPC VBN sc_bias
Xcore VDDA 0 VBP VBPC S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 0 CAP 0 sc_core
Xdrv VDDA 0 CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI CMP S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3
+ SB2 SB1 SB0 RST PDB OUT sc_drv
Xwires VDDA 0 VBP VBPC VBN PDB VREF CAP CMP RST S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1
+ SB0 sc_top_wires
* CAP held at 0.10 V: its current is the DAC's current into CAP
Vcap CAP 0 0.10
* sc_drv's RST into a dummy of the reset switch's gate (sc_core's own RST pin is on VSSA)
XMrstd 0 RST 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
* VREF (no sc_vref here): its wire load held at the nominal level
Vvref VREF 0 0.190
* OUT into its 50 fF
Cout OUT 0 50f

.save v(VDDA) v(CLK) i(Vcap) v(xcore.csc0) v(xcore.csc1) v(xcore.csc2) v(xcore.csc3)
+ v(xcore.csc4) v(xcore.csc5) v(xcore.csc6)
.control
* time step at most 2 ps: the charges are compared to 0.1 fC (1 ps of 63 units)
tran 2p 107.5n 0 2p
* CLK 50% points: opening and closing edges of the VAR state of cycles 2, 3, 4; the last
* state of cycles 2 and 3
let vhalf = v(VDDA)[0]/2
meas tran to2_s when v(CLK)=$&vhalf rise=1 td=94.0n
meas tran tc2_s when v(CLK)=$&vhalf rise=1 td=95.2n
meas tran to3_s when v(CLK)=$&vhalf rise=1 td=99.0n
meas tran tc3_s when v(CLK)=$&vhalf rise=1 td=100.2n
meas tran to4_s when v(CLK)=$&vhalf rise=1 td=104.0n
meas tran tc4_s when v(CLK)=$&vhalf rise=1 td=105.2n
meas tran s2a_s when v(CLK)=$&vhalf rise=1 td=97.7n
meas tran s2b_s when v(CLK)=$&vhalf rise=1 td=98.9n
meas tran s3a_s when v(CLK)=$&vhalf rise=1 td=102.7n
meas tran s3b_s when v(CLK)=$&vhalf rise=1 td=103.9n
let w2a = to2_s - 0.4e-9
let w2b = tc2_s + 2.0e-9
let w3a = to3_s - 0.4e-9
let w3b = tc3_s + 2.0e-9
let w4a = to4_s - 0.4e-9
let w4b = tc4_s + 2.0e-9
meas tran q0a_c integ i(Vcap) from=$&w2a to=$&w2b
meas tran q63_c integ i(Vcap) from=$&w3a to=$&w3b
meas tran q0b_c integ i(Vcap) from=$&w4a to=$&w4b
meas tran ion3_a avg i(Vcap) from=$&s3a_s to=$&s3b_s
meas tran ion2_a avg i(Vcap) from=$&s2a_s to=$&s2b_s
let iu = ion3_a/64
let toff = (q63_c - (q0a_c + q0b_c)/2)/(63*iu)
let var_len = toff*1e12
let var_err = (toff - 1.25e-9)*1e12
let var_err_abs = abs(var_err)
let iuu = iu*1e6
echo "var_len_ps = $&var_len"
echo "var_err_ps = $&var_err"
echo "var_err_abs_ps = $&var_err_abs"
echo "i_unit_ua = $&iuu"
let swing = 0
meas tran cmax0 max v(xcore.csc0) from=$&w2a to=$&w4b
meas tran cmin0 min v(xcore.csc0) from=$&w2a to=$&w4b
if cmax0 - cmin0 > swing
 let swing = cmax0 - cmin0
end
meas tran cmax1 max v(xcore.csc1) from=$&w2a to=$&w4b
meas tran cmin1 min v(xcore.csc1) from=$&w2a to=$&w4b
if cmax1 - cmin1 > swing
 let swing = cmax1 - cmin1
end
meas tran cmax2 max v(xcore.csc2) from=$&w2a to=$&w4b
meas tran cmin2 min v(xcore.csc2) from=$&w2a to=$&w4b
if cmax2 - cmin2 > swing
 let swing = cmax2 - cmin2
end
meas tran cmax3 max v(xcore.csc3) from=$&w2a to=$&w4b
meas tran cmin3 min v(xcore.csc3) from=$&w2a to=$&w4b
if cmax3 - cmin3 > swing
 let swing = cmax3 - cmin3
end
meas tran cmax4 max v(xcore.csc4) from=$&w2a to=$&w4b
meas tran cmin4 min v(xcore.csc4) from=$&w2a to=$&w4b
if cmax4 - cmin4 > swing
 let swing = cmax4 - cmin4
end
meas tran cmax5 max v(xcore.csc5) from=$&w2a to=$&w4b
meas tran cmin5 min v(xcore.csc5) from=$&w2a to=$&w4b
if cmax5 - cmin5 > swing
 let swing = cmax5 - cmin5
end
meas tran cmax6 max v(xcore.csc6) from=$&w2a to=$&w4b
meas tran cmin6 min v(xcore.csc6) from=$&w2a to=$&w4b
if cmax6 - cmin6 > swing
 let swing = cmax6 - cmin6
end
let swing_mv = swing*1e3
echo "csrc_swing_mv = $&swing_mv"
let iuk = (ion3_a - ion2_a)/ion3_a*1e6
echo "iu_k_ppm = $&iuk"
.endc
.end
