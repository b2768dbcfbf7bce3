pattern: stile-clock worst cycles on transistors at 800 MHz, reset margin, code step and supply current
* sc_top driven by pattern sources, no sequencer; post script benches/pattern_post.py.
* states, one state ahead as the sequencer sends them (inputs change 0.1 ns after CLK rises):
* two off (the operating point is taken powered down, so the iref pin is settled, as in use),
* 56 of start (VARI = LASTI = 1; 70 ns: V_REF settles within 0.5% 65 ns after PDB at slow),
* one lead-in (VARI = 0, LASTI = 1), then cycles
* (L, p), K = 63 - p: (3, 0) (4, 63) (5, 63) twice, the worst loop near 200 MHz; (4, 0) (4, 63)
* (4, 0) (4, 63) (4, 0) for the code step; (4, 21) (4, 42) (4, 63) (4, 0) for the current.
* part = 1 stops after the first worst loop, for the mismatch samples.
* margin: the reset's deadline is the latest reset start that still settles CAP within 0.2 mV
* (0.1 lsb) of its reset level (CAP at the end of the longest reset, the switch holding it
* against the DAC) before the clock edge that opens the next VAR state, that is
* the edge less the settling time (RST rising to CAP within 0.2 mV, measured on the cycles
* whose reset settled) less the delay from outl, or from the half state, to RST. margin_ns is
* the least over cycles of the time from outl setting to that deadline.

.include ../spice/sc_top.spice
.param part=0
.csparam tend={part > 0 ? 90n : 150.5n}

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
Vpdbi PDBIs 0 pwl(0.000n 0 1.650n 0 1.700n {vdd})
Rpdbi PDBIs PDBI 1k
Cpdbi PDBI 0 5f
Vvari VARIs 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 71.650n {vdd} 71.700n 0 72.900n 0 
+ 72.950n {vdd} 74.150n {vdd} 74.200n 0 76.650n 0 76.700n {vdd} 77.900n {vdd} 77.950n 0 
+ 81.650n 0 81.700n {vdd} 82.900n {vdd} 82.950n 0 87.900n 0 87.950n {vdd} 89.150n {vdd} 
+ 89.200n 0 91.650n 0 91.700n {vdd} 92.900n {vdd} 92.950n 0 96.650n 0 96.700n {vdd} 
+ 97.900n {vdd} 97.950n 0 102.900n 0 102.950n {vdd} 104.150n {vdd} 104.200n 0 107.900n 0 
+ 107.950n {vdd} 109.150n {vdd} 109.200n 0 112.900n 0 112.950n {vdd} 114.150n {vdd} 114.200n 0 
+ 117.900n 0 117.950n {vdd} 119.150n {vdd} 119.200n 0 122.900n 0 122.950n {vdd} 124.150n {vdd} 
+ 124.200n 0 127.900n 0 127.950n {vdd} 129.150n {vdd} 129.200n 0 132.900n 0 132.950n {vdd} 
+ 134.150n {vdd} 134.200n 0 137.900n 0 137.950n {vdd} 139.150n {vdd} 139.200n 0 142.900n 0 
+ 142.950n {vdd} 144.150n {vdd} 144.200n 0 147.900n 0 147.950n {vdd} 149.150n {vdd} 149.200n 0 
+ 154.150n 0 154.200n {vdd} 155.400n {vdd} 155.450n 0 160.400n 0 160.450n {vdd} 161.650n {vdd} 
+ 161.700n 0 166.650n 0 166.700n {vdd} 167.900n {vdd} 167.950n 0 172.900n 0 172.950n {vdd} 
+ 174.150n {vdd} 174.200n 0 179.150n 0 179.200n {vdd} 180.400n {vdd} 180.450n 0)
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlasti LASTIs 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 72.900n {vdd} 72.950n 0 75.400n 0 
+ 75.450n {vdd} 76.650n {vdd} 76.700n 0 80.400n 0 80.450n {vdd} 81.650n {vdd} 81.700n 0 
+ 86.650n 0 86.700n {vdd} 87.900n {vdd} 87.950n 0 90.400n 0 90.450n {vdd} 91.650n {vdd} 
+ 91.700n 0 95.400n 0 95.450n {vdd} 96.650n {vdd} 96.700n 0 101.650n 0 101.700n {vdd} 
+ 102.900n {vdd} 102.950n 0 106.650n 0 106.700n {vdd} 107.900n {vdd} 107.950n 0 111.650n 0 
+ 111.700n {vdd} 112.900n {vdd} 112.950n 0 116.650n 0 116.700n {vdd} 117.900n {vdd} 117.950n 0 
+ 121.650n 0 121.700n {vdd} 122.900n {vdd} 122.950n 0 126.650n 0 126.700n {vdd} 127.900n {vdd} 
+ 127.950n 0 131.650n 0 131.700n {vdd} 132.900n {vdd} 132.950n 0 136.650n 0 136.700n {vdd} 
+ 137.900n {vdd} 137.950n 0 141.650n 0 141.700n {vdd} 142.900n {vdd} 142.950n 0 146.650n 0 
+ 146.700n {vdd} 147.900n {vdd} 147.950n 0 152.900n 0 152.950n {vdd} 154.150n {vdd} 154.200n 0 
+ 159.150n 0 159.200n {vdd} 160.400n {vdd} 160.450n 0 165.400n 0 165.450n {vdd} 166.650n {vdd} 
+ 166.700n 0 171.650n 0 171.700n {vdd} 172.900n {vdd} 172.950n 0 177.900n 0 177.950n {vdd} 
+ 179.150n {vdd} 179.200n 0)
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
Vk5 K5s 0 pwl(0.000n 0 71.650n 0 71.700n {vdd} 76.650n {vdd} 76.700n 0 87.900n 0 
+ 87.950n {vdd} 91.650n {vdd} 91.700n 0 102.900n 0 102.950n {vdd} 107.900n {vdd} 107.950n 0 
+ 112.900n 0 112.950n {vdd} 117.900n {vdd} 117.950n 0 122.900n 0 122.950n {vdd} 132.900n {vdd} 
+ 132.950n 0 142.900n 0 142.950n {vdd} 147.900n {vdd} 147.950n 0 154.150n 0 154.200n {vdd} 
+ 160.400n {vdd} 160.450n 0 166.650n 0 166.700n {vdd} 172.900n {vdd} 172.950n 0 179.150n 0 
+ 179.200n {vdd})
Rk5 K5s K5 1k
Ck5 K5 0 5f
Vk4 K4s 0 pwl(0.000n 0 71.650n 0 71.700n {vdd} 76.650n {vdd} 76.700n 0 87.900n 0 
+ 87.950n {vdd} 91.650n {vdd} 91.700n 0 102.900n 0 102.950n {vdd} 107.900n {vdd} 107.950n 0 
+ 112.900n 0 112.950n {vdd} 117.900n {vdd} 117.950n 0 122.900n 0 122.950n {vdd} 127.900n {vdd} 
+ 127.950n 0 132.900n 0 132.950n {vdd} 137.900n {vdd} 137.950n 0 142.900n 0 142.950n {vdd} 
+ 147.900n {vdd} 147.950n 0 154.150n 0 154.200n {vdd} 160.400n {vdd} 160.450n 0 166.650n 0 
+ 166.700n {vdd} 172.900n {vdd} 172.950n 0 179.150n 0 179.200n {vdd})
Rk4 K4s K4 1k
Ck4 K4 0 5f
Vk3 K3s 0 pwl(0.000n 0 71.650n 0 71.700n {vdd} 76.650n {vdd} 76.700n 0 87.900n 0 
+ 87.950n {vdd} 91.650n {vdd} 91.700n 0 102.900n 0 102.950n {vdd} 107.900n {vdd} 107.950n 0 
+ 112.900n 0 112.950n {vdd} 117.900n {vdd} 117.950n 0 122.900n 0 122.950n {vdd} 132.900n {vdd} 
+ 132.950n 0 142.900n 0 142.950n {vdd} 147.900n {vdd} 147.950n 0 154.150n 0 154.200n {vdd} 
+ 160.400n {vdd} 160.450n 0 166.650n 0 166.700n {vdd} 172.900n {vdd} 172.950n 0 179.150n 0 
+ 179.200n {vdd})
Rk3 K3s K3 1k
Ck3 K3 0 5f
Vk2 K2s 0 pwl(0.000n 0 71.650n 0 71.700n {vdd} 76.650n {vdd} 76.700n 0 87.900n 0 
+ 87.950n {vdd} 91.650n {vdd} 91.700n 0 102.900n 0 102.950n {vdd} 107.900n {vdd} 107.950n 0 
+ 112.900n 0 112.950n {vdd} 117.900n {vdd} 117.950n 0 122.900n 0 122.950n {vdd} 127.900n {vdd} 
+ 127.950n 0 132.900n 0 132.950n {vdd} 137.900n {vdd} 137.950n 0 142.900n 0 142.950n {vdd} 
+ 147.900n {vdd} 147.950n 0 154.150n 0 154.200n {vdd} 160.400n {vdd} 160.450n 0 166.650n 0 
+ 166.700n {vdd} 172.900n {vdd} 172.950n 0 179.150n 0 179.200n {vdd})
Rk2 K2s K2 1k
Ck2 K2 0 5f
Vk1 K1s 0 pwl(0.000n 0 71.650n 0 71.700n {vdd} 76.650n {vdd} 76.700n 0 87.900n 0 
+ 87.950n {vdd} 91.650n {vdd} 91.700n 0 102.900n 0 102.950n {vdd} 107.900n {vdd} 107.950n 0 
+ 112.900n 0 112.950n {vdd} 117.900n {vdd} 117.950n 0 122.900n 0 122.950n {vdd} 132.900n {vdd} 
+ 132.950n 0 142.900n 0 142.950n {vdd} 147.900n {vdd} 147.950n 0 154.150n 0 154.200n {vdd} 
+ 160.400n {vdd} 160.450n 0 166.650n 0 166.700n {vdd} 172.900n {vdd} 172.950n 0 179.150n 0 
+ 179.200n {vdd})
Rk1 K1s K1 1k
Ck1 K1 0 5f
Vk0 K0s 0 pwl(0.000n 0 71.650n 0 71.700n {vdd} 76.650n {vdd} 76.700n 0 87.900n 0 
+ 87.950n {vdd} 91.650n {vdd} 91.700n 0 102.900n 0 102.950n {vdd} 107.900n {vdd} 107.950n 0 
+ 112.900n 0 112.950n {vdd} 117.900n {vdd} 117.950n 0 122.900n 0 122.950n {vdd} 127.900n {vdd} 
+ 127.950n 0 132.900n 0 132.950n {vdd} 137.900n {vdd} 137.950n 0 142.900n 0 142.950n {vdd} 
+ 147.900n {vdd} 147.950n 0 154.150n 0 154.200n {vdd} 160.400n {vdd} 160.450n 0 166.650n 0 
+ 166.700n {vdd} 172.900n {vdd} 172.950n 0 179.150n 0 179.200n {vdd})
Rk0 K0s K0 1k
Ck0 K0 0 5f

Xtop VDDA 0 IREF CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI OUT sc_top
* a clock buffer's input and its wire
Cout OUT 0 50f

.save v(CLK) v(OUT) v(xtop.cap) v(xtop.vref) v(xtop.rst) v(xtop.xdrv.outl) i(Vdda)
.control
tran 5p $&tend 0 10p
* VDDA over the four cycles of changing code, 129.075 to 149.075 ns
if tend > 149.1e-9
  meas tran ivdda_a avg i(Vdda) from=129.075n to=149.075n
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
