* var_len: the VAR state's length as the DAC sees it: charge into CAP held at 0.10 V, K = 0 and K = 63 cycles, 800 MHz
* sc_bias, sc_core and sc_drv joined as in sc_top, with sc_top_wires' loads. CAP is held at
* 0.10 V by a source and sc_core's RST pin is on VSSA (reset switch always open), so the
* source's current is the DAC's current into CAP; OUTL never sets (CMP held low), so all 64
* units are on CAP except in the VAR state, where the groups with K_g = 0 and X are on DUMP.
* Sequence (sequencer one state ahead, inputs change 0.1 ns after CLK rising): four states of
* start count (VARI = LASTI = 1, K = 0), a lead-in state (VARI = 0, LASTI = 1), then five
* cycles of L = 4 with K = 0, 63, 0, 63, 0. The operating point is the start count's own
* settled state (PDBI, VARI, LASTI high at t = 0), so the unit current starts settled; the
* flops' slaves and the K latches hold while CLK is low and VAR high, so .ic gives them
* VAR = LAST = PDB = 1 (slave node s = Q) and K = 0 (latch node n = NOT K).
* .ic holds them through the operating point (.nodeset did not: the slaves fell to 0) and takes
* no parameter, so a high is 1.0 V, a logic high at every corner.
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
Vpdbi PDBIs 0 pwl(0.000n {vdd})
Rpdbi PDBIs PDBI 1k
Cpdbi PDBI 0 5f
Vvari VARIs 0 pwl(0.000n {vdd} 4.150n {vdd} 4.200n 0 5.400n 0 5.450n {vdd} 6.650n {vdd} 6.700n 0
+ 10.400n 0 10.450n {vdd} 11.650n {vdd} 11.700n 0 15.400n 0 15.450n {vdd} 16.650n {vdd}
+ 16.700n 0 20.400n 0 20.450n {vdd} 21.650n {vdd} 21.700n 0 25.400n 0 25.450n {vdd}
+ 26.650n {vdd} 26.700n 0)
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlasti LASTIs 0 pwl(0.000n {vdd} 5.400n {vdd} 5.450n 0 9.150n 0 9.200n {vdd} 10.400n {vdd} 10.450n 0
+ 14.150n 0 14.200n {vdd} 15.400n {vdd} 15.450n 0 19.150n 0 19.200n {vdd} 20.400n {vdd}
+ 20.450n 0 24.150n 0 24.200n {vdd} 25.400n {vdd} 25.450n 0 29.150n 0 29.200n {vdd})
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
* K = 0 or 63: one source, each line through its own 1 kOhm and 5 fF
Vk Ks 0 pwl(0.000n 0 10.400n 0 10.450n {vdd} 15.400n {vdd} 15.450n 0 20.400n 0 20.450n {vdd}
+ 25.400n {vdd} 25.450n 0)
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

.ic v(xdrv.xfv.s)=1.0 v(xdrv.xfv.sb)=0 v(xdrv.xfl.s)=1.0 v(xdrv.xfl.sb)=0
+ v(xdrv.xfp.s)=1.0 v(xdrv.xfp.sb)=0 v(xdrv.xk5.n)=1.0 v(xdrv.xk4.n)=1.0 v(xdrv.xk3.n)=1.0
+ v(xdrv.xk2.n)=1.0 v(xdrv.xk1.n)=1.0 v(xdrv.xk0.n)=1.0
.save v(VDDA) v(CLK) i(Vcap) v(xcore.csc0) v(xcore.csc1) v(xcore.csc2) v(xcore.csc3)
+ v(xcore.csc4) v(xcore.csc5) v(xcore.csc6)
* klu solver: the default's figures in less time (notes/ci-time.md)
.option klu
.control
* time step at most 4 ps: the charges are compared to 0.1 fC (1 ps of 63 units); steps of
* 2 ps read the same VAR length within a tenth of the row's margin (notes/ci-time.md)
tran 4p 30n 0 4p
* CLK 50% points: opening and closing edges of the VAR state of cycles 2, 3, 4; the last
* state of cycles 2 and 3
let vhalf = v(VDDA)[0]/2
meas tran to2_s when v(CLK)=$&vhalf rise=1 td=16.5n
meas tran tc2_s when v(CLK)=$&vhalf rise=1 td=17.7n
meas tran to3_s when v(CLK)=$&vhalf rise=1 td=21.5n
meas tran tc3_s when v(CLK)=$&vhalf rise=1 td=22.7n
meas tran to4_s when v(CLK)=$&vhalf rise=1 td=26.5n
meas tran tc4_s when v(CLK)=$&vhalf rise=1 td=27.7n
meas tran s2a_s when v(CLK)=$&vhalf rise=1 td=20.2n
meas tran s2b_s when v(CLK)=$&vhalf rise=1 td=21.4n
meas tran s3a_s when v(CLK)=$&vhalf rise=1 td=25.2n
meas tran s3b_s when v(CLK)=$&vhalf rise=1 td=26.4n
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
