stile-clock: second review of the plan
======================================

Five cases found by reading the plan and the specification (nothing was simulated for the
review itself). Each was taken with the first circuit; this page says, in the project's words,
which held for the plan and what the design does about it. The runs that show each fix are
named in REVIEW.md, with their latest results.

Case 1: OUT high for only 0.15 ns at slow
-----------------------------------------
Held for the plan. With OUT taken from the OUTL latch, OUT rises when the comparator sets
OUTL and falls when RST clears it at 3.5 T. At slow R·C, p = 63 and L = 4, the crossing comes at
T + x + t_d = 4.07 ns, plus mirror error and offset about 4.22 ns, so OUT was high for about
0.15 ns. This happens in normal running too: any word whose phase stays at p = 63 in a
four-state cycle (words below 4096, which advance k less than once a cycle) and, later,
code-hold with KH = 63.

Design now: OUT no longer follows OUTL. sc_drv makes OUT with its own self-timed pulse
circuit: it rises on OUTL's rising edge and falls a fixed internal delay later, whatever RST
and the clock do. OUTL still steers the DAC off and is still cleared by RST. The pulse has a
stated minimum high and low time (sc_drv's header).

Case 2: OUT's falling edges on the 800 MHz grid
-----------------------------------------------
Held for the plan. With OUT cleared by RST, every falling edge sat on the half-state grid while
the rising edges were interpolated; against an ideal clock the falling edge carries a sawtooth
of 1.25 ns peak to peak, whose Fourier series puts a line near -16 dBc (at 260 MHz for
180 MHz out).

Design now: the same self-timed pulse as case 1: each falling edge follows its own rising edge
by a constant delay, so the falling edges are interpolated too. The synth bench prints the
spread of OUT's high time over the run (high_spread_ps). The spur row is still to be built:
the model takes its spectrum from the whole OUT waveform, both edges, and that rule stands in
the model's pending entry.

Case 3: RST released during the start count
-------------------------------------------
Held for the plan. The driver had no way to hold RST on through the start count: with
RST = LAST·!CLK, RST drops in every clock-high half. Just after PDB rises, V_REF and CAP are
both near 0 V, and a comparator whose offset favours CAP would set OUTL in each clock-high half,
sending 0.6 ns pulses at 800 MHz to the tiles.

Design now: no new port. The sequencer sends VARI = LASTI = 1 (with K = 0) for the whole start
count, a pair that never occurs in running (a cycle has 3 to 6 states), and sc_drv decodes
START = VAR·LAST: RST = !PDB + LAST·!CLK + VAR·LAST stays on, OUTL is held clear, the DAC
groups are on DUMP and OUT stays low. A lead-in state (VARI = 0, LASTI = 1) then opens the K
latches before the first VAR. drv_tran checks OUT with CMP forced high through START.

Case 4: entering code-hold can give a 3.75 ns period
----------------------------------------------------
Held for the plan, as written: the jump guard of section 2 forces L = 5 only when
p_{n+1} < p_n - 1, so entering hold from k = 63, c2 = 1 with KH = 0 gives L = 3 at p = 0.
Code-hold is not built yet. The rule is written at the sequencer's code-hold point and in the
pending entry: on any jump (hold entry or a KH change) the floor difference is ignored and
L = 4 if p_{n+1} >= p_n - 1, otherwise 5; the logic bench will test hold entry from k = 63,
c2 = 1.

Case 5: wakeup_cycles did not count the time OUT is held low
------------------------------------------------------------
Held for the plan. Counting output cycles from EN lets any start count pass, since OUT makes
no cycle while it is held low.

Design now: the synth bench measures wakeup_cycles as the time from EN's edge to the end of the
first period after which every period of the run is within 1% of M·T, divided by M·T. The
start count (24 states and a lead-in) is inside that time.
