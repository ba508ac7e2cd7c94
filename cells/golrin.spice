* golrin: 2.4 GHz LNA macro, top level
.include golrin_core.spice
.include golrin_input.spice
.include golrin_load.spice
.include golrin_bypass.spice
.include golrin_drive.spice

.subckt golrin vdd vss rfin rfout ibias en gain clk fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ready
xinput rfin base emit vss golrin_input
xcore vdd vss ibias base emit drain bias_on bias_onb fc_on fc_onb clamp_on golrin_core
xload vdd vss drain lna_out rfout golrin_load
xbypass base lna_out rfout vss byp_on lna_on golrin_bypass
xdrive vdd vss clk en gain fast_charge seq_ready gclk_en gclk seq_en bias_on bias_onb fc_on fc_onb
+ clamp_on byp_on lna_on ready golrin_drive
xseq vdd vss gclk seq_en fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 fast_charge seq_ready gclk_en golrin_seq
.ends golrin
