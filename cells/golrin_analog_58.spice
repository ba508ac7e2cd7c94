* golrin_analog_58: core, input network and load of the 5.8 GHz channel
.include golrin_core_58.spice
.include golrin_input_58.spice
.include golrin_load_58.spice

.subckt golrin_analog_58 vdd vss rfin_58 rfout_58 ibias tap_58 base_58 emit_58 drain_58
+ bias_on bias_onb fc_on fc_onb clamp_on
xinput vdd vss rfin_58 tap_58 golrin_input_58
xcore vdd vss ibias base_58 emit_58 drain_58 bias_on bias_onb fc_on fc_onb clamp_on golrin_core_58
xload vdd vss drain_58 rfout_58 golrin_load_58
.ends golrin_analog_58
