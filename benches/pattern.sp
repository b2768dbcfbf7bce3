pattern: stile-clock worst cycles on transistors at 800 MHz, reset margin, code step and supply current
* sc_top driven by pattern sources, no sequencer; post script benches/pattern_post.py.
* states, one state ahead as the sequencer sends them (inputs change 0.1 ns after CLK rises):
* 50 off (62.5 ns: from uic the iref pin and the bias settle while powered down, as in use),
* 56 of start (VARI = LASTI = 1; 70 ns: V_REF settles within 0.5% 65 ns after PDB at slow),
* one lead-in (VARI = 0, LASTI = 1), then cycles
* (L, p), K = 63 - p: (3, 0) (4, 63) (5, 63) twice, the worst loop near 200 MHz; (4, 0) (4, 63)
* (4, 0) (4, 63) (4, 0) for the code step; (4, 21) (4, 42) (4, 63) (4, 0) for the current;
* (5, 63) (5, 0) (5, 63) (5, 0) (5, 63), the code step again with the crossing a state earlier.
* margin: the reset's deadline is the latest reset start that still settles CAP within 0.2 mV
* (0.1 lsb) of its reset level (CAP at the end of the longest reset, the switch holding it
* against the DAC) before the clock edge that opens the next VAR state, that is
* the edge less the settling time (RST rising to CAP within 0.2 mV, measured on the cycles
* whose reset settled) less the delay from outl, or from the half state, to RST. margin_ns is
* the least over cycles of the time from outl setting to that deadline.

.include ../spice/sc_top.spice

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
Vpdbi PDBIs 0 pwl(0.000n 0 61.650n 0 61.700n {vdd})
Rpdbi PDBIs PDBI 1k
Cpdbi PDBI 0 5f
Vvari VARIs 0 pwl(0.000n 0 61.650n 0 61.700n {vdd} 131.650n {vdd} 131.700n 0 132.900n 0 
+ 132.950n {vdd} 134.150n {vdd} 134.200n 0 136.650n 0 136.700n {vdd} 137.900n {vdd} 137.950n 0 
+ 141.650n 0 141.700n {vdd} 142.900n {vdd} 142.950n 0 147.900n 0 147.950n {vdd} 149.150n {vdd} 
+ 149.200n 0 151.650n 0 151.700n {vdd} 152.900n {vdd} 152.950n 0 156.650n 0 156.700n {vdd} 
+ 157.900n {vdd} 157.950n 0 162.900n 0 162.950n {vdd} 164.150n {vdd} 164.200n 0 167.900n 0 
+ 167.950n {vdd} 169.150n {vdd} 169.200n 0 172.900n 0 172.950n {vdd} 174.150n {vdd} 174.200n 0 
+ 177.900n 0 177.950n {vdd} 179.150n {vdd} 179.200n 0 182.900n 0 182.950n {vdd} 184.150n {vdd} 
+ 184.200n 0 187.900n 0 187.950n {vdd} 189.150n {vdd} 189.200n 0 192.900n 0 192.950n {vdd} 
+ 194.150n {vdd} 194.200n 0 197.900n 0 197.950n {vdd} 199.150n {vdd} 199.200n 0 202.900n 0 
+ 202.950n {vdd} 204.150n {vdd} 204.200n 0 207.900n 0 207.950n {vdd} 209.150n {vdd} 209.200n 0 
+ 214.150n 0 214.200n {vdd} 215.400n {vdd} 215.450n 0 220.400n 0 220.450n {vdd} 221.650n {vdd} 
+ 221.700n 0 226.650n 0 226.700n {vdd} 227.900n {vdd} 227.950n 0 232.900n 0 232.950n {vdd} 
+ 234.150n {vdd} 234.200n 0 239.150n 0 239.200n {vdd} 240.400n {vdd} 240.450n 0)
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlasti LASTIs 0 pwl(0.000n 0 61.650n 0 61.700n {vdd} 132.900n {vdd} 132.950n 0 135.400n 0 
+ 135.450n {vdd} 136.650n {vdd} 136.700n 0 140.400n 0 140.450n {vdd} 141.650n {vdd} 141.700n 0 
+ 146.650n 0 146.700n {vdd} 147.900n {vdd} 147.950n 0 150.400n 0 150.450n {vdd} 151.650n {vdd} 
+ 151.700n 0 155.400n 0 155.450n {vdd} 156.650n {vdd} 156.700n 0 161.650n 0 161.700n {vdd} 
+ 162.900n {vdd} 162.950n 0 166.650n 0 166.700n {vdd} 167.900n {vdd} 167.950n 0 171.650n 0 
+ 171.700n {vdd} 172.900n {vdd} 172.950n 0 176.650n 0 176.700n {vdd} 177.900n {vdd} 177.950n 0 
+ 181.650n 0 181.700n {vdd} 182.900n {vdd} 182.950n 0 186.650n 0 186.700n {vdd} 187.900n {vdd} 
+ 187.950n 0 191.650n 0 191.700n {vdd} 192.900n {vdd} 192.950n 0 196.650n 0 196.700n {vdd} 
+ 197.900n {vdd} 197.950n 0 201.650n 0 201.700n {vdd} 202.900n {vdd} 202.950n 0 206.650n 0 
+ 206.700n {vdd} 207.900n {vdd} 207.950n 0 212.900n 0 212.950n {vdd} 214.150n {vdd} 214.200n 0 
+ 219.150n 0 219.200n {vdd} 220.400n {vdd} 220.450n 0 225.400n 0 225.450n {vdd} 226.650n {vdd} 
+ 226.700n 0 231.650n 0 231.700n {vdd} 232.900n {vdd} 232.950n 0 237.900n 0 237.950n {vdd} 
+ 239.150n {vdd} 239.200n 0)
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
Vk5 K5s 0 pwl(0.000n 0 131.650n 0 131.700n {vdd} 136.650n {vdd} 136.700n 0 147.900n 0 
+ 147.950n {vdd} 151.650n {vdd} 151.700n 0 162.900n 0 162.950n {vdd} 167.900n {vdd} 167.950n 0 
+ 172.900n 0 172.950n {vdd} 177.900n {vdd} 177.950n 0 182.900n 0 182.950n {vdd} 192.900n {vdd} 
+ 192.950n 0 202.900n 0 202.950n {vdd} 207.900n {vdd} 207.950n 0 214.150n 0 214.200n {vdd} 
+ 220.400n {vdd} 220.450n 0 226.650n 0 226.700n {vdd} 232.900n {vdd} 232.950n 0 239.150n 0 
+ 239.200n {vdd})
Rk5 K5s K5 1k
Ck5 K5 0 5f
Vk4 K4s 0 pwl(0.000n 0 131.650n 0 131.700n {vdd} 136.650n {vdd} 136.700n 0 147.900n 0 
+ 147.950n {vdd} 151.650n {vdd} 151.700n 0 162.900n 0 162.950n {vdd} 167.900n {vdd} 167.950n 0 
+ 172.900n 0 172.950n {vdd} 177.900n {vdd} 177.950n 0 182.900n 0 182.950n {vdd} 187.900n {vdd} 
+ 187.950n 0 192.900n 0 192.950n {vdd} 197.900n {vdd} 197.950n 0 202.900n 0 202.950n {vdd} 
+ 207.900n {vdd} 207.950n 0 214.150n 0 214.200n {vdd} 220.400n {vdd} 220.450n 0 226.650n 0 
+ 226.700n {vdd} 232.900n {vdd} 232.950n 0 239.150n 0 239.200n {vdd})
Rk4 K4s K4 1k
Ck4 K4 0 5f
Vk3 K3s 0 pwl(0.000n 0 131.650n 0 131.700n {vdd} 136.650n {vdd} 136.700n 0 147.900n 0 
+ 147.950n {vdd} 151.650n {vdd} 151.700n 0 162.900n 0 162.950n {vdd} 167.900n {vdd} 167.950n 0 
+ 172.900n 0 172.950n {vdd} 177.900n {vdd} 177.950n 0 182.900n 0 182.950n {vdd} 192.900n {vdd} 
+ 192.950n 0 202.900n 0 202.950n {vdd} 207.900n {vdd} 207.950n 0 214.150n 0 214.200n {vdd} 
+ 220.400n {vdd} 220.450n 0 226.650n 0 226.700n {vdd} 232.900n {vdd} 232.950n 0 239.150n 0 
+ 239.200n {vdd})
Rk3 K3s K3 1k
Ck3 K3 0 5f
Vk2 K2s 0 pwl(0.000n 0 131.650n 0 131.700n {vdd} 136.650n {vdd} 136.700n 0 147.900n 0 
+ 147.950n {vdd} 151.650n {vdd} 151.700n 0 162.900n 0 162.950n {vdd} 167.900n {vdd} 167.950n 0 
+ 172.900n 0 172.950n {vdd} 177.900n {vdd} 177.950n 0 182.900n 0 182.950n {vdd} 187.900n {vdd} 
+ 187.950n 0 192.900n 0 192.950n {vdd} 197.900n {vdd} 197.950n 0 202.900n 0 202.950n {vdd} 
+ 207.900n {vdd} 207.950n 0 214.150n 0 214.200n {vdd} 220.400n {vdd} 220.450n 0 226.650n 0 
+ 226.700n {vdd} 232.900n {vdd} 232.950n 0 239.150n 0 239.200n {vdd})
Rk2 K2s K2 1k
Ck2 K2 0 5f
Vk1 K1s 0 pwl(0.000n 0 131.650n 0 131.700n {vdd} 136.650n {vdd} 136.700n 0 147.900n 0 
+ 147.950n {vdd} 151.650n {vdd} 151.700n 0 162.900n 0 162.950n {vdd} 167.900n {vdd} 167.950n 0 
+ 172.900n 0 172.950n {vdd} 177.900n {vdd} 177.950n 0 182.900n 0 182.950n {vdd} 192.900n {vdd} 
+ 192.950n 0 202.900n 0 202.950n {vdd} 207.900n {vdd} 207.950n 0 214.150n 0 214.200n {vdd} 
+ 220.400n {vdd} 220.450n 0 226.650n 0 226.700n {vdd} 232.900n {vdd} 232.950n 0 239.150n 0 
+ 239.200n {vdd})
Rk1 K1s K1 1k
Ck1 K1 0 5f
Vk0 K0s 0 pwl(0.000n 0 131.650n 0 131.700n {vdd} 136.650n {vdd} 136.700n 0 147.900n 0 
+ 147.950n {vdd} 151.650n {vdd} 151.700n 0 162.900n 0 162.950n {vdd} 167.900n {vdd} 167.950n 0 
+ 172.900n 0 172.950n {vdd} 177.900n {vdd} 177.950n 0 182.900n 0 182.950n {vdd} 187.900n {vdd} 
+ 187.950n 0 192.900n 0 192.950n {vdd} 197.900n {vdd} 197.950n 0 202.900n 0 202.950n {vdd} 
+ 207.900n {vdd} 207.950n 0 214.150n 0 214.200n {vdd} 220.400n {vdd} 220.450n 0 226.650n 0 
+ 226.700n {vdd} 232.900n {vdd} 232.950n 0 239.150n 0 239.200n {vdd})
Rk0 K0s K0 1k
Ck0 K0 0 5f

Xtop VDDA 0 IREF CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI OUT sc_top
* a clock buffer's input and its wire
Cout OUT 0 50f

.save v(CLK) v(OUT) v(xtop.cap) v(xtop.vref) v(xtop.rst) v(xtop.xdrv.outl) i(Vdda)
.control
* uic: every node inside starts at 0 V, as at power-up, since ngspice's operating
* point of the driver's many latches fails for some sizes
tran 5p 241.0n 0 10p uic
* VDDA over the four cycles of changing code, 189.075 to 209.075 ns
meas tran ivdda_a avg i(Vdda) from=189.075n to=209.075n
let iavdd = -ivdda_a*1e3
echo "iavdd_ma = $&iavdd"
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
