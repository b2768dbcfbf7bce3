* drv_tran: sc_drv transient at 800 MHz: start count, six cycles of L = 4 (codes 0, 63, 21,
* 42, 0, 0; the last with CMP 0.15 ns before RST), then disable and power-down with CLK running.
* CMP is also held high for 2.5 ns inside the start count: out_edges_start counts OUT's
* rising edges there (none is right).
* Prints vardelay_match_ps (max over groups and S/SB of |t_f - t_r|, CLK edge to the line's
* 50% crossing, K = 0 cycle), var_skew_ps (spread of t_r over groups), out_high_min_ns,
* out_low_min_ns, edges_per_cycle_max, idrv_ua (VDDA, L = 4: 200 MHz), ipd_ua (VDDA,
* PDB low, CLK running).
* Sources: CLK 50 ps edges through 50 Ohm; sequencer outputs through 1 kOhm and 5 fF,
* changing 0.15 ns after a CLK rising edge; CMP a PWL edge through 1 kOhm.
* Loads: each S_g/SB_g line drives the gate of one PMOS of a steering pair of w = 2^g x 0.5u,
* l = 0.13u (g = 6: 0.5u) carrying 2^g x 1.5 uA from a bench supply (assumed load: the
* pair's gate capacitance); RST drives an NMOS switch w = 20u; PDB 10 fF; OUT 50 fF.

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
Vcap CAPB 0 0.2

I0 VDAC cs0 1.5u
XMc0 CAPB SB0 cs0 VDAC sg13_lv_pmos w=0.5u l=0.13u
XMd0 0 S0 cs0 VDAC sg13_lv_pmos w=0.5u l=0.13u
I1 VDAC cs1 3.0u
XMc1 CAPB SB1 cs1 VDAC sg13_lv_pmos w=1.0u l=0.13u
XMd1 0 S1 cs1 VDAC sg13_lv_pmos w=1.0u l=0.13u
I2 VDAC cs2 6.0u
XMc2 CAPB SB2 cs2 VDAC sg13_lv_pmos w=2.0u l=0.13u
XMd2 0 S2 cs2 VDAC sg13_lv_pmos w=2.0u l=0.13u
I3 VDAC cs3 12.0u
XMc3 CAPB SB3 cs3 VDAC sg13_lv_pmos w=4.0u l=0.13u
XMd3 0 S3 cs3 VDAC sg13_lv_pmos w=4.0u l=0.13u
I4 VDAC cs4 24.0u
XMc4 CAPB SB4 cs4 VDAC sg13_lv_pmos w=8.0u l=0.13u
XMd4 0 S4 cs4 VDAC sg13_lv_pmos w=8.0u l=0.13u
I5 VDAC cs5 48.0u
XMc5 CAPB SB5 cs5 VDAC sg13_lv_pmos w=16.0u l=0.13u
XMd5 0 S5 cs5 VDAC sg13_lv_pmos w=16.0u l=0.13u
I6 VDAC cs6 1.5u
XMc6 CAPB SB6 cs6 VDAC sg13_lv_pmos w=0.5u l=0.13u
XMd6 0 S6 cs6 VDAC sg13_lv_pmos w=0.5u l=0.13u
XMrst 0 RST 0 0 sg13_lv_nmos w=20u l=0.13u
Cpdb PDB 0 10f
Cout OUT 0 50f

.save v(VDDA) v(CLK) v(OUT) i(Vdd) v(S0) v(SB0) v(S1) v(SB1) v(S2) v(SB2) v(S3) v(SB3) v(S4) v(SB4) v(S5) v(SB5) v(S6) v(SB6)
.control
tran 5p 58.6n
let vh = v(vdda)[0]/2
meas tran tcr_s when v(clk)=$&vh rise=1 td=25.700n
meas tran tcf_s when v(clk)=$&vh rise=1 td=26.950n
let vdm = 0
let trmax = 0
let trmin = 1
meas tran r_s0_s when v(s0)=$&vh fall=1 td=25.900n
meas tran f_s0_s when v(s0)=$&vh rise=1 td=27.150n
let d_s0 = abs((f_s0_s-tcf_s)-(r_s0_s-tcr_s))*1e12
if d_s0 > vdm
 let vdm = d_s0
end
let x = (r_s0_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "s0: t_r in s $&x, t_f-t_r in ps $&d_s0"
meas tran r_sb0_s when v(sb0)=$&vh rise=1 td=25.900n
meas tran f_sb0_s when v(sb0)=$&vh fall=1 td=27.150n
let d_sb0 = abs((f_sb0_s-tcf_s)-(r_sb0_s-tcr_s))*1e12
if d_sb0 > vdm
 let vdm = d_sb0
end
let x = (r_sb0_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "sb0: t_r in s $&x, t_f-t_r in ps $&d_sb0"
meas tran r_s1_s when v(s1)=$&vh fall=1 td=25.900n
meas tran f_s1_s when v(s1)=$&vh rise=1 td=27.150n
let d_s1 = abs((f_s1_s-tcf_s)-(r_s1_s-tcr_s))*1e12
if d_s1 > vdm
 let vdm = d_s1
end
let x = (r_s1_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "s1: t_r in s $&x, t_f-t_r in ps $&d_s1"
meas tran r_sb1_s when v(sb1)=$&vh rise=1 td=25.900n
meas tran f_sb1_s when v(sb1)=$&vh fall=1 td=27.150n
let d_sb1 = abs((f_sb1_s-tcf_s)-(r_sb1_s-tcr_s))*1e12
if d_sb1 > vdm
 let vdm = d_sb1
end
let x = (r_sb1_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "sb1: t_r in s $&x, t_f-t_r in ps $&d_sb1"
meas tran r_s2_s when v(s2)=$&vh fall=1 td=25.900n
meas tran f_s2_s when v(s2)=$&vh rise=1 td=27.150n
let d_s2 = abs((f_s2_s-tcf_s)-(r_s2_s-tcr_s))*1e12
if d_s2 > vdm
 let vdm = d_s2
end
let x = (r_s2_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "s2: t_r in s $&x, t_f-t_r in ps $&d_s2"
meas tran r_sb2_s when v(sb2)=$&vh rise=1 td=25.900n
meas tran f_sb2_s when v(sb2)=$&vh fall=1 td=27.150n
let d_sb2 = abs((f_sb2_s-tcf_s)-(r_sb2_s-tcr_s))*1e12
if d_sb2 > vdm
 let vdm = d_sb2
end
let x = (r_sb2_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "sb2: t_r in s $&x, t_f-t_r in ps $&d_sb2"
meas tran r_s3_s when v(s3)=$&vh fall=1 td=25.900n
meas tran f_s3_s when v(s3)=$&vh rise=1 td=27.150n
let d_s3 = abs((f_s3_s-tcf_s)-(r_s3_s-tcr_s))*1e12
if d_s3 > vdm
 let vdm = d_s3
end
let x = (r_s3_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "s3: t_r in s $&x, t_f-t_r in ps $&d_s3"
meas tran r_sb3_s when v(sb3)=$&vh rise=1 td=25.900n
meas tran f_sb3_s when v(sb3)=$&vh fall=1 td=27.150n
let d_sb3 = abs((f_sb3_s-tcf_s)-(r_sb3_s-tcr_s))*1e12
if d_sb3 > vdm
 let vdm = d_sb3
end
let x = (r_sb3_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "sb3: t_r in s $&x, t_f-t_r in ps $&d_sb3"
meas tran r_s4_s when v(s4)=$&vh fall=1 td=25.900n
meas tran f_s4_s when v(s4)=$&vh rise=1 td=27.150n
let d_s4 = abs((f_s4_s-tcf_s)-(r_s4_s-tcr_s))*1e12
if d_s4 > vdm
 let vdm = d_s4
end
let x = (r_s4_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "s4: t_r in s $&x, t_f-t_r in ps $&d_s4"
meas tran r_sb4_s when v(sb4)=$&vh rise=1 td=25.900n
meas tran f_sb4_s when v(sb4)=$&vh fall=1 td=27.150n
let d_sb4 = abs((f_sb4_s-tcf_s)-(r_sb4_s-tcr_s))*1e12
if d_sb4 > vdm
 let vdm = d_sb4
end
let x = (r_sb4_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "sb4: t_r in s $&x, t_f-t_r in ps $&d_sb4"
meas tran r_s5_s when v(s5)=$&vh fall=1 td=25.900n
meas tran f_s5_s when v(s5)=$&vh rise=1 td=27.150n
let d_s5 = abs((f_s5_s-tcf_s)-(r_s5_s-tcr_s))*1e12
if d_s5 > vdm
 let vdm = d_s5
end
let x = (r_s5_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "s5: t_r in s $&x, t_f-t_r in ps $&d_s5"
meas tran r_sb5_s when v(sb5)=$&vh rise=1 td=25.900n
meas tran f_sb5_s when v(sb5)=$&vh fall=1 td=27.150n
let d_sb5 = abs((f_sb5_s-tcf_s)-(r_sb5_s-tcr_s))*1e12
if d_sb5 > vdm
 let vdm = d_sb5
end
let x = (r_sb5_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "sb5: t_r in s $&x, t_f-t_r in ps $&d_sb5"
meas tran r_s6_s when v(s6)=$&vh fall=1 td=25.900n
meas tran f_s6_s when v(s6)=$&vh rise=1 td=27.150n
let d_s6 = abs((f_s6_s-tcf_s)-(r_s6_s-tcr_s))*1e12
if d_s6 > vdm
 let vdm = d_s6
end
let x = (r_s6_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "s6: t_r in s $&x, t_f-t_r in ps $&d_s6"
meas tran r_sb6_s when v(sb6)=$&vh rise=1 td=25.900n
meas tran f_sb6_s when v(sb6)=$&vh fall=1 td=27.150n
let d_sb6 = abs((f_sb6_s-tcf_s)-(r_sb6_s-tcr_s))*1e12
if d_sb6 > vdm
 let vdm = d_sb6
end
let x = (r_sb6_s-tcr_s)
if x > trmax
 let trmax = x
end
if x < trmin
 let trmin = x
end
echo "sb6: t_r in s $&x, t_f-t_r in ps $&d_sb6"
echo "vardelay_match_ps = $&vdm"
let skew = (trmax-trmin)*1e12
echo "var_skew_ps = $&skew"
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
meas tran iop_a avg i(vdd) from=11.0n to=41.0n
meas tran ipd_a avg i(vdd) from=48.5n to=58.5n
let idrv = -iop_a*1e6
let ipdu = -ipd_a*1e6
echo "idrv_ua = $&idrv"
echo "ipd_ua = $&ipdu"
.endc
.end
