* golrin_bypass: series-shunt-series path from Q1's base to rfout, the LNA's output switch and the bypass ready delay
.subckt golrin_bypass base lna_out rfout vss byp_on lna_on byp_drive byp_rc bypass_b

* bypass path, on with byp_on
* S1's off capacitance loads the base in high gain, where L1 tunes it out. Wider costs NF and
* S11 in bypass, narrower costs bypass S21.
xs1 base gate1 mid vss sg13_lv_nmos w=50u l=0.13u ng=10 as=0 ad=0 ps=0 pd=0 $ costs the high-gain NF 0.02 dB at tt and 0.04 dB at slow_hot
xs2 mid gate2 rfout vss sg13_lv_nmos w=150u l=0.13u ng=30 as=0 ad=0 ps=0 pd=0 $ after the gain, so its capacitance costs no NF
xs3 mid gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 $ grounds mid in high gain, so rfout does not feed back into the base

* output switch, on with lna_on
* In bypass the off LNA's tuned load would take half of the signal at rfout, since it is matched
* to 50 ohm. The switch opens it, and bypass S21 rises from -6 to about -3 dB at tt.
xs4 lna_out gate4 rfout vss sg13_lv_nmos w=150u l=0.13u ng=30 as=0 ad=0 ps=0 pd=0 $ about 4 ohm at tt and 5 ohm at slow_hot, in series with Rout

* gate resistors
* Each gate is fed through 10 kohm, so it follows the signal instead of loading it. The drivers'
* PMOS channel noise, which the kit's model gives at 1.9 times 4kT/R with no current, then stays
* out of the path.
xrg1 byp_on gate1 vss rppd w=0.5u l=19u b=0 $ 10 kohm, with S1's gate 0.5 ns
xrg2 byp_on gate2 vss rppd w=0.5u l=19u b=0 $ 10 kohm, with S2's gate 1.5 ns
xrg3 lna_on gate3 vss rppd w=0.5u l=19u b=0 $ 10 kohm, same as xrg1
xrg4 lna_on gate4 vss rppd w=0.5u l=19u b=0 $ 10 kohm, with S4's gate 1.5 ns

* bypass ready delay
* The bypass settles within 0.5 dB in 7 to 10 ns over the corners, so ready follows the switches
* through an RC and needs no clock.
xdelay_r byp_drive byp_rc vss rppd w=0.5u l=57u b=0 $ 30 kohm
xdelay_c byp_rc vss cap_cmim w=20u l=20u $ 0.6 pF, 18 ns, crosses half supply near 12 ns
xdelay_reset byp_rc bypass_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ empties 0.6 pF in about 1 ns

.ends golrin_bypass
