# stile-clock

stile-clock is a fractional clock synthesizer IP on IHP SG13G2. It takes an 800 MHz state
clock and gives any output clock from 160 to 200 MHz,

    f_out = 800 MHz / M,   M = 4 + W / 2^18,

and hops between frequency words within a few output cycles, so that power-gated tiles can
change clock without a PLL relock. Each output edge is placed by sigma-delta phase
interpolation with dual-slope integration on one 0.9 pF capacitor: a binary PMOS DAC charges
the capacitor with K units of 1.5 uA for one state period, then with all 64 units until a
comparator crosses V_REF, so the edge lands (p + 1)·T/64 after its clock edge plus a constant.
A SystemVerilog sequencer (phase accumulator, pipelined MASH 1-1, four-state controller)
runs in ngspice through Verilator and d_cosim. All analog devices are sg13_lv transistors,
cap_cmim and rppd, hand-written SPICE, at 1.08 to 1.32 V and -20 to 85 C.

This is the first circuit (step 1 of the plan): every block as first-cut transistors, the
whole synthesizer working at typical. Corners, mismatch, the drawn core, the real-number
model, code-hold and the sequencer's flow come next; signoff/pending lists all of it.

## Block diagram

```
                   W[17:0]   EN  rst_n
                      |       |    |
   CLK 800 MHz --+--> stile_seq (SystemVerilog; Verilator + d_cosim in the benches)
                 |      accumulator 18 b -> k = acc[17:12]; MASH 1-1 on acc[11:0] -> dither c2
                 |      p = P mod 64, L = 4 + wraps (3..6); controller VAR CST CST2 (+extra) RST
                 |      outputs one state ahead: PDBI VARI LASTI K[5:0] = 63 - p
                 |          |  (each through 1 kOhm and 5 fF)
                 |          v
                 +----> sc_drv  flops on CLK (VAR, LAST, PDB) behind a glitch-free clock gate,
                        |       K latches (closed while VAR), group gates S/SB, RST, OUTL latch,
                        |       self-timed OUT pulse  ------------------------------------> OUT
                        | S6..S0 SB6..SB0   RST                       PDB        ^ CMP
                        v                    v                         |         |
   IREF 10 uA -> sc_bias --VBP VBPC--> sc_core: 64 PMOS units (1,2,4,8,16,32 + X),  sc_comp:
                   |  \                cascode + steering pair per group,           PMOS pair,
                   |   VBN ---------------------------------------------------->    mirror load,
                   |                    0.9 pF cap_cmim, NMOS reset --CAP-------->   inverter
                   +--VBP VBPC--> sc_vref: 6 units into rppd (0.213 V), 0.15 pF --VREF-->
```

## Results

RESULTS_TABLE

## Two commands

On a fresh machine of this project's kind (the `chip` image: ngspice 45 with d_cosim,
Verilator, Icarus, the IHP SG13G2 kit in PDK_ROOT, and `signoff`):

    make run            # the main job: the whole synthesizer on transistors at typical,
                        # word 116508 (180 MHz; WORD=... for another), printing its output
                        # periods, its frequency error and the other synth figures
    bash .ci/run        # the tests: installs what it uses, builds from source, runs
                        # `signoff run` on each configuration in signoff/, prints signoff/pending

The project needs `signoff`, the project's tested sign-off command (`signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason, which is where this first circuit is.

## Details

DETAILS
