* golrin_core_58: input device, cascode, bias mirror and power-down switches of the 5.8 GHz channel
.subckt golrin_core_58 vdd vss ibias base emit drain bias_on bias_onb fc_on fc_onb clamp_on

* Operating point, set by hand before sizing
* At 4 mA with the 2.4 GHz channel's load S21 falls under 12 dB at slow_hot, because the
* effective fT of Q1 is only about 9 times the carrier. We run 6 mA on 48 emitters, the 2.4 GHz
* core's current density, and keep Cex small, so Cin is near 0.37 pF (48 times 5.7 fF of Cpi
* and Cmu, and 0.1 pF of Cex) and gm/(2 pi Cin) is near 14 times the carrier. L3 of 1.1 nH at Q 10
* gives Rp near 400 ohm against 175 ohm in the 2.4 GHz channel, and the tap brings the port up
* to it. Scaled from the 2.4 GHz channel (gain with fT,eff over the carrier and with the square
* root of Rp), this predicts S21 near 15 dB at tt and 13 dB at slow_hot, and an input P1dB near
* -17 dBm, because the drain swings as far at compression across a larger load. The schematic
* gives 16.3 dB, 14.4 dB and -17.4 dBm (rf58 and p1db58 benches).

* Q1, 48 single-emitter instances
xq1_0 col base emit vss npn13G2 Nx=1 $ 0.125 mA per emitter, fT 93 to 124 GHz and Cin 5.6 to 5.9 fF per emitter, sizing/npn13g2_5p80ghz.csv rows tt nx=40 ic_per_emitter_ma=0.1 and 0.15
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
xq1_40 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_41 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_42 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_43 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_44 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_45 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_46 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xq1_47 col base emit vss npn13G2 Nx=1 $ same as xq1_0
xcex base emit cap_cmim w=8.11u l=8.11u $ 0.1 pF, about 2 fF per emitter, between rows tt nx=40 cex_ff=0 and 200 l2_nh=0.15 of sizing/npn13g2_5p80ghz.csv, holds the match's reactance within -9 to +4 ohm over the corners

* cascode
xm1 drain vcas col vss sg13_lv_nmos w=160u l=0.13u ng=32 as=0 ad=0 ps=0 pd=0 $ 37 uA/um at 6 mA, sizing/sg13_lv_nmos.csv rows l_um=0.13 vsb_v=0.6 vgs_v=0.7 (tt) and 0.75 (slow_cold)

* cascode gate, vdd when biased and vss in power-down
xvcas_p vcas bias_onb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0 $ charges the decoupling in about 1 ns
xvcas_n vcas bias_onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ holds vcas low, minimum leakage
xcvcas vcas vss cap_cmim w=36.5u l=36.5u $ 2 pF, keeps the cascode's gate non-resistive up to 20 GHz

* reference current switch
xsw_ref_p ibias bias_onb bline vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0 $ 30 mV at 250 uA, as in the 2.4 GHz core
xsw_ref_n ibias bias_on bline vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ helps only at high vdd

* bias mirror, 1:24 by current against Q1
xqb_0 bline qbb qbe vss npn13G2 Nx=1 $ Q1's current density
xqb_1 bline qbb qbe vss npn13G2 Nx=1 $ same as xqb_0
xreb qbe vss vss rppd w=11u l=0.5u b=0 $ 18 ohm, L2's loss 24 times and the base-current make-up, Q1 at 6.0 mA at tt
xrf bline base vss rppd w=1u l=12.5u b=0 $ 3.3 kohm, as in the 2.4 GHz core
* Rc is 24 units of Rf in series, so that both base drops match over process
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
xrc_19 rc_19 rc_20 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_20 rc_20 rc_21 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_21 rc_21 rc_22 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_22 rc_22 rc_23 vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xrc_23 rc_23 qbb vss rppd w=1u l=12.5u b=0 $ same as xrc_0
xcf bline vss cap_cmim w=51.5u l=51.5u $ 4 pF, filters reference and Qb noise
xcc qbb bline cap_cmim w=8u l=8u $ about 0.1 pF, bypasses Rc, as in the 2.4 GHz core

* fast charge, shorts Rf and Rc while asserted
xfc_rf_p bline fc_onb base vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0 $ as in the 2.4 GHz core
xfc_rf_n bline fc_on base vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ helps only at high vdd
xfc_rc_p bline fc_onb qbb vdd sg13_lv_pmos w=0.67u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ 1/24 of xfc_rf_p, as Rc is 24 Rf
xfc_rc_n bline fc_on qbb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ minimum width

* base clamp in power-down
xclamp base clamp_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0 $ minimum, holds the base at vss against leakage

* estimated wire loads
xw_base base vss cparasitic c=15f
xw_emit emit vss cparasitic c=15f
xw_col col vss cparasitic c=10f
xw_drain drain vss cparasitic c=20f
xw_bline bline vss cparasitic c=10f
.ends golrin_core_58
