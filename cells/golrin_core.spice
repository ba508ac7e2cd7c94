* golrin_core: input device, cascode, bias mirror and power-down switches
.subckt golrin_core vdd vss ibias base emit drain bias_on bias_onb fc_on fc_onb clamp_on

* Noise matching of Q1
* Emitter count, collector current and Cex were chosen together from correlated .noise runs of
* Q1 with Cex and L2 in place, fitted to Fmin, Rn and Zopt at 2.44 GHz, and then from NF of the
* whole macro with L1's loss. At 5 mA on 40 emitters with Cex = 0.7 pF (Cin about 0.9 pF), Q1
* has Fmin = 0.33 dB at Zopt = 30+j67 ohm, and the source seen through L1 is 56+j56 ohm, which
* costs 0.08 dB. A smaller Cex brings Ropt up toward 50 ohm but needs a longer L1, whose loss
* is already the largest part of F-1; a larger Cex lowers the effective fT and Ropt with it.

* Q1, 40 single-emitter instances, because the kit's fixed npn13G2 cell has one emitter
xq1_0 col base emit vss npn13G2 Nx=1 $ 0.126 mA per emitter, sizing/npn13g2.csv rows tt ic_per_emitter_ma=0.1 and 0.2
xq1_1 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_2 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_3 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_4 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_5 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_6 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_7 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_8 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_9 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_10 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_11 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_12 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_13 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_14 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_15 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_16 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_17 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_18 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_19 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_20 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_21 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_22 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_23 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_24 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_25 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_26 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_27 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_28 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_29 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_30 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_31 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_32 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_33 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_34 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_35 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_36 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_37 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_38 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_39 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xcex base emit cap_cmim w=21.5u l=21.5u $ 0.7 pF (17.5 fF per emitter), between rows tt nx=4 cex_ff=0 and 100 of sizing/npn13g2.csv, set by NF of the macro

* cascode
* Its bulk sits at vss, so VGS is 0.67 V at tt and 0.74 V at slow_cold, where VCE of Q1 falls to
* 0.40 V. Doubling W gains only 75 mV there and doubles the drain capacitance.
xm1 drain vcas col vss sg13_lv_nmos w=160u l=0.13u ng=32 as=0 ad=0 ps=0 pd=0 $ 32 uA/um, sizing/sg13_lv_nmos.csv rows l_um=0.13 vsb_v=0.6 vgs_v=0.7 (tt) and 0.75 (slow_cold)

* cascode gate, vdd when biased and vss in power-down
xvcas_p vcas bias_onb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 $ charges the decoupling in about 1 ns
xvcas_n vcas bias_onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ holds vcas low, minimum leakage
* A resistive gate at 10 to 20 GHz can make the cascode's output resistance negative.
xcvcas vcas vss cap_cmim w=36.5u l=36.5u $ 2 pF, 33 ohm at 2.44 GHz against the switch

* reference current switch
* The bias line sits near 0.93 V at slow_cold, so the PMOS carries the current.
xsw_ref_p ibias bias_onb bline vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0 $ 30 mV at 250 uA, leaves the reference its headroom at slow_cold
xsw_ref_n ibias bias_on bline vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ helps only at high vdd

* bias mirror, 1:20 by current against Q1
xqb_0 bline qbb qbe vss npn13G2 Nx=1 $ Q1's current density, sizing/npn13g2.csv row tt nx=1 ic_per_emitter_ma=0.1 (VBE 0.790 V, beta 800)
xqb_1 bline qbb qbe vss npn13G2 Nx=1 $ same as xqb_0
* The series resistance of L2 in Q1's emitter is copied here 20 times (10.4 ohm). The rest
* makes up for the base currents that Q1 and Qb take from the reference.
xreb qbe vss vss rppd w=14u l=0.5u b=0 $ 14 ohm, Q1 at 5.05 mA at tt
xrf bline base vss rppd w=1u l=12.5u b=0 $ 3.3 kohm, noise current under 0.03 of F-1, 46 ns with C1 and Cin
* Rc is 20 units of Rf in series, so that both base drops match over process
xrc_0 bline rc_1 vss rppd w=1u l=12.5u b=0 $ one Rf unit
xrc_1 rc_1 rc_2 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_2 rc_2 rc_3 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_3 rc_3 rc_4 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_4 rc_4 rc_5 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_5 rc_5 rc_6 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_6 rc_6 rc_7 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_7 rc_7 rc_8 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_8 rc_8 rc_9 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_9 rc_9 rc_10 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_10 rc_10 rc_11 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_11 rc_11 rc_12 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_12 rc_12 rc_13 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_13 rc_13 rc_14 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_14 rc_14 rc_15 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_15 rc_15 rc_16 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_16 rc_16 rc_17 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_17 rc_17 rc_18 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_18 rc_18 rc_19 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_19 rc_19 qbb vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xcf bline vss cap_cmim w=51.5u l=51.5u $ 4 pF, filters reference and Qb noise
* Rc and Qb's input capacitance put a second pole near the mirror loop's unity gain.
xcc qbb bline cap_cmim w=8u l=8u $ about 0.1 pF, bypasses Rc above 24 MHz, overshoot after an ibias step from 29% to under 2%

* fast charge, shorts Rf and Rc while asserted
xfc_rf_p bline fc_onb base vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0 $ far below Rf at the 0.75 V VSG of slow_hot, base within 1 mV of final at release
xfc_rf_n bline fc_on base vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ helps only at high vdd, its capacitance adds to Cin
xfc_rc_p bline fc_onb qbb vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ 1/20 of xfc_rf_p, as Rc is 20 Rf, so both base drops stay matched
xfc_rc_n bline fc_on qbb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ minimum width

* base clamp in power-down
* It has its own control, because in bypass the bias is off and the base carries the signal.
xclamp base clamp_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ minimum, holds the base at vss against leakage

.ends golrin_core
