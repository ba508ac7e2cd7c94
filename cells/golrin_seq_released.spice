* golrin_seq, released view for AC benches: bias on, fast charge off, ready high, clock gated
.subckt golrin_seq vdd vss gclk seq_en fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 fast_charge seq_ready gclk_en
* A DC point sees no clock edge, so the sequencer's own view would still hold fast charge.
xfc fast_charge vdd vss sg13g2_tielo
xready seq_ready vdd vss sg13g2_tiehi
xclock gclk_en vdd vss sg13g2_tielo $ released and ready, the sequencer holds its clock gate shut
.ends golrin_seq
