current_design stile_seq

# 800 MHz state clock
set clk_period 1.25
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation: 5% on cell and net delays, late and early, data and clock paths alike
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# every input but the clock, so that pins added later are covered
set inputs [all_inputs -no_clocks]

# rst_n, en, w (and hold, kh) are asynchronous or quasi-static and reach a flop at once:
# half a period outside leaves the other half, with the clock tree's latency less the setup,
# from the pin to that flop, so the bits of a bus reach their flops within one state
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] $inputs
# no launch edge outside: a change right at the clock is the synchroniser's case, not a hold miss
set_input_delay -clock clk -min 0 $inputs
set_false_path -hold -from $inputs
# the analog top's buffer drives each pin
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# pdbi, vari, lasti, k reach sc_drv's transistor flops through about 1 kohm and 5 fF and are
# retimed on the next rising clk: setup of its master-slave flop (input inverter and
# transmission gate, about 0.1 ns at slow, an estimate from its devices) and 2.2 RC = 11 ps
set_output_delay -clock clk -max 0.15 [all_outputs]
# its hold: the flop's clock is gated by a nand and an inverter, so its master closes about
# 0.05 ns after clk (an estimate); an output must not change before then
set_output_delay -clock clk -min -0.05 [all_outputs]
# the wire and the flop's input
set_load 0.005 [all_outputs]
