stile_seq d_cosim smoke: the Verilator library loads, starts and sends K = 63 - p at W = 86016
* Not a product bench: ideal digital stimulus, run from the project root by `make -C rtl smoke`.
* W = 86016 = 21 * 4096 (M = 4 + 21/64, MASH bits zero): p_n = 21 n mod 64, so the first eight
* cycles send K = 63 42 21 0 43 22 1 44 and last L = 4 4 4 5 4 4 5 4 states.

* clock 800 MHz, 50 ps edges; rst_n high at 20 ns (16 clocks low); en high at 22 ns
vclk clk 0 pulse(0 1.2 0.625n 50p 50p 0.575n 1.25n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n 1.2)
ven en 0 pwl(0 0 22n 0 22.05n 1.2)
aclk [clk rst_n en] [clk_d rst_n_d en_d] to_logic
.model to_logic adc_bridge(in_low=0.4 in_high=0.8 rise_delay=1p fall_delay=1p)

* W = 86016: bits 16, 14, 12 high; hold and kh low
aw1 w16_d one
aw2 w14_d one
aw3 w12_d one
aw0 zero_d zero
.model one d_pullup(load=0)
.model zero d_pulldown(load=0)

aseq [clk_d rst_n_d en_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d
+     zero_d w16_d zero_d w14_d zero_d w12_d
+     zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d]
+    [pdbi_d vari_d lasti_d k5_d k4_d k3_d k2_d k1_d k0_d] seq
.model seq d_cosim(simulation="build/cosim/stile_seq_cosim.so" delay=20p)

* outputs to analog: 50 ps edges, each through 1 kOhm into 5 fF
aout [pdbi_d vari_d lasti_d k5_d k4_d k3_d k2_d k1_d k0_d]
+    [pdbi_o vari_o lasti_o k5_o k4_o k3_o k2_o k1_o k0_o] to_volt
.model to_volt dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+                         t_rise=50p t_fall=50p)
rpdbi pdbi_o pdbi 1k
cpdbi pdbi 0 5f
rvari vari_o vari 1k
cvari vari 0 5f
rlasti lasti_o lasti 1k
clasti lasti 0 5f
rk5 k5_o k5 1k
ck5 k5 0 5f
rk4 k4_o k4 1k
ck4 k4 0 5f
rk3 k3_o k3 1k
ck3 k3 0 5f
rk2 k2_o k2 1k
ck2 k2 0 5f
rk1 k1_o k1 1k
ck1 k1 0 5f
rk0 k0_o k0 1k
ck0 k0 0 5f

.tran 5p 110n
.save v(pdbi) v(vari) v(lasti) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)

.control
set num_threads=1
run
compose kexp values 63 42 21 0 43 22 1 44
compose lexp values 4 4 4 5 4 4 5 4
let nbad = 0
* vari rise 1 is the START sequence; rise i + 2 opens cycle i
let i = 0
while i < 8
  let r = i + 2
  let r1 = i + 3
  * a failed measure keeps its old value: preset each result to -1, an invalid value
  let tv = -1
  let tn = -1
  let b5 = -1
  let b4 = -1
  let b3 = -1
  let b2 = -1
  let b1 = -1
  let b0 = -1
  meas tran tv when v(vari)=0.6 rise=$&r
  meas tran tn when v(vari)=0.6 rise=$&r1
  let ts = tv + 0.6n
  meas tran b5 find v(k5) at=$&ts
  meas tran b4 find v(k4) at=$&ts
  meas tran b3 find v(k3) at=$&ts
  meas tran b2 find v(k2) at=$&ts
  meas tran b1 find v(k1) at=$&ts
  meas tran b0 find v(k0) at=$&ts
  let bits = vector(6)
  let bits[0] = b0
  let bits[1] = b1
  let bits[2] = b2
  let bits[3] = b3
  let bits[4] = b4
  let bits[5] = b5
  * every bit at a clean level (not mid-swing, not the -1 of a failed measure)
  let nlevel = mean((bits lt -0.1) | ((bits gt 0.1) & (bits lt 1.1)))
  let kk = 32*(b5 gt 0.6) + 16*(b4 gt 0.6) + 8*(b3 gt 0.6) + 4*(b2 gt 0.6) + 2*(b1 gt 0.6) + (b0 gt 0.6)
  let ll = floor((tn - tv) / 1.25n + 0.5)
  let kwant = kexp[i]
  let lwant = lexp[i]
  echo smoke_cycle $&i: k = $&kk (expected $&kwant), L = $&ll (expected $&lwant)
  if (kk ne kwant) | (ll ne lwant) | (tv lt 0) | (tn lt 0) | (nlevel gt 0)
    let nbad = nbad + 1
  end
  let i = i + 1
end
let pdbi_end = -1
meas tran pdbi_end find v(pdbi) at=105n
if pdbi_end lt 0.6
  let nbad = nbad + 1
end
echo smoke_mismatches = $&nbad
if nbad eq 0
  echo smoke_result = pass
else
  echo smoke_result = fail
end
quit
.endc
.end
