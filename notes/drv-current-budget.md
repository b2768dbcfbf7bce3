# sc_drv: supply current over the 150 uA budget

**Seen.** drv_tran, L = 4 cycles at 800 MHz (200 MHz out), VDDA of sc_drv including OUT into
50 fF: idrv_ua = 255 at tt_1v20_27c, 219 at ss_1v08_m20c, 298 at ff_1v32_85c (budget 150
at typical).

**Cause.** Every group line (S and SB of 7 groups, about 170 fF with the drivers' own
capacitance and the padding of groups 0, 1 and X) toggles twice a cycle, at VAR and at
OUTL/RST, not once as the budget assumed; plus the gated clock into three flops at 800 MHz,
the RST buffer and the reset-switch gate, and OUT.

**Open.** Halve the group drivers' sizes and drop the padding (group-to-group skew does not
change the charge, only each line's t_f - t_r does), single-stage group drivers for groups
0 to 2; or move the budget line (the 150 uA of the design description, section 4, counted the flops, not the
switch gates).
