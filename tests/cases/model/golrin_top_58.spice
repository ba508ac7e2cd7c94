* Top level of the 5.8 GHz channel for the model bench's coil reader: coils with wiring inductors in series
.subckt golrin_58 vdd vss rfin_58 rfout_58 ibias en
xanalog vdd vss rfin_58 rfout_58 ibias pin_tap pin_base
+ pin_emit pin_drain bias_on golrin_analog_58
xctrl vdd vss en bias_on golrin_ctrl
lw_base base_wire pin_base 25p
lw_emit pin_emit emit_coil 40p
lw_return emit_return vss 15p
xl1 pin_tap base_wire golrin_coil_58 l=0.9n
xl2 emit_coil emit_return golrin_coil_58 l=120p
xl3 vdd pin_drain golrin_coil_58 l=1.2n
.ends golrin_58

.subckt golrin_analog_58 vdd vss rfin_58 rfout_58 ibias tap_58 base_58
+ emit_58 drain_58 bias_on
.ends golrin_analog_58
