# sc_comp: delay at slow still far over 0.40 ns (open)

**Seen.** comp_delay with the three-stage chain of notes/comp-offset-preamp.md, real sc_vref
on each copy: td_ns 0.657 at tt (td_cmp_ns 0.549, build/cd_g3), 0.459 at ff (build/cd_g3ff),
0.892 at ss_1v08_m20c (td_cmp_ns 0.729, td_code_change_ps 35.4, build/cd_g3ss). The first cut
gave 0.687 at tt and 0.78 at ss. The OUTL latch in sc_drv adds 0.11 to 0.16 ns to CMP.

**Cause.** Each stage is a first-order section, and a ramp through it is delayed by its time
constant: at tt the first stage's output crossed 114 ps after the input and the second's
100 ps after that (dev runs of build/dev, sampled waveforms). Gain per stage is only gm/C
times that delay (about 15 per ns in the offset-sized first stage), so offset and delay
trade directly: 6.45 mV at 0.573 ns against 2.71 mV at 0.657 ns at tt. At ss the stages'
bias (VBN copies) is 22% lower and the resistors 10% higher. The 35 ps between codes at
ss (21.9 ps with the first cut) was the bench's: copy B's ramp current stopped at a fixed time,
0.39 ns after its crossing at ss, so B decided on a frozen 36 mV of overdrive while A's ramp ran
on. Both ramps now run into the reset, as the DAC does until OUTL: td_code_change_ps 0.68 at
ss, 0.57 at tt, 1.5 at ff; td_ns 0.856 ss, 0.657 tt, 0.458 ff (build/cd_fin_CORNER).

**Tried.** A 10 uA bleed into both mirror branches (0.687 ns at tt), an output inverter
skewed to trip higher (0.844 ns at ss against 0.862), a smaller output mirror (0.848 and
0.876 ns at ss), all dev runs in build/dev; lower first-stage loads for more room at ss: no change (build/cd_h_ss). Weak
positive feedback from CMP to the output node: slower at tt or latched (build/dev c5, c6).

**Next.** More first-stage current at the same area (gm/C), a smaller output stage fed from
a stiffer second stage, and tracing the ss code change in a dev run with the stage outputs
saved.

With the power-down footer of notes/comp-powerdown-path.md: td_ns 0.661 at tt, 0.861 at ss,
td_code_change_ps 0.64 and 0.59 (build/cd_fin2_tt, build/cd_fin2_ss). synth at ss_1v08_m20c,
word 86016, before the footer (build/synth_ss): rst_margin_ns 0.0021, cycles with no edge and
with two, wakeup_cycles 56.5: the slow window is still shut, as notes/vref-level.md expects.
