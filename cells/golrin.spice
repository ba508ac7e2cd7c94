* golrin: 2.4 GHz LNA macro, top level with its three coils
.include golrin_analog.spice
.include golrin_drive.spice

.subckt golrin vdd vss rfin rfout ibias en gain clk fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ready
xanalog vdd vss rfin rfout ibias tap base emit drain bias_on bias_onb fc_on fc_onb clamp_on
+ byp_on lna_on byp_drive byp_rc bypass_b golrin_analog
xdrive vdd vss clk en gain fast_charge seq_ready gclk_en gclk seq_en bias_on bias_onb fc_on fc_onb
+ clamp_on byp_on lna_on byp_drive byp_rc bypass_b ready golrin_drive
xseq vdd vss gclk seq_en fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 fast_charge seq_ready gclk_en golrin_seq

* coils outside the macro, at its pins
* L2 and L3 are set on golrin_analog's extraction. From 0.34 nH and 1.2 nH, the worst S21 rose
* from 13.30 to 13.82 dB and the worst S11 went from -12.73 to -12.03 dB, both at slow_hot
* (signoff sim signoff/golrin.toml rf at the four corners, golrin_analog extracted).
xl1 tap base golrin_coil l=3.4n $ tunes Cin and the drawn base wiring out at 2.44 GHz, its 5.2 ohm loss costs about 0.4 dB of NF
xl2 emit vss golrin_coil l=0.33n $ Re(Zin) = gm L2 / Cin near 50 ohm less the loss of L1
xl3 vdd drain golrin_coil l=1.14n $ resonates C3, C4 and the drawn drain, 175 ohm parallel loss
.ends golrin
