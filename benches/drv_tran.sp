drv_tran: sc_drv at 800 MHz into sc_top's blocks, start count, six four-state cycles, disable; out pulse widths, edges, start quiet, group line timing and current
* p = 0, 21, 42, 63, 62, 63 (k = 63 - p), the last with cmp 0.15 ns before rst; cmp is also
* held high for 2.5 ns inside the start count (out_edges_start, none is right); then disable
* and power-down with clk running
* loads: sc_top's blocks and sc_top_wires, so each s/sb line drives its group's steering
* pairs in sc_core and rst the core's reset switch; cmp comes from the source below and the
* comparator's own output is left open; the blocks other than sc_drv on a supply of their own

.include ../spice/sc_top_wires.spice

Vdd VDDA 0 {vdd}
Vdac VDAC 0 {vdd}
Vclks CLKs 0 pulse(0 {vdd} 0.975n 50p 50p 575p 1.25n)
Rclk CLKs CLK 50

Vvari VARIs 0 pwl(0.000n 0 4.900n 0 4.950n {vdd} 11.150n {vdd} 11.200n 0 14.900n 0 14.950n {vdd} 16.150n {vdd} 16.200n 0 19.900n 0 19.950n {vdd} 21.150n {vdd} 21.200n 0 24.900n 0 24.950n {vdd} 26.150n {vdd} 26.200n 0 29.900n 0 29.950n {vdd} 31.150n {vdd} 31.200n 0 34.900n 0 34.950n {vdd} 36.150n {vdd} 36.200n 0)
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlasti LASTIs 0 pwl(0.000n 0 4.900n 0 4.950n {vdd} 9.900n {vdd} 9.950n 0 13.650n 0 13.700n {vdd} 14.900n {vdd} 14.950n 0 18.650n 0 18.700n {vdd} 19.900n {vdd} 19.950n 0 23.650n 0 23.700n {vdd} 24.900n {vdd} 24.950n 0 28.650n 0 28.700n {vdd} 29.900n {vdd} 29.950n 0 33.650n 0 33.700n {vdd} 34.900n {vdd} 34.950n 0 38.650n 0 38.700n {vdd} 39.900n {vdd} 39.950n 0)
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
Vpdbi PDBIs 0 pwl(0.000n 0 4.900n 0 4.950n {vdd} 39.900n {vdd} 39.950n 0)
Rpdbi PDBIs PDBI 1k
Cpdbi PDBI 0 5f
Vk0 K0s 0 pwl(0.000n 0 9.900n 0 9.950n {vdd} 14.900n {vdd} 14.950n 0 19.900n 0 19.950n {vdd} 24.900n {vdd} 24.950n 0 29.900n 0 29.950n {vdd} 34.900n {vdd} 34.950n 0)
Rk0 K0s K0 1k
Ck0 K0 0 5f
Vk1 K1s 0 pwl(0.000n 0 9.900n 0 9.950n {vdd} 19.900n {vdd} 19.950n 0)
Rk1 K1s K1 1k
Ck1 K1 0 5f
Vk2 K2s 0 pwl(0.000n 0 9.900n 0 9.950n {vdd} 14.900n {vdd} 14.950n 0 19.900n 0 19.950n {vdd} 24.900n {vdd} 24.950n 0)
Rk2 K2s K2 1k
Ck2 K2 0 5f
Vk3 K3s 0 pwl(0.000n 0 9.900n 0 9.950n {vdd} 19.900n {vdd} 19.950n 0)
Rk3 K3s K3 1k
Ck3 K3 0 5f
Vk4 K4s 0 pwl(0.000n 0 9.900n 0 9.950n {vdd} 14.900n {vdd} 14.950n 0 19.900n 0 19.950n {vdd} 24.900n {vdd} 24.950n 0)
Rk4 K4s K4 1k
Ck4 K4 0 5f
Vk5 K5s 0 pwl(0.000n 0 9.900n 0 9.950n {vdd} 19.900n {vdd} 19.950n 0)
Rk5 K5s K5 1k
Ck5 K5 0 5f
Vcmp CMPs 0 pwl(0.0000n 0 7.0000n 0 7.0500n {vdd} 9.5000n {vdd} 9.5500n 0 13.4945n 0 13.5445n {vdd} 15.7500n {vdd} 15.8000n 0 18.9047n 0 18.9547n {vdd} 20.7500n {vdd} 20.8000n 0 24.3148n 0 24.3648n {vdd} 25.7500n {vdd} 25.8000n 0 29.7250n 0 29.7750n {vdd} 30.7500n {vdd} 30.8000n 0 34.7055n 0 34.7555n {vdd} 35.7500n {vdd} 35.8000n 0 40.2000n 0 40.2500n {vdd} 40.7500n {vdd} 40.8000n 0)
Rcmp CMPs CMP 1k

Xdut VDDA 0 CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI CMP S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST PDB OUT sc_drv
* off-chip reference: 10 uA Norton source on a supply node of its own, the pin's 0.5 pf
Vrefsup refsup 0 {vdd}
Iref refsup IREF 10u
Rref refsup IREF 10meg
Cref IREF 0 0.5p

Xbias VDAC 0 IREF PDB VBP VBPC VBN sc_bias
Xvref VDAC 0 VBP VBPC PDB VREF sc_vref
Xcore VDAC 0 VBP VBPC S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST CAP 0 sc_core
Xcomp VDAC 0 CAP VREF VBN PDB CMPC sc_comp
Xwires VDAC 0 VBP VBPC VBN PDB VREF CAP CMP RST S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1
+ SB0 sc_top_wires
Cout OUT 0 50f

.save v(VDDA) v(CLK) v(OUT) i(Vdd) v(S0) v(SB0) v(S1) v(SB1) v(S2) v(SB2) v(S3) v(SB3) v(S4) v(SB4) v(S5) v(SB5) v(S6) v(SB6)
* klu solver: the default's figures in less time (notes/ci-time.md)
.option klu
.control
* steps of at most 10 ps (notes/ci-time.md)
tran 5p 58.6n 0 10p
let vh = v(vdda)[0]/2
let hmin = 1
let lmin = 1
meas tran or1_s when v(out)=$&vh rise=1
meas tran of1_s when v(out)=$&vh fall=1
let h = of1_s-or1_s
if h < hmin
 let hmin = h
end
meas tran or2_s when v(out)=$&vh rise=2
meas tran of2_s when v(out)=$&vh fall=2
let h = of2_s-or2_s
if h < hmin
 let hmin = h
end
let l = or2_s-of1_s
if l < lmin
 let lmin = l
end
meas tran or3_s when v(out)=$&vh rise=3
meas tran of3_s when v(out)=$&vh fall=3
let h = of3_s-or3_s
if h < hmin
 let hmin = h
end
let l = or3_s-of2_s
if l < lmin
 let lmin = l
end
meas tran or4_s when v(out)=$&vh rise=4
meas tran of4_s when v(out)=$&vh fall=4
let h = of4_s-or4_s
if h < hmin
 let hmin = h
end
let l = or4_s-of3_s
if l < lmin
 let lmin = l
end
meas tran or5_s when v(out)=$&vh rise=5
meas tran of5_s when v(out)=$&vh fall=5
let h = of5_s-or5_s
if h < hmin
 let hmin = h
end
let l = or5_s-of4_s
if l < lmin
 let lmin = l
end
meas tran or6_s when v(out)=$&vh rise=6
meas tran of6_s when v(out)=$&vh fall=6
let h = of6_s-or6_s
if h < hmin
 let hmin = h
end
let l = or6_s-of5_s
if l < lmin
 let lmin = l
end
let hmin = hmin*1e9
let lmin = lmin*1e9
echo "out_high_min_ns = $&hmin"
echo "out_low_min_ns = $&lmin"
let hi = pos(v(out)-vh)
let npt = length(hi)
let dh = hi[1,npt-1] - hi[0,npt-2]
let tt = time[1,npt-1]
let emax = 0
let m = pos(dh-0.5)*pos(tt-11.0e-9)*pos(16.0e-9-tt)
let nedg = mean(m)*length(m)
if nedg > emax
 let emax = nedg
end
let m = pos(dh-0.5)*pos(tt-16.0e-9)*pos(21.0e-9-tt)
let nedg = mean(m)*length(m)
if nedg > emax
 let emax = nedg
end
let m = pos(dh-0.5)*pos(tt-21.0e-9)*pos(26.0e-9-tt)
let nedg = mean(m)*length(m)
if nedg > emax
 let emax = nedg
end
let m = pos(dh-0.5)*pos(tt-26.0e-9)*pos(31.0e-9-tt)
let nedg = mean(m)*length(m)
if nedg > emax
 let emax = nedg
end
let m = pos(dh-0.5)*pos(tt-31.0e-9)*pos(36.0e-9-tt)
let nedg = mean(m)*length(m)
if nedg > emax
 let emax = nedg
end
let m = pos(dh-0.5)*pos(tt-36.0e-9)*pos(41.0e-9-tt)
let nedg = mean(m)*length(m)
if nedg > emax
 let emax = nedg
end
let m = pos(dh-0.5)*pos(tt-41.0e-9)
let nafter = mean(m)*length(m)
echo "edges_per_cycle_max = $&emax"
* START (second review, case 3): CMP is held high from 7 to 9.5 ns, inside the start count,
* as a comparator whose offset favours CAP would do while V_REF and CAP are both near 0 V;
* OUT must not rise before the first cycle opens at 11 ns
let m = pos(dh-0.5)*pos(11.0e-9-tt)
let nstart = mean(m)*length(m)
echo "out_edges_start = $&nstart"
echo "OUT rising edges after the last cycle, power-down: $&nafter"
* group lines in the fourth cycle (k = 0): each line's 50% crossing after the clock edge
* that opens the var state (t_r) and after the one that closes it (t_f); a group's off
* time t + t_f - t_r takes the mean of its s and sb crossings
* a failed measure keeps its old value: each starts at -1, and a line that does not switch
* in the cycle ends the run
let to_s = -1
let tc_s = -1
meas tran to_s when v(clk)=$&vh rise=1 td=25.7n
meas tran tc_s when v(clk)=$&vh rise=1 td=26.95n
if to_s < 25.7e-9 or tc_s < 26.95e-9
 echo "drv_tran: no clock edge for the fourth cycle's var state"
 quit 1
end
let offmax = 0
let offmin = 1
let rs0_s = -1
let rsb0_s = -1
let fs0_s = -1
let fsb0_s = -1
meas tran rs0_s when v(s0)=$&vh fall=1 td=$&to_s
meas tran rsb0_s when v(sb0)=$&vh rise=1 td=$&to_s
meas tran fs0_s when v(s0)=$&vh rise=1 td=$&tc_s
meas tran fsb0_s when v(sb0)=$&vh fall=1 td=$&tc_s
if rs0_s < to_s or rsb0_s < to_s or fs0_s < tc_s or fsb0_s < tc_s or fs0_s > tc_s + 1.25e-9
 echo "drv_tran: a line of group 0 does not switch in the fourth cycle"
 quit 1
end
let x = (rs0_s-to_s)*1e12
echo "s0_tr_ps = $&x"
let x = (rsb0_s-to_s)*1e12
echo "sb0_tr_ps = $&x"
let x = (fs0_s-tc_s)*1e12
echo "s0_tf_ps = $&x"
let x = (fsb0_s-tc_s)*1e12
echo "sb0_tf_ps = $&x"
let off = (fs0_s+fsb0_s-rs0_s-rsb0_s)/2
let x = off*1e12
echo "var_off0_ps = $&x"
if off > offmax
 let offmax = off
end
if off < offmin
 let offmin = off
end
let rs1_s = -1
let rsb1_s = -1
let fs1_s = -1
let fsb1_s = -1
meas tran rs1_s when v(s1)=$&vh fall=1 td=$&to_s
meas tran rsb1_s when v(sb1)=$&vh rise=1 td=$&to_s
meas tran fs1_s when v(s1)=$&vh rise=1 td=$&tc_s
meas tran fsb1_s when v(sb1)=$&vh fall=1 td=$&tc_s
if rs1_s < to_s or rsb1_s < to_s or fs1_s < tc_s or fsb1_s < tc_s or fs1_s > tc_s + 1.25e-9
 echo "drv_tran: a line of group 1 does not switch in the fourth cycle"
 quit 1
end
let x = (rs1_s-to_s)*1e12
echo "s1_tr_ps = $&x"
let x = (rsb1_s-to_s)*1e12
echo "sb1_tr_ps = $&x"
let x = (fs1_s-tc_s)*1e12
echo "s1_tf_ps = $&x"
let x = (fsb1_s-tc_s)*1e12
echo "sb1_tf_ps = $&x"
let off = (fs1_s+fsb1_s-rs1_s-rsb1_s)/2
let x = off*1e12
echo "var_off1_ps = $&x"
if off > offmax
 let offmax = off
end
if off < offmin
 let offmin = off
end
let rs2_s = -1
let rsb2_s = -1
let fs2_s = -1
let fsb2_s = -1
meas tran rs2_s when v(s2)=$&vh fall=1 td=$&to_s
meas tran rsb2_s when v(sb2)=$&vh rise=1 td=$&to_s
meas tran fs2_s when v(s2)=$&vh rise=1 td=$&tc_s
meas tran fsb2_s when v(sb2)=$&vh fall=1 td=$&tc_s
if rs2_s < to_s or rsb2_s < to_s or fs2_s < tc_s or fsb2_s < tc_s or fs2_s > tc_s + 1.25e-9
 echo "drv_tran: a line of group 2 does not switch in the fourth cycle"
 quit 1
end
let x = (rs2_s-to_s)*1e12
echo "s2_tr_ps = $&x"
let x = (rsb2_s-to_s)*1e12
echo "sb2_tr_ps = $&x"
let x = (fs2_s-tc_s)*1e12
echo "s2_tf_ps = $&x"
let x = (fsb2_s-tc_s)*1e12
echo "sb2_tf_ps = $&x"
let off = (fs2_s+fsb2_s-rs2_s-rsb2_s)/2
let x = off*1e12
echo "var_off2_ps = $&x"
if off > offmax
 let offmax = off
end
if off < offmin
 let offmin = off
end
let rs3_s = -1
let rsb3_s = -1
let fs3_s = -1
let fsb3_s = -1
meas tran rs3_s when v(s3)=$&vh fall=1 td=$&to_s
meas tran rsb3_s when v(sb3)=$&vh rise=1 td=$&to_s
meas tran fs3_s when v(s3)=$&vh rise=1 td=$&tc_s
meas tran fsb3_s when v(sb3)=$&vh fall=1 td=$&tc_s
if rs3_s < to_s or rsb3_s < to_s or fs3_s < tc_s or fsb3_s < tc_s or fs3_s > tc_s + 1.25e-9
 echo "drv_tran: a line of group 3 does not switch in the fourth cycle"
 quit 1
end
let x = (rs3_s-to_s)*1e12
echo "s3_tr_ps = $&x"
let x = (rsb3_s-to_s)*1e12
echo "sb3_tr_ps = $&x"
let x = (fs3_s-tc_s)*1e12
echo "s3_tf_ps = $&x"
let x = (fsb3_s-tc_s)*1e12
echo "sb3_tf_ps = $&x"
let off = (fs3_s+fsb3_s-rs3_s-rsb3_s)/2
let x = off*1e12
echo "var_off3_ps = $&x"
if off > offmax
 let offmax = off
end
if off < offmin
 let offmin = off
end
let rs4_s = -1
let rsb4_s = -1
let fs4_s = -1
let fsb4_s = -1
meas tran rs4_s when v(s4)=$&vh fall=1 td=$&to_s
meas tran rsb4_s when v(sb4)=$&vh rise=1 td=$&to_s
meas tran fs4_s when v(s4)=$&vh rise=1 td=$&tc_s
meas tran fsb4_s when v(sb4)=$&vh fall=1 td=$&tc_s
if rs4_s < to_s or rsb4_s < to_s or fs4_s < tc_s or fsb4_s < tc_s or fs4_s > tc_s + 1.25e-9
 echo "drv_tran: a line of group 4 does not switch in the fourth cycle"
 quit 1
end
let x = (rs4_s-to_s)*1e12
echo "s4_tr_ps = $&x"
let x = (rsb4_s-to_s)*1e12
echo "sb4_tr_ps = $&x"
let x = (fs4_s-tc_s)*1e12
echo "s4_tf_ps = $&x"
let x = (fsb4_s-tc_s)*1e12
echo "sb4_tf_ps = $&x"
let off = (fs4_s+fsb4_s-rs4_s-rsb4_s)/2
let x = off*1e12
echo "var_off4_ps = $&x"
if off > offmax
 let offmax = off
end
if off < offmin
 let offmin = off
end
let rs5_s = -1
let rsb5_s = -1
let fs5_s = -1
let fsb5_s = -1
meas tran rs5_s when v(s5)=$&vh fall=1 td=$&to_s
meas tran rsb5_s when v(sb5)=$&vh rise=1 td=$&to_s
meas tran fs5_s when v(s5)=$&vh rise=1 td=$&tc_s
meas tran fsb5_s when v(sb5)=$&vh fall=1 td=$&tc_s
if rs5_s < to_s or rsb5_s < to_s or fs5_s < tc_s or fsb5_s < tc_s or fs5_s > tc_s + 1.25e-9
 echo "drv_tran: a line of group 5 does not switch in the fourth cycle"
 quit 1
end
let x = (rs5_s-to_s)*1e12
echo "s5_tr_ps = $&x"
let x = (rsb5_s-to_s)*1e12
echo "sb5_tr_ps = $&x"
let x = (fs5_s-tc_s)*1e12
echo "s5_tf_ps = $&x"
let x = (fsb5_s-tc_s)*1e12
echo "sb5_tf_ps = $&x"
let off = (fs5_s+fsb5_s-rs5_s-rsb5_s)/2
let x = off*1e12
echo "var_off5_ps = $&x"
if off > offmax
 let offmax = off
end
if off < offmin
 let offmin = off
end
let rs6_s = -1
let rsb6_s = -1
let fs6_s = -1
let fsb6_s = -1
meas tran rs6_s when v(s6)=$&vh fall=1 td=$&to_s
meas tran rsb6_s when v(sb6)=$&vh rise=1 td=$&to_s
meas tran fs6_s when v(s6)=$&vh rise=1 td=$&tc_s
meas tran fsb6_s when v(sb6)=$&vh fall=1 td=$&tc_s
if rs6_s < to_s or rsb6_s < to_s or fs6_s < tc_s or fsb6_s < tc_s or fs6_s > tc_s + 1.25e-9
 echo "drv_tran: a line of group 6 does not switch in the fourth cycle"
 quit 1
end
let x = (rs6_s-to_s)*1e12
echo "s6_tr_ps = $&x"
let x = (rsb6_s-to_s)*1e12
echo "sb6_tr_ps = $&x"
let x = (fs6_s-tc_s)*1e12
echo "s6_tf_ps = $&x"
let x = (fsb6_s-tc_s)*1e12
echo "sb6_tf_ps = $&x"
let off = (fs6_s+fsb6_s-rs6_s-rsb6_s)/2
let x = off*1e12
echo "var_off6_ps = $&x"
if off > offmax
 let offmax = off
end
if off < offmin
 let offmin = off
end
let x = (offmax-offmin)*1e12
echo "var_off_spread_ps = $&x"
meas tran iop_a avg i(vdd) from=11.0n to=41.0n
meas tran ipd_a avg i(vdd) from=48.5n to=58.5n
let idrv = -iop_a*1e6
let ipdu = -ipd_a*1e6
echo "idrv_ua = $&idrv"
echo "ipd_ua = $&ipdu"
.endc
.end
