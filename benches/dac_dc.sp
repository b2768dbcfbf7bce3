dac_dc: per-code dc current of the dac core into cap held at 0.13 v, biased by sc_bias
* sc_bias is included as its schematic, for the core's own configuration lists sc_core alone
.include ../spice/sc_bias.spice
Vdda VDDA 0 {vdd}
Vssa VSSA 0 0
* off-chip reference: its own supply node, 10 uA with a 10 MOhm source impedance
Vsupi nsupi 0 {vdd}
Iref nsupi IREF 10u
Rref nsupi IREF 10meg
Vpdb PDB 0 {vdd}
XB VDDA VSSA IREF PDB VBP VBPC VBN sc_bias
* comparator's bias device on VBN (the next stage of VBN)
XNT ntail VBN VSSA VSSA sg13_lv_nmos w=2u l=1u
Vnt VDDA ntail 0
XC VDDA VSSA VBP VBPC S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST CAP VSSA sc_core
Vrst RST 0 0
Vcap CAP 0 0.13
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
* supply value from a first operating point
op
let vh = v(vdda)
set vhi = $&vh
destroy $curplot
* all-on: codes 63 + X (64 units)
foreach g 0 1 2 3 4 5 6
  alter vs$g dc = $vhi
  alter vsb$g dc = 0
end
alter vcap dc = 0
op
let i = i(vcap)
set ia0 = $&i
destroy $curplot
alter vcap dc = 0.3
op
let i = i(vcap)
set ia3 = $&i
destroy $curplot
alter vcap dc = 0.13
op
let i = i(vcap)
set iall = $&i
destroy $curplot
* reset switch r_on: switch current at CAP = 10 mV, RST low against RST high
alter vcap dc = 0.01
op
let i = i(vcap)
set irl = $&i
destroy $curplot
alter vrst dc = $vhi
op
let i = i(vcap)
set irh = $&i
destroy $curplot
alter vrst dc = 0
alter vcap dc = 0.13
* codes 0..63: binary groups, X on DUMP
alter vs6 dc = 0
alter vsb6 dc = $vhi
set maxinl = 0
set maxdnl = 0
set iprev = 0
set i0 = 0
set i63 = 0
let c = 0
while c < 64
  let k = 0
  while k < 6
    let bit = floor(c/2^k) - 2*floor(c/2^(k+1))
    let vs = bit*$vhi
    let vsb = (1-bit)*$vhi
    set kk = $&k
    alter vs$kk dc = $&vs
    alter vsb$kk dc = $&vsb
    let k = k + 1
  end
  op
  let i = i(vcap)
  let i_code_ua = i*1e6
  echo "dac_code $&c current_ua $&i_code_ua"
  let lsb = $iall/64
  let inl = abs(i - c*lsb)/lsb
  let inlmax = max($maxinl, inl)
  set maxinl = $&inlmax
  if c > 0
    let dnl = abs(i - $iprev - lsb)/lsb
    let dnlmax = max($maxdnl, dnl)
    set maxdnl = $&dnlmax
  end
  if c = 0
    set i0 = $&i
  end
  if c = 63
    set i63 = $&i
  end
  set iprev = $&i
  destroy $curplot
  let c = c + 1
end
* the last step: X joins code 63 (the all-on current)
let lsb = $iall/64
let dnl = abs($iall - $i63 - lsb)/lsb
let dnl_lsb = max($maxdnl, dnl)
let inl_lsb = $maxinl
let i_allon_ua = $iall*1e6
let i_unit_ua = $iall/64*1e6
let allon_units = $iall/(($i63 - $i0)/63)
let i_change_pct = abs($ia0 - $ia3)/$ia0*100
let ron_ohm = 0.01/($irl - $irh)
if i_allon_ua < 10
  echo "error: all-on current missing or far off"
  quit 1
end
print i_unit_ua i_allon_ua allon_units inl_lsb dnl_lsb i_change_pct ron_ohm
.endc
.end
