# dac: steering switches with bulk on VDDA took the units out of saturation at slow

**Seen.** Design DC point (unit w=0.5u l=1u, cascode, switch w=0.5u l=0.13u, bulks on
VDDA), ss_1v08_m20c, CAP at 0.27 V: the switch's source sat at 0.65 V, leaving 0.43 V for
unit and cascode; with the cascode gate swept 0.25 to 0.40 V the unit's Vds - Vdsat went
from +67 mV to -12 mV while the cascode's went from 9 to 93 mV: never both 50 mV.

**Cause.** Body effect on the switch (source 0.65 V below its well at VDDA) raised its Vt;
the switch, gate at VSSA, sets the cascode's drain at its own Vsg.

**Fix.** Each group's steering pair in its own n-well tied to the pair's common source,
and w=1u per unit: the common source falls to 0.56 V at ss.

**After.** Same DC point with sc_bias: unit 81 mV, cascode 93 mV, CAP-side switch 167 mV
beyond Vdsat (budget 50 mV).
