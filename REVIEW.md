# stile-clock: design-review findings and what covers them

One row for each finding of the design review of the plan (D1 to D4, R1 to R5, B1 to B3) and
each case of the second review (S1 to S5, doc/design_review.rst): the bench, row or test that
covers it, its latest result, and the run that gave it. "CI run" is `signoff run
signoff/stile_clock.toml` as .ci/run calls it (schematic blocks, no layout yet); its figures
are in build/signoff/stile_clock/report.json and spec/values.csv.

| finding | covered by | latest result | run |
|---|---|---|---|
| D1 code sense inverted: K = 63 - p | synth, word 86016 (4 + 21/64): every period near 5.41 ns, p rising 21 a cycle | periods 5.36 to 5.44 ns after the first three (ideal 5.410 ns); phases 0 21 42 63 20 ...; fout_err_ppm 166.2 | CI run, synth tt_1v20_27c word 86016 |
| D2 all 64 units: extra unit X | dac_dc: the all-on current over the mean code step | allon_units 63.94 to 64.04 over 20 mismatch samples; i_unit_ua 1.494 | dac_dc, tt_1v20_27c, 20 samples (helper run build/run_dac; CI runs the same bench for dac_inl) |
| D3 V_REF 0.213 V and a half-state reset | synth prints rst_margin_ns, the least time from OUTL setting to RST rising | tt: 0.51 / 0.94 / 0.76 ns (86016 / 172032 / 116508); ff: 1.07 ns at 86016; ss: 0.015 to 0.061 ns and edges lost (t_d 0.78 ns against 0.40; pending) | CI run, synth at each corner |
| D4 dither the accumulator's low bits, not the phase | synth fout_digital_ppm; tb/seq_check worst 24-cycle digital error | fout_digital_ppm 0 / 0 / 97.3 (86016 / 172032 / 116508); seq_check: 0.0 / 0.0 / 243.8 ppm, at most 326 | CI run, synth tt; `make check` |
| R1 frequency window apart from wake-up | fout_err_ppm over periods 21 to 44 from EN, every word; wakeup_cycles only for MASH-zero words | 116508: tt 257.3 ppm, ff 204.4 ppm; ss edges lost (pending) | CI run, synth word 116508 at each corner |
| R2 window caught V_REF settling | V_REF filter tau about 3.6 ns (sc_vref 0.15 pF, 23.7 kOhm); start count 24 states and a lead-in; synth at ss | bias_wake: V_REF within 0.5% 32.4 ns after PDB (tt), 36.5 (ss); synth at ss loses edges for another cause (D3 row), so R2 is open there | bias_wake tt and ss (helper runs); CI run, synth ss |
| R3 double edges at enable | OUTL per-cycle latch; START = VAR·LAST holds RST on and OUT low; rows one_edge_per_cycle and min_period; drv_tran out_edges_start | tt and ff: one edge in every cycle, none in the start count; min_period_ns tt 5.36, ff 5.32; ss: cycles with 0 and 2 edges, min 4.91 ns (pending) | CI run, synth at each corner; drv_tran at each corner |
| R4 disable cut the last cycle | sequencer: en low or rst_n low finishes the cycle (seq_check 'stop'); sc_drv: the OUT pulse is not cut by PDB (drv_tran, disable after a late edge) | seq_check stop: pass for every word; drv_tran out_high_min_ns 2.08 ns at tt including the last pulse; the synth case with EN falling in a p = 63 cycle at ss is for the corners issue | `make check`; drv_tran tt |
| R5 code jumps in code-hold | code-hold is not built; the jump rule is written at the sequencer's code-hold point | open: the code-hold issue builds it and its logic bench | - |
| B1 flip-flop power | iavdd_ma at word 0 (row supply_current) and the per-block breakdown in the README | 0.583 mA at 200 MHz (limit 0.65); sc_drv 267 uA against its 150 uA budget (pending row sc_drv_current) | CI run, synth tt word 0; drv_tran tt |
| B2 comparator noise budget | comp_noise at every corner (stretch row comparator_jitter) | vn_in_uv 219 tt, 227 ss, 245 ff (budget 350); period_jitter_ps 2.90 tt, 3.00 ss, 3.23 ff: the 1 ps stretch row is printed unmet, as B2 expected | CI run, comp_noise at each corner |
| B3 V_REF settling line | synth wakeup_cycles at each corner (row wakeup), measured from EN's edge | tt 10.28 / 10.77 (86016 / 172032), ff 9.15 at 86016; ss not met (edges lost, pending) | CI run, synth |
| S1 OUT high for 0.15 ns at slow | OUT is a self-timed pulse; rows out_pulse_high and out_pulse_low (drv_tran, with a crossing 0.15 ns before RST) | out_high_min_ns 2.08 tt, 3.31 ss, 1.55 ff; out_low_min_ns 2.90 tt, 1.67 ss, 3.43 ff | CI run, drv_tran at each corner |
| S2 falling edges on the 800 MHz grid | the same pulse; row out_fall_tracking (spread of OUT's high time) | high_spread_ps 3.8 to 4.2 tt, 1.9 ff, up to 8.5 ss (limit 40); the model's spectrum from both edges is pending with the model | CI run, synth |
| S3 RST released in the start count | START = VAR·LAST in sc_drv; row start_quiet (CMP forced high in the start count) | out_edges_start 0 at every corner | CI run, drv_tran at each corner |
| S4 code-hold entry gives 3.75 ns | rule written at the code-hold point and in signoff/pending (code_hold) | not built yet | - |
| S5 wakeup did not count the held-low time | wakeup_cycles from EN's edge to the end of the first good period, over M·T | as B3 | CI run, synth |
