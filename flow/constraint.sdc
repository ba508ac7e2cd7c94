current_design golrin_ctrl

# The platform reads ABC's clock period from the clk_period line.
set clk_period 31.25
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers in the SoC
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk en gain fc_cycles[*]}]
set_max_fanout 8 [current_design]

# loads in the analog block and the SoC
# Gate charge of each switch at tt and 30 fF of wire to the core, as in the drive schematic
set_load 0.033 [get_ports bias_on]
set_load 0.045 [get_ports bias_onb]
set_load 0.033 [get_ports fc_on]
set_load 0.035 [get_ports fc_onb]
set_load 0.032 [get_ports clamp_on]
set_load 0.280 [get_ports byp_on]
set_load 0.230 [get_ports lna_on]
set_load 0.010 [get_ports {byp_drive bypass_b}]
set_load 0.030 [get_ports ready]

# port budgets
set_input_delay $io_delay -clock clk [get_ports {fc_cycles[*]}]
set_output_delay $io_delay -clock clk [get_ports ready]

# en and gain rise with no relation to clk. Only sync[0] takes a 1 at the first
# edge after release, and every other flop keeps its reset value for two more
# edges, so a recovery miss costs one cycle and nothing else. byp_rc is the
# bypass RC's slow edge. We bound all three to every reset pin, the clock gate
# and the outputs at a third of a cycle instead, and drop their hold and removal
# checks.
set async_inputs [get_ports {en gain byp_rc}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 10
set_false_path -hold -from $async_inputs

# The switch controls are static levels to the analog block. They take the same
# third of a cycle from the sequencer's flops.
set analog_outputs [get_ports {bias_on bias_onb fc_on fc_onb clamp_on byp_on lna_on byp_drive bypass_b}]
set_output_delay 0 -clock clk $analog_outputs
set_max_delay -ignore_clock_latency -to $analog_outputs 10
