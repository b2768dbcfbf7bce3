# synth: the code step is about 5% long at typical (open)

**Seen.** synth at tt_1v20_27c, word 86016, with the VAR-length fix in sc_drv
(notes/drv-var-length-gain.md; CI run): the periods after a code change of +21 in a
four-state cycle are about 5.43 ns and after -43 in a five-state cycle about 5.367 ns,
against 5.410 ns for both: a code step of about 20.4 ps against T/64 = 19.53 ps (4.5%).
Before that fix the step was 21.2 ps. The rows still hold at typical because a 24-cycle mean
carries only the phase difference between its two end edges: fout_err_ppm 166 / 373 / 257
(86016 / 172032 / 116508), limit 500; at 172032 that leaves 127 ppm of margin.

**Cause (not yet traced).** var_len, which takes the DAC's charge over a K = 0 and a K = 63
cycle with CAP held at 0.10 V and no comparator, gives the committed driver's VAR length as
T - 20.4 ps at tt (notes/drv-var-length-gain.md): that makes the step shorter, not longer,
so the long step comes from what var_len leaves out: the comparator and V_REF. The likeliest is
the comparator's kickback into V_REF (notes/comp-vref-kickback.md: 12 to 25 mV at each
crossing, decaying with sc_vref's 3.6 ns time constant), which leaves a residue at the next
crossing that depends on the last period; the input pair was widened from 8u to 12u for
headroom (notes/comp-tail-headroom.md), which adds to the kick.

**Next.** A bench that runs sc_top with the analog blocks and a fixed code pattern and fits
the step from the periods; then a V_REF with more capacitance for the same time constant
(lower R, more units of I_R) or a comparator input that kicks less. For the corners issue.
