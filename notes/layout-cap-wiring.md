# layout: CAP wiring capacitance well above the floorplan's estimate

**Seen.** Extraction of the first DRC-clean core (`signoff run signoff/sc_core.toml`, pex,
build/signoff/sc_core/netlists/sc_core.spice): 61.9 fF of wiring on CAP besides the MIM,
against the 10 fF that the estimated wire loads assume; 19.5 fF of it to DUMP.

**Cause.** The CAP and DUMP trunks ran side by side on metal3, 0.3 um apart, along the
100 um row of steering pairs.

**Fix.** DUMP trunk 2 um below the CAP trunk; capacitor moved beside the array, its top
plate reached by a via stack from the CAP trunk.

**After.** 50.0 fF on CAP (`signoff extract signoff/sc_core.toml sc_core`,
build/extracted/sc_core.spice): 17.6 fF to VSSA, 5.7 fF to DUMP, 22 fF to the groups'
common sources (source and drain strips side by side inside the steering pairs, 10.6 fF
for group 5), 2.6 fF to the SB lines. The rest follows the length of the switch row; a
shorter row needs the steering pairs folded into two rows around one CAP trunk.
