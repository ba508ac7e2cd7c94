* golrin_input: input DC block
.subckt golrin_input rfin tap

* C1, 12 pF, 13 times Cin, so it stays out of the resonance
* MIM.g allows 5,625 um2 a device, so C1 is two halves in parallel.
xc1_0 rfin tap cap_cmim w=63.3u l=63.3u $ 6 pF, half of C1
xc1_1 rfin tap cap_cmim w=63.3u l=63.3u $ same as xc1_0
.ends golrin_input
