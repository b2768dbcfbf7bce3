# layout: the circuit fault was not caught by dac_inl in the core's analog configuration

**Seen.** `signoff run signoff/sc_core.toml` with the fault dac_groups_crossed
(tests/faults/dac_groups_crossed.patch) set to fails = "spec:dac_inl": "no item of
spec:dac_inl went from pass to fail" (build/signoff/sc_core/faults/dac_groups_crossed);
inl_lsb stayed at 0.25 LSB worst of 20.

**Cause.** In the analog configuration the row simulates the extracted layout. The patch
crosses groups 3 and 4 in spice/sc_core.spice only, so the simulated netlist is unchanged;
the drawn core no longer matches the patched schematic.

**Fix.** The entry in signoff/sc_core.toml names lvs as its catch. The models configuration
keeps fails = "spec:dac_inl" while sc_core is simulated there from its schematic.

**After.** faults 2 of 2 items passed (both the circuit fault and the layout fault
unit_plan_typo caught by lvs), SIGNOFF PASS sc_core.
