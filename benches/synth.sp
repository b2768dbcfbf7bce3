synth: whole stile-clock synthesizer on transistors, sequencer in verilator through d_cosim, word {word}, en then 38 output cycles
* the sequencer is held in logic reset for 15 ns while the ip is off; en rises at 17 ns,
* between clock edges, and every figure counts from en's edge (benches/synth_post.py)
.include ../spice/sc_top.spice
.param word=116508
.param m_ratio={4 + word/262144}
.param t_en=17n
* en, two synchroniser flops, 24 start states and a lead-in, then 38 cycles: the window
* ends at period 35
.param tstop={t_en + 28*1.25n + 38*m_ratio*1.25n}

Vdda VDDA 0 {vdd}
* off-chip 10 ua reference, a norton source on a supply of its own
Vrefsup refsup 0 {vdd}
Iref refsup IREF 10u
Rref_out refsup IREF 10meg
Cref_pin IREF 0 0.5p
* 800 mhz state clock, 50 ps edges through 50 ohm
Vclk clk_src 0 PULSE(0 {vdd} 0.3125n 50p 50p 575p 1.25n)
Rclk clk_src CLK 50
* logic reset and enable pins
Vrstn rstn_a 0 PWL(0 0 15n 0 15.05n {vddd})
Ven en_a 0 PWL(0 0 {t_en} 0 {t_en+50p} {vddd})
* code-hold off
Vhold hold_a 0 0
Vkh5 kh5_a 0 0
Vkh4 kh4_a 0 0
Vkh3 kh3_a 0 0
Vkh2 kh2_a 0 0
Vkh1 kh1_a 0 0
Vkh0 kh0_a 0 0
* frequency word, one static level a bit
Vw17 w17_a 0 {vddd*(floor(word/131072) - 2*floor(word/262144))}
Vw16 w16_a 0 {vddd*(floor(word/65536) - 2*floor(word/131072))}
Vw15 w15_a 0 {vddd*(floor(word/32768) - 2*floor(word/65536))}
Vw14 w14_a 0 {vddd*(floor(word/16384) - 2*floor(word/32768))}
Vw13 w13_a 0 {vddd*(floor(word/8192) - 2*floor(word/16384))}
Vw12 w12_a 0 {vddd*(floor(word/4096) - 2*floor(word/8192))}
Vw11 w11_a 0 {vddd*(floor(word/2048) - 2*floor(word/4096))}
Vw10 w10_a 0 {vddd*(floor(word/1024) - 2*floor(word/2048))}
Vw9 w9_a 0 {vddd*(floor(word/512) - 2*floor(word/1024))}
Vw8 w8_a 0 {vddd*(floor(word/256) - 2*floor(word/512))}
Vw7 w7_a 0 {vddd*(floor(word/128) - 2*floor(word/256))}
Vw6 w6_a 0 {vddd*(floor(word/64) - 2*floor(word/128))}
Vw5 w5_a 0 {vddd*(floor(word/32) - 2*floor(word/64))}
Vw4 w4_a 0 {vddd*(floor(word/16) - 2*floor(word/32))}
Vw3 w3_a 0 {vddd*(floor(word/8) - 2*floor(word/16))}
Vw2 w2_a 0 {vddd*(floor(word/4) - 2*floor(word/8))}
Vw1 w1_a 0 {vddd*(floor(word/2) - 2*floor(word/4))}
Vw0 w0_a 0 {vddd*(word - 2*floor(word/2))}

* sequencer, built by make into build/cosim; every xspice delay is set (the default is
* 1 ns): 1 ps into the logic, 100 ps clock to output as a flop's
Ain [CLK rstn_a en_a hold_a kh5_a kh4_a kh3_a kh2_a kh1_a kh0_a w17_a w16_a w15_a w14_a w13_a
+ w12_a w11_a w10_a w9_a w8_a w7_a w6_a w5_a w4_a w3_a w2_a w1_a w0_a]
+ [clk_d rstn_d en_d hold_d kh5_d kh4_d kh3_d kh2_d kh1_d kh0_d w17_d w16_d w15_d w14_d w13_d
+ w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] seq_in
Aseq [clk_d rstn_d en_d hold_d kh5_d kh4_d kh3_d kh2_d kh1_d kh0_d w17_d w16_d w15_d w14_d w13_d
+ w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ [pdbi_d vari_d lasti_d k5_d k4_d k3_d k2_d k1_d k0_d] stile_seq
Aout [pdbi_d vari_d lasti_d k5_d k4_d k3_d k2_d k1_d k0_d] [pdbi_s vari_s lasti_s k5_s k4_s k3_s
+ k2_s k1_s k0_s] seq_out
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model stile_seq d_cosim(simulation="$ROOT/build/cosim/stile_seq_cosim.so" delay=100p)
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=50p t_fall=50p)
* each sequencer output through 1 kohm and 5 ff, a standard cell and its wire
Rpdbi pdbi_s PDBI 1k
Cpdbi PDBI 0 5f
Rvari vari_s VARI 1k
Cvari VARI 0 5f
Rlasti lasti_s LASTI 1k
Clasti LASTI 0 5f
Rk5 k5_s K5 1k
Ck5 K5 0 5f
Rk4 k4_s K4 1k
Ck4 K4 0 5f
Rk3 k3_s K3 1k
Ck3 K3 0 5f
Rk2 k2_s K2 1k
Ck2 K2 0 5f
Rk1 k1_s K1 1k
Ck1 K1 0 5f
Rk0 k0_s K0 1k
Ck0 K0 0 5f

Xtop VDDA 0 IREF CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI OUT sc_top
* out drives a clock buffer's input and its wire
Cout OUT 0 50f

.save v(out) v(en_a) v(lasti_s) v(k5_s) v(k4_s) v(k3_s) v(k2_s) v(k1_s) v(k0_s) i(vdda)
+ v(xtop.rst) v(xtop.xdrv.outl) v(xtop.vref)
* steps of at most 20 ps, reltol 1e-3 and klu, after signoff's options; xspice's bridges
* would cut trtol to 1 for the whole circuit, and xtrtol keeps the default of 7. Each
* setting was judged on the rows' figures (notes/synth-ci-time.md, notes/ci-time.md)
.tran 10p {tstop} 0 20p
.option reltol=1e-3 klu
.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let en = v(en_a)
let lasti_s = v(lasti_s)
let k5_s = v(k5_s)
let k4_s = v(k4_s)
let k3_s = v(k3_s)
let k2_s = v(k2_s)
let k1_s = v(k1_s)
let k0_s = v(k0_s)
let ivdda = i(vdda)
let rst = v(xtop.rst)
let outl = v(xtop.xdrv.outl)
let vref = v(xtop.vref)
wrdata synth.dat out en lasti_s k5_s k4_s k3_s k2_s k1_s k0_s ivdda rst outl vref
.endc
.end
