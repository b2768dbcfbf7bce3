# drv_tran: the group lines drove half the switch gate and no wiring

**Seen.** Design review E3. drv_tran loaded each S/SB line with one PMOS gate of w = 2^g x
0.5u (sc_core has 1u a unit), fed by ideal current sources into a CAP held at 0.2 V, with no
route capacitance, a 20u NMOS for the reset switch and 10 fF on PDB. It printed no timing of
the group lines (vardelay_match_ps was dropped in the second review, T6), so the per-group
trims that sc_drv's header cites rested on no printed figure.

**Fix.** The lines now drive sc_core itself (signoff substitutes the drawn core's
extraction), loaded as in sc_top. sc_bias takes IREF from a 10 uA Norton source with the
pin's 0.5 pF. sc_vref and sc_comp sit on CAP, VREF and PDB, with the comparator's output
left open, and sc_top_wires sits between the blocks. DUMP is on VSSA, and CAP is the core's
own 0.9 pF, reset by the driver's RST. CMP still comes from the bench's source. Every block
but sc_drv has a supply of its own, so idrv_ua and ipd_ua remain the driver's. The bench now
prints the group lines' timing in the fourth cycle (K = 0, so every group switches). For
each line it gives the 50% crossing after the clock edges that open and close the VAR state
(sG_tr_ps, sbG_tr_ps, sG_tf_ps, sbG_tf_ps). For each group it gives the off time
T + t_f - t_r from the mean of its S and SB crossings (var_offG_ps). It also prints the
spread of the off times over the seven groups (var_off_spread_ps). For the comparison, a
scratch copy of the old deck with the same measures was run.

**Old against new, tt_1v20_27c** (old loads build/h_drv_oldload_tt, new build/h_drv_fin_tt;
times in ps from the clock edge's 50% point, old / new):

| group | S t_r | SB t_r | S t_f | SB t_f | off time |
|---|---|---|---|---|---|
| 0 | 534.5 / 562.0 | 566.7 / 592.3 | 574.9 / 601.3 | 512.1 / 537.8 | 1242.82 / 1242.38 |
| 1 | 533.2 / 563.0 | 565.2 / 592.7 | 572.9 / 601.5 | 510.9 / 538.5 | 1242.62 / 1242.14 |
| 2 | 530.3 / 565.2 | 562.9 / 594.9 | 568.4 / 603.0 | 507.5 / 536.4 | 1241.30 / 1239.62 |
| 3 | 542.9 / 565.9 | 578.4 / 600.3 | 582.7 / 607.9 | 521.9 / 541.0 | 1241.62 / 1241.36 |
| 4 | 558.0 / 574.0 | 593.2 / 609.4 | 599.7 / 616.8 | 536.2 / 551.3 | 1242.37 / 1242.30 |
| 5 | 580.9 / 594.0 | 617.0 / 630.7 | 623.8 / 637.9 | 558.1 / 570.1 | 1241.97 / 1241.62 |
| X | 534.2 / 561.6 | 566.7 / 592.3 | 575.0 / 601.2 | 512.1 / 537.9 | 1243.04 / 1242.53 |

| figure | old loads | new |
|---|---|---|
| var_off_spread_ps | 1.740 | 2.915 |
| out_high_min_ns / out_low_min_ns | 1.8644 / 3.1159 | 1.8644 / 3.1158 |
| edges_per_cycle_max / out_edges_start | 1 / 0 | 1 / 0 |
| idrv_ua | 263.45 | 304.85 |
| ipd_ua | 0.092 | 0.274 |

**What moved and why.** Every line crosses 12 to 35 ps later. Each line now carries twice
the gate, plus 1.4 to 7.2 fF of the core's own routing (from its extraction) and 3 fF of
route from sc_top_wires. The groups with x1 drivers (0, 1, 2, X) move most, by 26 to 35 ps,
because for them the routing is most of the added load. Group 5, with an x8 driver, moves by
12 to 14 ps.

The off times move by far less than the edges, because each line's rise and fall move
together: by -0.1 to -0.5 ps, except group 2 (-1.7 ps). Group 2 has x1 drivers, no padding
and the trimmed S-line PMOS and SB-line NMOS, and its lines' load grew the most in
proportion. That widens the spread from 1.74 to 2.92 ps. Group 5's own off time moves by
-0.35 ps here, not the 2.5 ps of the review: its S line's t_f - t_r moves by +1.0 ps and its
SB line's by -1.7 ps.

idrv_ua rises by 41 uA (16%), which is the charge of the added line capacitance: the lines
toggle at the VAR edges and again at OUTL and the reset. OUT's timing does not change.

ipd_ua is not a settled figure on the new load. After PDB falls the steering pairs' common
sources, and with them their n-wells, sink slowly as the units turn off: csc5 goes from
0.281 to 0.242 V across the window (build/h_drv_dbg_tt). The driver holds the S lines at
VDDA and supplies the displacement current through their gates as the wells fall. Between
the clock edges the driver's current decays from 0.28 to 0.06 uA over the window. The DC
leakage of the lines into the core is below 1 nA (a DC point of the extracted core at
power-down levels, build/h_drv_leak). On the old load the ideal sources held the common
sources at 0.59 V.

**Corners, new bench** (build/h_drv_fin_tt, build/h_drv_fin_ss, build/h_drv_fin_ff):

| figure | tt_1v20_27c | ss_1v08_m20c | ff_1v32_85c |
|---|---|---|---|
| out_high_min_ns | 1.8644 | 2.9689 | 1.3900 |
| out_low_min_ns | 3.1158 | 2.0091 | 3.5900 |
| edges_per_cycle_max / out_edges_start | 1 / 0 | 1 / 0 | 1 / 0 |
| group 5 S t_r / group 0 S t_r, ps | 594.0 / 562.0 | 942.1 / 898.7 | 429.5 / 404.0 |
| off times, ps (group 2, least; group X, most) | 1239.62; 1242.53 | 1240.61; 1246.36 | 1244.48; 1246.63 |
| var_off_spread_ps | 2.915 | 5.260 | 2.160 |
| idrv_ua | 304.85 | 267.06 | 368.89 |
| ipd_ua | 0.274 | 0.201 | 0.776 |

At ss the old loads gave var_off_spread_ps 2.680 and idrv_ua 228.28
(build/h_drv_oldload_ss). All three rows on this bench (out_pulse_high, out_pulse_low,
start_quiet) hold at every corner.

**CPU.** The old bench took 116 s of user time at tt (build/h_drv_old_tt). The new one takes
219 s at tt, 224 s at ss and 239 s at ff. The extracted core sets the cost: a run without
sc_vref and sc_comp took as long (build/h_drv_lean_tt).

**Open.** Every group's off time should be within 2 ps of T (the design description,
section 4). On the true load group 2's stands 2.2 ps (ff) to 5.3 ps (ss) apart from the
others, so the driver's per-group trims need to be set again on this bench. No circuit was
changed here. The off times here come from the lines' 50% crossings, not from the charge
that var_len reads.
