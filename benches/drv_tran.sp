drv_tran: sc_drv at 800 MHz, start count, six four-state cycles, disable; out pulse widths, edges, start quiet and current
* codes 0, 63, 21, 42, 0, 0, the last with cmp 0.15 ns before rst; cmp is also held high
* for 2.5 ns inside the start count (out_edges_start, none is right); then disable and
* power-down with clk running
* loads: each s/sb line the gate of one pmos of w = 2^g x 0.5u, l = 0.13u (x 0.5u) carrying
* its group's current; rst an nmos switch w = 20u; pdb 10 ff; out 50 ff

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
