model characterisation, transient: ramp start, var length, comparator delay at three ramp starts, out high time, on sc_top
* sc_top driven by pattern sources, no sequencer, from the start count's settled operating
* point (.ic on the flops and K latches, as the pattern bench starts). States as the sequencer
* sends them, one state ahead, changing 0.1 ns after CLK rises: one of start, a lead-in,
* then cycles (K, L) = (63, 4) (32, 5) (63, 4) (32, 4) (0, 5). The first brings the comparator
* to its running state; the second, third and fifth are measured, the last with L = 5, as its
* latest crossing misses the reset of L = 4 at ss_1v08_m20c (signoff/pending, pattern_margin).
* Each measured cycle comes 5.6 to 5.65 ns after the crossing before it, as in running near
* 180 MHz, so the three delays differ by the ramp's start alone: the delay also moves with the
* time since the last crossing, which the model does not take (notes/model-comparator-history.md). Xtop is the first kit device of the deck, as the blocks
* are in model/char_dc.sp, so that both decks draw the same mismatch sample.
* Prints, per measured cycle, the CLK edge that opens its VAR state, CAP crossing V_REF's
* settled level, OUTL and OUT rising, OUT falling, RST rising (each in ps after that edge), and
* the ramp's slope.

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

* pattern sources through 1 kOhm and 5 fF, as the sequencer's outputs
Vpdbi PDBIs 0 pwl(0.000n {vdd})
Rpdbi PDBIs PDBI 1k
Cpdbi PDBI 0 5f
Vvari VARIs 0 pwl(0.000n {vdd} 0.400n {vdd} 0.450n 0 1.650n 0 1.700n {vdd} 2.900n {vdd}
+ 2.950n 0 6.650n 0 6.700n {vdd} 7.900n {vdd} 7.950n 0 12.900n 0 12.950n {vdd} 14.150n {vdd}
+ 14.200n 0 17.900n 0 17.950n {vdd} 19.150n {vdd} 19.200n 0 22.900n 0 22.950n {vdd}
+ 24.150n {vdd} 24.200n 0 29.150n 0 29.200n {vdd})
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlasti LASTIs 0 pwl(0.000n {vdd} 1.650n {vdd} 1.700n 0 5.400n 0 5.450n {vdd} 6.650n {vdd}
+ 6.700n 0 11.650n 0 11.700n {vdd} 12.900n {vdd} 12.950n 0 16.650n 0 16.700n {vdd}
+ 17.900n {vdd} 17.950n 0 21.650n 0 21.700n {vdd} 22.900n {vdd} 22.950n 0 27.900n 0
+ 27.950n {vdd} 29.150n {vdd} 29.200n 0)
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
* K5 alone carries the last cycle's 32; K4..K0 one source, each line through its own 1 kOhm
* and 5 fF
Vk5 K5s 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 22.900n {vdd} 22.950n 0)
Rk5 K5s K5 1k
Ck5 K5 0 5f
Vk K4s 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 6.650n {vdd} 6.700n 0 12.900n 0 12.950n {vdd}
+ 17.900n {vdd} 17.950n 0)
Rk4 K4s K4 1k
Ck4 K4 0 5f
Rk3 K4s K3 1k
Ck3 K3 0 5f
Rk2 K4s K2 1k
Ck2 K2 0 5f
Rk1 K4s K1 1k
Ck1 K1 0 5f
Rk0 K4s K0 1k
Ck0 K0 0 5f

Xtop VDDA 0 IREF CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI OUT sc_top
* a clock buffer's input and its wire
Cout OUT 0 50f

.ic v(xtop.xdrv.xfv.s)=1.0 v(xtop.xdrv.xfv.sb)=0 v(xtop.xdrv.xfl.s)=1.0 v(xtop.xdrv.xfl.sb)=0
+ v(xtop.xdrv.xfp.s)=1.0 v(xtop.xdrv.xfp.sb)=0
+ v(xtop.xdrv.xk5.n)=1.0 v(xtop.xdrv.xk4.n)=1.0 v(xtop.xdrv.xk3.n)=1.0
+ v(xtop.xdrv.xk2.n)=1.0 v(xtop.xdrv.xk1.n)=1.0 v(xtop.xdrv.xk0.n)=1.0

.save v(VDDA) v(CLK) v(OUT) v(xtop.cap) v(xtop.vref) v(xtop.rst) v(xtop.xdrv.outl)
* klu solver: the default's figures in less time (notes/ci-time.md)
.option klu
.control
tran 5p 32.75n 0 20p
let vh = v(vdda)[0]/2
* V_REF settled: the start count holds it still, so its value at t = 0 is the op's
let vref0 = v(xtop.vref)[0]
let v50 = 0.5*vref0
let v90 = 0.9*vref0
* measured cycles K = 32, 63, 0: VAR opening at CLK 50% near 7.825, 14.075, 24.075 ns
meas tran tc_63 when v(CLK)=$&vh rise=1 td=13.85n
meas tran tc_0 when v(CLK)=$&vh rise=1 td=23.85n
meas tran tc_32 when v(CLK)=$&vh rise=1 td=7.6n
meas tran tx_63 when v(xtop.cap)=$&vref0 rise=1 td=tc_63
meas tran tx_0 when v(xtop.cap)=$&vref0 rise=1 td=tc_0
meas tran tx_32 when v(xtop.cap)=$&vref0 rise=1 td=tc_32
meas tran tl_63 when v(xtop.xdrv.outl)=$&vh rise=1 td=tc_63
meas tran tl_0 when v(xtop.xdrv.outl)=$&vh rise=1 td=tc_0
meas tran tl_32 when v(xtop.xdrv.outl)=$&vh rise=1 td=tc_32
meas tran to_63 when v(OUT)=$&vh rise=1 td=tc_63
meas tran to_0 when v(OUT)=$&vh rise=1 td=tc_0
meas tran to_32 when v(OUT)=$&vh rise=1 td=tc_32
meas tran tf_63 when v(OUT)=$&vh fall=1 td=to_63
meas tran tf_0 when v(OUT)=$&vh fall=1 td=to_0
meas tran tf_32 when v(OUT)=$&vh fall=1 td=to_32
meas tran tr_63 when v(xtop.rst)=$&vh rise=1 td=tc_63
* the all-on ramp's slope in the K = 0 cycle, from half to 0.9 of V_REF
meas tran t50_0 when v(xtop.cap)=$&v50 rise=1 td=tc_0
meas tran t90_0 when v(xtop.cap)=$&v90 rise=1 td=tc_0
let slope = 0.4*vref0/(t90_0 - t50_0)
let slope_vpns = slope*1e-9
echo "char_vref_v = $&vref0"
echo "char_slope_vpns = $&slope_vpns"
let ax_63 = (tx_63 - tc_63)*1e12
let ax_0 = (tx_0 - tc_0)*1e12
let ax_32 = (tx_32 - tc_32)*1e12
let al_63 = (tl_63 - tc_63)*1e12
let al_0 = (tl_0 - tc_0)*1e12
let al_32 = (tl_32 - tc_32)*1e12
let ao_63 = (to_63 - tc_63)*1e12
let ao_0 = (to_0 - tc_0)*1e12
let ao_32 = (to_32 - tc_32)*1e12
let af_63 = (tf_63 - tc_63)*1e12
let af_0 = (tf_0 - tc_0)*1e12
let af_32 = (tf_32 - tc_32)*1e12
let ar_63 = (tr_63 - tc_63)*1e12
echo "char_cross_63_ps = $&ax_63"
echo "char_cross_0_ps = $&ax_0"
echo "char_cross_32_ps = $&ax_32"
echo "char_outl_63_ps = $&al_63"
echo "char_outl_0_ps = $&al_0"
echo "char_outl_32_ps = $&al_32"
echo "char_rise_63_ps = $&ao_63"
echo "char_rise_0_ps = $&ao_0"
echo "char_rise_32_ps = $&ao_32"
echo "char_fall_63_ps = $&af_63"
echo "char_fall_0_ps = $&af_0"
echo "char_fall_32_ps = $&af_32"
echo "char_rst_63_ps = $&ar_63"
.endc
.end
