* golrin_load_58: capacitive tap of the tuned load to the 50 ohm port, shunt damping, supply decoupling
.subckt golrin_load_58 vdd vss drain rfout

xc3 drain tap cap_cmim w=23.75u l=23.75u $ 0.85 pF, with C4 lifts the port to L3's loss and resonates L3 at 5.8 GHz
xc4 vss tap cap_cmim w=29.39u l=29.39u $ 1.3 pF, S22 near -22 dB at tt
xrout tap rfout vss rppd w=20u l=0.5u b=0 $ 10 ohm, damps the tap above 10 GHz, where C4 shorts it
xrsh rfout vss vss rppd w=2u l=3.3u b=0 $ about 500 ohm, damps S22 at 0.1 GHz

* supply decoupling, two halves within MIM.g
xcdec_0 vdd vss cap_cmim w=56.6u l=56.6u $ 5 pF, returns L3's AC current beside the block
xcdec_1 vdd vss cap_cmim w=56.6u l=56.6u $ same as xcdec_0

* estimated wire loads
xw_tap tap vss cparasitic c=15f
xw_rfout rfout vss cparasitic c=15f
.ends golrin_load_58
