# layout: first DRC run of the drawn core

**Seen.** `signoff run signoff/sc_core.toml --only drc` on the first LVS-clean layout
(build/signoff/sc_core/drc): M2.b 82 (a 0.15 um notch between a dummy's gate via pad and
the vdda rail), M2.d 10 (the 0.3 um metal2 pad of the VBP via stack and two tap vias past
the end of their strap), M1.d 4 (the gate lines of the one-unit steering pairs, 0.26 um
long), LU.a 7 (the cascode row far from the array's ties and group 5's 33 um steering pair
with a tie at one end only).

**Cause.** Minimum-area and notch rules on small pads that the script drew at the minimum
size, and n-well ties placed only around the unit array.

**Fix.** Dummy gates tied on metal1 (no via, see the dummy-gate note); the VBP stack pad
0.40 x 0.38 um between a unit's source stub and the next unit's drain stub; tap vias only
under their strap; steering gate lines 0.3 um past the outer fingers; a vdda tie strip
along the cascode row fed from the spine; ties at both ends and between the two sides of
every steering pair.

**After.** drc 0 markers, 1 of 1 items passed (same command and folder).
