edge_code: comparator delay from CAP crossing V_REF to OUTL over 16 phase codes, and the crossing's step error, on sc_top with the DAC switching
* sc_top driven by pattern sources, no sequencer, from the start count's settled operating
* point (.ic on the flops and K latches, as model/char_tran.sp). States as the sequencer sends
* them, one state ahead, changing 0.1 ns after CLK rises: one of start, a lead-in, then 33
* cycles of L = 5. The codes rise p = 0 4 8 13 17 21 26 31 32 37 42 46 50 55 59 63 (K = 63 - p),
* each for two cycles, p = 0 for three, and the second cycle of each code is measured: its
* crossing comes 5 T after the crossing before it, and the one before that about 5 T earlier
* again, since the delay moves with the times of the last crossings (V_REF's recovery,
* notes/model-comparator-history.md).
* The crossing is CAP through V_REF's settled level, v(xtop.vref) at t = 0 (the start count
* holds it still), as the model's characterisation takes it, so V_REF's movement at the
* crossing counts in the delay; the delay against V_REF as it is at the crossing is printed
* beside it.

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
* VARI and LASTI: the start and lead-in, in series with the cycles' pulses every 5 states
Vvaris VARIs vari0 pwl(0.000n {vdd} 0.400n {vdd} 0.450n 0)
Vvaric vari0 0 pulse(0 {vdd} 1.650n 50p 50p 1.200n 6.250n)
Rvari VARIs VARI 1k
Cvari VARI 0 5f
Vlastis LASTIs lasti0 pwl(0.000n {vdd} 1.650n {vdd} 1.700n 0)
Vlastic lasti0 0 pulse(0 {vdd} 6.650n 50p 50p 1.200n 6.250n)
Rlasti LASTIs LASTI 1k
Clasti LASTI 0 5f
* K with VARI of the first cycle of each code
Vk5 K5s 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 107.900n {vdd} 107.950n 0)
Rk5 K5s K5 1k
Ck5 K5 0 5f
Vk4 K4s 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 57.900n {vdd} 57.950n 0 107.900n 0 107.950n {vdd}
+ 157.900n {vdd} 157.950n 0)
Rk4 K4s K4 1k
Ck4 K4 0 5f
Vk3 K3s 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 32.900n {vdd} 32.950n 0 57.900n 0 57.950n {vdd}
+ 82.900n {vdd} 82.950n 0 107.900n 0 107.950n {vdd} 132.900n {vdd} 132.950n 0 157.900n 0
+ 157.950n {vdd} 182.900n {vdd} 182.950n 0)
Rk3 K3s K3 1k
Ck3 K3 0 5f
Vk2 K2s 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 20.400n {vdd} 20.450n 0 32.900n 0 32.950n {vdd}
+ 45.400n {vdd} 45.450n 0 57.900n 0 57.950n {vdd} 70.400n {vdd} 70.450n 0 82.900n 0
+ 82.950n {vdd} 95.400n {vdd} 95.450n 0 107.900n 0 107.950n {vdd} 120.400n {vdd} 120.450n 0
+ 132.900n 0 132.950n {vdd} 145.400n {vdd} 145.450n 0 157.900n 0 157.950n {vdd} 170.400n {vdd}
+ 170.450n 0 182.900n 0 182.950n {vdd} 195.400n {vdd} 195.450n 0)
Rk2 K2s K2 1k
Ck2 K2 0 5f
Vk1 K1s 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 82.900n {vdd} 82.950n 0 107.900n 0 107.950n {vdd}
+ 132.900n {vdd} 132.950n 0)
Rk1 K1s K1 1k
Ck1 K1 0 5f
Vk0 K0s 0 pwl(0.000n 0 1.650n 0 1.700n {vdd} 45.400n {vdd} 45.450n 0 82.900n 0 82.950n {vdd}
+ 95.400n {vdd} 95.450n 0 107.900n 0 107.950n {vdd} 120.400n {vdd} 120.450n 0 132.900n 0
+ 132.950n {vdd} 170.400n {vdd} 170.450n 0)
Rk0 K0s K0 1k
Ck0 K0 0 5f

Xtop VDDA 0 IREF CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI OUT sc_top
* a clock buffer's input and its wire
Cout OUT 0 50f

.ic v(xtop.xdrv.xfv.s)=1.0 v(xtop.xdrv.xfv.sb)=0 v(xtop.xdrv.xfl.s)=1.0 v(xtop.xdrv.xfl.sb)=0
+ v(xtop.xdrv.xfp.s)=1.0 v(xtop.xdrv.xfp.sb)=0
+ v(xtop.xdrv.xk5.n)=1.0 v(xtop.xdrv.xk4.n)=1.0 v(xtop.xdrv.xk3.n)=1.0
+ v(xtop.xdrv.xk2.n)=1.0 v(xtop.xdrv.xk1.n)=1.0 v(xtop.xdrv.xk0.n)=1.0

.option klu
.save v(VDDA) v(CLK) v(xtop.cap) v(xtop.vref) v(xtop.xdrv.outl)
.control
tran 5p 209.075n 0 20p
let vh = v(vdda)[0]/2
let vref0 = v(xtop.vref)[0]
let ncode = 16
let td = vector(ncode)
let tdv = vector(ncode)
let err = vector(ncode)
let vrx = vector(ncode)
let j = 0
* measured cycle j opens on the CLK edge near 2.825 ns + (2 j + 2) x 6.25 ns
foreach p 0 4 8 13 17 21 26 31 32 37 42 46 50 55 59 63
  let tstart = 2.625e-9 + (2*j + 2)*6.25e-9
  let tc = -1
  let tx = -1
  let tv = -1
  let tl = -1
  meas tran tc when v(clk)=$&vh rise=1 td=$&tstart
  meas tran tx when v(xtop.cap)=$&vref0 rise=1 td=$&tc
  meas tran tv when v(xtop.cap)=v(xtop.vref) rise=1 td=$&tc
  meas tran tl when v(xtop.xdrv.outl)=$&vh rise=1 td=$&tc
  meas tran vx find v(xtop.vref) at=$&tx
  if tc < tstart or tx < tc or tv < tc or tl < tx or tl < tv or tl > tc + 5.625e-9
    echo "edge_code: no crossing or no OUTL before RST in the cycle of p = $p"
    quit 1
  end
  let td[j] = (tl - tx)*1e12
  let tdv[j] = (tl - tv)*1e12
  let err[j] = (tx - tc - ($p + 1)*1.25e-9/64)*1e12
  let vrx[j] = (vx - vref0)*1e3
  let k = 63 - $p
  let a = td[j]
  let b = tdv[j]
  let c = err[j]
  let d = vrx[j]
  echo "code p $p K $&k: td $&a ps, against V_REF as it is $&b ps, crossing less (p + 1) T/64 $&c ps, V_REF at the crossing less settled $&d mV"
  let j = j + 1
end
let td_code_spread_ps = vecmax(td) - vecmin(td)
let td_mean_ps = mean(td)
let td_vref_as_is_spread_ps = vecmax(tdv) - vecmin(tdv)
let cross_step_err_ps = vecmax(err - mean(err)) - vecmin(err - mean(err))
let vref_cross_spread_mv = vecmax(vrx) - vecmin(vrx)
echo "vref_settled_v = $&vref0"
echo "td_code_spread_ps = $&td_code_spread_ps"
echo "td_mean_ps = $&td_mean_ps"
echo "td_vref_as_is_spread_ps = $&td_vref_as_is_spread_ps"
echo "vref_cross_spread_mv = $&vref_cross_spread_mv"
echo "cross_step_err_ps = $&cross_step_err_ps"
.endc
.end
