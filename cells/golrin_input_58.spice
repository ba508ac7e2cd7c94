* golrin_input_58: input DC block and ESD diodes of the 5.8 GHz channel
.subckt golrin_input_58 vdd vss rfin tap

* ESD, 2 kV HBM, each about 30 fF and 8 ohm
xesd_vdd vdd rfin vss diodevdd_2kv $ rfin to vdd
xesd_vss vdd rfin vss diodevss_2kv $ vss to rfin

xc1 rfin tap cap_cmim w=63.19u l=63.19u $ 6 pF, 16 times Cin, stays out of the resonance

* estimated wire loads
xw_rfin rfin vss cparasitic c=15f
xw_tap tap vss cparasitic c=15f
.ends golrin_input_58
