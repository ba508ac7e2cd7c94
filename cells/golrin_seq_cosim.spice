* golrin_seq: sequencer in Icarus through d_cosim, for transient benches
.subckt golrin_seq vdd vss gclk seq_en fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 fast_charge seq_ready gclk_en

* inputs at half supply
ain [%vd(gclk vss) %vd(seq_en vss) %vd(fc_cycles3 vss) %vd(fc_cycles2 vss) %vd(fc_cycles1 vss) %vd(fc_cycles0 vss)]
+ [d_gclk d_seq_en d_fc3 d_fc2 d_fc1 d_fc0] seq_sense
.model seq_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* One input and one output vector, in the module's port order (fc_cycles MSB first).
* The 150 ps output delay stands in for a flop's clock to output.
aseq [d_gclk d_seq_en d_fc3 d_fc2 d_fc1 d_fc0] [d_fast_charge d_seq_ready d_gclk_en] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/golrin_seq.vvp"] delay=150p

* outputs, full swing into the drive buffers
aout [d_fast_charge d_seq_ready d_gclk_en] [fast_charge seq_ready gclk_en] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* pin loads of the flops, estimated
xpin_gclk gclk vss cparasitic c=15f $ eight clock pins
xpin_seq_en seq_en vss cparasitic c=20f $ eight reset pins and the gates of fast_charge and gclk_en
.ends golrin_seq
