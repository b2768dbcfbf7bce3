powerdown: stile-clock disabled (EN low, so the sequencer holds PDBI, VARI, LASTI and K at 0), state clock running; VDDA current
* The sequencer's outputs while disabled are static zeros: they reach the pins as the
* sequencer's standard cells would, through 1 kOhm and 5 fF each.
.include ../spice/sc_top.spice
.param tstop=50n
Vdda VDDA 0 {vdd}
* Off-chip 10 uA reference, not VDDA current: a Norton source on its own supply.
Vrefsup refsup 0 {vdd}
Iref refsup IREF 10u
Rref_out refsup IREF 10meg
Cref_pin IREF 0 0.5p
* 800 MHz state clock, 50 ps edges, 50 Ohm source.
Vclk clk_src 0 PULSE(0 {vdd} 0.3125n 50p 50p 575p 1.25n)
Rclk clk_src CLK 50
Vlow lo 0 0
Rpdbi lo PDBI 1k
Cpdbi PDBI 0 5f
Rvari lo VARI 1k
Cvari VARI 0 5f
Rlasti lo LASTI 1k
Clasti LASTI 0 5f
Rk5 lo K5 1k
Ck5 K5 0 5f
Rk4 lo K4 1k
Ck4 K4 0 5f
Rk3 lo K3 1k
Ck3 K3 0 5f
Rk2 lo K2 1k
Ck2 K2 0 5f
Rk1 lo K1 1k
Ck1 K1 0 5f
Rk0 lo K0 1k
Ck0 K0 0 5f
Xtop VDDA 0 IREF CLK PDBI VARI K5 K4 K3 K2 K1 K0 LASTI OUT sc_top
Cout OUT 0 50f
.save i(vdda) v(out) v(xtop.pdb)
* klu solver: the default's figures in less time (notes/ci-time.md)
.option klu
.tran 5p {tstop}
.control
run
* The first 30 ns let any latch that powered up set leave it (the driver's clock gate runs
* until PDB has taken PDBI's 0); the current is the mean of the last 20 ns, 16 clock periods
* (0.540016 uA at ff_1v32_85c against 0.540069 from 70 to 120 ns, build/pd50, build/pd120).
meas tran ivdd_avg avg i(vdda) from=30n to=50n
meas tran pdb_max max v(xtop.pdb) from=30n to=50n
meas tran out_max max v(out) from=30n to=50n
let ipd_ua = -ivdd_avg * 1e6
echo "ipd_ua = $&ipd_ua"
echo "pdb_max_v = $&pdb_max"
echo "out_max_v = $&out_max"
.endc
.end
