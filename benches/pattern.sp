pattern: stile-clock worst cycles on transistors at 800 MHz, reset margin, code step and supply current
* sc_top driven by pattern sources, no sequencer; post script benches/pattern_post.py.
* states, one state ahead as the sequencer sends them (inputs change 0.1 ns after CLK rises):
* four of start (VARI = LASTI = 1), one lead-in (VARI = 0, LASTI = 1), then cycles
* The operating point is the start count's own settled state: PDBI, VARI and LASTI high at
* t = 0, so the IREF pin, the bias lines and V_REF start where a long start count leaves them
* (the start count holds CAP at 0 and the DAC off CAP, so nothing in it moves but the clock).
* The flops' slaves and the K latches hold while CLK is low and VAR high, so their state at
* t = 0 is set by .ic: VAR = LAST = PDB = 1 (slave node s = Q), K = 0 (latch node n = NOT K).
* .ic holds them through the operating point (.nodeset did not: the slaves fell to 0) and takes
* no parameter, so a high is 1.0 V, a logic high at every corner.
* (L, p), K = 63 - p: (3, 0) (4, 63) (5, 63) twice, the worst loop near 200 MHz; (4, 0) (4, 63)
* (4, 0) (4, 63) (4, 0) for the code step; (4, 21) (4, 42) (4, 63) (4, 0) for the current.
* part = 1 stops after the first worst loop, for the mismatch samples.
* margin: the least time from OUTL setting to RST rising, over the cycles

.include ../spice/sc_top.spice
.param part=0
.csparam tend={part > 0 ? 22.5n : 83n}

Vdda VDDA 0 {vdd}
* off-chip reference: 10 uA Norton source on a supply node of its own
Vrefsup refsup 0 {vdd}
Iref refsup IREF 10u
Rref refsup IREF 10meg
Cref IREF 0 0.5p

* 800 MHz state clock, 50 ps edges through 50 Ohm, 50% rising at 0.325 ns + n x 1.25 ns
Vclks CLKs 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
Rclk CLKs CLK 50

* pattern sources through 1 kOhm and 5 fF, as the sequencer's outputs in synth
Vpdbi PDBIs 0 pwl(0.000n {vdd})
Rpdbi PDBIs PDBI 1k
Cpdbi PDBI 0 5f
Vvari VARIs 0 pwl(0.000n {vdd} 4.150n {vdd} 4.200n 0 5.400n 0 5.450n {vdd} 6.650n {vdd} 6.700n 0 9.150n 0
+ 9.200n {vdd} 10.400n {vdd} 10.450n 0 14.150n 0 14.200n {vdd} 15.400n {vdd} 15.450n 0
+ 20.400n 0 20.450n {vdd} 21.650n {vdd} 21.700n 0 24.150n 0 24.200n {vdd} 25.400n {vdd}
+ 25.450n 0 29.150n 0 29.200n {vdd} 30.400n {vdd} 30.450n 0 35.400n 0 35.450n {vdd}
+ 36.650n {vdd} 36.700n 0 40.400n 0 40.450n {vdd} 41.650n {vdd} 41.700n 0 45.400n 0
+ 45.450n {vdd} 46.650n {vdd} 46.700n 0 50.400n 0 50.450n {vdd} 51.650n {vdd} 51.700n 0
+ 55.400n 0 55.450n {vdd} 56.650n {vdd} 56.700n 0 60.400n 0 60.450n {vdd} 61.650n {vdd}
+ 61.700n 0 65.400n 0 65.450n {vdd} 66.650n {vdd} 66.700n 0 70.400n 0 70.450n {vdd}
+ 71.650n {vdd} 71.700n 0 75.400n 0 75.450n {vdd} 76.650n {vdd} 76.700n 0 80.400n 0
+ 80.450n {vdd} 81.650n {vdd} 81.700n 0 86.650n 0 86.700n {vdd} 87.900n {vdd} 87.950n 0
+ 92.900n 0 92.950n {vdd} 94.150n {vdd} 94.200n 0 99.150n 0 99.200n {vdd} 100.400n {vdd}
+ 100.450n 0 105.400n 0 105.450n {vdd} 106.650n {vdd} 106.700n 0 111.650n 0 111.700n {vdd}
+ 112.900n {vdd} 112.950n 0)
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlasti LASTIs 0 pwl(0.000n {vdd} 5.400n {vdd} 5.450n 0 7.900n 0 7.950n {vdd} 9.150n {vdd} 9.200n 0
+ 12.900n 0 12.950n {vdd} 14.150n {vdd} 14.200n 0 19.150n 0 19.200n {vdd} 20.400n {vdd}
+ 20.450n 0 22.900n 0 22.950n {vdd} 24.150n {vdd} 24.200n 0 27.900n 0 27.950n {vdd}
+ 29.150n {vdd} 29.200n 0 34.150n 0 34.200n {vdd} 35.400n {vdd} 35.450n 0 39.150n 0
+ 39.200n {vdd} 40.400n {vdd} 40.450n 0 44.150n 0 44.200n {vdd} 45.400n {vdd} 45.450n 0
+ 49.150n 0 49.200n {vdd} 50.400n {vdd} 50.450n 0 54.150n 0 54.200n {vdd} 55.400n {vdd}
+ 55.450n 0 59.150n 0 59.200n {vdd} 60.400n {vdd} 60.450n 0 64.150n 0 64.200n {vdd}
+ 65.400n {vdd} 65.450n 0 69.150n 0 69.200n {vdd} 70.400n {vdd} 70.450n 0 74.150n 0
+ 74.200n {vdd} 75.400n {vdd} 75.450n 0 79.150n 0 79.200n {vdd} 80.400n {vdd} 80.450n 0
+ 85.400n 0 85.450n {vdd} 86.650n {vdd} 86.700n 0 91.650n 0 91.700n {vdd} 92.900n {vdd}
+ 92.950n 0 97.900n 0 97.950n {vdd} 99.150n {vdd} 99.200n 0 104.150n 0 104.200n {vdd}
+ 105.400n {vdd} 105.450n 0 110.400n 0 110.450n {vdd} 111.650n {vdd} 111.700n 0)
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
Vk5 K5s 0 pwl(0.000n 0 4.150n 0 4.200n {vdd} 9.150n {vdd} 9.200n 0 20.400n 0 20.450n {vdd}
+ 24.150n {vdd} 24.200n 0 35.400n 0 35.450n {vdd} 40.400n {vdd} 40.450n 0 45.400n 0
+ 45.450n {vdd} 50.400n {vdd} 50.450n 0 55.400n 0 55.450n {vdd} 65.400n {vdd} 65.450n 0
+ 75.400n 0 75.450n {vdd} 80.400n {vdd} 80.450n 0 86.650n 0 86.700n {vdd} 92.900n {vdd}
+ 92.950n 0 99.150n 0 99.200n {vdd} 105.400n {vdd} 105.450n 0 111.650n 0 111.700n {vdd})
Rk5 K5s K5 1k
Ck5 K5 0 5f
Vk4 K4s 0 pwl(0.000n 0 4.150n 0 4.200n {vdd} 9.150n {vdd} 9.200n 0 20.400n 0 20.450n {vdd}
+ 24.150n {vdd} 24.200n 0 35.400n 0 35.450n {vdd} 40.400n {vdd} 40.450n 0 45.400n 0
+ 45.450n {vdd} 50.400n {vdd} 50.450n 0 55.400n 0 55.450n {vdd} 60.400n {vdd} 60.450n 0
+ 65.400n 0 65.450n {vdd} 70.400n {vdd} 70.450n 0 75.400n 0 75.450n {vdd} 80.400n {vdd}
+ 80.450n 0 86.650n 0 86.700n {vdd} 92.900n {vdd} 92.950n 0 99.150n 0 99.200n {vdd}
+ 105.400n {vdd} 105.450n 0 111.650n 0 111.700n {vdd})
Rk4 K4s K4 1k
Ck4 K4 0 5f
Vk3 K3s 0 pwl(0.000n 0 4.150n 0 4.200n {vdd} 9.150n {vdd} 9.200n 0 20.400n 0 20.450n {vdd}
+ 24.150n {vdd} 24.200n 0 35.400n 0 35.450n {vdd} 40.400n {vdd} 40.450n 0 45.400n 0
+ 45.450n {vdd} 50.400n {vdd} 50.450n 0 55.400n 0 55.450n {vdd} 65.400n {vdd} 65.450n 0
+ 75.400n 0 75.450n {vdd} 80.400n {vdd} 80.450n 0 86.650n 0 86.700n {vdd} 92.900n {vdd}
+ 92.950n 0 99.150n 0 99.200n {vdd} 105.400n {vdd} 105.450n 0 111.650n 0 111.700n {vdd})
Rk3 K3s K3 1k
Ck3 K3 0 5f
Vk2 K2s 0 pwl(0.000n 0 4.150n 0 4.200n {vdd} 9.150n {vdd} 9.200n 0 20.400n 0 20.450n {vdd}
+ 24.150n {vdd} 24.200n 0 35.400n 0 35.450n {vdd} 40.400n {vdd} 40.450n 0 45.400n 0
+ 45.450n {vdd} 50.400n {vdd} 50.450n 0 55.400n 0 55.450n {vdd} 60.400n {vdd} 60.450n 0
+ 65.400n 0 65.450n {vdd} 70.400n {vdd} 70.450n 0 75.400n 0 75.450n {vdd} 80.400n {vdd}
+ 80.450n 0 86.650n 0 86.700n {vdd} 92.900n {vdd} 92.950n 0 99.150n 0 99.200n {vdd}
+ 105.400n {vdd} 105.450n 0 111.650n 0 111.700n {vdd})
Rk2 K2s K2 1k
Ck2 K2 0 5f
Vk1 K1s 0 pwl(0.000n 0 4.150n 0 4.200n {vdd} 9.150n {vdd} 9.200n 0 20.400n 0 20.450n {vdd}
+ 24.150n {vdd} 24.200n 0 35.400n 0 35.450n {vdd} 40.400n {vdd} 40.450n 0 45.400n 0
+ 45.450n {vdd} 50.400n {vdd} 50.450n 0 55.400n 0 55.450n {vdd} 65.400n {vdd} 65.450n 0
+ 75.400n 0 75.450n {vdd} 80.400n {vdd} 80.450n 0 86.650n 0 86.700n {vdd} 92.900n {vdd}
+ 92.950n 0 99.150n 0 99.200n {vdd} 105.400n {vdd} 105.450n 0 111.650n 0 111.700n {vdd})
Rk1 K1s K1 1k
Ck1 K1 0 5f
Vk0 K0s 0 pwl(0.000n 0 4.150n 0 4.200n {vdd} 9.150n {vdd} 9.200n 0 20.400n 0 20.450n {vdd}
+ 24.150n {vdd} 24.200n 0 35.400n 0 35.450n {vdd} 40.400n {vdd} 40.450n 0 45.400n 0
+ 45.450n {vdd} 50.400n {vdd} 50.450n 0 55.400n 0 55.450n {vdd} 60.400n {vdd} 60.450n 0
+ 65.400n 0 65.450n {vdd} 70.400n {vdd} 70.450n 0 75.400n 0 75.450n {vdd} 80.400n {vdd}
+ 80.450n 0 86.650n 0 86.700n {vdd} 92.900n {vdd} 92.950n 0 99.150n 0 99.200n {vdd}
+ 105.400n {vdd} 105.450n 0 111.650n 0 111.700n {vdd})
Rk0 K0s K0 1k
Ck0 K0 0 5f


.ic v(xtop.xdrv.xfv.s)=1.0 v(xtop.xdrv.xfv.sb)=0 v(xtop.xdrv.xfl.s)=1.0 v(xtop.xdrv.xfl.sb)=0
+ v(xtop.xdrv.xfp.s)=1.0 v(xtop.xdrv.xfp.sb)=0
+ v(xtop.xdrv.xk5.n)=1.0 v(xtop.xdrv.xk4.n)=1.0 v(xtop.xdrv.xk3.n)=1.0
+ v(xtop.xdrv.xk2.n)=1.0 v(xtop.xdrv.xk1.n)=1.0 v(xtop.xdrv.xk0.n)=1.0

Xtop VDDA 0 IREF CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI OUT sc_top
* a clock buffer's input and its wire
Cout OUT 0 50f

.save v(CLK) v(OUT) v(xtop.cap) v(xtop.vref) v(xtop.rst) v(xtop.xdrv.outl) i(Vdda)
* klu solver: the default's figures in less time (notes/ci-time.md)
.option klu
.control
tran 5p $&tend 0 10p
* VDDA over the four cycles of changing code, 61.575 to 81.575 ns
if tend > 81.6e-9
  meas tran ivdda_a avg i(Vdda) from=61.575n to=81.575n
  let iavdd = -ivdda_a*1e3
  echo "iavdd_ma = $&iavdd"
end
set wr_singlescale
set wr_vecnames
let clk = v(CLK)
let out = v(OUT)
let cap = v(xtop.cap)
let vref = v(xtop.vref)
let rst = v(xtop.rst)
let outl = v(xtop.xdrv.outl)
wrdata pattern.dat clk out cap vref rst outl
.endc
.end
