# hold: code-hold at KH = 0 loses every edge at the slow corner (open)

**Seen.** The hold bench (benches/hold.sp: sc_top on transistors, the sequencer through d_cosim,
HOLD high from EN on, KH = 0, so every cycle is p = 63 with L = 4, the latest crossing) at
ss_1v08_m20c: no OUT edge in any of the nine cycles after the start count; in each, OUTL sets
0.14 to 0.15 ns after RST has risen (rst_margin_ns -0.154, build/hold_ss4, 4.5 CPU-minutes). K and L were right
in every cycle (code_errors 0). At tt_1v20_27c every cycle keeps its one edge, OUTL 0.347 ns
before RST (build/hold_tt).

**Cause.** Not the sequencer: the cycles are steady (4, 63) cycles, with no jump. It is the slow
corner's window of the design description, section 1, open since the first circuit (notes/window-slow-corner.md,
five attempts): at ss the p = 63 crossing plus the comparator and latch delay come after the
half-state reset. The pattern bench saw the same cycle 0.11 ns after RST (build/c3_pa_ss);
code-hold repeats it in every cycle, where the test words only pass through it.

**Fix.** None in this part. The rows hold_edges_max (met, 0) and hold_edges_min (missed, 0)
stand open with the window; the bench runs in about 4 to 5 CPU-minutes.
