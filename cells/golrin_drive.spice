* golrin_drive: clock gate, mode logic and switch drivers
.subckt golrin_drive vdd vss clk en gain fast_charge seq_ready gclk_en gclk seq_en bias_on bias_onb
+ fc_on fc_onb clamp_on byp_on lna_on byp_drive byp_rc bypass_b ready
* Gate loads of the core's switches, from the charge that a 1.2 V step into
* each net draws at tt: bias_onb 15 fF, bias_on 3 fF, fc_onb 5 fF, fc_on 3 fF, clamp_on 2 fF.

* clock gate
* The sequencer holds the enable low in power-down, in bypass and once it is ready and released.
xgate gclk clk gclk_en vdd vss sg13g2_lgcp_1 $ smallest gate, drives eight flop clock pins nearby

* high gain: en and gain
xseq_en seq_en en gain vdd vss sg13g2_and2_1 $ eight reset pins, about 20 fF with the wire
xbias_and bias_on en gain vdd vss sg13g2_and2_1 $ 3 fF of gate and 30 fF of wire to the core
xbias_nand bias_onb en gain vdd vss sg13g2_nand2_2 $ 15 fF of gate and 30 fF of wire, edge near 0.1 ns
xclamp_inv clamp_on en vdd vss sg13g2_inv_1 $ the base clamp holds only in power-down

* fast charge
xfc_buf fc_on fast_charge vdd vss sg13g2_buf_1 $ 3 fF of gate and 30 fF of wire
xfc_inv fc_onb fast_charge vdd vss sg13g2_inv_1 $ 5 fF of gate and 30 fF of wire, one stage like the buffer's output

* bypass: en and not gain
xbyp_nor bypass gain clamp_on vdd vss sg13g2_nor2_1 $ en and not gain, from clamp_on, which is not en
xbyp_buf byp_on bypass vdd vss sg13g2_buf_4 $ S1 and S2, about 0.25 pF of gate, edge near 0.2 ns
xlna_buf lna_on bias_on vdd vss sg13g2_buf_4 $ S3 and S4, about 0.2 pF of gate

* ready
* In bypass ready follows the switches after golrin_bypass's RC delay, so it needs no clock, and
* falls at once when gain rises.
xdelay_drive byp_drive bypass vdd vss sg13g2_buf_1 $ keeps the RC off the switch driver's input
xbypass_inv bypass_b bypass vdd vss sg13g2_inv_1 $ empties the RC as soon as the bypass ends
xdelay_sense byp_late byp_rc vdd vss sg13g2_buf_1 $ squares the RC edge
xbyp_ready byp_ready bypass byp_late vdd vss sg13g2_and2_1 $ falls with the bypass, not with the RC
xready_or ready_any seq_ready byp_ready vdd vss sg13g2_or2_1 $ the sequencer's ready in high gain, the bypass's in bypass
xready_buf ready ready_any vdd vss sg13g2_buf_2 $ drives the macro pin and the SoC's wire

* estimated wire loads
xw_bias_on bias_on vss cparasitic c=30f
xw_bias_onb bias_onb vss cparasitic c=30f
xw_fc_on fc_on vss cparasitic c=30f
xw_fc_onb fc_onb vss cparasitic c=30f
xw_clamp_on clamp_on vss cparasitic c=30f
xw_byp_on byp_on vss cparasitic c=30f
xw_byp_rc byp_rc vss cparasitic c=10f
xw_lna_on lna_on vss cparasitic c=30f
xw_gclk gclk vss cparasitic c=10f
xw_seq_en seq_en vss cparasitic c=10f
xw_ready ready vss cparasitic c=20f
.ends golrin_drive
