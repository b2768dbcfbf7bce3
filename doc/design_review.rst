stile-clock: design review findings
===================================

Every finding of the reviews held so far, with its severity, the fix or the reason for none,
and the test or run that covers it with its latest result. The reviews are the review of the
plan (D1 to D4, R1 to R5, B1 to B3, the stile-clock design review), its second review (S1 to
S5), the review of the first circuit (T1 to T8) and the review of the second step's plan (F1
to F5, the stile-clock design review, last section). "CI run" is the clean-clone run of
.ci/run on commit 8bbe192: `signoff run` on signoff/stile_clock.toml (sc_core extracted, the
other blocks schematic) and signoff/sc_core.toml. Severity: critical (the IP fails its
function), major (a row or budget is missed), minor (a bench or document is wrong).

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
     - synth tt, word 86016: fout_err_ppm 126.5, periods near 5.41 ns (CI run)
   * - D2
     - a 6-bit binary DAC gives 63 units, not 64
     - major
     - extra unit X, on CAP only in the constant ramp
     - dac_dc: allon_units 64.0 at tt, 63.99 at ff (CI run)
   * - D3
     - V_REF near 0.25 V leaves no room for a reset at slow
     - critical
     - V_REF 0.190 V (the least the fast corner allows) and a half-state reset
     - synth at every corner: met at tt and ff; at ss edges lost at 86016 and 116508 (pending, T1)
   * - D4
     - dithering the phase itself gives 586 ppm of digital error
     - major
     - MASH first stage on the accumulator's twelve low bits
     - `make check`: worst 24-cycle digital error 243.8 ppm at 116508 (63 passed); synth fout_digital_ppm 0 at the MASH-zero words
   * - R1
     - frequency window tied to wake-up at a dithered word
     - major
     - fixed window, periods 21 to 44 from EN, every word
     - synth word 116508: tt 189.6, ff 148.2 ppm; ss edges lost (CI run, pending)
   * - R2
     - window caught V_REF still settling at slow
     - major
     - V_REF filter 0.2 pF, start count of 24 states and a lead-in
     - synth vref_window_drift_mv, V_REF's spread at the window's cycle starts: 0.02 mV at tt, word 0, where every cycle is alike; 1.4 to 3.0 mV at the test words, which is the comparator's kick left from the last period, not settling (CI run); a run at ss with every edge kept is open (pending)
   * - R3
     - double edges at enable
     - critical
     - OUTL latch; START = VAR·LAST holds RST on and OUT low
     - one_edge_per_cycle and min_period met at tt and ff; ss fails after lost edges (pending)
   * - R4
     - disable cut the last cycle's pulse
     - major
     - PDB retimed; disable finishes the cycle; OUT self-timed, not cut by PDB
     - `make check` stop cases pass; drv_tran out_high_min_ns 1.55 to 3.31 ns with the last pulse before disable and a crossing 0.15 ns before RST (CI run); a whole-circuit run at slow is not made while ss loses edges
   * - R5
     - code jumps in code-hold give 3.77 ns periods
     - major
     - not built: code-hold comes with the model and logic issue
     - pending code_hold
   * - B1
     - retiming flops cost 190 uA
     - major
     - retime only VAR, LAST and PDB
     - supply_current 0.626 mA at word 0 (CI run, limit 0.65); sc_drv 267 uA against 150 (pending)
   * - B2
     - 75 uV of comparator noise needs over 1 mA
     - minor
     - budget 0.35 mV rms; the 1 ps stretch row stays unmet
     - comp_noise: 175 / 139 / 311 uV, 2.31 / 1.84 / 4.12 ps at tt / ss / ff (CI run)
   * - B3
     - V_REF settling line contradicted its filter
     - minor
     - filter at most 0.2 pF; every period within 1% by cycle 12
     - wakeup 9.24 / 7.73 tt, 9.11 / 8.61 ff, 8.94 ss at 172032; 47.47 at ss, 86016 (pending)
   * - S1
     - OUT high for only 0.15 ns at slow
     - major
     - OUT a self-timed pulse set by OUTL's rising edge
     - out_pulse_high 1.55 ns least (ff), out_pulse_low 1.67 ns least (ss) (CI run)
   * - S2
     - OUT's falling edges on the 800 MHz grid
     - major
     - the same pulse: each fall follows its own rise
     - out_fall_tracking 6.95 ps at most (CI run, limit 40); the model's spectrum is pending
   * - S3
     - RST released in the start count
     - major
     - START decoded in sc_drv: RST on, OUTL clear, OUT low
     - start_quiet 0 at every corner (CI run)
   * - S4
     - code-hold entry gives 3.75 ns
     - major
     - rule written at the code-hold point: on any jump L = 4 if p_next >= p - 1, else 5
     - pending code_hold
   * - S5
     - wakeup did not count the time OUT is held low
     - minor
     - wakeup counted from EN's edge
     - as B3
   * - T1
     - crossing after the reset at slow
     - critical
     - comparator rework, V_REF lowered, reset and driver reworks: three attempts, not closed (notes/window-slow-corner.md)
     - pattern and synth at ss: edges lost at (3, 0), (4, 63), (4, 42) and at words 86016 and 116508 (pending)
   * - T2
     - code step 4.5% long at typical
     - major
     - traced to the comparator's kick into V_REF (8.6 mV, decaying over the next cycle); kick now 2.8 mV on a 0.2 pF node
     - code_step 1.36% tt, 0.22% ff (CI run, limit 2); ss pending
   * - T3
     - comparator offset never simulated
     - major
     - offset bench of 20 fixed-seed samples; first stage and later pairs sized for offset
     - comp_offset sigma 2.90 mV (CI run, limit 3)
   * - T4
     - IREF pin at 1.03 V at slow
     - minor
     - low-voltage cascoded input (notes/bias-iref-pin-compliance.md)
     - iref_pin_margin 0.326 V least, at ss (CI run, limit 0.25)
   * - T5
     - driver current over its budget
     - major
     - not reduced: the lines and flops alone take about 165 uA (notes/drv-current-budget.md)
     - pattern_current 0.685 mA at tt against 0.6 (pending); supply_current 0.626 mA met
   * - T6
     - drv_tran printed vardelay_match_ps, which measured nothing
     - minor
     - removed
     - drv_tran prints pulse widths, edges, start quiet and currents only
   * - T7
     - CI time
     - major
     - synth with KLU, steps of at most 15 ps and 48 cycles; pattern from an operating point, its mismatch samples through the first worst loop only (notes/synth-ci-time.md)
     - CI run: 33.5 minutes, 205.6 CPU-minutes on 8 cores, 3% over 200 (pending ci_time)
   * - T8
     - `make run` ended in a make error at words with nonzero MASH bits
     - minor
     - benches/run_verdict.py names the rows that do not apply at the word and exits 0 when the rest are met
     - checked on a stand-in deck at words 116508 and 86016 (notes/make-run-verdict.md)
   * - F1
     - the window has no room as built
     - critical
     - as T1
     - pattern_margin: no reset settles CAP within 0.2 mV before the next VAR, -1 at every corner (pending)
   * - F2
     - a biased IREF diode turns on every VBN copy in power-down
     - major
     - the copies on their own gate line, joined by PDB, grounded in power-down
     - powerdown_current 0.603 uA at ff (CI run, limit 3)
   * - F3
     - an equal S/SB crossing still starves the groups
     - major
     - tried on the driver branch (steering latches, fast pull-down, slow pull-up); not taken, as it moved every crossing 0.7 ns later
     - var_len_csrc 204 to 245 mV against 50 (pending): the wells tied to the common sources couple the lines in
   * - F4
     - a gain-3 chain adds offset
     - major
     - first-stage pair at w/l 80 with four-unit rppd loads; larger later pairs
     - comp_offset sigma 2.90 mV (CI run)
   * - F5
     - 30 minutes of CI
     - major
     - as T7
     - as T7
