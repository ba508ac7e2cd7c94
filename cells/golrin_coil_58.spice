* golrin_coil_58: lumped coil, Q 10 at 5.80 GHz
.subckt golrin_coil_58 a b l=1n
L1 a mid {l} $ off-chip or top-metal spiral, value set by the instance
R1 mid b {2*3.14159265*5.80e9*l/10} $ series loss for Q 10 at 5.80 GHz, thermal noise on
.ends golrin_coil_58
