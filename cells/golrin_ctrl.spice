* golrin_ctrl: drive logic and sequencer, as the benches simulate them before routing
* The sequencer's view (released, d_cosim) comes from the bench. The routed block is
* build/flow/golrin_ctrl.spice, with the same ports.
.include golrin_drive.spice

.subckt golrin_ctrl vdd vss clk en gain fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ready
+ bias_on bias_onb fc_on fc_onb clamp_on byp_on lna_on byp_drive byp_rc bypass_b
xdrive vdd vss clk en gain fast_charge seq_ready gclk_en gclk seq_en bias_on bias_onb fc_on fc_onb
+ clamp_on byp_on lna_on byp_drive byp_rc bypass_b ready golrin_drive
xseq vdd vss gclk seq_en fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 fast_charge seq_ready gclk_en golrin_seq
.ends golrin_ctrl
