* Top level and macro for the model bench's coil reader: nets renamed at each level, L2 written from vss
.subckt golrin vdd vss rfin rfout ibias en
xmacro vdd vss rfin rfout ibias pin_tap pin_base
+ pin_emit pin_drain en golrin_macro
xl1 pin_tap pin_base golrin_coil l=2.7n $ 2.7 nH
xl2 vss pin_emit golrin_coil l=450p
xl3 vdd pin_drain golrin_coil l=1.5nH
.ends golrin

.subckt golrin_macro vdd vss rfin rfout ibias macro_tap macro_base macro_emit macro_drain en
xanalog vdd vss rfin rfout ibias macro_tap macro_base
+ macro_emit macro_drain bias_on golrin_analog
xctrl vdd vss en bias_on golrin_ctrl
.ends golrin_macro

.subckt golrin_analog vdd vss rfin rfout ibias tap base
+ emit drain bias_on
.ends golrin_analog
