* Drive logic in small, for the kept-cell checks of flow/seq_spice.py
.subckt kept_drive vdd vss clk en gain gclk_en gclk seq_en bias_on
+ lna_on
* clock gate
xgate gclk clk gclk_en vdd vss sg13g2_lgcp_1 $ eight flops in the block
xseq_en seq_en en gain vdd vss sg13g2_and2_1
xbias_and bias_on en gain vdd vss sg13g2_and2_1 $ 30 fF of wire
xlna_buf lna_on bias_on vdd vss sg13g2_buf_4

* estimated wire loads
xw_bias_on bias_on vss cparasitic c=30f
.ends kept_drive
