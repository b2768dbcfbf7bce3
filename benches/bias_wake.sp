bias_wake: wake-up of sc_bias and sc_vref with sc_core and sc_comp as their load, and the iref pin's compliance
* pdb rises at 5 ns through 1 kohm; vbp within 2 mv and vref within 0.5% of final, static
* vdda currents per block (the comparator's included), and the iref pin's distance below vdda (iref_margin_v)
Vdda VDDA 0 {vdd}
* one 0 V sense source per block's supply
Vdb VDDA vdd_b 0
Vdv VDDA vdd_v 0
Vdc VDDA vdd_c 0
Vdp VDDA vdd_p 0
* off-chip reference: its own supply node, 10 uA with a 10 MOhm source impedance
Vsupi nsupi 0 {vdd}
Iref nsupi IREF 10u
Rref nsupi IREF 10meg
Cref_pin IREF 0 0.5p
* enable from the driver: real edge through 1 kOhm
Vpdb pdb_src 0 pwl(0 0 5n 0 5.05n {vdd})
Rpdb pdb_src PDB 1k
XB vdd_b 0 IREF PDB VBP VBPC VBN sc_bias
XV vdd_v 0 VBP VBPC PDB VREF sc_vref
XC vdd_c 0 VBP VBPC S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST CAP 0 sc_core
* comparator as the load: its bias copy on VBN, its INN pair gate on VREF, CAP on INP
XP vdd_p 0 CAP VREF VBN PDB CMP sc_comp
Ccmp CMP 0 5f
* start state: RST on, every group on DUMP
Vrst RST 0 {vdd}
Vs S6 0 0
Rs0 S6 S5 1
Rs1 S6 S4 1
Rs2 S6 S3 1
Rs3 S6 S2 1
Rs4 S6 S1 1
Rs5 S6 S0 1
Vsb SB6 0 {vdd}
Rsb0 SB6 SB5 1
Rsb1 SB6 SB4 1
Rsb2 SB6 SB3 1
Rsb3 SB6 SB2 1
Rsb4 SB6 SB1 1
Rsb5 SB6 SB0 1
.save v(VDDA) v(VBP) v(VREF) v(PDB) v(IREF) i(Vdda) i(Vdb) i(Vdv) i(Vdc) i(Vdp)
* klu solver: the default's figures in less time (notes/ci-time.md)
.option klu
.tran 10p 105n 0 20p
.control
run
let half = v(vdda)[0]/2
meas tran tpdb_s when v(pdb) = $&half rise=1
meas tran vbp_fin_v avg v(vbp) from=95n to=105n
meas tran vref_fin_v avg v(vref) from=95n to=105n
meas tran iref_fin_v avg v(iref) from=95n to=105n
meas tran iref_pd_v avg v(iref) from=3n to=5n
meas tran ib_a avg i(vdb) from=95n to=105n
meas tran iv_a avg i(vdv) from=95n to=105n
meas tran ic_a avg i(vdc) from=95n to=105n
meas tran ip_a avg i(vdp) from=95n to=105n
* last time each line was outside its band
let tb = time * (abs(v(vbp) - vbp_fin_v) gt 2m)
let tr = time * (abs(v(vref) - vref_fin_v) gt 0.005*vref_fin_v)
let vbp_settle_ns = (vecmax(tb) - tpdb_s)*1e9
let vref_settle_ns = (vecmax(tr) - tpdb_s)*1e9
let vref_v = vref_fin_v
let ibias_ua = ib_a*1e6
let ivref_ua = iv_a*1e6
let icore_ua = ic_a*1e6
let icomp_ua = ip_a*1e6
let ivdda_ua = (ib_a + iv_a + ic_a + ip_a)*1e6
let iref_margin_v = v(vdda)[0] - iref_fin_v
let iref_pd_margin_v = v(vdda)[0] - iref_pd_v
if vref_v < 0.1
  echo "error: VREF did not come up"
  quit 1
end
if vbp_settle_ns < 0
  echo "error: VBP did not move"
  quit 1
end
print vbp_settle_ns vref_settle_ns vref_v ivdda_ua ibias_ua ivref_ua icore_ua icomp_ua iref_margin_v iref_pd_margin_v
.endc
.end
