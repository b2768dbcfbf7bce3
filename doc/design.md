# stile-clock: design description

stile-clock makes an output clock of f_out = 800 MHz / M, M = 4 + W/2^18, from an 800 MHz
state clock of period T = 1.25 ns. Each output cycle lasts L state periods (3 to 6), and
its edge is placed within the cycle in steps of T/64 by dual-slope integration on one
capacitor. This document describes the design as built: how an edge is made and the
window it must land in (section 1), the sequencer (section 2), the analog blocks and their
ports (section 3), the budgets (section 4), the benches and rows (section 5) and the changes
from the first plan, each with its reason (section 6). Section 7 names the next steps. The
figures of the circuit are in the datasheet, each with the run that made it; what is not met
stands in signoff/pending.

## 1. How an edge is made

The DAC has 64 PMOS unit sources of I_u = 1.5 uA: binary groups of 1, 2, 4, 8, 16 and 32 and
one extra unit X, which is on only in the constant ramp, so that all 64 units give 96 uA and
one code step is exactly T/64 = 19.5 ps. Each group has a cascode and a steering pair that
sends its current to CAP, the top plate of a 0.9 pF cap_cmim, or to DUMP (VSSA). An NMOS
switch resets CAP.

sc_drv retimes three signals from the sequencer on CLK: VAR (high for the cycle's first
state), LAST (the cycle's last state) and PDB (enable). The code K = 63 - p, the complement
of the phase code p (design review D1), sits in six latches that close while VAR is high.
OUTL is a latch set by the comparator and cleared by the reset, so a cycle has one rising
edge whatever V_REF or noise does.

| state | when | DAC groups | CAP |
|---|---|---|---|
| VAR | one T from the clock edge that opens the cycle | the K groups on CAP, the others and X on DUMP | ramps to K·I_u·T/C, at most about 0.13 V |
| CST, CST2, extra | to the middle of the last state | all 64 on CAP until OUTL sets, then all on DUMP | crosses V_REF, then holds |
| RST | second half of the last state (RST = LAST·!CLK) | back on CAP, sunk by the switch | held near 0 V |

From the clock edge that opens the VAR state the edge lands at

    t_edge = x + (p + 1)·T/64 + t_d,    x = C·V_REF / (64·I_u),

with t_d the comparator and latch delay, and the period is L_n·T + (p_{n+1} - p_n)·T/64.
V_REF is made by seven unit copies of the DAC's source into an rppd resistor R, so
x = 7·R·C/64 tracks R·C and neither the supply nor the current. The groups that are off in
VAR leave CAP when VAR rises and return when it falls, so their off time is T + t_f - t_r
and the code step is (T + t_f - t_r)/64: VAR's falling and rising delays to the switches
must match within 2 ps, or a gain error repeats at every wrap of the phase as a sawtooth
spur. OUT is a self-timed pulse: it rises with OUTL and falls a fixed delay later, so both
of its edges are interpolated.

**The window.** Cycle (L, p) sets OUTL at Λ + p·T/64 after the clock edge that opens its
VAR state, where Λ = t_on + x + T/64 + t_d is the latency of a p = 0 cycle (t_on: from the
clock edge to the groups charging CAP). RST rises t_rst after the clock's fall in the last
state. The two worst cycles, (3, 0) and (4, 63), then need

    Λ ≤ 2.5·T + t_rst - m,    m = 0.15 ns (the own row pattern_margin),

and the comparator must see the full slope: the p = 0 crossing comes at least 0.25 ns after
VAR ends at the switches, so x ≥ 63·T/64 + 0.25 ns = 1.48 ns and

    Λ ≥ t_on + 1.50 ns + t_d.

With a fixed V_REF, x = 7·R·C/64 spans about 1.57 ns at fast to 2.27 ns at slow (rppd and
cmim each ±10%), and t_on + t_d grows from about 0.6 ns at fast to 1.15 ns at slow, so Λ
runs from about 2.2 to 3.45 ns: no single V_REF keeps both bounds at every corner
(notes/window-slow-corner.md, five attempts). The test words keep their edges at the three
corners; the worst cycles, which words near 200 MHz and code-hold with KH near 0 visit, lose
theirs at slow, cold and hot. Section 7 gives the fix, a calibration of x against the clock.

## 2. The sequencer

The sequencer (rtl/, SystemVerilog) runs on the 800 MHz clock through Verilator and d_cosim
in the benches and through the stock OpenROAD flow for its timing.

- **Phase.** An 18-bit accumulator adds W once per output cycle; k = acc[17:12]. A 12-bit
  MASH 1-1 uses acc[11:0] as its first stage; its second stage accumulates acc[11:0], and its
  carry c2 is the dither: P_n = 64·(wraps) + k_n + c2_n. The phase error is first-order shaped
  and within ±1 LSB, so a 24-cycle mean carries at most 2 LSB / (24·64·M) of digital error,
  326 ppm at M = 4 (design review D4). k and the wraps are delayed by exactly the second
  stage's latency.
- **Length and code.** L and p are computed in one place, after the code-hold multiplexer:
  p_n = P_n mod 64 and L_n = 4 + (⌊P_{n+1}/64⌋ - ⌊P_n/64⌋), forced to 5 where a jump (a
  hold entry, a KH change) would make p_{n+1} < p_n - 1 with no wrap. L is 4 or 5 without
  dither, 3 only with p_n = 0 and 6 only with p_n = 63, so no period is shorter than
  4T - T/64 = 4.98 ns in any mode or change of mode (design review R3, R5).
- **Controller.** States VAR, CST, CST2 and RST; a wrap adds a state before RST, a borrow
  drops CST2. The outputs are registered one state ahead of the analog: VARI, K[5:0] = 63 - p,
  LASTI and PDBI, which sc_drv retimes.
- **Code-hold.** HOLD and KH pass two flops, and KH is taken when two samples agree. While
  HOLD is high K = KH and p = 63 - KH, and the accumulator and its delay line hold
  {63 - KH, 12'b0} with the MASH cleared, so leaving hold continues from the held phase.
- **Enable.** EN passes two flops and raises PDBI. A start count of 24 states, sent as
  VARI = LASTI = 1 (a pair that never occurs in running), keeps RST on, the DAC on DUMP and
  OUT low while the bias and V_REF settle; one lead-in state then opens the K latches.
  Disable and logic reset finish the current cycle, then drop PDBI, so OUT has no runt pulse.
- **Latency.** A new word's integer part shows in the period of the third cycle after the
  VAR state that first sees it, its fraction two cycles later.
- **Timing.** The phase path is sliced into six-bit adders (stile_seq_add6) that run as many
  output cycles ahead as their pipeline needs, with a one-hot controller, so every path meets
  1.25 ns at the slow Liberty corner with a 5% derate, and hold at the fast one, with no
  multicycle exception (notes/seq-timing-6bit-slices.md).
- **Co-simulation.** The d_cosim wrapper (rtl/cosim) has one input vector and one output
  vector, since vlnggen reorders ports. The bridges have explicit delays (1 ps in, 100 ps
  clock to output), and each output reaches the analog through 1 kOhm and 5 fF, standing for
  a standard cell and its wire.

## 3. The analog blocks and their ports

Each block is one hand-written SPICE file in spice/. sc_top joins them (pins VDDA VSSA IREF
CLK PDBI VARI K5..K0 LASTI OUT) and includes sc_top_wires, the estimated routes between the
blocks; the benches include sc_top and never list it as a cell. sc_core is drawn
(layout/sc_core.tcl) and simulated from its extraction; the other blocks are simulated as
schematics with junction areas and the estimated wires.

| block | ports | what |
|---|---|---|
| sc_bias | VDDA VSSA IREF PDB VBP VBPC VBN | 10 uA sunk from IREF through a low-voltage cascoded input that stays biased in power-down; VBP (the DAC unit's gate line, 1.5 uA a unit) from a sink opened by a switch; VBPC (the cascode bias, held at VSSA in power-down); VBN, the comparator's 10 uA copy |
| sc_vref | VDDA VSSA VBP VBPC PDB VREF | seven unit copies of the DAC's source into four rppd units, V_REF = 7·I_u·R, with a 0.2 pF filter; PDB low pulls VREF to VSSA |
| sc_core | VDDA VSSA VBP VBPC S6..S0 SB6..SB0 RST CAP DUMP | 64 units, each its own instance (copies made with m share one mismatch draw), a cascode and a steering pair per group (S high: the group on CAP; group 6 is X), the 0.9 pF cap_cmim with CAP on its top plate, the NMOS reset switch |
| sc_comp | VDDA VSSA INP INN VBN PDB CMP | a resistor-loaded input pair sized for offset, a mirror-loaded second pair and an inverter; CAP on INP against VREF on INN, CMP high when INP > INN; PDB low turns every tail off and holds CMP low |
| sc_drv | VDDA VSSA CLK PDBI VARI K5..K0 LASTI CMP S6..S0 SB6..SB0 RST PDB OUT | the VAR, LAST and PDB flops behind a glitch-free clock gate, the K latches, the OUTL latch set by CMP, the group gates to S and SB, RST, PDB to the other blocks, the self-timed OUT pulse into 50 fF |

No block has a feedback amplifier and none is self-biased (all bias comes from IREF), so
there is no stability or start-up row.

## 4. Budgets

| item | budget | limit it serves |
|---|---|---|
| VDDA current at typical, 200 MHz | at most 0.52 mA: DAC 96 uA, bias 40 uA, V_REF 10 uA, comparator 200 uA, sc_drv with OUT into 50 fF 150 uA | 0.65 mA (specification) |
| VDDA current in power-down, fast, 85 C, clock running | at most 1.5 uA | 3 uA (specification) |
| headroom at slow (1.08 V, -20 C), CAP at 0.27 V | every DAC and comparator device at least 50 mV into saturation (`make headroom`) | |
| DAC unit mismatch σ(I)/I | at most 3% | INL 1 LSB, worst of 20 samples |
| DAC current change over CAP from 0 to 0.3 V, slow | at most 0.5% | |
| VAR length at the switches against T, each group | at most 2 ps (own row var_length) | the code step, the spur |
| comparator and latch delay t_d at the corner's slope (97, 107, 118 mV/ns) | at most 0.40 ns | the window (section 1) |
| t_d's change over codes, on sc_top with the DAC switching | at most 2 ps (own row edge_code_delay) | the spur, -36 dBc (stretch -45) |
| OUTL to RST in the worst cycles | at least 0.15 ns, also over 10 mismatch samples at slow (own rows pattern_margin, pattern_margin_mc) | one edge a cycle |
| comparator offset σ; input noise | at most 3 mV; at most 0.35 mV rms (about 5 ps of period jitter) | the 1 ps stretch row needs gm·τ beyond this supply |
| reset switch R_on, slow | at most 110 Ohm | the reset within half a state |
| wake-up | VBP within 15 ns, V_REF's τ at most 5 ns, every period within 1% by cycle 16 | 20 cycles (specification) |
| logic | 1.25 ns at the slow Liberty corner, hold at the fast one, 5% derate | 800 MHz |
| model against transistors | the largest per-edge difference, the mean difference taken out, at most 3 ps (own row model_edge_agreement) | 0.2% on the mean period (specification) |
| CI | at most 180 CPU-minutes of user time and 35 minutes on 8 cores for the whole .ci/run; faults aimed at short rows | CI's 120 minutes on a two-core machine |

The agreement row of the specification compares 24-period means: the model and the
transistors run the same sequencer, so their means differ only by the edge errors at the
window's ends over 24, and the row fails only past about 270 ps of edge error. The per-edge
row is the one that can fail on the errors that matter (design review E2).

## 5. Benches and rows

Every row of the specification stands in the limits file that signoff/stile_clock.toml
includes; the project's own rows stand in signoff/stile_clock.toml with the finding they
guard. The README lists each bench and its figures. The whole-circuit benches run sc_top
with the sequencer through d_cosim, the clock from 50 Ohm with 50 ps edges, IREF from a
10 uA Norton source with the pin's 0.5 pF and OUT into 50 fF.

- **Frequency.** fout_err_ppm is the mean of 24 output periods, 12 to 35 counted from EN, at
  every word, against 800 MHz / M; fout_digital_ppm is the same window from the sequencer's
  ideal edge times. The window is fixed for every word (design review R1) and starts after
  the slowest wake-up (notes/synth-window.md).
- **Wake-up.** wakeup_cycles, at the words with the MASH bits zero only, counts output
  cycles from EN to the first period after which every period of the run is within 1% of
  M·T.
- **Test words.** 86016 (M = 4 + 21/64), 172032 (4 + 42/64), 116508 (180.000 MHz, MASH bits
  1820), and 0 (200 MHz) for the supply row.
- **Worst cycles.** pattern drives sc_top from pattern sources through (3, 0), (4, 63),
  (5, 63) and alternating codes; hold runs code-hold at KH = 0 (p = 63, L = 4 in every cycle)
  at slow; edge_code runs cycles at codes spread over 0 to 63 with equal time since the last
  crossing and reads the crossing-to-OUTL delay over the codes.
- **Model.** The model (model/stile_model.sv, with the sequencer's RTL inside) reads the
  per-code currents, V_REF, C, the VAR lengths, the comparator delay at three ramp starts and
  the OUT high time from block runs at the same corner and sample (model/characterise.py).
  model_spur takes the spectrum over twelve words from 175 to 185 MHz; agree compares the
  model with sc_top on transistors at word 116508, on the mean period and edge by edge.

## 6. Changes from the first plan

Each change was made for a failure met on the circuit; the note named holds the figures.

- **OUT is a self-timed pulse** in sc_drv, set by OUTL and cleared about 1.9 ns later (tt) by
  its own delay, not by RST, so that both OUT edges are interpolated and every cycle has a
  usable pulse even with a late crossing (second review, cases 1 and 2). In power-down the
  delay reads done, so OUT is low from power-up on (notes/drv-set-return-powerup.md).
- **The start count is decoded, not sent as states.** VARI = LASTI = 1 means START in sc_drv:
  RST on, OUTL clear, the DAC on DUMP, OUT low (second review, case 3), followed by one
  lead-in state that opens the K latches (notes/seq-k-latch-closed-after-start.md).
- **OUTL is held clear from the middle of the last state to the end of VAR**, through one
  gate, because the comparator is still recovering when RST releases CAP
  (notes/drv-outl-early-set.md). The groups return to CAP from the clock's fall in the last
  state, one gate from CLK, so they are on CAP before RST releases it even after a late
  crossing (notes/drv-set-return-powerup.md).
- **VAR and VARB overlap**, each made by a NAND of a flop output and its complement, so every
  steering pair makes before it breaks on both VAR edges (notes/drv-var-length-gain.md).
- **V_REF is 0.190 V from seven units**, not 0.213 V from six: the least that the fast
  corner's window allows (notes/vref-level.md).
- **The comparator has two stages**: a resistor-loaded input pair sized for offset drives a
  mirror-loaded output pair (notes/comp-delay-ss-attempt5.md). Its delay is over the 0.40 ns
  budget at slow and typical (signoff/pending, t_d_budget).
- **VBP wakes within 15 ns of PDB**: the VBP and VBPC sinks keep their gates biased through
  power-down and are opened by switches, and a small MOS capacitor from PDB gives the IREF
  pin back the charge that wake-up takes from it (notes/bias-wake-pin-charge.md).
- **The reset switch is 20 um wide**: its R_on near 40 Ohm at slow halves the reset's time
  constant of a 10 um switch, so the half-state reset has room left when the crossing comes
  late.
- **The sequencer's phase path is sliced into six-bit adders** with a one-hot controller, so
  that it closes 800 MHz at the slow Liberty corner; the fraction reaches the phase two
  cycles after the integer code (notes/seq-timing-6bit-slices.md).

## 7. Next steps

- **Calibration of x.** x is to be set against the clock at every enable: sc_vref takes a
  trim code on VT[3:0] (I_R from unit copies of the DAC's source, so V_REF still tracks R·C),
  and after the start count the sequencer runs trial cycles of L = 3 at a fixed phase p_cal,
  in which sc_drv latches OUTL on RST's rising edge; a successive approximation keeps the
  largest code whose OUTL still sets before RST. That puts Λ about p_cal·T/64 below
  2.5·T + t_rst at every corner and sample, which keeps the worst cycles' edges. Each trial
  follows a (4, p_cal) cycle so that it crosses with the history of the worst running cycles,
  a trial that sets no OUTL leaves CAP as a passing one does, and the benches that count
  cycles from EN skip the calibration's cycles.
- **The symmetric hand-over and a comparator delay independent of the code**, together: every
  group on DUMP from the crossing or RST's rise to the VAR state, the K groups to CAP as VAR
  rises and the others as VAR falls through identical steering latches, so the VAR length is
  T at every corner without trims; and the comparator's delay made the same at every code,
  measured on sc_top by edge_code.
- **More of the IP drawn** (sc_comp, sc_vref, sc_bias), and a thermometer-coded DAC with
  dynamic element matching as a second mode.
