# sc_drv: the VAR state was 15 ps long at the switches (DAC code-step gain error)

**Seen.** synth at tt_1v20_27c, word 86016: periods after a code change of +21 (L = 4)
5.445 ns and after -43 (L = 5) 5.340 ns, ideal 5.410 ns for both: a code step of about
21.2 ps against T/64 = 19.53 ps. drv_tran (assumed load, half the real switch gates)
reported every S/SB line's VAR rise and fall delays matched within 2 ps at 50%.
var_len (sc_bias + sc_core + sc_drv with sc_top_wires' loads, CAP held at 0.10 V, charge
over a K = 0 and a K = 63 cycle) on the previous sc_drv (VAR and VARB from two inverter
buffers): var_err_ps = +15.1 at tt_1v20_27c (var_len deck run with plain ngspice on the
previous driver, build/varlen_scratch/before, run2.log).

**Cause.** Each line had its own rise and fall delays matched, but SB led S by about 80 ps
on both VAR edges (VARB comes from the flop's QB, one inverter ahead of Q; drv_tran
var_skew_ps 133). On VAR falling that is harmless (SB falls first: the CAP switch is on
before the DUMP switch goes off). On VAR rising it is break before make: SB rose and cut
the CAP switch about 80 ps before S fell to open the DUMP switch; group 5's common source
rose from 0.45 to 0.77 V and the unit and cascode left saturation. The 50% points cannot
show this: a PMOS of the pair only conducts with its gate within about 0.15 V of the other's.

**Bench trap.** The first var_len window ended 0.8 ns after the VAR state's closing edge.
The lines reach the switches 0.6 ns (tt) to 1.1 ns (ss) after the edge, and the common
sources give their charge back to CAP for about 0.6 ns more: that window read the previous
driver +35.7 ps and missed about 20 ps at tt (and 500 ps at ss). The window now ends 2.0 ns
after the edge and I_u is taken in the last state; every figure here is from that window.

**Fix.** VAR and VARB made with overlap, VAR = NAND(QB, NOT Q), VARB = NAND(Q, NOT QB):
each rises on the earlier and falls on the later of a flop output and its complement, so
on both VAR edges the line that turns a switch on moves first (make before break) and the
hand-over follows the late edges, VARB falling on VAR rising and VAR falling on VAR
falling. NOT Q is one inverter behind, so these need one trim, set at tt_1v20_27c.
Group drivers unchanged (every group the same structure).

**After** (var_len, signoff, samples 0; drv_tran at tt, signoff or the same deck):
- Trim B, NOT Q's PMOS 5.4u (NOT QB's 2.4u), flop Q NMOS 0.65u as before, both NANDs'
  NMOS 2.4u: var_err_ps +0.10 at tt_1v20_27c (build/run_varlen), -44.9 at ss_1v08_m20c
  (build/run_varlen_ss). drv_tran tt (deck run with plain ngspice, build/varlen_scratch/drvB):
  idrv_ua 268.2, out_high_min_ns 2.077, out_low_min_ns 2.903, edges_per_cycle_max 1,
  out_edges_start 0, vardelay_match_ps 64.2.
- Trim A, flop Q NMOS 1.2u, VAR's NAND NMOS 2.45u, NOT Q 2.4u (set with the 0.8 ns
  window; commit 23aae38): var_err_ps -20.4 at tt_1v20_27c (build/run_varlen_A), -7.7 at
  ff_1v32_85c (build/run_varlen_ff). drv_tran tt (build/run_drvtran2): idrv_ua 266.7,
  out_high_min_ns 2.077, out_low_min_ns 2.903, edges_per_cycle_max 1, out_edges_start 0.
drv_tran's vardelay_match_ps takes each line's own t_f - t_r at 50%, which the overlap
makes 38 to 64 ps by design: it no longer measures the VAR length (var_len does).

**Committed: trim A.** The CI run of commit 23aae38 with trim A meets function_tt at all
three words (166.2 / 372.6 / 257.3 ppm). Trim B was set after that run and has not been run
in synth: with the step already about 4.5% long for another cause (notes/synth-code-step-gain.md),
B's +20 ps of VAR length would lengthen it by about 0.3 ps a code more. B waits for that
cause to be found.

**Open.** The trim is a delay balance of Q against QB and moves 45 ps from tt to ss: 2 ps
at every corner needs a hand-over that is symmetric by construction (both late edges
through the same kind of stage from the slave latch) rather than a trim. synth's step
(+107 ps over 64 codes before) is mostly not the VAR length (+15 ps by var_len).
