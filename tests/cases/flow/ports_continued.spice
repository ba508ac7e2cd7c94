* A subcircuit whose ports go on over two continuation lines, as cells/golrin_ctrl.spice has them
.subckt other a b
.ends other

.subckt block_case vdd vss clk en
+ gain bias_on
+ lna_on
xinner a b other
.ends block_case
