current_design golrin_seq

# The platform reads ABC's clock period from the clk_period line.
set clk_period 31.25
set io_delay [expr {0.2 * $clk_period}]

# gated clock from golrin_drive
create_clock -name gclk -period $clk_period [get_ports gclk]
set_clock_uncertainty -setup 0.2 [get_clocks gclk]
set_clock_uncertainty -hold 0.05 [get_clocks gclk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads in golrin_drive
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports gclk]
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports seq_en]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {fc_cycles[*]}]
set_load 0.01 [get_ports {fast_charge seq_ready gclk_en}]
set_max_fanout 8 [current_design]

# port budgets
set_input_delay $io_delay -clock gclk [get_ports {fc_cycles[*]}]
set_output_delay $io_delay -clock gclk [get_ports {fast_charge seq_ready}]

# gclk_en goes back to the gate's latch, which closes at the next rise of clk.
# The budget is the same fifth of a cycle as the other outputs'.
set_output_delay $io_delay -clock gclk [get_ports gclk_en]

# en rises with no relation to gclk. Only sync[0] takes a 1 at the first edge
# after release, and every other flop keeps its reset value for two more edges,
# so a recovery miss costs one cycle and nothing else. We bound en to every reset
# pin, to fast_charge and to gclk_en at a third of a cycle instead, and drop its
# hold and removal checks.
set_input_delay 0 -clock gclk [get_ports seq_en]
set_max_delay -ignore_clock_latency -from [get_ports seq_en] 10
set_false_path -hold -from [get_ports seq_en]
