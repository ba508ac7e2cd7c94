* golrin_analog: core, input DC block, load tap and bypass, drawn as one block
.include golrin_core.spice
.include golrin_input.spice
.include golrin_load.spice
.include golrin_bypass.spice

.subckt golrin_analog vdd vss rfin rfout ibias tap base emit drain bias_on bias_onb fc_on fc_onb clamp_on
+ byp_on lna_on byp_drive byp_rc bypass_b
xinput rfin tap golrin_input
xcore vdd vss ibias base emit drain bias_on bias_onb fc_on fc_onb clamp_on golrin_core
xload vdd vss drain lna_out rfout golrin_load
xbypass base lna_out rfout vss byp_on lna_on byp_drive byp_rc bypass_b golrin_bypass
.ends golrin_analog
