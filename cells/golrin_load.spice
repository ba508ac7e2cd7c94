* golrin_load: capacitive tap of the tuned load to the 50 ohm port, shunt damping, supply decoupling
.subckt golrin_load vdd vss drain tap_out rfout

xc3 drain tap cap_cmim w=73.7u l=73.7u $ 8.15 pF, with C4 lifts the port to L3's loss and resonates L3
* C4's top plate is on vss, so its bottom plate and C3's are one Metal5 sheet on the tap.
xc4 vss tap cap_cmim w=59.6u l=59.6u $ 5.33 pF, S22 under -20 dB at 2.44 GHz
* C4 shorts the tap above 10 GHz, so mu would rest on the capacitor's 55 mohm alone.
xrout tap tap_out vss rppd w=100u l=0.5u b=0 $ 2 ohm, and the output switch adds 4 to 5 ohm, which together damp the tap above 10 GHz
* The amplifier is unilateral at the band edges, where mu falls to 1/abs(S22).
xrsh rfout vss vss rppd w=2u l=3.3u b=0 $ about 500 ohm, damps S22 at 0.1 GHz for 0.4 dB of S21

* supply decoupling, two halves within MIM.g
xcdec_0 vdd vss cap_cmim w=56.6u l=56.6u $ 5 pF, returns L3's AC current beside the macro
xcdec_1 vdd vss cap_cmim w=56.6u l=56.6u $ same as xcdec_0
.ends golrin_load
