* golrin: 2.4 GHz LNA macro, top level with its three coils
.include golrin_macro.spice

.subckt golrin vdd vss rfin rfout ibias en gain clk fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ready
xmacro vdd vss rfin rfout ibias tap base emit drain en gain clk fc_cycles3 fc_cycles2 fc_cycles1
+ fc_cycles0 ready golrin_macro

* coils outside the macro, at its pins
* L2 and L3 are set on golrin_analog's extraction. From 0.34 nH and 1.2 nH, the worst S21 rose
* from 13.30 to 13.82 dB and the worst S11 went from -12.73 to -12.03 dB, both at slow_hot
* (signoff sim signoff/golrin.toml rf at the four corners, golrin_analog extracted).
xl1 tap base golrin_coil l=3.4n $ tunes Cin and the drawn base wiring out at 2.44 GHz, its 5.2 ohm loss costs about 0.4 dB of NF
xl2 emit vss golrin_coil l=0.33n $ Re(Zin) = gm L2 / Cin near 50 ohm less the loss of L1
xl3 vdd drain golrin_coil l=1.14n $ resonates C3, C4 and the drawn drain, 175 ohm parallel loss
.ends golrin
