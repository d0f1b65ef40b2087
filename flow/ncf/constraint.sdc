# Noise-cancellation logic constraints
current_design ncf

# CLK-to-D of the analog latches, from the rising CLK edge. The sndr bench
# measured 0.142 to 0.223 ns at tt, and rows clk_to_d_min and clk_to_d_max
# hold every corner and sample inside these bounds.
set clk_to_d_min 0.05
set clk_to_d_max 1.00

# Edges on every input port, an assumed figure until the latch outputs' own is simulated
set input_edge 0.20

set clk_period 10.0

# The CLK pin's duty cycle runs from 45 to 55 %. At 45 % the falling-edge capture of d1 and d2
# gets its short phase, at 55 % the retime from the falling to the rising edge gets its own.
# The flow repairs at 45 %; the final check sources this file again at 55 % (NCF_CLK_DUTY).
set clk_duty 0.45
if {[info exists ::env(NCF_CLK_DUTY)]} {
  set clk_duty $::env(NCF_CLK_DUTY)
}

# clock
create_clock -name clk -period $clk_period \
  -waveform [list 0 [expr {$clk_period * $clk_duty}]] [get_ports clk]
set_input_transition $input_edge [get_ports clk]

# D1 and D2 from the analog latches
set stage_outputs [get_ports {d1[*] d2[*]}]
set_input_delay -clock clk -max $clk_to_d_max $stage_outputs
set_input_delay -clock clk -min $clk_to_d_min $stage_outputs
set_input_transition $input_edge $stage_outputs

# Reset and coefficient port
# They come from the host's logic on the rising edge: 2 ns (20 % of the period) at most,
# and no delay at least, so hold is checked without credit for the host's clock-to-output.
set host_inputs [get_ports {rst_n coefficient_write coefficient_address[*] coefficient_data[*]}]
set_input_delay -clock clk -max 2.0 $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs
set_input_transition $input_edge $host_inputs

# Output to the host
# The host takes out on the next rising edge: 2 ns of its setup and wiring at most,
# and no hold requirement beyond zero.
set_output_delay -clock clk -max 2.0 [get_ports {out[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {out[*]}]
set_load 0.010 [get_ports {out[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
