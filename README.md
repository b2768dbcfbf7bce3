# stile-clock

stile-clock is a fractional clock synthesizer IP on IHP SG13G2. It takes an 800 MHz state
clock and gives any output clock from 160 to 200 MHz (at the slow corner words near 200 MHz
lose edges, see Open items in the datasheet),

    f_out = 800 MHz / M,   M = 4 + W / 2^18,

and hops between frequency words within a few output cycles, so that power-gated tiles can
change clock without a PLL relock. Each output edge is placed by sigma-delta phase
interpolation with dual-slope integration on one 0.9 pF capacitor: a binary PMOS DAC charges
the capacitor with K units of 1.5 uA for one state period, then with all 64 units until a
comparator crosses V_REF, so the edge lands (p + 1)·T/64 after its clock edge plus a constant.
A SystemVerilog sequencer (phase accumulator, pipelined MASH 1-1, four-state controller)
runs in ngspice through Verilator and d_cosim. All analog devices are sg13_lv transistors,
cap_cmim and rppd, hand-written SPICE, at 1.08 to 1.32 V and -20 to 85 C.

This is step 4 of the plan (doc/design.md describes the design): CI cut from 264 to 188
CPU-minutes (the budget is 180, see CI time below), `make run` from a fresh clone, and rows
for three edge errors that no row bounded before: the comparator's delay against the code on
sc_top (edge_code), the model's agreement edge by edge (agree), and the driver's bench on its
true load (drv_tran). Every binding row of the specification is met at the three corners, on
the extracted core or on the model. The two new rows are missed and stand in signoff/pending
with their figures: the delay from the crossing to OUTL spreads by about 30 ps over the codes,
because V_REF at the crossing moves with the crossing's time in the cycle, and the model's
edges sit up to 49 ps from the transistors' at slow. The worst cycles that no test word
visits, (L, p) = (3, 0) and (4, 63), still lose their edges at slow
(notes/window-slow-corner.md, five attempts); the calibration of x is the next step.

## Block diagram

```
                   W[17:0]   EN  rst_n  HOLD  KH[5:0]
                      |       |    |      |      |
   CLK 800 MHz --+--> stile_seq (SystemVerilog; Verilator + d_cosim in the benches)
                 |      accumulator 18 b -> k = acc[17:12]; MASH 1-1 on acc[11:0] -> dither c2
                 |      code-hold point (K = KH), p = P mod 64, L = 4 + wraps (3..6), 4 or 5 on a jump
                 |      controller VAR CST CST2 (+extra) RST
                 |      outputs one state ahead: PDBI VARI LASTI K[5:0] = 63 - p
                 |          |  (each through 1 kOhm and 5 fF)
                 |          v
                 +----> sc_drv  flops on CLK (VAR, LAST, PDB) behind a glitch-free clock gate,
                        |       K latches (closed while VAR), group gates S/SB, RST, OUTL latch,
                        |       self-timed OUT pulse  ------------------------------------> OUT
                        | S6..S0 SB6..SB0   RST                       PDB        ^ CMP
                        v                    v                         |         |
   IREF 10 uA -> sc_bias --VBP VBPC--> sc_core (drawn): 64 PMOS units (1..32 + X),  sc_comp:
                   |  \                cascode + steering pair per group,           two
                   |   VBN ---------------------------------------------------->    stages,
                   |                    0.9 pF cap_cmim, NMOS reset --CAP-------->   inverter
                   +--VBP VBPC--> sc_vref: 7 units into rppd (0.190 V), 0.2 pF --VREF-->
```

## Results

From the clean-clone CI run of commit a889026 (`bash .ci/run` with an empty HOME, 8 cores; the
commits after it change documents, notes and comments, and add to drv_tran a check that ends a
run whose group line does not switch, which left its figures unchanged at tt): `signoff run`
of signoff/stile_clock.toml and signoff/sc_core.toml, the core extracted, the other blocks
schematic, the model where the row says so. "met" and "missed" are signoff's verdicts. The
datasheet (doc/datasheet.md) gives every figure by corner.

| row | limit | result | where (worst) | source | status |
|---|---|---|---|---|---|
| function_tt: mean f over periods 12 to 35, each test word | at most 500 ppm | 18.5 / 33.2 / 17.7 ppm (86016 / 172032 / 116508) | tt_1v20_27c, 172032 | extracted core | met |
| fout_accuracy: the same at every corner | at most 500 ppm | ss 14.2 / 109.5 / 24.6, ff 61.9 / 91.9 / 15.2 ppm | ss_1v08_m20c, 172032 | extracted core | met |
| dac_inl: worst of 20 mismatch samples | at most 1 LSB | 0.271 LSB | tt, sample 3 | extracted array | met |
| wakeup: from EN to the end of the first good period, over M·T | at most 20 cycles | tt 8.23 / 7.73, ss 9.38 / 8.86, ff 8.12 / 7.62 (86016 / 172032) | ss_1v08_m20c, 86016 | extracted core | met |
| supply_current at 200 MHz | at most 0.65 mA | 0.600 mA | tt, word 0 | extracted core | met |
| powerdown_current, clock running | at most 3 uA | 0.540 uA | ff_1v32_85c | extracted core | met |
| spur: 12 words from 175 to 185 MHz, 20 mismatch samples | at most -36 dBc | -36.40 dBc | tt, sample 8, word 131072 | model | met |
| spur_stretch | at most -45 dBc | -36.40 dBc | as spur | model | missed (stretch) |
| spur_nominal (own): the spur at the nominal sample, the planted driver fault's row | at most -36 dBc | -41.94 dBc | tt, word 131072 | model | met |
| model_agreement: mean period over periods 5 to 16, word 116508 | at most 0.2 % | 0.0126 / 0.0240 / 0.0123 % (tt / ss / ff) | ss_1v08_m20c | model and extracted core | met |
| model_edge_agreement (own, E2): largest per-edge difference, the mean taken out | at most 3 ps | 8.56 tt, 48.74 ss, 6.79 ff ps | ss_1v08_m20c | model and extracted core | missed, pending |
| edge_code_delay (own, E1): the crossing-to-OUTL delay's spread over 16 codes | at most 2 ps | 33.50 tt, 29.67 ss, 32.43 ff ps | tt_1v20_27c | extracted core | missed, pending |
| comparator_jitter (stretch), estimate from .noise | at most 1 ps rms | 1.97 tt, 1.76 ss, 3.10 ff ps rms | ff_1v32_85c | schematic | missed (stretch) |
| logic_bench: the sequencer around the model | 0 failures | 0 | tt | model | met |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | | RTL | met |
| flow_routing, flow_slack_slow, flow_slack_fast, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5 % | 0, +0.026 ns, +0.102 ns, 5 % | slow Liberty | stock OpenROAD flow | met |
| sc_core drc, lvs, dac_inl (signoff/sc_core.toml) | zero errors, match, at most 1 LSB | 0 markers, match, 0.271 LSB; area 7764.8 um2 | | layout | met (SIGNOFF PASS) |
| one_edge_per_cycle (own, R3) | at most 1 | 1 at every corner and test word | | extracted core | met |
| min_period (own, R3) | at least 4.98 ns | 5.353 ns | ss_1v08_m20c, 86016 | extracted core | met |
| out_fall_tracking (own, S2) | at most 40 ps | 11.77 ps | tt_1v20_27c, 86016 | extracted core | met |
| out_pulse_high / out_pulse_low (own, S1) | at least 1 / 1.5 ns | 1.391 / 2.009 ns | ff / ss | schematic driver, extracted core as its load | met |
| start_quiet (own, S3) | at most 0 | 0 | every corner | schematic driver, extracted core as its load | met |
| iref_pin_margin (own, T4) | at least 0.25 V | 0.326 V | ss_1v08_m20c | schematic | met |
| comp_offset (own, T3), sigma of 20 samples | at most 3 mV | 2.93 mV | tt | schematic | met |
| code_step (own, T2) | at most 2% | 1.58 tt, 0.35 ff; ss no figure (lost edges) | ss_1v08_m20c | extracted core | missed, pending |
| pattern_margin (own, T1, F1): OUTL setting to RST rising | at least 0.15 ns | tt 0.299, ff 0.793; ss -1 (the first (3, 0) loses its edge) | ss_1v08_m20c | extracted core | missed, pending |
| pattern_margin_mc (own, F1), 10 samples at ss | at least 0.15 ns | -1 in nine samples, -0.164 in sample 5 | ss_1v08_m20c | extracted core | missed, pending |
| pattern_edges (own) | at most 1 | 1 at every corner | | extracted core | met |
| pattern_lost_edges (own) | at least 1 | 1 at tt and ff; 0 at ss | ss_1v08_m20c | extracted core | missed, pending |
| pattern_current (own, T5) | at most 0.6 mA | 0.659 mA | tt | extracted core | missed, pending |
| var_len_csrc (own, F3) | at most 50 mV | 204 to 243 mV | ff_1v32_85c | extracted core | missed, pending |
| var_length (own) | at most 2 ps | 25.4 tt, 83.4 ss, 13.1 ff ps | ss_1v08_m20c | extracted core | missed, pending |
| hold_edges_max / hold_edges_min (own, R5): code-hold at KH = 0 | 1 edge a cycle | 0 in every cycle (OUTL 0.15 ns after RST) | ss_1v08_m20c | extracted core | min missed, pending |

Every binding row of the specification is met at the three corners. The test words keep
every edge at slow (least rst_margin_ns 0.300 at ss_1v08_m20c, word 86016); the pattern
bench's (3, 0) and (4, 63) cycles, which no test word visits, and code-hold at KH = 0, which
repeats (4, 63), lose theirs there. The run at word 0 (200 MHz, tt), made for supply_current,
gives a first period of 4.954 ns after EN, below 4T - T/64, while V_REF still settles; it
stands in signoff/pending (first_period_200mhz).

The two new own rows measure edge errors that no row bounded before. On sc_top with the DAC
switching, the delay from CAP crossing V_REF's settled level to OUTL spreads by about 30 ps
over the codes at every corner; measured against V_REF as it is at the crossing it spreads
by only 1.7 to 2.5 ps, so the cause is V_REF's level, which recovers through the cycle from
the comparator's kick at the reset (notes/edge-code-delay.md). The model's edges follow the
transistors' within 6.8 to 8.6 ps at tt and ff once their mean is taken out, and 48.7 ps at
ss, where the K = 0 cycle crosses late (notes/agree-per-edge.md).

Four planted faults are caught. In signoff/sc_core.toml, lvs catches
tests/faults/unit_plan_typo.patch (one mistyped digit of the unit plan in layout/sc_core.tcl)
and tests/faults/dac_groups_crossed.patch (two groups' steering lines crossed in the
schematic, which the drawn core no longer matches). In signoff/stile_clock.toml,
tests/faults/drv_msb_index_slip.patch (group 5's SB gate in sc_drv on K4) moves the model's
spur at the nominal sample to -24.84 dBc (row spur_nominal, one model run in place of the
spur row's twenty), and tests/faults/mash_carry_dropped.patch (the MASH first stage's carry
into the top slice dropped) fails logic_bench with 12 failures.

### CI time

The clean-clone run of commit a889026 (`/usr/bin/time bash .ci/run`, empty HOME, 8 cores,
nothing else running) exited 0 in 29.4 minutes of wall time and 187.8 CPU-minutes of user time
(1.3 of system time): within the 35 minutes, over the 180 CPU-minutes of the design
description's section 4 by 4%, so it stands in signoff/pending (ci_time). `make run` ran in a
clean clone of the same commit beside the tests and met its rows. In that run the shared
folder was not beside the clone, so signoff's lock check read "not applicable"; `signoff lock`
in the working tree passes. The CPU time by bench, polled from /proc once a second by
doc/ci_time.py (the run's table; processes shorter than a second are missed, so it sums to
185.7 of the 189.1 minutes of user and system time):

| bench | runs | CPU-minutes | share |
|---|---|---|---|
| synth | 10 | 50.4 | 27.1% |
| model_spur (20 samples and the nominal one) | 21 | 28.5 | 15.4% |
| edge_code | 3 | 20.6 | 11.1% |
| pattern (3 corners and 10 samples at ss) | 13 | 19.6 | 10.6% |
| agree | 3 | 17.6 | 9.5% |
| drv_tran | 3 | 7.3 | 3.9% |
| var_len | 3 | 6.3 | 3.4% |
| dac_dc (20 samples) | 20 | 6.0 | 3.3% |
| sc_core: dac_dc (20 samples) | 20 | 5.5 | 2.9% |
| make run: synth | 1 | 4.7 | 2.5% |
| flow | 1 | 4.0 | 2.2% |
| powerdown | 1 | 2.7 | 1.5% |
| hold | 1 | 2.7 | 1.5% |
| bias_wake | 3 | 2.5 | 1.4% |
| builds, checks, signoff itself (other) | | 1.7 | 0.9% |
| fault drv_msb_index_slip, fault mash_carry_dropped | 2 | 3.2 | 1.8% |
| logic_tb | 1 | 1.3 | 0.7% |
| comp_offset (20 samples), comp_noise, logic_reset, the sc_core faults | | 0.9 | 0.5% |

The run before this step took 264 CPU-minutes; notes/ci-time.md gives each saving and the
figures it moved, and the settings refused. The same tests on two cores of this machine
(`taskset -c 0,1 bash .ci/run` on a clean clone of d9b0e25, which differs from a889026 in
documents only, empty HOME) exited 0 with the same verdicts in 77.8 minutes of wall time and
151.4 CPU-minutes of user time: a two-core machine ends well within CI's 120 minutes. The same
work reads 36 CPU-minutes more when eight runs share the machine, so the 8-core figure is the
one that stands against the budget.

## Two commands

On a fresh machine of this project's kind (the `chip` image: ngspice 45 with d_cosim,
Verilator, Icarus, Magic, Netgen, KLayout, the IHP SG13G2 kit in PDK_ROOT, and `signoff`):

    make run            # the main job: builds what it simulates, then the whole synthesizer
                        # on transistors at typical, word 116508 (180 MHz; WORD=... for
                        # another), printing its output periods, its frequency error and the
                        # other synth figures; it names the rows that do not apply at the
                        # word and exits 0 when the others are met (about 5 CPU-minutes)
    bash .ci/run        # the tests: installs what it uses, runs `make run` in a clean clone,
                        # builds from source, runs `signoff run` on each configuration in
                        # signoff/, prints signoff/pending and the CPU time by bench

The project needs `signoff`, the project's tested sign-off command (`signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason, which is where this step is.

## Details

### Layout of the project

| folder | what |
|---|---|
| spice/ | the analog blocks, one a file: sc_bias, sc_vref, sc_core, sc_comp, sc_drv (the signed-off leaf cells); sc_top joins them and includes sc_top_wires (routes between the blocks, the kit's cparasitic) |
| layout/ | sc_core.tcl, the Magic Tcl script that draws the core from the kit's generators (`make layout`, GDS under build/); sc_core_png.py renders doc/sc_core_layout.png (`make layout-png`) |
| rtl/ | the sequencer stile_seq (stile_seq.sv, stile_seq_phase.sv, stile_seq_add6.sv), its d_cosim wrapper (rtl/cosim), rtl/Makefile |
| tb/ | the sequencer's self-check (P and L sequences of the design description, section 2, code-hold, the W latency; `make check`), its reset test (seq_reset.sv, `make logic-reset`) and the self-checking bench around the model (logic_tb.sv, logic_tb.py) |
| model/ | the real-number model (stile_model.sv, with the sequencer's RTL inside, built by Verilator), its block runs (characterise.py, char_dc.sp, char_tran.sp), the spectrum (spectrum.py, `make model-test`), the commands model_spur, agree and sweep (`make sweep`, doc/model_sweep.csv) |
| flow/ | the sequencer through the stock OpenROAD flow for ihp-sg13g2: config.mk, the SDC, run.sh (`make flow`, results under build/flow) |
| benches/ | plain ngspice decks, with Python post scripts where a figure needs the waveforms; benches/crossed/ holds the crossed-corner configuration (`make crossed`, not in CI) |
| signoff/ | stile_clock.toml (kind models: every row, sc_core extracted), sc_core.toml (kind analog: the drawn core's DRC, LVS and INL), the unchanged copies of the locked limits, pending |
| tests/faults/ | planted faults, as patches that signoff applies to a copy |
| tests/cases/ | inputs of the spectrum code's own tests |
| notes/ | each design failure met, with cause and fix |
| doc/ | design.md (the design description: how an edge is made, the sequencer, the blocks, the budgets, the changes from the first plan), datasheet.md with its plots (`make plots`, doc/plots.py, from the run folders of `make test`), design_review.rst (every review finding, its fix and the run that covers it), sc_core_layout.png (`make layout-png`), model_sweep.csv (generated by model/sweep.py, `make sweep`), ci_time.py (CPU time by bench, which .ci/run prints) |

### Blocks and ports

| block | ports | what |
|---|---|---|
| sc_bias | VDDA VSSA IREF PDB VBP VBPC VBN | 10 uA sunk from IREF through a low-voltage cascoded input that stays biased in power-down; VBP (DAC unit gate line, 1.5 uA a unit) from a sink opened by a switch, VBPC (cascode bias, held at VSSA in power-down), VBN (the comparator's 10 uA copy, on a line switched by PDB and grounded in power-down) |
| sc_vref | VDDA VSSA VBP VBPC PDB VREF | seven DAC unit copies into four rppd units: V_REF = 7·I_u·R, 0.190 V at tt, 0.2 pF filter; PDB low pulls VREF to VSSA |
| sc_core | VDDA VSSA VBP VBPC S6..S0 SB6..SB0 RST CAP DUMP | the drawn core: 64 units (groups of 1 to 32 and X), a cascode and a steering pair per group (S high: group on CAP), the 0.9 pF cap_cmim with CAP on its top plate, the NMOS reset switch (w = 20u) |
| sc_comp | VDDA VSSA INP INN VBN PDB CMP | two-stage comparator (a resistor-loaded input pair sized for offset, a mirror-loaded output pair, an inverter), CAP on INP against VREF on INN; CMP high when INP > INN; PDB low turns every tail off and holds CMP low |
| sc_drv | VDDA VSSA CLK PDBI VARI K5..K0 LASTI CMP S6..S0 SB6..SB0 RST PDB OUT | retiming flops (VAR, LAST, PDB from VARI, LASTI, PDBI) behind a clock gate, K latches, the OUTL latch set by CMP, group gates to S and SB, RST to sc_core, PDB to the other blocks, the self-timed OUT pulse (into 50 fF) |

### How an edge is made

A cycle lasts L = 3 to 6 state periods (T = 1.25 ns). The driver retimes VAR, LAST and PDB on
the clock; K (= 63 - p, the complement of the phase code, design review D1) sits in six latches
that close while VAR is high. In the VAR state the K groups charge CAP; then all 64 units
(the binary groups and the extra unit X, design review D2) charge it until the comparator
crosses V_REF = 0.190 V. The crossing sets OUTL, which steers every group to DUMP. RST =
LAST·!CLK holds CAP near 0 V in the second half of the last state, with the groups back on
CAP. From the clock edge that opens VAR, the edge lands at x + (p + 1)·T/64 + t_d, with
x = C·V_REF/(64·I_u) = 7·R·C/64, about 1.9 ns at tt with the extracted core's 51 fF of wiring
on CAP.

Changes from the first plan (design description, section 6), each taken for a reason written down:

- OUT is a self-timed pulse in sc_drv, set by OUTL's rising edge and cleared about 1.9 ns later
  (tt) by its own delay, not by RST (second review, cases 1 and 2); in power-down the delay
  reads done, so OUT is low from power-up on (notes/drv-set-return-powerup.md).
- The start count is sent as VARI = LASTI = 1 (a pair that never occurs in running) and sc_drv
  decodes START = VAR·LAST: RST on, OUTL clear, DAC dumped, OUT low (second review, case 3),
  followed by one lead-in state that opens the K latches (notes/seq-k-latch-closed-after-start.md).
- OUTL is set through one gate and cleared from the middle of the last state to the end of
  the VAR state (RST, VAR and the VAR flop's master), because the comparator is still
  recovering when RST releases CAP (notes/drv-outl-early-set.md). The groups return to CAP
  from the clock's fall in the last state, one gate from CLK, so they are on CAP before RST
  releases it even after a late crossing (notes/drv-set-return-powerup.md).
- VAR and VARB overlap (each made by a NAND of a flop output and its complement), so every
  steering pair makes before it breaks on both VAR edges (notes/drv-var-length-gain.md).
- V_REF is 0.190 V from seven units, not 0.213 V from six: the least the fast corner's window
  allows (notes/vref-level.md).
- The comparator has two stages: a resistor-loaded input pair sized for offset drives a
  mirror-loaded output pair (notes/comp-delay-ss-attempt5.md); its delay, 0.59 ns at tt and
  0.77 ns at ss with the OUTL latch (comp_delay, build/cd_c3), is over the 0.40 ns budget
  (signoff/pending, t_d_budget).
- VBP wakes within 13 ns of PDB: the VBP and VBPC sinks keep their gates biased through
  power-down and are opened by switches, and a small MOS capacitor from PDB gives the IREF pin
  back the charge that wake-up takes from it (notes/bias-wake-pin-charge.md).

### Current by block

| block | VDDA current at tt | budget (design description, section 4) | run |
|---|---|---|---|
| sc_core (DAC, 64 units) | 97.1 uA | 96 uA | bias_wake, CI run of a889026 |
| sc_bias | 37.7 uA | 40 uA | bias_wake, CI run of a889026 |
| sc_vref | 10.6 uA | 10 uA | bias_wake, CI run of a889026 |
| sc_comp | 185.4 uA | 200 uA | bias_wake (icomp_ua, sc_comp as the load), CI run of a889026 |
| sc_drv with OUT into 50 fF, L = 4 (200 MHz), its lines on sc_core | 305.0 uA | 150 uA | drv_tran (idrv_ua), CI run of a889026 |
| whole synthesizer at 200 MHz | 599.7 uA | 650 uA (specification) | synth, word 0 (row supply_current), CI run of a889026 |
| whole synthesizer, L = 4 with the code changing every cycle | 659.0 uA | 600 uA (own row) | pattern, CI run of a889026 |

sc_drv is over its budget: each of the 14 group lines toggles twice a cycle (at VAR and at
OUTL/RST), which the budget did not count (notes/drv-current-budget.md). On sc_core's own
lines, with their wiring, it draws 41 uA more than on the half load its bench had before
(notes/drv-tran-load.md).

### What the benches measure

| bench | deck | figures |
|---|---|---|
| synth | benches/synth.sp + synth_post.py | fout_err_ppm, fout_digital_ppm, wakeup_cycles (MASH-zero words), iavdd_ma, min_period_ns, edges_per_cycle_max, rst_margin_ns, out_high_min_ns, out_low_min_ns, high_spread_ps, vref_window_drift_mv |
| pattern | benches/pattern.sp + pattern_post.py | sc_top from pattern sources, from the start count's settled operating point, through the worst cycles (3, 0), (4, 63), (5, 63), alternating p = 0 and 63, changing codes: margin_ns (OUTL setting to RST rising) and its parts, reset_residue_mv, step_err_pct, iavdd_ma, edges per cycle |
| dac_dc | benches/dac_dc.sp | inl_lsb, dnl_lsb, allon_units, i_unit_ua, i_change_pct, ron_ohm |
| powerdown | benches/powerdown.sp | ipd_ua |
| comp_noise | benches/comp_noise.sp | vn_in_uv, period_jitter_ps (an estimate from .noise) |
| comp_delay | benches/comp_delay.sp | td_ns, td_code_change_ps, icomp_ua, kick_mv |
| comp_offset | benches/comp_offset.sp | offset_mv (one mismatch sample a run; the row takes the sigma of 20) |
| drv_tran | benches/drv_tran.sp | sc_drv among sc_top's blocks, its lines on sc_core's steering pairs (the extracted core, design review E3): out_high_min_ns, out_low_min_ns, out_edges_start, edges_per_cycle_max, idrv_ua, ipd_ua, each group line's crossings at VAR's edges, var_offG_ps (the group's off time T + t_f - t_r) and var_off_spread_ps |
| bias_wake | benches/bias_wake.sp | vbp_settle_ns, vref_settle_ns, vref_v, block currents (sc_comp as the load), iref_margin_v |
| var_len | benches/var_len.sp | var_len_ps, var_err_ps, csrc_swing_mv: the VAR state's length as the DAC's charge sees it, from the start count's settled operating point |
| headroom | benches/headroom.sp + headroom_post.py (`make headroom`) | each DAC and comparator device's margin into saturation, sat_margin_min_mv |
| hold | benches/hold.sp + hold_post.py | sc_top and the sequencer in code-hold at KH = 0 from EN (p = 63, L = 4 in every cycle), at ss: edges_per_cycle_max, edges_per_cycle_min, code_errors, rst_margin_ns |
| model_spur | model/model_spur.py (command) | block runs at the sample, then the model at 12 words from 175 to 185 MHz: spur_dbc, worst over the words (spurs.csv) |
| agree | model/agree.py + benches/agree.sp (command) | the model and sc_top with the sequencer at word 116508, periods 5 to 16 from EN: period_model_ns, period_transistor_ns, period_diff_pct; over the same edges edge_diff_mean_ps and edge_diff_max_ps, the largest per-edge difference once the mean is taken out (design review E2; agree_edges.csv) |
| edge_code | benches/edge_code.sp | sc_top from pattern sources and a settled start, 16 codes from p = 0 to 63, each in two L = 5 cycles with the second measured (its crossing 5 T after the last): td_code_spread_ps, the spread of the delay from CAP crossing V_REF's settled level to OUTL (design review E1), td_vref_as_is_spread_ps, vref_cross_spread_mv, cross_step_err_ps (the crossing's error from the ideal steps, the mean taken out) |
| logic_tb | tb/logic_tb.py (command) | the sequencer around the model in Icarus: failures |
| logic_reset | `make logic-reset` (command) | the sequencer in Icarus from all-unknown registers: unknown_outputs |
| flow | flow/run.sh (command) | route_violations, slack_slow_ns, slack_fast_ns, derate_pct |

synth: the clock comes from a 50 Ohm source with 50 ps edges, IREF from a 10 uA Norton
source on a supply of its own with the pin's 0.5 pF, OUT drives 50 fF, every sequencer output
reaches the analog through 1 kOhm and 5 fF. The sequencer is held in logic reset for 15 ns
while the IP is off; EN rises at 17 ns and every figure counts from EN's edge. A cycle with no
OUT edge or more than one, or an edge in the start count, makes fout_err_ppm 1e6, so the row
fails. The frequency window is periods 12 to 35 from EN, two cycles after the slowest wake-up,
and the run stops after 38 cycles (notes/synth-window.md). The transient takes steps of at
most 20 ps with the KLU solver and XSPICE's trtol kept at ngspice's default of 7
(notes/synth-ci-time.md, notes/ci-time.md).
