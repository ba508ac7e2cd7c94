* golrin_58: 5.8 GHz channel, top level with its coils and the control block
.include golrin_analog_58.spice
.include golrin_coil_58.spice

.subckt golrin_58 vdd vss rfin_58 rfout_58 ibias en clk fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ready
xanalog vdd vss rfin_58 rfout_58 ibias tap_58 base_58 emit_58 drain_58 bias_on bias_onb fc_on fc_onb
+ clamp_on golrin_analog_58
xctrl vdd vss clk en gain fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ready bias_on bias_onb
+ fc_on fc_onb clamp_on byp_on lna_on byp_drive byp_rc bypass_b golrin_ctrl

* one gain, no bypass
xgain gain vdd vss sg13g2_tiehi
xbyp_rc byp_rc vdd vss sg13g2_tielo

* wiring inductance
* Estimated until the block is drawn: a straight bar's partial self-inductance,
* L = 0.2 l (ln(2 l / (w + t)) + 0.5) nH with l in mm, for a TopMetal2 strap 3 um thick. The base
* strap of 60 um by 10 um gives 30 pH, the emitter bus to the pin of 60 um by 10 um another 30 pH,
* and L2's return to vss, beside the pin, 20 pH.
lw_base base_wire base_58 30p
lw_emit emit_58 emit_coil 30p
lw_return emit_return vss 20p

* coils outside the block
xl1 tap_58 base_wire golrin_coil_58 l=1.0n $ tunes Cin out at 5.8 GHz with the base wiring and L2, 3.6 ohm of loss
xl2 emit_coil emit_return golrin_coil_58 l=0.16n $ with the emitter wiring sets Re(Zin) near 45 ohm
xl3 vdd drain_58 golrin_coil_58 l=1.1n $ resonates C3, C4 and the drain, 400 ohm parallel loss
.ends golrin_58
