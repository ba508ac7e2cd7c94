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
xl1 tap base golrin_coil l=3.4n $ tunes Cin and the drawn base wiring out at 2.44 GHz, its 5.2 ohm loss costs about 0.4 dB of NF
xl2 emit vss golrin_coil l=0.32n $ Re(Zin) = gm L2 / Cin near 50 ohm less the loss of L1, set on the extracted golrin_analog
xl3 vdd drain golrin_coil l=1.14n $ tunes the load with the drawn drain, tap and C3, C4 plates, 184 ohm parallel loss at 1.2 nH
.ends golrin
