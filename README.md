# stile-clock

stile-clock is a fractional clock synthesizer IP on IHP SG13G2. It takes an 800 MHz state
clock and gives any output clock from 160 to 200 MHz,

    f_out = 800 MHz / M,   M = 4 + W / 2^18,

and hops between frequency words within a few output cycles, so that power-gated tiles can
change clock without a PLL relock. Each output edge is placed by sigma-delta phase
interpolation with dual-slope integration on one 0.9 pF capacitor: a binary PMOS DAC charges
the capacitor with K units of 1.5 uA for one state period, then with all 64 units until a
comparator crosses V_REF, so the edge lands (p + 1)·T/64 after its clock edge plus a constant.
A SystemVerilog sequencer (phase accumulator, pipelined MASH 1-1, four-state controller)
runs in ngspice through Verilator and d_cosim. All analog devices are sg13_lv transistors,
cap_cmim and rppd, hand-written SPICE, at 1.08 to 1.32 V and -20 to 85 C.

This is the first circuit (step 1 of the plan): every block as first-cut transistors, the
whole synthesizer working at typical. Corners, mismatch, the drawn core, the real-number
model, code-hold and the sequencer's flow come next; signoff/pending lists all of it.

## Block diagram

```
                   W[17:0]   EN  rst_n
                      |       |    |
   CLK 800 MHz --+--> stile_seq (SystemVerilog; Verilator + d_cosim in the benches)
                 |      accumulator 18 b -> k = acc[17:12]; MASH 1-1 on acc[11:0] -> dither c2
                 |      p = P mod 64, L = 4 + wraps (3..6); controller VAR CST CST2 (+extra) RST
                 |      outputs one state ahead: PDBI VARI LASTI K[5:0] = 63 - p
                 |          |  (each through 1 kOhm and 5 fF)
                 |          v
                 +----> sc_drv  flops on CLK (VAR, LAST, PDB) behind a glitch-free clock gate,
                        |       K latches (closed while VAR), group gates S/SB, RST, OUTL latch,
                        |       self-timed OUT pulse  ------------------------------------> OUT
                        | S6..S0 SB6..SB0   RST                       PDB        ^ CMP
                        v                    v                         |         |
   IREF 10 uA -> sc_bias --VBP VBPC--> sc_core: 64 PMOS units (1,2,4,8,16,32 + X),  sc_comp:
                   |  \                cascode + steering pair per group,           PMOS pair,
                   |   VBN ---------------------------------------------------->    mirror load,
                   |                    0.9 pF cap_cmim, NMOS reset --CAP-------->   inverter
                   +--VBP VBPC--> sc_vref: 6 units into rppd (0.213 V), 0.15 pF --VREF-->
```

## Results

From `signoff run signoff/stile_clock.toml` in .ci/run on the commit that carries this
README (its spec/table.md, all figures from the schematic blocks: no layout is drawn yet, and
no model exists yet). "met" and "missed" are signoff's verdicts on the schematic.

| row | limit | result | where (worst) | source | status |
|---|---|---|---|---|---|
| function_tt: mean f over periods 21 to 44, each test word | at most 500 ppm | 166.2 / 372.6 / 257.3 ppm (86016 / 172032 / 116508) | tt_1v20_27c | schematic | met |
| fout_accuracy: the same at every corner | at most 500 ppm | tt as above; ff 49.3 / 217.5 / 204.4; ss edges lost (1e6 by the edge check) | ss_1v08_m20c | schematic | missed, pending |
| dac_inl: worst of 20 mismatch samples | at most 1 LSB | 0.251 LSB | tt, sample 6 | schematic | met |
| wakeup: from EN to the end of the first good period, over M·T | at most 20 cycles | tt 10.28 / 10.77, ff 9.15 / 8.64 (86016 / 172032); ss 1000 / 49.98 | ss_1v08_m20c | schematic | missed, pending |
| supply_current at 200 MHz | at most 0.65 mA | 0.583 mA | tt, word 0 | schematic | met |
| powerdown_current, clock running | at most 3 uA | 0.688 uA | ff_1v32_85c | schematic | met |
| spur, spur_stretch (model) | -36 / -45 dBc | not measured | | model not built | pending |
| model_agreement | at most 0.2% | not measured | | model not built | pending |
| comparator_jitter (stretch), estimate from .noise | at most 1 ps rms | 2.90 tt, 3.00 ss, 3.23 ff ps rms | ff_1v32_85c | schematic | missed (stretch) |
| logic_bench, logic_reset, flow_* | | not measured | | not built | pending |
| one_edge_per_cycle (project's own, R3) | at most 1 | 1 at tt and ff; 2 at ss | ss_1v08_m20c | schematic | missed, pending |
| min_period (project's own, R3) | at least 4.98 ns | tt 5.364, ff 5.318; ss 4.908 | ss_1v08_m20c word 86016 | schematic | missed, pending |
| out_fall_tracking (project's own, second review case 2) | at most 40 ps | 1.4 to 8.5 ps | ss_1v08_m20c | schematic | met |
| out_pulse_high / out_pulse_low (project's own, case 1) | at least 1 / 1.5 ns | 1.546 ns / 1.668 ns | ff / ss | schematic | met |
| start_quiet (project's own, case 3) | at most 0 | 0 | every corner | schematic | met |

The planted fault (tests/faults/dac_groups_crossed.patch, two binary groups' steering lines
crossed in sc_core) turns dac_inl from met to failed: signoff's faults check passes.
The verdict of that run is SIGNOFF OPEN: everything that fails stands in signoff/pending.

## Two commands

On a fresh machine of this project's kind (the `chip` image: ngspice 45 with d_cosim,
Verilator, Icarus, the IHP SG13G2 kit in PDK_ROOT, and `signoff`):

    make run            # the main job: the whole synthesizer on transistors at typical,
                        # word 116508 (180 MHz; WORD=... for another), printing its output
                        # periods, its frequency error and the other synth figures
    bash .ci/run        # the tests: installs what it uses, builds from source, runs
                        # `signoff run` on each configuration in signoff/, prints signoff/pending

The project needs `signoff`, the project's tested sign-off command (`signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason, which is where this first circuit is.

## Details

### Layout of the project

| folder | what |
|---|---|
| spice/ | the analog blocks, one a file: sc_bias, sc_vref, sc_core, sc_comp, sc_drv (the signed-off leaf cells); sc_top joins them and includes sc_top_wires (estimated wire loads, the kit's cparasitic) |
| rtl/ | the sequencer stile_seq (stile_seq.sv, stile_seq_phase.sv), its d_cosim wrapper (rtl/cosim), rtl/Makefile |
| tb/ | the sequencer's self-check (P and L sequences of architecture section 2), `make check` |
| benches/ | plain ngspice decks, with Python post scripts where a figure needs the waveforms |
| signoff/ | stile_clock.toml (benches, cells, the project's own rows, the planted fault), the unchanged copy of the locked limits, pending |
| tests/faults/ | planted faults, as patches that signoff applies to a copy |
| notes/ | each design failure met, with cause and fix |
| doc/ | design_review.rst: the second review's cases and what the design does about them |
| REVIEW.md | each design-review finding, the run or test that covers it, and its latest result |

### How an edge is made

A cycle lasts L = 3 to 6 state periods (T = 1.25 ns). The driver retimes VAR, LAST and PDB on
the clock; K (= 63 - p, the complement of the phase code, design review D1) sits in six latches
that close while VAR is high. In the VAR state the K groups charge CAP; then all 64 units
(the binary groups and the extra unit X, design review D2) charge it until the comparator
crosses V_REF = 0.213 V. The crossing sets OUTL, which steers every group to DUMP. RST =
LAST·!CLK holds CAP at 0 V in the second half of the last state. From the clock edge that
opens VAR, the edge lands at x + (p + 1)·T/64 + t_d with x = C·V_REF/(64·I_u) = 2.0 ns.

Changes from the plan (architecture sections 1 to 3), each taken for a reason written down:

- OUT is a self-timed pulse in sc_drv, set by OUTL's rising edge and cleared about 2 ns later
  by its own delay, not by RST (second review, cases 1 and 2; doc/design_review.rst).
- The start count is sent as VARI = LASTI = 1 (a pair that never occurs in running) and sc_drv
  decodes START = VAR·LAST: RST on, OUTL clear, DAC dumped, OUT low (second review, case 3),
  followed by one lead-in state that opens the K latches (notes/seq-k-latch-closed-after-start.md).
- OUTL is cleared from the middle of the last state to the end of the VAR state (RST, VAR and
  the VAR flop's master), because the comparator is still recovering when RST releases CAP
  (notes/drv-outl-early-set.md).
- VAR and VARB overlap (each made by a NAND of a flop output and its complement), so every
  steering pair makes before it breaks on both VAR edges (notes/drv-var-length-gain.md).

Known open at typical: the code step is about 4.5% long (notes/synth-code-step-gain.md); the
24-cycle rows still hold at typical, with 127 ppm of margin at word 172032.

### Current by block

From the block benches at tt_1v20_27c (schematic, each block loaded by its next stage):

| block | VDDA current | budget (architecture section 4) | run |
|---|---|---|---|
| sc_core (DAC, 64 units) | 95.6 uA | 96 uA | bias_wake |
| sc_bias | 36.6 uA | 40 uA | bias_wake |
| sc_vref | 9.0 uA | 10 uA | bias_wake |
| sc_comp | 193.8 uA | 200 uA | comp_delay (icomp_ua) |
| sc_drv with OUT into 50 fF, L = 4 (200 MHz) | 266.7 uA | 150 uA | drv_tran (idrv_ua) |
| sum | 601.7 uA | 520 uA | |
| whole synthesizer at 200 MHz | 583.0 uA | 650 uA (specification) | CI run: synth, word 0 (row supply_current) |

sc_drv is over its budget: each of the 14 group lines toggles twice a cycle (at VAR and at
OUTL/RST), which the budget did not count (notes/drv-current-budget.md). The whole
synthesizer's figure is below the sum: at word 0 every cycle has K = 63, so the group
lines toggle only at OUTL and RST, while drv_tran's codes (0, 63, 21, 42) toggle them at VAR
as well.

### What the benches measure

| bench | deck | figures |
|---|---|---|
| synth | benches/synth.sp + synth_post.py | fout_err_ppm, fout_digital_ppm, wakeup_cycles (MASH-zero words), iavdd_ma, min_period_ns, edges_per_cycle_max, rst_margin_ns, out_high_min_ns, out_low_min_ns, high_spread_ps |
| dac_dc | benches/dac_dc.sp | inl_lsb, dnl_lsb, allon_units, i_unit_ua, i_change_pct, ron_ohm |
| powerdown | benches/powerdown.sp | ipd_ua |
| comp_noise | benches/comp_noise.sp | vn_in_uv, period_jitter_ps (an estimate from .noise) |
| comp_delay | benches/comp_delay.sp | td_ns, td_code_change_ps, icomp_ua |
| drv_tran | benches/drv_tran.sp | vardelay_match_ps, out_high_min_ns, out_low_min_ns, out_edges_start, edges_per_cycle_max, idrv_ua, ipd_ua |
| bias_wake | benches/bias_wake.sp | vbp_settle_ns, vref_settle_ns, vref_v, block currents |
| var_len | benches/var_len.sp | var_len_ps, var_err_ps: the VAR state's length as the DAC's charge sees it |
| headroom | benches/headroom.sp + headroom_post.py (`make headroom`) | each DAC and comparator device's margin into saturation, sat_margin_min_mv |

synth: the clock comes from a 50 Ohm source with 50 ps edges, IREF from a 10 uA Norton
source on a supply of its own, OUT drives 50 fF, every sequencer output reaches the analog
through 1 kOhm and 5 fF. The sequencer is held in logic reset for 15 ns while the IP is off;
EN rises at 17 ns and every figure counts from EN's edge. A cycle with no OUT edge or more
than one, or an edge in the start count, makes fout_err_ppm 1e6, so the row fails.

