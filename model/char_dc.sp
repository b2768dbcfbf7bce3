model characterisation, dc: per-code dac current into CAP, all-on current, V_REF, on sc_bias, sc_vref and sc_core
* The blocks stand first in the deck and in sc_top's order (sc_bias, sc_vref, sc_core, then
* sc_comp), so that this deck and model/char_tran.sp draw the same mismatch sample: the kit
* draws each device's mismatch as the netlist is expanded, in order.
* Per-code currents with CAP held at 0.065 V, the middle of the largest VAR ramp (0 to
* 0.13 V); the all-on current with CAP at 0.13 V, the middle of the constant ramp.
* The groups' currents add (each unit sees the same gate lines, and CAP and DUMP are held), so
* the 64 codes come from code 0 and each group alone; code 63 checks the sum.
* Prints char_i_a_codeN (N = 0, 1, 2, 4, 8, 16, 32, 63: the groups of N on CAP, X on DUMP),
* char_i_all_a (all 64 units) and char_vref_dc_v.

Vdda VDDA 0 {vdd}
* off-chip reference: its own supply node, 10 uA with a 10 MOhm source impedance
Vsupi nsupi 0 {vdd}
Iref nsupi IREF 10u
Rref nsupi IREF 10meg
Vpdb PDB 0 {vdd}
Xbias VDDA 0 IREF PDB VBP VBPC VBN sc_bias
Xvref VDDA 0 VBP VBPC PDB VREF sc_vref
Xcore VDDA 0 VBP VBPC S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST CAP 0 sc_core
Xcomp VDDA 0 CAP VREF VBN PDB CMP sc_comp
Vrst RST 0 0
Vcap CAP 0 0.065
Vs0 S0 0 0
Vs1 S1 0 0
Vs2 S2 0 0
Vs3 S3 0 0
Vs4 S4 0 0
Vs5 S5 0 0
Vs6 S6 0 0
Vsb0 SB0 0 {vdd}
Vsb1 SB1 0 {vdd}
Vsb2 SB2 0 {vdd}
Vsb3 SB3 0 {vdd}
Vsb4 SB4 0 {vdd}
Vsb5 SB5 0 {vdd}
Vsb6 SB6 0 {vdd}
.control
op
let vh = v(vdda)
set vhi = $&vh
let vr = v(vref)
echo "char_vref_dc_v = $&vr"
destroy $curplot
* all 64 units on CAP at 0.13 V
foreach g 0 1 2 3 4 5 6
  alter vs$g dc = $vhi
  alter vsb$g dc = 0
end
alter vcap dc = 0.13
op
let i = i(vcap)
echo "char_i_all_a = $&i"
destroy $curplot
alter vcap dc = 0.065
alter vs6 dc = 0
alter vsb6 dc = $vhi
* code 0, each binary group alone, and code 63 as a check of their sum
foreach code 0 1 2 4 8 16 32 63
  let k = 0
  while k < 6
    let bit = floor($code/2^k) - 2*floor($code/2^(k+1))
    let vs = bit*$vhi
    let vsb = (1-bit)*$vhi
    set kk = $&k
    alter vs$kk dc = $&vs
    alter vsb$kk dc = $&vsb
    let k = k + 1
  end
  op
  let i = i(vcap)
  echo "char_i_a_code$code = $&i"
  destroy $curplot
end
.endc
.end
