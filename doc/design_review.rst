stile-clock: design review findings
===================================

Every finding of the reviews held so far, with its severity, the fix or the reason for none,
and the test or run that covers it with its latest result. The reviews are the review of the
plan (D1 to D4, R1 to R5, B1 to B3, the stile-clock design review), its second review (S1 to
S5), the review of the first circuit (T1 to T8), the review of the second step's plan (F1 to
F5), the review of the circuit as built (E1 to E3, N1, N2) and the review of the third step's
plan (C1 to C5, for the calibration of x, not built yet). "CI run" is the clean-clone run of
.ci/run on commit 1ff844a; "the run" is the `signoff run` of signoff/stile_clock.toml and
signoff/sc_core.toml on commit 7032f5a (sc_core extracted, the other blocks schematic, the
model where a row says so); "the issue 13 CI run" is the clean-clone run of .ci/run on commit
a889026. Severity: critical (the IP fails its function), major (a row or budget is missed),
minor (a bench or document is wrong).

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 40

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, latest result
   * - D1
     - edges earlier as the phase grows: f_out above 200 MHz
     - critical
     - DAC code K = 63 - p
     - synth tt, word 86016: fout_err_ppm 15.1, periods near 5.41 ns (CI run)
   * - D2
     - a 6-bit binary DAC gives 63 units, not 64
     - major
     - extra unit X, on CAP only in the constant ramp
     - dac_dc: allon_units 63.98 at tt (CI run, sample 1)
   * - D3
     - V_REF near 0.25 V leaves no room for a reset at slow
     - critical
     - V_REF 0.190 V (the least the fast corner allows) and a half-state reset
     - synth at every corner and test word: every edge kept, least rst_margin_ns 0.303 at ss, word 86016 (CI run); the pattern's (3, 0) at ss is T1
   * - D4
     - dithering the phase itself gives 586 ppm of digital error
     - major
     - MASH first stage on the accumulator's twelve low bits
     - `make check`: worst 24-cycle digital error 243.8 ppm at 116508 (63 passed); synth fout_digital_ppm 0 at the MASH-zero words
   * - R1
     - frequency window tied to wake-up at a dithered word
     - major
     - fixed window, periods 21 to 44 from EN, every word; since issue 13 periods 12 to 35, two cycles after the slowest wake-up (notes/synth-window.md)
     - synth word 116508: tt 17.7, ss 24.6, ff 15.2 ppm (the issue 13 CI run)
   * - R2
     - window caught V_REF still settling at slow
     - major
     - V_REF filter 0.2 pF, start count of 24 states and a lead-in
     - synth vref_window_drift_mv, V_REF's spread at the window's cycle starts: 0.02 mV at tt, word 0, where every cycle is alike; 0.8 to 1.0 mV at the test words at every corner, ss included, which is the comparator's kick left from the last period, not settling (CI run)
   * - R3
     - double edges at enable
     - critical
     - OUTL latch; START = VAR·LAST holds RST on and OUT low
     - one_edge_per_cycle 1 and min_period 5.353 ns least, at every corner (CI run)
   * - R4
     - disable cut the last cycle's pulse
     - major
     - PDB retimed; disable finishes the cycle; OUT self-timed, not cut by PDB
     - `make check` stop cases pass; drv_tran out_high_min_ns 1.55 to 3.31 ns with the last pulse before disable and a crossing 0.15 ns before RST (drv_tran of 8bbe192); drv_tran out_high_min_ns 1.39 to 2.97 ns in the CI run; at ss_1v08_85c, where OUT used to power up high, 3.42 ns (notes/crossed-corners.md); a whole-circuit disable at slow is not run
   * - R5
     - code jumps in code-hold give 3.77 ns periods
     - major
     - HOLD and KH through two flops, KH taken when two samples agree; L computed once after the code-hold point, 4 or 5 on any jump
     - `make check` hold cases: 465 jumps with the rule, every KH code stepped, a one-clock KH glitch not taken, 100 exits continuing from the held phase, least period 255 T/64; without the rule the same bench gives 192 T/64; logic_tb around the model: 0 failures over hops, code-hold entries, KH changes, exits, enable, disable and reset (the run)
   * - B1
     - retiming flops cost 190 uA
     - major
     - retime only VAR, LAST and PDB
     - supply_current 0.599 mA at word 0 (CI run, limit 0.65); sc_drv 263 uA against 150 (pending)
   * - B2
     - 75 uV of comparator noise needs over 1 mA
     - minor
     - budget 0.35 mV rms; the 1 ps stretch row stays unmet
     - comp_noise: 149 / 133 / 234 uV, 1.97 / 1.76 / 3.10 ps at tt / ss / ff (CI run)
   * - B3
     - V_REF settling line contradicted its filter
     - minor
     - filter at most 0.2 pF; every period within 1% by cycle 12
     - wakeup 8.23 / 7.72 tt, 9.38 / 8.86 ss, 8.12 / 7.61 ff at 86016 / 172032 (CI run, limit 20)
   * - S1
     - OUT high for only 0.15 ns at slow
     - major
     - OUT a self-timed pulse set by OUTL's rising edge
     - out_pulse_high 1.39 ns least (ff), out_pulse_low 2.01 ns least (ss) (CI run)
   * - S2
     - OUT's falling edges on the 800 MHz grid
     - major
     - the same pulse: each fall follows its own rise
     - out_fall_tracking 10.16 ps at most (the run, limit 40); the model's spectrum is taken of the whole OUT waveform, both edges: spur -36.40 dBc worst of 20 samples (the run, limit -36)
   * - S3
     - RST released in the start count
     - major
     - START decoded in sc_drv: RST on, OUTL clear, OUT low
     - start_quiet 0 at every corner (CI run)
   * - S4
     - code-hold entry gives 3.75 ns
     - major
     - rule at the code-hold point: on any jump L = 4 if p_next >= p - 1, else 5
     - `make check`: entries from k = 63 with c2 = 1 into KH = 63 seen in the sequencer and kept at 4 states; logic_tb meets that entry twice on the model with no period below 255 codes (the run); hold bench at ss_1v08_m20c (KH = 0) loses every edge to the slow window (the run, pending hold_edges_min; notes/seq-hold-kh0-slow.md)
   * - S5
     - wakeup did not count the time OUT is held low
     - minor
     - wakeup counted from EN's edge
     - as B3
   * - T1
     - crossing after the reset at slow
     - critical
     - comparator reworks (two stages, then sized for offset), V_REF lowered, OUTL set in one gate, groups back on CAP from the clock's fall: five attempts; the test words keep every edge at ss, the worst cycles do not (notes/window-slow-corner.md)
     - synth met at ss at every test word (CI run); pattern at ss: the first (3, 0) loses its edge, margin_ns -1, tt 0.299, ff 0.793 (pending)
   * - T2
     - code step 4.5% long at typical
     - major
     - traced to the comparator's kick into V_REF (8.6 mV, decaying over the next cycle); kick 3.7 mV at tt on a 0.2 pF node with the offset-sized input pair (comp_delay)
     - code_step 1.58% tt, 0.35% ff (CI run, limit 2); ss no figure, edges lost (pending)
   * - T3
     - comparator offset never simulated
     - major
     - offset bench of 20 fixed-seed samples; first stage and later pairs sized for offset
     - comp_offset sigma 2.93 mV (CI run, limit 3); 2.28 mV over 60 samples
   * - T4
     - IREF pin at 1.03 V at slow
     - minor
     - low-voltage cascoded input (notes/bias-iref-pin-compliance.md)
     - iref_pin_margin 0.326 V least, at ss (CI run, limit 0.25)
   * - T5
     - driver current over its budget
     - major
     - not reduced: the lines and flops alone take about 165 uA (notes/drv-current-budget.md)
     - pattern_current 0.659 mA at tt against 0.6 (pending); supply_current 0.599 mA met
   * - T6
     - drv_tran printed vardelay_match_ps, which measured nothing
     - minor
     - removed
     - drv_tran prints pulse widths, edges, start quiet and currents only
   * - T7
     - CI time
     - major
     - synth with KLU, steps of at most 15 ps and 48 cycles; pattern and var_len from the start count's settled operating point, pattern's mismatch samples through the first worst loop only; powerdown over 50 ns (notes/synth-ci-time.md). Issue 13: synth's window 12 to 35 over 38 cycles, 20 ps steps and xtrtol; the driver fault aimed at spur_nominal; the model by Verilator; agree over 12 periods; var_len at 4 ps and drv_tran at 10 ps steps; KLU in the other transients (notes/ci-time.md)
     - 29.4 minutes and 187.8 CPU-minutes of user time on 8 cores, against 35 and 180 (pending ci_time; the README's table by bench); on two cores 77.8 minutes and 151.4 CPU-minutes (the issue 13 CI run)
   * - T8
     - `make run` ended in a make error at words with nonzero MASH bits
     - minor
     - benches/run_verdict.py names the rows that do not apply at the word and exits 0 when the rest are met
     - checked on a stand-in deck at words 116508 and 86016 (notes/make-run-verdict.md)
   * - F1
     - the window has no room as built
     - critical
     - as T1
     - pattern_margin, OUTL setting to RST rising: tt 0.299, ff 0.793 ns; ss -1, the first (3, 0) loses its edge (CI run, pending)
   * - F2
     - a biased IREF diode turns on every VBN copy in power-down
     - major
     - the comparator's copy on its own gate line, joined by PDB, grounded in power-down; the VBP and VBPC sinks keep their gates on the diode and are opened by switches (notes/bias-wake-pin-charge.md)
     - powerdown_current 0.540 uA at ff (CI run, limit 3)
   * - F3
     - an equal S/SB crossing still starves the groups
     - major
     - tried on the driver branch (steering latches, fast pull-down, slow pull-up); not taken, as it moved every crossing 0.7 ns later
     - var_len_csrc 204 to 244 mV against 50 (pending): the wells tied to the common sources couple the lines in; a decoupling capacitor met the swing but moved the VAR length by 63 ps (notes/core-csc-decap.md)
   * - F4
     - a gain-3 chain adds offset
     - major
     - two stages: an input pair of 4.8 um2 at w/l 120 on four-unit rppd loads, an output pair of 1.6 um2 (notes/comp-delay-ss-attempt5.md)
     - comp_offset sigma 2.93 mV (CI run)
   * - F5
     - 30 minutes of CI
     - major
     - as T7
     - as T7
   * - E1
     - the comparator's delay moves with the code on sc_top, and comp_delay on ideal ramps cannot see it
     - major
     - measured, not yet mended: edge_code on sc_top with the extracted core, 16 codes each crossing 5 T after the last; the delay follows V_REF's level at the crossing, which recovers from the comparator's kick at the reset (notes/edge-code-delay.md); the fix comes with the symmetric hand-over
     - edge_code_delay: td_code_spread_ps 33.50 tt, 29.67 ss, 32.43 ff; against V_REF as it is at the crossing 1.73, 2.42, 2.46 ps (the issue 13 CI run, limit 2, pending)
   * - E2
     - the agreement row on the 24-period mean cannot fail below about 270 ps of edge error
     - major
     - agree prints the largest per-edge difference once the mean is taken out, own row at 3 ps; the window is 12 periods (notes/agree-ci-time.md)
     - model_edge_agreement: edge_diff_max_ps 8.56 tt, 48.74 ss, 6.79 ff (the issue 13 CI run, limit 3, pending; notes/agree-per-edge.md); model_agreement 0.0126 / 0.0240 / 0.0123 % (limit 0.2, met)
   * - E3
     - drv_tran loads each group line with half its switch gate and no wiring
     - minor
     - drv_tran drives sc_core itself (the extracted core) among sc_top's blocks, and prints each group's line timing and off time
     - out_pulse_high 1.391 ns least (ff), out_pulse_low 2.009 ns least (ss), start_quiet 0, idrv_ua 305.0 at tt against 263.4 on the half load (the issue 13 CI run; notes/drv-tran-load.md); the groups' off times spread over 2 ps (pending var_off_spread)
   * - N1
     - `make run` failed from a fresh clone: the core's layout was not built
     - major
     - every target that simulates depends on the one build target (`make`); .ci/run runs `make run` in a clean clone of its commit
     - `make run` in a clean clone with nothing built: exit 0, every row met or not applying at word 116508 (fout_err_ppm 17.67) (the issue 13 CI run)
   * - N2
     - documents called slow MOS hot working, the code-hold latency five cycles
     - minor
     - corrected: worst cycles lose edges at slow, cold and hot; latency counted as logic_tb counts
     - none: no CI bench runs the whole circuit at ss_1v08_85c
   * - C1
     - a failed calibration trial leaves every group on CAP and reads a false pass
     - major
     - planned: every group to DUMP when OUTL sets or RST rises (design description, section 7); not built
     - none yet (issue 14)
   * - C2
     - the trim range sat on the first circuit's hand-over
     - major
     - planned: N_0 and the step from the hand-over as built at three corners; not built
     - none yet (issue 14); edge_code at slow is the bench named for it
   * - C3
     - four trials cost about ten output cycles of wake-up
     - major
     - planned: the trial time cut before building; not built
     - none yet (issue 14); wakeup is the row
   * - C4
     - trials crossed on a different history from running
     - major
     - planned: each trial after a (4, p_cal) cycle and an L = 5 cycle before the first edge; not built
     - none yet (issue 14); pattern at ff and min_period at word 0 are the runs
   * - C5
     - the benches would count calibration cycles as output cycles
     - major
     - planned: benches skip calibration cycles and run longer by its time; not built
     - none yet (issue 14)
