# seq: K latches never open between START and the first VAR

**Seen.** Found by reading the first cut of `rtl/stile_seq.sv` against the sc_drv contract
(not yet simulated with sc_drv). The start count sends vari = lasti = 1 for 24 states and the
first cycle opened with a VAR state straight after it, so the retimed VAR stayed high from the
start of START to the end of the first VAR state. The six K latches are transparent only while
VAR is low: they would have kept the K = 0 of the off state through the first cycle. Its edge
would then sit at p = 63 instead of p_0 = 0, a first period of 4T + (p_1 - 63)·T/64; at
W = 86016 (p_1 = 21) that is 214·T/64 = 4.18 ns, below the 4T - T/64 = 4.98 ns that every
period must keep (design review R3, min_period_ns from EN).

**Cause.** In normal running the last state of a cycle (VAR low) is what opens the latches for
the next K; the start sequence had no such state.

**Fix.** One lead-in state after the 24 START states: vari = 0, lasti = 1, k = 0. It is the
last state of a virtual cycle: OUTL is clear, RST holds the capacitor in its second half
(the first half charges 64 units for T/2, 67 mV at typical, far below V_REF), and the latches
are open when k takes K_0 = 63 - p_0 together with vari rising.

**After.** `make -C rtl check` (tb/seq_check.sv, Icarus): "start" passes for every run (24
START states, then the lead-in), and the smallest period over all runs is 255·T/64 (w = 100,
L = 3 with p = 0). `make -C rtl smoke` (ngspice, d_cosim): the first cycle sends K = 63.
