# sc_drv: RST inverted

**Seen.** First drv_tran run at tt: RST low in power-down and in the start count, high in
the VAR state; OUT never pulsed in the expected cycles.

**Cause.** The complex gate already gives RST = NOT(PDB AND (LASTB OR CLK) AND (VARB OR
LASTB)); it was followed by three inverters.

**Fix.** Two inverters (x2, then P 4.8u / N 2.4u to the reset switch). drv_tran at tt: RST
high in power-down and in the start count, high in the second half of LAST only.
