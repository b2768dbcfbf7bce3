# stile-clock datasheet

stile-clock is a fractional clock synthesizer IP for IHP SG13G2. From an 800 MHz state clock it
makes any output clock from 160 to 200 MHz (at the slow corner words near 200 MHz lose
edges, see Open items),

    f_out = 800 MHz / M,   M = 4 + W / 2^18,   W = 0 .. 262143,

and it hops to a new word within a few output cycles (see Timing), without a loop to relock. Each output
edge is placed by sigma-delta phase interpolation with dual-slope integration on one 0.9 pF
capacitor: a binary PMOS current DAC charges the capacitor with K of its 64 units for one state
period, then with all 64 units until a comparator crosses V_REF. A SystemVerilog sequencer
(phase accumulator, MASH 1-1, controller, code-hold) sets K and the cycle's length in state
periods. The analog part is hand-written SPICE on sg13_lv devices, cap_cmim and rppd; the DAC
core (units, steering switches, capacitor and reset switch) is drawn.

Every figure below names its run and says whether it comes from the transistors with the drawn
core extracted ("extracted": sc_core from its layout, the other blocks schematic with estimated
wires), from schematics alone, or from the real-number model. "The run" is the clean-clone CI
run of commit a889026 (`bash .ci/run`: `signoff run` of signoff/stile_clock.toml and
signoff/sc_core.toml), whose run folders lie under build/signoff in that clone.

## Pins

| pin | direction | what |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | the sequencer's standard cells, at the same voltage as VDDA |
| IREF | input | reference current, 10 uA into the pin from an off-chip source; the pin sits at least 0.25 V below VDDA |
| CLK | input | 800 MHz state clock, to the sequencer and the analog driver |
| RST_N | input | logic reset, active low, asynchronous (synchronised); hold it low for at least 12 clock periods |
| EN | input | enable, asynchronous (two flops) |
| W[17:0] | input | frequency word, registered on every clock edge |
| HOLD | input | code-hold, asynchronous (two flops) |
| KH[5:0] | input | code-hold DAC code, taken when two samples agree |
| OUT | output | the synthesized clock, a self-timed pulse a cycle; it drives 50 fF |

## Operating conditions

| item | range |
|---|---|
| supply VDDA = VDDD | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| state clock | 800 MHz, 50 ps edges |
| reference current | 10 uA |
| OUT load | 50 fF |
| corners judged | tt_1v20_27c; ss_1v08_m20c (slow MOS, R and C wcs); ff_1v32_85c (fast MOS, R and C bcs) |

## Electrical characteristics

Limits are the specification's; "own" rows are the project's, from its design review.

| parameter | conditions | tt_1v20_27c | ss_1v08_m20c | ff_1v32_85c | limit | source |
|---|---|---|---|---|---|---|
| output frequency error, mean of periods 12 to 35 from EN | W = 86016 (4 + 21/64) | 18.50 ppm | 14.17 ppm | 61.89 ppm | at most 500 ppm | extracted, synth |
| | W = 172032 (4 + 42/64) | 33.18 ppm | 109.51 ppm | 91.94 ppm | at most 500 ppm | extracted, synth |
| | W = 116508 (180.000 MHz, MASH bits 1820) | 17.67 ppm | 24.59 ppm | 15.16 ppm | at most 500 ppm | extracted, synth |
| wake-up, EN to the first good period | W = 86016 / 172032 | 8.23 / 7.73 cycles | 9.38 / 8.86 cycles | 8.12 / 7.62 cycles | at most 20 cycles | extracted, synth |
| shortest period from EN (own, design review R3) | the three test words | 5.3655 ns | 5.3534 ns | 5.3647 ns | at least 4.98 ns | extracted, synth |
| OUT rising edges in one cycle (own, R3) | the three test words | 1 | 1 | 1 | exactly 1 | extracted, synth |
| OUT high time spread (own, second review case 2) | the three test words | 11.77 ps | 10.05 ps | 7.79 ps | at most 40 ps | extracted, synth |
| analog supply current | 200 MHz (W = 0) | 0.600 mA | | | at most 0.65 mA | extracted, synth |
| analog supply current, four-state cycles, code changing every cycle (own) | pattern | 0.659 mA | | | at most 0.6 mA | extracted, pattern |
| power-down current, state clock running | EN low | | | 0.540 uA | at most 3 uA | extracted, powerdown |
| DAC INL before trim | worst of 20 mismatch samples (sample 3) | 0.271 LSB | | | at most 1 LSB | extracted array, dac_dc |
| largest non-harmonic spur | 12 words, 175 to 185 MHz, worst of 20 mismatch samples (sample 8, W = 131072) | -36.40 dBc | | | at most -36 dBc (stretch -45) | model, model_spur |
| | the same at the nominal sample (own) | -41.94 dBc | | | at most -36 dBc | model, model_spur |
| model against transistors, mean period over periods 5 to 16 | W = 116508 | 0.0126 % | 0.0240 % | 0.0123 % | at most 0.2 % | model and extracted, agree |
| model against transistors, largest per-edge difference once the mean is taken out (own, E2) | W = 116508, edges 5 to 17 | 8.56 ps | 48.74 ps | 6.79 ps | at most 3 ps | model and extracted, agree |
| comparator and latch delay's spread over 16 codes, from CAP crossing V_REF's settled level to OUTL (own, E1) | each crossing 5 T after the last, L = 5 | 33.50 ps | 29.67 ps | 32.43 ps | at most 2 ps | extracted, edge_code |
| | the same against V_REF as it is at the crossing | 1.73 ps | 2.42 ps | 2.46 ps | | extracted, edge_code |
| | the crossing's error from the ideal steps (p + 1)·T/64, spread | 19.83 ps | 78.97 ps | 12.77 ps | | extracted, edge_code |
| comparator period jitter, an estimate from .noise | | 1.97 ps rms | 1.76 ps rms | 3.10 ps rms | stretch 1 ps rms | schematic, comp_noise |
| comparator offset sigma (own) | 20 mismatch samples | 2.93 mV | | | at most 3 mV | schematic, comp_offset |
| OUT high time, least (own, second review case 1) | crossing 0.15 ns before RST included | 1.865 ns | 2.971 ns | 1.391 ns | at least 1 ns | schematic driver on the extracted core, drv_tran |
| OUT low time, least (own) | 5 ns period | 3.116 ns | 2.009 ns | 3.590 ns | at least 1.5 ns | schematic driver on the extracted core, drv_tran |
| driver current with OUT into 50 fF, L = 4 | on sc_core's lines | 305.0 uA | 266.6 uA | 369.0 uA | budget 150 uA at tt | schematic driver on the extracted core, drv_tran |
| groups' off time T + t_f - t_r at the switches, spread over the seven groups | 50% crossings, K = 0 cycle | 2.83 ps | 5.23 ps | 2.19 ps | budget 2 ps | schematic driver on the extracted core, drv_tran |
| IREF pin below VDDA (own, review T4) | enabled, settled | 0.527 V | 0.326 V | 0.728 V | at least 0.25 V | schematic, bias_wake |
| OUTL set to reset, worst cycles (own, F1) | (3, 0), (4, 63), alternating p = 0 and 63 | 0.299 ns | edge lost (-1) | 0.793 ns | at least 0.15 ns | extracted, pattern |
| code step error (own, F3) | alternating p = 0 and 63, L = 4 | 1.58 % | no figure (edges lost) | 0.35 % | at most 2 % | extracted, pattern |
| VAR length against T (own) | K = 0 and 63 cycles | 25.4 ps | 83.4 ps | 13.1 ps | at most 2 ps | extracted, var_len |
| code-hold at KH = 0 (own, R5) | p = 63, L = 4 from EN | | edge lost in every cycle | | one edge a cycle | extracted, hold |
| sequencer around the model: failed checks | logic_tb | 0 | | | 0 | model, logic_tb |
| sequencer outputs unknown after reset | Icarus | 0 | | | 0 | RTL, logic_reset |
| sequencer through the stock OpenROAD flow | 800 MHz, 5% derate | routing violations 0 | setup and hold slack +0.026 ns (slow Liberty) | +0.102 ns (fast Liberty) | 0, at least 0 ns | flow |

Binding rows that are not met at every corner are listed under "Open items" below.

## How an edge is placed

A cycle lasts L = 3 to 6 state periods (T = 1.25 ns). In the VAR state, the first of the
cycle, the K = 63 - p groups charge CAP; then all 64 units ramp it until the comparator
crosses V_REF, which sets OUTL and steers the DAC off the capacitor. From the clock edge that
opens the VAR state the edge lands at

    t_edge = x + (p + 1)·T/64 + t_d,    x = C·V_REF / (64·I_u),

so the period is L_n·T + (p_{n+1} - p_n)·T/64. OUT rises with OUTL and falls a self-timed
delay later, so both of its edges are interpolated. The reset switch holds CAP near 0 V in
the second half of the cycle's last state.

![edge delay against code](edge_delay.png)

## Timing

**Hops.** W is registered on every clock edge. The sequencer's phase path takes it at the
start of each output cycle. A new word's integer part (its top six bits above the MASH
fraction) shows in the period of the third cycle after the VAR state that first sees it,
and its fraction below T/64 two cycles after that (`make check` tests the exact latency;
logic_tb tests it on the model from any change of W). A new word's 24-cycle mean frequency
is within 500 ppm of 800 MHz / M from the third cycle on (logic_tb).

**Enable.** EN passes two flops and raises the driver's PDB. A start count of 24 state
periods (30 ns) holds the capacitor in reset, the DAC on its dump node and OUT low while
the bias lines and V_REF settle; one lead-in state then opens the code latches, and the
first cycle follows. The wake-up row counts output cycles from EN's edge to the first
period after which every period is within 1% of M·T.

![wake-up](wakeup.png)

**Disable and reset.** EN low, or RST_N low, lets the running cycle finish, with its OUT
pulse whole, and then drops PDB: every block but the IREF input's low-voltage cascode turns
off, and OUT stays low. RST_N low for 12 clock periods clears every register of the
sequencer from any state (logic_reset).

**Code-hold.** With HOLD high the accumulator is bypassed: K = KH, p = 63 - KH in every
cycle, so OUT runs at 200 MHz with its edges at the code KH. HOLD and KH pass two flops, and
KH is taken only when two samples agree. Entry, exit and a KH change take effect by the fifth
cycle after the first one that opens a whole state after the pins change (logic_tb). The
accumulator is held at {63 - KH, 12'b0} with the MASH cleared, so leaving hold continues from
the held phase. On any such jump the cycle's length is 4 if p_next >= p - 1 and 5 otherwise,
so that no period is shorter than 4T - T/64 = 4.98 ns in any change of mode.

## Spur and the model

The spur rows are judged on a real-number SystemVerilog model (model/stile_model.sv) that
contains the sequencer's RTL and the edge equation above. For each corner and mismatch sample
it reads, from block runs made in the same bench, the 64 per-code DAC currents, the all-on
current, V_REF, C, the two VAR lengths (group 5's and the rest's), the comparator delay at
three ramp starts and the OUT high time. The spectrum is the exact Fourier sum of the whole
OUT pulse train, rising and falling edges both, over 2048 output periods after the first 64
(about 11.4 us at 180 MHz), under a 4-term Blackman-Harris window, on a grid of 1/(2·T_w),
about 44 kHz, with each candidate line refined; DC, the carrier and its second harmonic are
left out within 4.5/T_w. It is taken at twelve words from 175.0 to 185.0 MHz, six of them
with nonzero MASH bits, and the row takes the worst line over the words.

![model spectrum at 180 MHz](model_spectrum.png)

`make sweep` runs the model at typical over 207 words from 160 to 200 MHz and writes each
word's 24-cycle frequency error (periods 12 to 35, as synth), largest spur and shortest period
to doc/model_sweep.csv.

The table of the last `make sweep` (tt_1v20_27c, no mismatch sample, commit 2f897fb) covers
160.0001 to 200.0000 MHz. The largest 24-cycle frequency error is 361 ppm (W = 30146,
194.4 MHz), the
largest spur -41.94 dBc (W = 131072, 177.8 MHz), and no edge is lost. Four words near
200 MHz (W = 1, 2, 1311 and 2621) give a shortest period of 4.9797 ns, 0.8 ps under
4T - T/64, and are marked as failures in the table: the comparator delay that the model reads from
its block runs falls with the ramp's start near K = 63, which shortens the step from p = 1 to
p = 0 by 0.8 ps. The
sequencer's own periods never fall below 255 codes (logic_tb).

## DAC linearity

![DAC INL, worst sample](dac_inl.png)

## Layout

The drawn core (sc_core: 64 units, the cascodes and steering pairs, the 0.9 pF capacitor and
the reset switch) is made by layout/sc_core.tcl in Magic from the kit's device generators.
Its area is 7764.8 um2 (signoff/sc_core.toml, the run). The sequencer through the
stock flow (flow/, `make flow`) has 2024 standard cells, 467 of them flops, with 41,187 um2 of
cell area on a die of 109,843 um2 at 35% core utilisation (build/flow of the run).

![sc_core layout](sc_core_layout.png)

## Open items

signoff/pending lists every figure not met, with its reason; the main ones are these.

- At the slow corner, cold (ss_1v08_m20c) and hot (slow MOS, 1.08 V, 85 C), the worst
  cycles lose their edges, so words near 200 MHz whose phase reaches them and code-hold with
  KH near 0 make no edge in those cycles. At ss_1v08_m20c the benches show it in the first
  (3, 0) after the lead-in in the pattern bench and in every (4, 63) cycle of code-hold at
  KH = 0. The test words keep every edge at the three corners. The crossing and the
  comparator's delay (0.77 ns at ss against the 0.40 ns budget) come after the half-state
  reset starts (five attempts recorded).
- The VAR length is 13 to 83 ps off T, and the common sources of the steering pairs swing
  204 to 243 mV against 50 mV.
- The current with the code changing every cycle is 0.659 mA against the own 0.6 mA budget.
- The comparator's delay from the crossing to OUTL spreads by about 30 ps over the codes on
  sc_top, because V_REF at the crossing moves with the crossing's time in the cycle; against
  V_REF as it is, the spread is 1.7 to 2.5 ps (edge_code, notes/edge-code-delay.md).
- The model's edges sit 6.8 to 8.6 ps from the transistors' at tt and ff once the mean is
  taken out, and 48.7 ps at ss (agree, notes/agree-per-edge.md): its comparator delay follows
  V_REF's level in the characterisation's cycles, and it has no term for the time since the
  last crossing, on which the delay depends by about 23 ps.
- The driver draws 305 uA at tt on sc_core's lines against its 150 uA budget, and the groups'
  off times spread 2.2 to 5.2 ps against 2 ps (drv_tran, notes/drv-tran-load.md).
- The comparator's jitter estimate is 1.8 to 3.1 ps rms against the 1 ps stretch goal, and
  the spur -36.4 dBc against the -45 dBc stretch goal.

The plots are made by `make plots` (doc/plots.py) from the run folders of `make test` (those
in doc/ from the run's folders), and
doc/sc_core_layout.png by `make layout-png`.
