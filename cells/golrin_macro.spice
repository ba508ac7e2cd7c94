* golrin_macro: the hard macro, analog block and routed logic
* golrin_ctrl comes from the bench or the configuration: cells/golrin_ctrl.spice before routing,
* build/flow/golrin_ctrl.spice as routed.
.include golrin_analog.spice

.subckt golrin_macro vdd vss rfin rfout ibias tap base emit drain en gain clk
+ fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ready
xanalog vdd vss rfin rfout ibias tap base emit drain bias_on bias_onb fc_on fc_onb clamp_on
+ byp_on lna_on byp_drive byp_rc bypass_b golrin_analog
xctrl vdd vss clk en gain fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ready bias_on bias_onb
+ fc_on fc_onb clamp_on byp_on lna_on byp_drive byp_rc bypass_b golrin_ctrl
.ends golrin_macro
