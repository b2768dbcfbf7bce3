# sc_drv: the VAR state was 36 ps long at the switches (DAC code-step gain error)

**Seen.** synth at tt_1v20_27c, word 86016: periods after a code change of +21 (L = 4)
5.445 ns and after -43 (L = 5) 5.340 ns, ideal 5.410 ns for both: a code step of about
21.2 ps against T/64 = 19.53 ps. drv_tran (assumed load, half the real switch gates)
reported every S/SB line's VAR rise and fall delays matched within 2 ps at 50%.
The new bench var_len (sc_bias + sc_core + sc_drv with sc_top_wires' loads, CAP held at
0.10 V, charge over a K = 0 and a K = 63 cycle) with the previous sc_drv: var_len_ps =
1285.7, var_err_ps = +35.7 at tt_1v20_27c (the var_len deck run with plain ngspice on the
previous driver, build/varlen_scratch/before).

**Cause.** Each line had its own rise and fall delays matched, but SB led S by about 80 ps
on both VAR edges (VARB comes from the flop's QB, one inverter ahead of Q, drv_tran
var_skew_ps 133). On VAR falling that is harmless (SB falls first: the CAP switch is on
before the DUMP switch goes off). On VAR rising it is break before make: SB rose and cut
the CAP switch about 80 ps before S fell to open the DUMP switch; the pair's common source
rose from 0.45 to 0.77 V (group 5), the cascode and unit left saturation and the current
of that gap was lost to CAP. The 50% points cannot show this: the PMOS pair only conducts
with its gate within about 0.15 V of the other's low level.

**Fix.** VAR and VARB made with overlap, VAR = NAND(QB, NOT Q), VARB = NAND(Q, NOT QB):
each rises on the earlier and falls on the later of a flop output and its complement, so
on both VAR edges the line that turns a switch on moves first (make before break) and the
hand-over follows the late edges, VARB falling on VAR rising and VAR falling on VAR
falling. Those two are matched by one trim set at tt_1v20_27c: the VAR flop's Q NMOS
0.65u to 1.2u and VAR's NAND NMOS 2.45u against VARB's 2.4u (var_len at tt: 2.7u gave
-3.7 ps). The group drivers are unchanged (every group the same structure).

**After.** var_len (signoff, samples 0): tt_1v20_27c var_err_ps = +0.18 (build/run_varlen);
ss_1v08_m20c and ff_1v32_85c: see below. drv_tran at tt_1v20_27c (build/run_drvtran2):
out_high_min_ns 2.077, out_low_min_ns 2.903, edges_per_cycle_max 1, out_edges_start 0,
idrv_ua 266.7 (256.9 before), ipd_ua 0.067. Its vardelay_match_ps now reads 58.9: it
takes each line's own t_f - t_r at 50%, which the overlap makes 38 to 43 ps on S and 54 to
59 ps on SB by design; it no longer measures the VAR length (var_len does).

**Open.** The trim is a Q-against-QB delay balance and moves with the corners (figures
below); the 2 ps at every corner needs a hand-over that is symmetric by construction or a
per-corner check. var_len's +36 ps before does not explain all of synth's apparent
+107 ps (1.67 ps a code step x 64): synth at word 86016 should be rerun with this driver.
