# edge_code: the comparator's delay moves about 30 ps over the codes on sc_top

**Seen.** benches/edge_code.sp (design review E1) on sc_top with sc_core extracted, 16 codes
from p = 0 to 63, each held for two L = 5 cycles and measured in the second:
td_code_spread_ps 33.50 at tt_1v20_27c (build/h_edge_tt), 29.67 at ss_1v08_m20c
(build/h_edge_ss) and 32.43 at ff_1v32_85c (build/h_edge_ff), against 2 ps. The delay from
CAP crossing V_REF's settled level to OUTL rises almost linearly with p: at tt 605.2 ps at
p = 0, 601.9 at p = 4 (the least), 616.1 at p = 32, 635.4 at p = 63.

**Cause.** V_REF's level at the crossing, not the comparator. The delay from CAP crossing
V_REF as it is at that moment (v(xtop.cap) = v(xtop.vref)) spreads by only 1.73 ps at tt,
2.42 at ss and 2.46 at ff, while V_REF at the crossing stands 0.87 to 3.90 mV above its
settled 192.9 mV at tt (vref_cross_spread_mv 3.02; 2.51 ss, 3.07 ff), rising with p. On a
ramp of about 95 mV/ns at tt, 3 mV is 32 ps. A tt run of four codes with the waveforms saved
(build/h_edge_try/d20) shows V_REF swinging about 22 mV in every cycle. It falls about
16 mV within 0.25 ns when RST pulls CAP from 0.30 V to 0: the comparator's tail node
follows CAP down, from 0.80 to 0.67 V, and pulls INN with it through the INN device. It then
recovers at about 2.5 mV/ns, and is pulled up again as CAP ramps and the tail follows,
to about 203 mV after the crossing. A later crossing finds a more recovered, higher V_REF.
This is the kick that notes/comp-vref-kickback.md expected to move with the code.
comp_delay cannot see it, because it times its crossing against INN as it is (v(capa) =
v(inna)), which takes V_REF's movement out. It reads 0.4 to 1.2 ps, as this bench's delay
against V_REF as it is does.

E1's first suspect, the switching at the end of VAR, does not show in these runs. V_REF has
no step when the groups change at the end of VAR (the p = 63 cycle at tt goes smoothly from
185.2 to 186.5 mV across it). VBP moves by less than 0.5 mV there, with 2 mV spikes only at
OUTL's dump and at the reset. The comparator's own delay is flat over the codes within
1.7 ps.

The figure also depends on the crossings before the one before. In a four-code run
(build/h_edge_try/d20) the crossing two before p = 63 came 31 codes (0.6 ns) earlier than
in the 16-code run, and p = 63 read 2.1 ps less. In a run with p rising by 8 every cycle
(wraps at L = 6, build/h_edge_try/w20), every crossing came 5 T + 8 T/64 after the last.
There, the codes above 30 read 2 to 3 ps lower than here, and p = 7, after the L = 6 wrap
cycle, read 6 ps above p = 8. The bench therefore measures each code after a cycle at the
same code, with the codes rising in steps of 4 or 5. The crossing two before then also
comes almost the same time earlier, within 0.1 ns.

**Step.** The full 16-code run at tt (build/h_edge_try): 5 ps largest step 33.18 ps,
20 ps 33.50 ps, and 20 ps with reltol 1e-3 33.24 ps. The deck takes 20 ps, which is within
0.32 ps of 5 ps, and keeps signoff's reltol 1e-4. cross_step_err_ps reads 21.59 ps at 5 ps,
19.83 at 20 ps and 15.96 with reltol 1e-3. The looser tolerance would save about a third of
the time but moves that figure by 5.6 ps. At ss, cross_step_err_ps reads 78.97 ps: this is
the VAR length's 84 ps error at ss (signoff/pending, var_length), and it does not come from
this bench. A run takes 380 to 397 s of user time on a loaded machine (load 7 to 8).

**Fix.** None here: issue 13 changes no circuit. The runs point to V_REF's level at the
crossing, which must not depend on when in the cycle the crossing comes. Either V_REF
recovers from the reset's kick long before the earliest crossing (a lower source impedance
or a buffer), or the comparator's INN side takes less charge when CAP is reset and ramps.
The model's comparator delay should come from this bench's codes, not from three cycles.

**After.** Open: the row edge_code_delay stands in signoff/pending with the figures above.
