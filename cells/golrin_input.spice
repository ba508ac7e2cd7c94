* golrin_input: input DC block, base coil and emitter coil
.subckt golrin_input rfin base emit vss

xc1 rfin tap cap_cmim w=89.5u l=89.5u $ 12 pF, 13 times Cin, so it stays out of the resonance
xl1 tap base golrin_coil l=3.4n $ tunes Cin and the drawn base wiring out at 2.44 GHz, its 5.2 ohm loss costs about 0.4 dB of NF
xl2 emit vss golrin_coil l=0.34n $ Re(Zin) = gm L2 / Cin near 50 ohm less the loss of L1, set on the extracted core

* estimated wire loads
xw_rfin rfin vss cparasitic c=30f
xw_tap tap vss cparasitic c=10f
.ends golrin_input
