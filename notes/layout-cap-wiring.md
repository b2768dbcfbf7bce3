# layout: CAP wiring capacitance well above the floorplan's estimate

**Seen.** Extraction of the first DRC-clean core (`signoff run signoff/sc_core.toml`, pex,
build/signoff/sc_core/netlists/sc_core.spice): 61.9 fF of wiring on CAP besides the MIM,
against the 10 fF that the estimated wire loads assume; 19.5 fF of it to DUMP.

**Cause.** The CAP and DUMP trunks ran side by side on metal3, 0.3 um apart, along the
100 um row of steering pairs.

**Fix.** DUMP trunk 2 um below the CAP trunk; capacitor moved beside the array, its top
plate reached by a via stack from the CAP trunk.

**After.** 50.8 fF on CAP in the extraction that the row simulates (`signoff run
signoff/sc_core.toml`, pex, build/signoff/sc_core/netlists/sc_core.spice, with the S/SB pins
brought to the lower edge and the substrate ring): 17.3 fF to VSSA, 5.4 fF to DUMP, 22 fF to
the groups' common sources (source and drain strips side by side inside the steering pairs,
10.6 fF for group 5), 3.6 fF to the SB lines, 0.7 fF to the S lines, 0.6 fF to RST. The CAP
trunk on metal4 instead of metal3 gave 49.5 fF (`signoff extract`), 1.3 fF less, and was not
kept. Most of the rest sits inside the switch and reset devices; a shorter trunk needs the
steering pairs folded into two rows around it.
