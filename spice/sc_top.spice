* sc_top: stile-clock analog top level. Joins the five leaf blocks; included by the benches,
* never listed as a cell (its children are the signed-off cells).
*
* Ports (direction, domain):
*   VDDA VSSA       analog supply, 1.08 to 1.32 V
*   IREF            in, 10 uA sunk from the pin (off-chip reference)
*   CLK             in, 800 MHz state clock, VDDA swing
*   PDBI VARI       in, from the sequencer, one state ahead (retimed on CLK in sc_drv)
*   K5..K0          in, DAC code K = 63 - p, latched while VAR is high
*   LASTI           in, the cycle's last state, one state ahead
*   OUT             out, the synthesized clock: one self-timed pulse a cycle
*
* Nets inside: VBP VBPC VBN (bias lines), PDB (retimed enable), VREF, CAP, CMP,
* S6..S0 / SB6..SB0 (group steering, 6 = extra unit X), RST (reset switch).
* DUMP is VSSA: the dumped DAC current goes straight to ground; the group cascodes keep
* the unit drains still when a group moves between CAP and DUMP.
* Estimated wire loads are in sc_top_wires.spice, kept apart so that a drawn block drops its own.
.subckt sc_top VDDA VSSA IREF CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI OUT
Xbias VDDA VSSA IREF PDB VBP VBPC VBN sc_bias
Xvref VDDA VSSA VBP VBPC PDB VREF sc_vref
Xcore VDDA VSSA VBP VBPC S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 RST CAP VSSA sc_core
Xcomp VDDA VSSA CAP VREF VBN PDB CMP sc_comp
Xdrv VDDA VSSA CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI CMP S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0
+ RST PDB OUT sc_drv
Xwires VDDA VSSA VBP VBPC VBN PDB VREF CAP CMP RST S6 S5 S4 S3 S2 S1 S0 SB6 SB5 SB4 SB3 SB2 SB1 SB0 sc_top_wires
.ends sc_top

.include sc_top_wires.spice
