# Golrin

Golrin is a 2.4 GHz low-noise amplifier hard macro for the receive path of a low-power radio SoC on IHP SG13G2. It takes the antenna signal from a 50 Ω source and amplifies it by about 16 dB into a 50 Ω port. The noise figure at 2.44 GHz stays under 3.5 dB over 1.14 to 1.26 V and −40 to 85 °C. The radio duty-cycles its receiver, so the macro powers down while `en` is low, wakes in under 400 ns and then asserts `ready`. For strong signals the SoC can pull the static pin `gain` low. The amplifier is then biased off and a switch path carries the signal to the output at about −3 dB, with its input 1 dB compression point near +10 dBm at typical.

The signal path is a common-emitter npn13G2 stage (Q1) with inductive emitter degeneration and an sg13_lv NMOS cascode (M1). Its tuned load drives the 50 Ω port from a cap_cmim tap through an output switch (S4). Q1 is biased by a diode-connected npn13G2 mirror (Qb) that the SoC's reference current feeds through an rppd filter. At wake-up a small sequencer shorts the filter resistors for a few clock cycles, so the bias settles well inside the wake-up time, and then stops its own clock. In bypass, S1 and S2 join Q1's base to rfout, S4 opens the tuned load from rfout, and C1 and L1 match the source into the path. The three coils (L1, L2 and L3, lumped models with Q 10) sit outside the macro on its pins `tap`, `base`, `emit` and `drain`, and everything else in the analog path is drawn as one block, golrin_analog. The sequencer and the drive logic are routed as one block of kit cells, golrin_ctrl, and the two blocks are joined as the hard macro golrin_macro, which is delivered as GDS, a LEF abstract and the netlist that LVS matched. A second channel for the 5.8 GHz band is designed on transistors as its own top level, golrin_58, and is not part of the macro yet (see [5.8 GHz channel](#58-ghz-channel)).

```
                         vdd
                          │
                          L3 (Q 10, off the macro)      Cdec
                          │ drain pin
                          ├──── C3 ──┬──── Rout ── S4 ──┬── rfout (50 Ω)
               vcas ─── M1            C4                 Rsh
                          │           │                  │
  rfin ── C1 ── tap pin ── L1 ── base pin ── Q1, Cex     vss
                                 │  │         │
                                 │  └─ S1 ─┬─ S2 ────── rfout (bypass path)
                                 │         S3
                                 Rf        │    emit pin ── L2 (Q 10, off the macro)
                                 │         vss                 │
                             bias line                        vss
                                 ├── Rc ── Qb (diode, mirror 1:20) ── vss
                                 ├── Cf
                                 └── power-down switch ── ibias
                             fast-charge switches across Rf and Rc

  clk ── clock gate ── golrin_seq ── fast_charge, ready, clock gate enable
  en, gain ── sequencer reset (en and gain), bias and S3, S4 (en and gain),
              S1, S2 (en and not gain), base clamp (not en), bypass ready (RC delay)
```

## Results

Every figure of the macro and of golrin_58 in this README is for a 50 Ω source and load returned to vss, with vdd and vss ideal at the pins, as every bench drives them. No bench puts inductance in either supply (see the vdd and vss rows of [Ports](#ports)).

The tables below are `spec/table.md` from `signoff run` of the four configurations in `signoff/` in a run of `.ci/run` on commit 889ebf3 in a fresh clone with an empty HOME, which took 1466 s of wall time on 8 cores. All four runs end in SIGNOFF PASS, and `signoff/pending` is empty.

The 5.8 GHz channel's rows have not yet passed a whole CI run. Two runs of `.ci/run` in fresh clones with an empty HOME on this machine, on commits f507aa4 (while a sizing sweep shared the machine) and ebabf99, ended in SIGNOFF PASS for golrin_core and golrin_analog and in SIGNOFF FAIL for `signoff/golrin.toml`, and the second also for `signoff/golrin_macro.toml`, only because the 2.4 GHz function and ip3 runs (both runs) and golrin_macro's function run (the second) did not finish within their time-outs of 10, 10 and 30 minutes, while p1db finished within about a minute of its 15. Every row that ran was met, the 5.8 GHz rows among them, and all six faults were caught. The two runs took 3279 s and 2683 s of wall time and 263.5 and 287.8 CPU minutes, over the aim of 180 CPU minutes. On this machine these transients take two to three times the times below, and the runs that time out spin until they are stopped. The time-outs have since been raised to about three times a run's time under that load (see `doc/failures.rst`), and no whole CI run has been made on them yet.

`signoff/golrin.toml` holds the rows of the specification and the project's own. They run over the four corners (tt, slow_cold at ss, 1.14 V and −40 °C, slow_hot at ss, 1.14 V and 85 °C, fast_hot at ff, 1.26 V and 85 °C), with 16 mismatch samples at typical and 64 at slow_hot. golrin_analog (the core, C1, the load's tap and the bypass) is simulated from its extracted layout, with wire resistance and capacitance, in every row. The coils are lumped models, and the logic is golrin_ctrl's schematic, the drive's kit cells with the sequencer as a released view in the AC benches and in d_cosim in the wake, mode and function benches. The pd bench runs the routed golrin_ctrl as kit cells, and the flow rows read golrin_ctrl's run, though their wording, from the locked limits, still names the routed sequencer. The sign-off calls such a run "on the schematic" because the logic is not extracted there, so the Netlist column says what was. The five planted faults are caught where they are simulated: `l2_decimal_slip` (L2 typed as 3.3 nH at the top level) by s11, which it leaves at −4.23 to −3.33 dB, `fast_charge_swap` (fc_on and fc_onb swapped where golrin_ctrl joins golrin_analog in golrin_macro) by model_nf at 1.14 to 1.66 dB, `shunt_polarity` (the bypass's shunt switch on the wrong control, in the schematic and in the layout script alike, with the GDS rebuilt) by s21_bypass at −6.89 to −6.69 dB, `seq_ready_count` by seq_bench with 624 failures, and `pins_ready` by pins_bench with 3037 failures.

The first 18 rows are the specification's and the two after them its stretch rows. Then come the project's own rows: the wake-up from `ready`, the rule rows of the core, golrin_analog and golrin_macro (LU.b and the wide-line spaces, measured on each GDS by `layout/rules.py`), the high-gain NF target, the mismatch rows at slow_hot in both modes, the bypass, IIP3's slope, the quiet clock, the gain changes both ways, pulses of `gain` of 5 ns in both modes, and the pin model's bench. Where a row sets bench parameters, the Where column gives them (`gain=0` is bypass, `wake_by=1` wakes on `gain`, `gain_fall` and `clk_stop` place the fall in the fast-charge hold, and `gain_pulse` selects the short pulses).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 | 13.822 | dB | slow_hot | 13.822 | 15.98 | met on the schematic | extracted golrin_analog, drive schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source at 290 K | at most 3.5 | 1.756 | dB | slow_hot | 1.0676 | 1.756 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst S11 from 2.40 to 2.48 GHz | at most -8 | -12.028 | dB | slow_hot | -16.765 | -12.028 | met on the schematic | extracted golrin_analog, drive schematic |
| Least stability factor mu from 0.1 to 20 GHz, by scikit-rf | at least 1 | 1.2499 |  | slow_cold | 1.2499 | 1.2828 | met on the schematic | extracted golrin_analog, drive schematic |
| S21 at 2.44 GHz over mismatch samples | at least 12 | 15.783 | dB | tt sample 13 | 15.783 | 16.23 | met on the schematic | extracted golrin_analog, drive schematic |
| Noise figure at 2.44 GHz over mismatch samples | at most 3.5 | 1.2607 | dB | tt sample 13 | 1.2398 | 1.2607 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst S11 from 2.40 to 2.48 GHz over mismatch samples | at most -8 | -14.3 | dB | tt sample 13 | -15.415 | -14.3 | met on the schematic | extracted golrin_analog, drive schematic |
| Active power from vdd and ibias after wake-up | at most 10 | 6.3797 | mW | tt | 6.3797 | 6.3797 | met on the schematic | extracted golrin_analog, drive schematic |
| Power-down current into vdd and ibias, from a transient | at most 3 | 0.92774 | uA | fast_hot | 0.92774 | 0.92774 | met on the schematic | extracted golrin_analog, routed golrin_ctrl as cells |
| Worst supply current error from 400 ns after enable on, against its final value | at most 2 | 0.011335 | % | slow_cold | 0.0014986 | 0.011335 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst base bias error from 400 ns after enable on, against its final value | at most 2 | 0.0062407 | mV | slow_cold | 0.0011016 | 0.0062407 | met on the schematic | extracted golrin_analog, drive schematic |
| Transient gain of a 2.44 GHz tone after ready, whole macro | at least 12 | 15.981 | dB | tt | 15.981 | 15.981 | met on the schematic | extracted golrin_analog, drive schematic |
| Model NF against transistor NF at 2.44 GHz, 50 ohm source | at most 0.3 | 0.00058649 | dB | slow_hot | 0.00035971 | 0.00058649 | met on the schematic | model against extracted golrin_analog |
| Failures of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in logic simulation |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in logic simulation |
| Worst setup slack of the routed sequencer, slow and fast | at least 0 | 2.6618 | ns | tt | 2.6618 | 2.6618 | met | routed golrin_ctrl, OpenROAD |
| Worst hold slack of the routed sequencer, slow and fast | at least 0 | 0.1697 | ns | tt | 0.1697 | 0.1697 | met | routed golrin_ctrl, OpenROAD |
| Routing and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed golrin_ctrl, OpenROAD |
| Noise figure at 2.44 GHz, stretch | at most 3 | 1.756 | dB | slow_hot | 1.0676 | 1.756 | met on the schematic (stretch) | extracted golrin_analog, drive schematic |
| Input 1 dB compression point at 2.44 GHz | at least -18 | -13.711 | dBm | tt | -13.711 | -13.711 | met on the schematic (stretch) | extracted golrin_analog, drive schematic |
| Enable to ready | at most 400 | 375.62 | ns | slow_hot en_offset=30p fc_code=15 | 282.69 | 375.62 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst supply current error from ready, or 400 ns if earlier, against its final value | at most 2 | 0.18344 | % | slow_cold en_offset=-1n fc_code=15 | 0.022425 | 0.18344 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst base bias error from ready, or 400 ns if earlier, against its final value | at most 2 | 0.091797 | mV | slow_cold en_offset=30p fc_code=15 | 0.025962 | 0.091797 | met on the schematic | extracted golrin_analog, drive schematic |
| Enable to the end of fast charge, en 1 ns before a clk edge, five cycles | at least 155, at most 160 | 157.93 | ns | slow_hot en_offset=-1n fc_code=3 | 157.7 | 157.93 | met on the schematic | extracted golrin_analog, drive schematic |
| Base bias error against its final value when fast charge ends | at most 2 | 1.1139 | mV | fast_hot en_offset=-1n fc_code=3 | 0.3727 | 1.1139 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst supply current error from ready, fastest release, ibias 10% low | at most 2 | 0.19697 | % | slow_cold en_offset=-1n fc_code=3 ref_current=225u | 0.02416 | 0.19697 | met on the schematic | extracted golrin_analog, drive schematic |
| Greatest distance from N+ active outside a well to a substrate tie in the core (LU.b) | at most 20 | 7.87 | um | tt | 7.87 | 7.87 | met | core GDS, rule script |
| Least margin of the space beside a wide line in the core, Metal1 to TopMetal2 | at least 0 | 0.05 | um | tt | 0.05 | 0.05 | met | core GDS, rule script |
| Greatest distance from N+ active outside a well to a substrate tie in golrin_analog (LU.b) | at most 20 | 17.626 | um | tt | 17.626 | 17.626 | met | golrin_analog GDS, rule script |
| Least margin of the space beside a wide line in golrin_analog, Metal1 to TopMetal2 | at least 0 | 0.05 | um | tt | 0.05 | 0.05 | met | golrin_analog GDS, rule script |
| Greatest distance from N+ active outside a well to a substrate tie in golrin_macro (LU.b) | at most 20 | 17.626 | um | tt | 17.626 | 17.626 | met | golrin_macro GDS, rule script |
| Least margin of the space beside a wide line in golrin_macro, Metal1 to TopMetal2 | at least 0 | 0 | um | tt | 0 | 0 | met | golrin_macro GDS, rule script |
| Noise figure at 2.44 GHz, high gain, design target | at most 2 | 1.756 | dB | slow_hot | 1.0676 | 1.756 | met on the schematic | extracted golrin_analog, drive schematic |
| Noise figure at 2.44 GHz over mismatch samples at slow_hot | at most 3.5 | 1.7725 | dB | slow_hot sample 51 | 1.738 | 1.7725 | met on the schematic | extracted golrin_analog, drive schematic |
| S21 at 2.44 GHz over mismatch samples at slow_hot | at least 12 | 13.597 | dB | slow_hot sample 51 | 13.597 | 14.081 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst S11 from 2.40 to 2.48 GHz over mismatch samples at slow_hot | at most -8 | -11.645 | dB | slow_hot sample 51 | -12.5 | -11.645 | met on the schematic | extracted golrin_analog, drive schematic |
| S21 at 2.44 GHz in bypass over mismatch samples at slow_hot | at least -6 | -3.9486 | dB | slow_hot sample 42 | -3.9486 | -3.9184 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst S11 from 2.40 to 2.48 GHz in bypass over mismatch samples at slow_hot | at most -8 | -10.802 | dB | slow_hot sample 14 | -10.965 | -10.802 | met on the schematic | extracted golrin_analog, drive schematic |
| Noise figure at 2.44 GHz in bypass over mismatch samples at slow_hot | at most 8 | 3.872 | dB | slow_hot sample 43 | 3.834 | 3.872 | met on the schematic | extracted golrin_analog, drive schematic |
| S21 step at 2.44 GHz, high gain less bypass | at least 12 | 17.759 | dB | slow_hot | 17.759 | 19.57 | met on the schematic | extracted golrin_analog, drive schematic |
| S21 at 2.44 GHz, bypass | at least -6 | -3.9364 | dB | slow_hot | -3.9364 | -3.4932 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst S11 from 2.40 to 2.48 GHz, bypass | at most -8 | -10.792 | dB | slow_cold | -13.87 | -10.792 | met on the schematic | extracted golrin_analog, drive schematic |
| Noise figure at 2.44 GHz from .noise, bypass | at most 8 | 3.8577 | dB | slow_hot | 2.6446 | 3.8577 | met on the schematic | extracted golrin_analog, drive schematic |
| Least stability factor mu from 0.1 to 20 GHz, bypass | at least 1 | 1.1257 |  | slow_cold gain=0 | 1.1257 | 1.1396 | met on the schematic | extracted golrin_analog, drive schematic |
| Input 1 dB compression point at 2.44 GHz, bypass | at least -5 | 10.302 | dBm | tt gain=0 | 10.302 | 10.302 | met on the schematic | extracted golrin_analog, drive schematic |
| Slope of the third-order products against input, high gain | at least 2.5, at most 3.5 | 3.0005 |  | tt | 3.0005 | 3.0005 | met on the schematic | extracted golrin_analog, drive schematic |
| Slope of the third-order products against input, bypass | at least 2.5, at most 3.5 | 3.0024 |  | tt gain=0 | 3.0024 | 3.0024 | met on the schematic | extracted golrin_analog, drive schematic |
| Gated clock edges from ready to the end of the wake-up run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain rising to ready, en high, longest hold | at most 400 | 375.62 | ns | slow_hot en_offset=30p fc_code=15 wake_by=1 | 375.42 | 375.62 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst supply current error from ready after gain rises, against its final value | at most 2 | 0.18305 | % | slow_cold en_offset=-1n fc_code=0 wake_by=1 | 0.022498 | 0.18305 | met on the schematic | extracted golrin_analog, drive schematic |
| Worst base bias error from ready after gain rises, against its final value | at most 2 | 0.091649 | mV | slow_cold en_offset=-1n fc_code=0 wake_by=1 | 0.025963 | 0.091649 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain falling to ready, after ready with the clock stopped | at most 50 | 18.744 | ns | slow_cold | 12.015 | 18.744 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain falling to ready, during the fast-charge hold | at most 50 | 18.744 | ns | slow_cold clk_stop=165n gain_fall=135n | 12.015 | 18.744 | met on the schematic | extracted golrin_analog, drive schematic |
| Bypass S21 from ready on against its final value, after ready with the clock stopped | at most 0.5 | 0.085253 | dB | fast_hot | 0.042944 | 0.085253 | met on the schematic | extracted golrin_analog, drive schematic |
| Bypass S21 from ready on against its final value, gain falling during the hold | at most 0.5 | 0.083642 | dB | fast_hot clk_stop=165n gain_fall=135n | 0.040959 | 0.083642 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain rising to ready with the clock started again, after bypass | at most 400 | 284.45 | ns | slow_hot | 284.22 | 284.45 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain rising to ready after a bypass entered during the hold | at most 400 | 310.71 | ns | slow_hot clk_stop=165n gain_fall=135n | 310.47 | 310.71 | met on the schematic | extracted golrin_analog, drive schematic |
| Gated clock edges while ready is high in high gain, through both gain changes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain low for 5 ns in high gain: gain falling to ready falling | at most 5 | 0.70994 | ns | slow_hot gain_pulse=1 | 0.46741 | 0.70994 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain low for 5 ns in high gain: gain rising to ready | at most 400 | 308.19 | ns | slow_hot gain_pulse=1 | 307.97 | 308.19 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain low for 5 ns in high gain: worst supply current error from ready, against its final value | at most 2 | 0.18202 | % | slow_cold gain_pulse=1 | 0.022452 | 0.18202 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain low for 5 ns in high gain: worst base bias error from ready, against its final value | at most 2 | 0.091893 | mV | slow_cold gain_pulse=1 | 0.026033 | 0.091893 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain low for 5 ns in high gain: rises of ready from the fall to the end of the run | at least 1, at most 1 | 1 |  | tt gain_pulse=1 | 1 | 1 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain high for 5 ns in bypass: gain rising to ready falling | at most 5 | 0.45446 | ns | slow_hot gain_pulse=2 | 0.24163 | 0.45446 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain high for 5 ns in bypass: gain falling to ready | at most 50 | 18.735 | ns | slow_cold gain_pulse=2 | 12.011 | 18.735 | met on the schematic | extracted golrin_analog, drive schematic |
| Gain high for 5 ns in bypass: bypass S21 from ready on against its final value | at most 0.5 | 0.0062524 | dB | fast_hot gain_pulse=2 | 0.0016295 | 0.0062524 | met on the schematic | extracted golrin_analog, drive schematic |
| Passive two-port NF of the bypass against transistor NF at 2.44 GHz, 50 ohm source | at most 0.3 | 0.034078 | dB | slow_hot | 0.017941 | 0.034078 | met on the schematic | model against extracted golrin_analog |
| Failures of the self-checking pin model bench | at most 0 | 0 |  | tt | 0 | 0 | met | pin model RTL in logic simulation |

golrin_macro's own configuration checks its DRC (no errors), its LVS (a match, with golrin_ctrl from the routed netlist), its LEF abstract (size, pins and cover) and its extraction, and holds one row on its whole extraction, with the logic as transistors and wire resistance and capacitance everywhere. Its area is 92,988 µm².

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Transient gain of a 2.44 GHz tone after ready, golrin_macro's whole extraction with the logic at transistor level | at least 12 | 15.805 | dB | tt | 15.805 | 15.805 | met | extracted golrin_macro, logic as transistors |

golrin_analog's own configuration checks the same for the analog block, with one row on the block alone, its coils and tie cells on its controls, at the four corners of its locked limits. Its area is 62,120 µm².

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, golrin_analog alone with its coils, high gain | at least 12 | 13.818 | dB | slow_hot | 13.818 | 15.976 | met | extracted golrin_analog |

The drawn core's own configuration does the same for the core, with two rows. Its area is 13,233 µm².

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Q1 collector current, ibias 250 uA | at least 4.5, at most 5.6 | 4.7751 | mA | slow_hot | 4.7751 | 5.2866 | met | extracted core |
| Overshoot of the bias line after a 5% step of ibias | at most 10 | 1.2793 | % | fast_hot | 0 | 1.2793 | met | extracted core |

Drawing golrin_analog moved the RF figures as follows, from `signoff sim signoff/golrin.toml rf bypass --corner tt,slow_cold,slow_hot,fast_hot --samples 0` on commit 02cbac9 (core extracted, input network, load and bypass as schematics with estimated wire loads) and after the drawing (golrin_analog extracted, L2 and L3 retuned on it):

| Corner | NF before | NF after | S21 before | S21 after | S11 before | S11 after | Bypass S21 before | Bypass S21 after |
|---|---|---|---|---|---|---|---|---|
| tt | 1.222 dB | 1.252 dB | 16.53 dB | 15.98 dB | −15.54 dB | −14.79 dB | −3.04 dB | −3.53 dB |
| slow_cold | 1.046 dB | 1.068 dB | 15.95 dB | 15.88 dB | −17.36 dB | −16.77 dB | −3.18 dB | −3.69 dB |
| slow_hot | 1.724 dB | 1.756 dB | 13.93 dB | 13.82 dB | −12.32 dB | −12.03 dB | −3.43 dB | −3.94 dB |
| fast_hot | 1.353 dB | 1.393 dB | 16.08 dB | 15.18 dB | −13.61 dB | −12.86 dB | −3.03 dB | −3.49 dB |

The drawn wiring costs 0.02 to 0.04 dB of NF and about 0.5 dB of bypass S21. With the old coils S21 at slow_hot fell to 13.30 dB, and L2 at 0.33 nH and L3 at 1.14 nH bring it back to 13.82 dB with the worst S11 at −12.03 dB. That is 0.18 dB under the plan's 14 dB aim at slow_hot and 1.8 dB above the specification's 12 dB.

The crossings of the specification's ranges beyond the four corners (slow and cold at 1.26 V, fast and hot at 1.14 V, fast and cold at 1.26 V, and ss or ff transistors against passives at the other extreme) were run again once golrin_ctrl was routed, in both modes, with `make crossings CROSSINGS_JOBS=3`: the rf, bypass, stab (both modes), wake and mode benches on golrin_analog's extraction beside the drive's schematic, and the pd bench with the routed golrin_ctrl as kit cells (`build/flow/golrin_ctrl.spice`), as its Netlist column says. The run took 8120 s of wall time on 8 cores that other runs were sharing (the earlier run at 6 jobs took 1594 s) and is not part of CI. No row was missed at any crossing, 0 of 280 lines. The closest were S21 at 14.49 dB and NF at 1.70 dB at ff_wcs_hot, S11 at −12.57 dB at ss_bcs_hot, and the bypass S11 at −10.60 dB and bypass mu at 1.12 at slow_cold_high, the same AC figures as in the earlier run. The power-down current is 0.37 to 0.93 µA, the most at ff_wcs_hot, against the row's 3 µA, where the standalone sequencer beside the drive's schematic gave 0.37 to 1.01 µA. The other transient figures moved by less than 0.2% of their limits from the earlier run. `crossings/results.md` has every figure and the command that made it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | supply of the core, drivers and logic, and the return of L3, so it must be decoupled at the macro |
| vss | ground | 0 V | return of L2 and of the 50 Ω source and load. Any inductance between vss and the ground of the source and load adds to L2 and is shared by the input and the output, so even a small one can take S11 past its limit and mu below 1 |
| rfin | input | RF, 50 Ω | DC-blocked inside |
| rfout | output | RF, 50 Ω | held at 0 V by Rsh |
| tap | coil | RF, at the base's DC level through L1 | C1's output, one end of the base coil L1 (3.4 nH, Q 10) |
| base | coil | RF, about 0.8 V | Q1's base, the other end of L1 |
| emit | coil | RF, a few mV | Q1's emitter, one end of the degeneration coil L2 (0.33 nH, Q 10), whose other end is vss |
| drain | coil | RF, at vdd through L3 | M1's drain and C3, one end of the load coil L3 (1.14 nH, Q 10), whose other end is vdd |
| ibias | input | 250 µA ±10% into the pin, pin at 0.78 to 0.92 V | reference current from the SoC's bias generator, gated by the SoC with `en`, or with `en` and `gain`; it must be within 1% of its final value no later than 20 ns after `en` or `gain` rises. The macro leaves the pin open in bypass |
| en | input | CMOS, asynchronous | high is active, low is power-down. It must be held low while vdd rises, because the sequencer's flops have no power-on reset |
| gain | input | CMOS, static | high selects the amplifier, low the bypass; a rise wakes the amplifier as `en` does |
| clk | input | CMOS, 32 MHz | sequencer clock. It must run from every rise of `en` or `gain` until `ready` is high, and may then be stopped, in either mode. It may keep running in power-down and bypass, where the macro gates it |
| fc_cycles[3:0] | input | CMOS, static | fast-charge hold in clk cycles after the synchroniser, clamped to 3 to 5 (codes 0 to 2 act as 3, codes 6 to 15 as 5); default 3 |
| ready | output | CMOS | asserted once the path that `gain` selects has settled: in high gain the bias and supply current, in bypass the switch path. It falls at once when `en` falls or `gain` changes |

The ibias pin voltage and the VDS left to the SoC's current source are printed by the wake bench at every corner (`ibias_v`, `iref_vds_v`). The pin range in the table, 0.78 to 0.92 V, is from those figures in `signoff run signoff/golrin.toml` above, with golrin_analog extracted (0.775 V with ibias 10% low at fast_hot).

## Wake-up

`en` closes the bias switches and both fast-charge switches at once, and the reference charges C1, Cin and Cf to VBE. The sequencer brings `en` into the clock domain in two flops, holds fast charge for the clamped code, releases it and asserts `ready` four cycles later. The wake budget counts the 20 ns allowed for ibias. The base of Q1 then needs about 130 ns at slow_cold to charge, so the hold is never shorter than three cycles. A hold longer than five cycles would put `ready` past 400 ns, so it is never longer than that either. The switch across Rf is wide enough that the base is within 1 mV of its final value when the hold ends, at every corner (row `vbase_release` in the results above), and a 0.1 pF capacitor across Rc keeps the diode-connected mirror from ringing.

| Step after `en` rises, slow_cold | Code 3 | Code 5 |
|---|---|---|
| ibias within 1% (bench reference 20 ns late) | 24 ns | 24 ns |
| end of fast charge, `en` before / after a clk edge | 158 / 188 ns | 220 / 251 ns |
| `ready`, `en` before / after a clk edge | 283 / 313 ns | 345 / 376 ns |

These times are from `signoff sim signoff/golrin.toml wake --corner slow_cold --at fc_code=0,3,15 --at en_offset=-1n,30p` on the schematic, before the core was drawn. The CI run above, with golrin_analog extracted, gives 375.6 ns as the worst `ready`. The times at the other corners differ by less than 1 ns, because they are set by the clock.

## Bypass and gain changes

With `gain` low and `en` high, golrin_drive holds the sequencer in reset and biases the LNA off as in power-down, but leaves the base clamp open. S1 (50 µm) and S2 (150 µm) then join Q1's base to rfout, S3 (10 µm) no longer grounds the node between them, and S4 (150 µm) opens the tuned load from rfout. C1 and L1 match the source into the path, whose DC level is 0 V through Rsh, so Q1 stays off. Every switch is an sg13_lv_nmos in `cells/golrin_bypass.spice`, and each gate is fed through its own 10 kΩ rppd. The gate then follows its channel, which raises the bypass P1dB and keeps the drivers' noise out of the path (see `doc/failures.rst`). In high gain, S1 is off and adds its capacitance at the base, which L1 absorbs, and S4 adds 4 to 5 Ω after Rout. In high gain the gate resistors of S3 and S4 sit at vdd, and the kit's rppd model then prints a warning that its body voltage against the substrate passes the model's `vmax`. The warning comes from the model card's range check, and the runs go on.

The bypass costs the amplifier little. High-gain NF at 2.44 GHz before and after the bypass was added, from `signoff sim signoff/golrin.toml rf --corner tt,slow_cold,slow_hot,fast_hot --samples 0` on the commit before the bypass and on the one that added it (core extracted, other blocks schematic):

| Corner | NF before | NF after | Difference | S21 before | S21 after |
|---|---|---|---|---|---|
| tt | 1.2008 dB | 1.2222 dB | +0.021 dB | 16.780 dB | 16.528 dB |
| slow_cold | 1.0263 dB | 1.0463 dB | +0.020 dB | 16.389 dB | 15.954 dB |
| slow_hot | 1.6880 dB | 1.7242 dB | +0.036 dB | 14.471 dB | 13.927 dB |
| fast_hot | 1.3252 dB | 1.3533 dB | +0.028 dB | 16.278 dB | 16.075 dB |

Most of the S21 that is lost goes in S4's 4 to 5 Ω. The drawing of golrin_analog moved these figures again (see Results).

The bypass was chosen over a switched attenuator ahead of C1 from a sweep at tt and slow_hot (`make bypass-sweep`, table in `doc/design_review.rst`). An attenuator's NF is its loss plus the amplifier's, 16.6 dB for the 15 dB pad that was swept and above 13 dB for any pad that gives the 12 dB step, against 8 dB.

`ready` means that the selected path has settled. In bypass it is an RC delay (30 kΩ rppd, 0.6 pF) from the switches' control, which needs no clock, and falls at once when `gain` rises. When `gain` rises, the sequencer runs the normal wake-up from its reset state, so the wake rows apply to `gain` as they do to `en`. The mode bench stops clk after each `ready`, as the SoC may, and starts it again with `gain`. Once the sequencer is released and ready it stops its own gated clock, in either mode, so no clock edge reaches the flops while the LNA receives.

| Gain change, extracted golrin_analog | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| `gain` falling to `ready` | 15.0 ns | 18.7 ns | 18.7 ns | 12.0 ns |
| `gain` falling to bypass S21 within 0.5 dB of final | 9.0 ns | 10.7 ns | 9.8 ns | 7.8 ns |
| bypass S21 error from `ready` on | 0.07 dB | 0.05 dB | 0.04 dB | 0.09 dB |
| `gain` rising to `ready`, code 3, clk started with `gain` | 284.3 ns | 284.4 ns | 284.4 ns | 284.2 ns |

These are from the mode bench in the CI run above, with `gain` falling about 60 ns after `ready` and clk stopped. With `gain` falling in the fast-charge hold the bypass figures are the same within 0.01 ns and 0.01 dB, and `gain` rising to `ready` takes 310.5 to 310.7 ns, because `gain` then rises at another phase of clk.

A pulse of `gain` shorter than the bypass ready's delay must not leave `ready` in a false state. The mode bench pulses `gain` for 5 ns in both modes, with clk stopped after `ready` and started again at the rise of `gain`, as the port table asks (`gain_pulse=1` and `gain_pulse=2`).

| Pulse of `gain`, extracted golrin_analog | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| low for 5 ns in high gain: `gain` falling to `ready` falling | 0.56 ns | 0.70 ns | 0.71 ns | 0.47 ns |
| then `gain` rising to `ready` (one rise only) | 308.0 ns | 308.2 ns | 308.2 ns | 308.0 ns |
| current and base errors from `ready` | 0.09%, 0.06 mV | 0.18%, 0.09 mV | 0.09%, 0.08 mV | 0.02%, 0.03 mV |
| high for 5 ns in bypass: `gain` rising to `ready` falling | 0.32 ns | 0.45 ns | 0.45 ns | 0.24 ns |
| then `gain` falling to `ready` | 15.0 ns | 18.7 ns | 18.7 ns | 12.0 ns |
| bypass S21 error from `ready` on | 0.005 dB | 0.002 dB | 0.001 dB | 0.007 dB |

During the low pulse the bypass switches pull the base from its 0.74 to 0.87 V down to between 22 and 127 mV over the corners (mode bench on the schematic, before the drawing), and the wake-up that follows restores it through fast charge as from power-down. The high pulse biases the LNA for 5 ns only, and the RC delay restarts from zero when the bypass returns, so `ready` follows the switches as after any fall of `gain`. The bench's reference follows `gain` 20 ns late, as late as the port table allows, so it never comes on during the high pulse. A reference that follows `gain` at once was not simulated.

## 5.8 GHz channel

The specification's second channel, for the 5.8 GHz band (5.725 to 5.875 GHz, centre 5.80 GHz), is a second amplifier of the same topology with its own RF and coil pins. It is built first on transistors as its own top level, `golrin_58` (`cells/golrin_58.spice`), which holds golrin_analog_58, its three coils and today's golrin_ctrl with `gain` tied high, its bypass outputs left open and its bypass delay input tied low. golrin_analog_58 is not drawn yet, so its blocks are schematics with estimated wire loads, and nothing of the 2.4 GHz channel has changed. The drawing and the dual-band macro, where `band` selects the channel, come next (`signoff/pending`).

```
                         vdd
                          │
                          L3 1.1 nH (Q 10 at 5.80 GHz, off the block)     Cdec
                          │ drain_58
                          ├──── C3 ──┬──── Rout ──┬── rfout_58 (50 Ω)
               vcas ─── M1            C4           Rsh
                          │           │            │
  rfin_58 ── ESD ── C1 ── tap_58 ── L1 1.0 nH ── 30 pH ── base_58 ── Q1 (48 emitters), Cex 0.1 pF
                                                 │         │
                                                 Rf        emit_58 ── 30 pH ── L2 0.16 nH ── 20 pH ── vss
                                                 │
                                             bias line ── Rc ── Qb (diode, 2 emitters, mirror 1:24) ── vss
                                                 ├── Cf, power-down switch ── ibias
                                             fast-charge switches across Rf and Rc
```

| Block | File | Contents |
|---|---|---|
| golrin_core_58 | `cells/golrin_core_58.spice` | Q1 (48 npn13G2), Cex, cascode M1, vcas switches, reference switch, mirror Qb (1:24), Rf, Rc (24 units), Cf, Cc, fast-charge switches, base clamp |
| golrin_input_58 | `cells/golrin_input_58.spice` | the kit's diodevdd_2kv and diodevss_2kv on rfin_58, and C1 (6 pF) |
| golrin_load_58 | `cells/golrin_load_58.spice` | tap C3 (0.85 pF) and C4 (1.3 pF), Rout, Rsh, Cdec |
| golrin_analog_58 | `cells/golrin_analog_58.spice` | the three above |
| golrin_coil_58 | `cells/golrin_coil_58.spice` | lumped coil, series R for Q 10 at 5.80 GHz, a subcircuit of its own so that no coil keeps the other channel's loss |
| golrin_58 | `cells/golrin_58.spice` | golrin_analog_58, golrin_ctrl, the coils and the estimated wiring inductance |

| Port of golrin_58 | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, 0 V | as the 2.4 GHz channel's |
| rfin_58 | input | RF, 50 Ω | DC-blocked inside, with ESD diodes to both rails |
| rfout_58 | output | RF, 50 Ω | held at 0 V by Rsh |
| ibias | input | 250 µA ±10% | reference from the SoC, gated with `en`, within 1% 20 ns after `en` rises |
| en, clk, fc_cycles[3:0], ready | | CMOS | as the 2.4 GHz channel's, through the same golrin_ctrl |

The operating point was set by hand before any sizing (review finding F4, `doc/design_review.rst`). At the 2.4 GHz channel's 4 mA and load, fT,eff = gm/(2πCin) would be only about 9 times the carrier and S21 would fall under 12 dB at slow_hot. Q1 therefore runs 6.0 mA on 48 emitters, the 2.4 GHz core's current density, with a Cex of only 0.1 pF, so Cin is near 0.37 pF and fT,eff near 14 times the carrier. L3 of 1.1 nH at Q 10 gives a parallel loss of about 400 Ω, against 175 Ω in the 2.4 GHz channel, and the tap brings the 50 Ω port up to it. The higher load costs compression, because the drain's swing at compression is about the same, so the input P1dB is near −17 dBm. The chosen figures and what they predicted are in the head of `cells/golrin_core_58.spice`. The sizing table at 5.80 GHz, `sizing/npn13g2_5p80ghz.csv`, holds arrays of 20 to 40 single emitters as Q1 is built. At tt, 40 emitters at 0.15 mA each with L2 of 0.15 nH have an Fmin of 0.34 dB at 104 + j86 Ω without Cex, and of 0.38 dB at 36 + j63 Ω with 5 fF of Cex per emitter. The whole channel's fit at its base (model58 below) gives 0.69 dB, because it holds the cascode, the load and the bias network as well.

| Budget at tt | Figure | Run |
|---|---|---|
| Q1, M1, the reference and mirror | 7.52 mW of 10 mW (6.01 mA in Q1) | wake58, schematic |
| NF at 5.80 GHz | 1.05 dB: Fmin of the core 0.69 dB, the input network and L1 0.33 dB, noise mismatch 0.02 dB | model58, schematic |
| S21 at 5.80 GHz | 16.26 dB (plan's aim 15 dB), 14.42 dB at slow_hot (aim 13 dB) | rf58, schematic |
| input P1dB | −17.41 dBm (plan's aim −17 dBm, row −18 dBm) | p1db58, schematic |

The model's device terms of section 1.5.2 of *Noise in Integrated Circuits*, Chapter 1 (uncorrelated veq and ieq at low frequency), give for Q1 at 6 mA, β 800 and rb = rbx + rbi of the kit's card over 48 emitters (2.25 Ω) an Ropt of 170 Ω and an Fmin of 0.22 dB (`bipolar_noise` of `model/golrin_model.py`). The fit to the transistors at 5.80 GHz gives Zopt = 50.9 + j40.0 Ω and Fmin = 0.69 dB at tt (model58, schematic). The low-frequency terms leave out the collector noise that Cin carries to the input, which pulls Ropt down and raises Fmin at this frequency, as finding R7 found at 2.44 GHz. These device terms were worked out after the channel's first transistor runs, not before them.

Magic extracts no inductance, and L2 is the size of the wiring in Q1's emitter path (finding F3). Until the block is drawn, golrin_58 holds an estimate from a straight bar's partial self-inductance, L = 0.2 l (ln(2l/(w + t)) + 0.5) nH with l in mm, for TopMetal2 straps 10 µm wide and 3 µm thick: 30 pH for 60 µm of base strap, 30 pH for 60 µm of emitter bus to the pin, and 20 pH for L2's return beside the pin. The coils are sized as the remainder. With the estimate left out or doubled, the rows still hold (`signoff sim signoff/golrin.toml rf58 --corner tt,slow_cold,slow_hot,fast_hot --samples 0` on copies of the tree with the three inductors set to 1 fH and to twice the estimate):

| Wiring inductance | Worst S11 | Corner | Least S21 | Corner | Greatest NF |
|---|---|---|---|---|---|
| none | −12.75 dB | fast_hot | 15.03 dB | slow_hot | 1.49 dB |
| estimate (80 pH in all) | −16.21 dB | fast_hot | 14.42 dB | slow_hot | 1.49 dB |
| twice the estimate | −17.34 dB | fast_hot | 13.84 dB | slow_hot | 1.49 dB |

The channel's benches are decks of their own (`bench/*58.sp`), with the post scripts of the 2.4 GHz benches given the frequency. Every 5.8 GHz transient holds its step at 8 ps or less while its tone runs (finding F1): the function58 tone starts 20 ns before `ready` and an unloaded pulse holds the steps to 8 ps from there, p1db58 runs at 8 ps, and ip3_58 at 4 ps, because 8 ps left a spurious floor under the third-order products (see `doc/failures.rst`). The wake rows run at two settings only, code 15 with `en` just after a clk edge for the slowest `ready` and code 3 with `en` 1 ns before one for the fastest release, where the bias has the least time to settle. The 2.4 GHz rows cover the sequencer's other settings. The planted fault `coil_copy_58` types the 5.8 GHz channel's L1 as the 2.4 GHz channel's 3.4 nH in `cells/golrin_58.spice`, and the s11_58 row must catch it.

Each bench of the channel has a CPU budget, its share of the room that CI's limit of 180 CPU minutes leaves, and was timed at tt by `/usr/bin/time` around `signoff sim signoff/golrin.toml BENCH --corner tt --samples 0` (user time, signoff's own netlisting included, on the schematic, while other runs shared the machine). wake58 was timed with KLU at 61 s, and then by ngspice alone in its run folder at 52 s with KLU and 67 s with the default solver, which it keeps (see `doc/failures.rst`). Both transients with the sequencer in d_cosim set `xtrtol` back to 7, because ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE device, and wake58 takes steps of up to 4 ns between edges. That took wake58 to 38 s (ngspice alone, `ready` 0.013 ns later and the errors within 0.0002 mV and 0.002%) and function58 from 122 s to 60 s (`signoff sim`, gain 16.252 dB against 16.256 dB). The row sets that signoff runs give the count of runs in CI.

| Bench | Runs in CI | Budget | CPU a run at tt | In CI |
|---|---|---|---|---|
| rf58 | 4 corners, 16 samples at tt, 64 at slow_hot, and 4 for `coil_copy_58` | 8 CPU min | 5.1 s | 7.5 CPU min |
| stab58 | 4 corners | 0.5 CPU min | 5.4 s | 0.4 CPU min |
| model58 | 4 corners | 2 CPU min | 15.7 s | 1.0 CPU min |
| wake58 | 2 settings at 4 corners | 10 CPU min | 38 s | 5.1 CPU min |
| function58 | tt | 3 CPU min | 60 s | 1.0 CPU min |
| p1db58 | tt | 6 CPU min | 268 s | 4.5 CPU min |
| ip3_58 | tt | 6 CPU min | 317 s | 5.3 CPU min |
| all | | 35.5 CPU min | | 24.8 CPU min |

At the four corners on the schematic, from `signoff sim signoff/golrin.toml rf58 stab58 model58 --corner tt,slow_cold,slow_hot,fast_hot --samples 0` and the same for wake58 with `--at fc_code=3,15 --at en_offset=-1n,30p`, before CI's run (the sign-off's results table above holds the rows of the CI run):

| Corner | S21 | NF | worst S11 | least mu | Q1 | `ready`, code 15, `en` after an edge | current and base errors from `ready`, code 3, `en` before an edge |
|---|---|---|---|---|---|---|---|
| tt | 16.26 dB | 1.05 dB | −21.8 dB | 1.24 | 6.01 mA | 375.5 ns | 0.014%, 0.002 mV |
| slow_cold | 16.18 dB | 0.87 dB | −31.5 dB | 1.22 | 5.80 mA | 375.6 ns | 0.007%, 0.005 mV |
| slow_hot | 14.42 dB | 1.49 dB | −19.6 dB | 1.22 | 5.67 mA | 375.6 ns | 0.014%, 0.002 mV |
| fast_hot | 15.92 dB | 1.18 dB | −16.2 dB | 1.27 | 6.29 mA | 375.4 ns | 0.014%, 0.001 mV |

The least mu lies at 0.1 GHz at every corner, where the amplifier is unilateral and Rsh damps the output. The model's NF agrees with the transistors' within 2e-7 dB at every corner, because on the schematic the cascade of the fitted core and the input network is the same circuit. At tt, function58 reads a transient gain of 16.26 dB after `ready`, p1db58 an input P1dB of −17.41 dBm, and ip3_58 an IIP3 of −4.7 dBm with a slope of 3.14 (`signoff sim signoff/golrin.toml function58 p1db58 ip3_58 --corner tt`). Over mismatch at slow_hot the 64 samples give S21 of 14.27 to 14.60 dB, NF of 1.47 to 1.50 dB and a worst S11 of −19.0 dB (`signoff sim signoff/golrin.toml rf58 --corner slow_hot --samples 64`).

The channel's rf58, stab58 and wake58 benches ran once at the seven crossings of the specification's ranges, outside CI, with `signoff sim crossings/golrin_crossings.toml rf58 stab58 wake58 --corner slow_cold_high,fast_hot_low,fast_cold_high,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 --out build/crossings58 -j 2` (what `make crossings58` runs, on the schematic) in 428 s of wall time. No row was missed. The closest were S21 at 14.91 dB at ff_wcs_hot, S11 at −16.2 dB at fast_hot_low and ss_bcs_hot, NF at 1.42 dB at ff_wcs_hot and mu at 1.22. `ready` came at most 375.6 ns after `en`, and the errors from `ready` stayed under 0.014% and 0.005 mV. An earlier run lost wake58's operating point at ff_wcs_hot under KLU, which the deck no longer selects (`doc/failures.rst`). `crossings/results_58.md` has every figure and the command that made it.

## Layout

![golrin_macro layout](doc/golrin_macro_layout.png)

golrin_macro (`layout/golrin_macro.py`, gdstk) is 280 µm by 332.13 µm, 92,988 µm². golrin_analog sits in the north, 6 µm in from the west edge, and the routed logic block golrin_ctrl (96 µm by 79.38 µm, see Logic) sits on the south edge under golrin_analog's control pins, away from rfin. The ten control nets cross the 12 µm channel between the two blocks on Metal2 to Metal4, one Metal3 track each, with jogs of at most 0.2 µm, because golrin_ctrl's pins were placed on the tracks nearest golrin_analog's. ibias runs west on the lowest track and down beside the logic to the south edge. A substrate-tie ring on vss surrounds the logic, apart from golrin_analog's own ring. The macro's supplies are golrin_analog's two 10 µm TopMetal2 straps, taken out to both edges, vss along golrin_analog's south edge and vdd along its north edge. A TopMetal1 link joins the vss strap to the inner (VSS) segment of the logic's ring, and a 5 µm TopMetal1 spine east of golrin_analog brings vdd down to a TopMetal2 strap off the ring's outer (VDD) segment. The RF and coil pins come out to the west and east edges on TopMetal2.

The pins are taken from the LEF abstract that Magic writes from the GDS (`make macro`, `layout/golrin_lef.tcl`). Positions are the middle of each pin along its edge, from the south-west corner.

| Pin | Layer | Edge | Position (µm) |
|---|---|---|---|
| rfin | TopMetal2 | west | 303.38 |
| tap | TopMetal2 | west | 270.15 |
| base | TopMetal2 | west | 221.05 |
| emit | TopMetal2 | west | 208.22 |
| drain | TopMetal2 | east | 199.31 |
| rfout | TopMetal2 | east | 182.00 |
| ibias | Metal4 | south | 21.00 |
| en | Metal2 | south | 36.56 |
| gain | Metal2 | south | 47.12 |
| clk | Metal2 | south | 58.16 |
| fc_cycles[3:0] | Metal2 | south | 68.72, 79.28, 89.84, 100.88 |
| ready | Metal2 | south | 111.44 |
| vdd | TopMetal2 | strap across, y 321 to 331 | |
| vss | TopMetal2 | strap across, y 96 to 106 | |

`signoff/golrin_macro.toml` checks golrin_macro's DRC, its LVS against `cells/golrin_macro.spice` with golrin_ctrl taken from the routed netlist (`build/flow/golrin_ctrl.spice`, the one that the pd bench runs), its LEF and one row on its whole extraction. In that row's bench (`bench/macro_function.sp`) the clock, `en` and the reference come through kit-cell drivers as in the function bench, the logic is transistors, and every wire of the macro has its resistance and capacitance. The rule script measures LU.b and the wide-line spaces on golrin_macro's GDS as well (rows `latchup_tie_distance_macro` and `wide_line_space_macro`).

![golrin_analog layout](doc/golrin_analog_layout.png)

golrin_analog (`layout/golrin_analog.py`, gdstk) is 262 µm by 237.1 µm. It places the drawn core as a subcell, transposed (mirrored about its diagonal), so that Q1's base and emitter face the west edge, M1's drain faces east and the core's control trunks run straight down to the south edge. The west edge holds rfin, tap, base and emit, with C1 in the north-west corner as two 63.3 µm MIMs on one bottom plate (tap). The base pin is about 22 µm of TopMetal1 from Cex's top plate, the shortest of the RF nets, because every ohm in series with the source adds noise as L1's loss does. S1 and S3 sit in the free corner of the core above Cex, so S1's capacitance hangs on the base with no extra wire, and the node between S1 and S2 (mid) runs east on TopMetal1. C3 and C4 share one Metal5 bottom plate, which is the load's tap, with Rout along its east side and S4, S2 and Rsh beside the east edge, where rfout and drain leave. The drain pin is a 14 µm TopMetal2 band that lands on C3's top plate over its whole width, because L3's current circulates through C3 and C4 and every ohm in that loop lowers the tank's Q (see `doc/failures.rst`). Cdec is two 56.6 µm MIMs under the vdd strap. The bypass ready's RC and its reset NMOS lie in the south band under the core, and every control pin is on the south edge, where the logic block sits. vdd and vss are 10 µm TopMetal2 straps along the north and south edges, and a substrate-tie ring surrounds the block. Each switch's gate resistor hangs from its control line through one table in the script (`GATES`), which the planted fault `shunt_polarity` edits.

Every port is labelled on metal in the top cell. The sign-off extracts golrin_analog with Magic, with wire resistance (`parasitics = "rc"`), and every row of the macro runs on that netlist, the core's wiring included. The rule script measures LU.b at 17.6 µm at S2's far end and a least wide-line margin of 0.05 µm on golrin_analog's GDS (rows `latchup_tie_distance_analog` and `wide_line_space_analog`).

![golrin_core layout](doc/golrin_core_layout.png)

The core (`layout/golrin_core.py`, gdstk) is 116.8 µm by 113.3 µm. Q1's 40 single-emitter npn13G2 cells and Qb's two sit in one array of 6 rows by 9, all in one orientation, with Qb at the two centre places and a dummy at each row end. The cells are the kit's fixed npn13G2 from `sg13g2_pr.gds`, read when the GDS is built. The switches' controls, the base clamp's `clamp_on` among them, run on Metal4 trunks between the NMOS and PMOS rows. Rf and Rc's 20 units are one rppd of 1 µm by 12.5 µm in a row at a 2 µm pitch, with Rf in the middle and a dummy at each end, so the ratio of 20 holds over process. Reb lies directly below Qb, with short, wide paths to Qb's emitters and to the vss port, because every ohm in series with it moves Q1's current by about 0.4% (core bench on the extracted core, rerun by hand in a copy with the wire resistances of qbe set to zero). The base leaves the array at the bottom and the drain at the top, and the extraction finds no capacitance between them. The MOS devices, rppd and MIM capacitors are IHP's SG13_dev PCells.

Magic gives the wires to an npn13G2 no resistance, so Q1's emitter and base wiring inside the core's array is not simulated. By hand from the drawn widths, Q1's emitter wiring is about 0.4 Ω, which would lower Q1's current by about 3.5% (the sensitivity from the core bench rerun by hand in a copy with `remit` raised by 0.5 Ω, 4.3% lower at tt, extracted core). golrin_analog's own wiring on those nets adds about 0.11 Ω in the emitter path, about 1% of Q1's current, and 0.045 Ω on the base, about 0.004 dB of NF, also by hand.

Flattening the npn13G2 cells into the core leaves the extraction as it was, because the sign-off flattens every layout before Magic reads it, and Magic's resistance extraction leaves each npn13G2's terminals on its net's named node. For Q1 that node is the port, so the wiring from the port into Q1's cells is not simulated. Qb's emitter net starts at the Metal1 over one Qb emitter, so both Qb cells share that cell's Via1 stack (1.1 Ω, where the two stacks in parallel give 0.56 Ω). By hand from the kit's npn13G2 cell and the kit's typical values (17 Ω for a 0.16 µm contact, 9 Ω a Via1 cut), each cell adds 1.79 Ω of base contact and 1.13 Ω of emitter Via1. Across Q1's 40 cells that is 0.045 Ω and 0.028 Ω, which costs at most 0.006 dB of NF against the 56 Ω seen at the base. The core bench at tt on copies of the extracted core with these resistors added (`signoff sim CONFIG core --corner tt`, the copy named as `extracted`) gives 5.023 mA against 5.048 mA as extracted, 0.5% lower. Qb's cells run at Q1's current per emitter, so the mirror copies most of the drop, and the 0.5% is split between Q1's cells (0.26%) and the shared Via1 stack in Qb's extraction (0.25%). The estimate takes the model's re and rbx to end at the silicon.

## Noise model

`model/golrin_model.py` describes the amplifier at Q1's base, with L2 in its emitter and the load at its output, as a noisy two-port: veq and ieq in front of a noiseless one, with their complex correlation. From them it gives F against a complex source impedance, Fmin, Zopt, Rn, the noise temperature Te = T0(F − 1) with T0 = 290 K, and the gain. The command bench `model` (`model/model_bench.py`) fits it at each corner from `.noise` runs of golrin_analog's own extracted netlist, driven at its base pin through six source terminations, with L2 on emit and L3 on drain at the values of `cells/golrin.spice`, and from its S-parameters. The drive and the released sequencer are joined to golrin_analog by pin name, as the AC benches have them. The bench measures the input network, the extracted path from rfin to tap followed by L1, with `.sp` at the same corner and adds that network's thermal noise at the circuit's temperature. It then cascades the two to predict the macro's NF from 50 Ω and runs the macro's own `.noise` in the same command. The two agree within 0.0006 dB at every corner (row `model_nf`, extracted golrin_analog). On the schematic they agreed to 1e-7 dB. The extraction couples the input network and the base a little, which the cascade leaves out. The row would catch a top level that is wired differently from its blocks, and the planted fault `fast_charge_swap` (the fast-charge controls swapped where the drive joins golrin_analog) moves it to 1.14 to 1.66 dB over the four corners (faults check of the CI run above, extracted golrin_analog). The model's unit tests (`tests/test_model.py`) include the bipolar device of section 1.9.2 of *Noise in Integrated Circuits*, Chapter 1 (IC 1 mA, β 100, rb 50 Ω, giving Ropt near 570 Ω and Fmin near 1.22). `doc/datasheet.rst` has the fitted figures at each corner.

In bypass the macro is passive, so the model takes it as a passive two-port: its S-parameters from `.sp` at the corner, with Bosma's noise, 2kT(Y + Yᴴ) in admittance form at the circuit's temperature. The same command runs the macro's `.noise` in bypass, and row `model_nf_bypass` holds the two within 0.3 dB at every corner. At tt they give 3.05 and 3.07 dB (`signoff sim signoff/golrin.toml model --corner tt`, extracted golrin_analog). The row would catch noise that is not thermal, as the switch drivers' PMOS noise was before the gate resistors (see `doc/failures.rst`).

## Logic

golrin_ctrl (`rtl/golrin_ctrl.sv`) holds the sequencer, `rtl/golrin_seq.sv`, and the drive's 16 kit cells of `cells/golrin_drive.spice`, instanced by name with their types and connections. The stock OpenROAD-flow-scripts on ihp-sg13g2 synthesise the sequencer and route both as one block (`make flow`, `flow/config.mk`, `flow/constraint.sdc`). The floorplan hook `flow/footprint.tcl` marks the drive cells and their nets dont-touch, so none is resized or buffered, and places every pin: the controls of golrin_analog on the north edge on the Metal2 tracks nearest golrin_analog's pins, and the logic pins on the south edge. The block has its own power ring (`flow/pdn.tcl`) on TopMetal1 and TopMetal2, VDD outside and VSS inside, with Metal1 rails and no straps across the core, because the platform's stock grid wants a core of 100 µm or more. The clock is created on `clk`, and the sequencer's eight flops are clocked through the drive's clock gate, whose enable is timed as a clock-gating check (`6_clock_gate.rpt`). CTS leaves the gated clock alone, because it is a drive cell's output, so the gate drives the flops directly as in the drive's schematic. `en` and `gain` are asynchronous and reach the flops' resets through the drive's and2, so they get a 10 ns bound and no hold check.

| golrin_ctrl, `make flow` | |
|---|---|
| die, core | 96 µm by 79.38 µm, core 67.2 µm by 56.7 µm |
| cells | 66 (16 of them the drive's), 965 µm², 25% of the core, fill only, no decaps |
| worst setup slack, slow and fast | 2.66 ns (en to ready through the drive) |
| worst hold slack | 0.17 ns (fast) |
| routing and antenna violations | 0 |
| flow wall time | about a minute on 2 cores |

One design-rule item is left: the drive's and2 that makes `seq_en` drives 9 loads, the eight flops' resets and one synthesised inverter, against the Liberty's fanout limit of 8. Its net is dont-touch, so the flow cannot buffer it, and OpenROAD's `report_check_types` lists it. The load is about 0.02 pF against the 0.3 pF the cell may drive, and no row counts it.

`make ctrl_spice` writes the routed block as a SPICE subcircuit of the kit's sg13g2 cells, `build/flow/golrin_ctrl.spice`, in the port order of `cells/golrin_ctrl.spice` (`flow/seq_spice.py`, which fails if a drive cell is missing, retyped or buffered). The pd bench runs that netlist at transistor level, so the power-down current counts every routed cell's leakage and the clock's wire, and golrin_macro's LVS matches its layout against the same netlist. The benches of `signoff/golrin.toml` other than pd run `cells/golrin_ctrl.spice`, the drive's schematic with the sequencer as a released view (AC benches) or in d_cosim (wake, mode, function), because a routed sequencer at a DC point holds fast charge on.

The sequencer has three checks of its own and the block one more, all in CI:

| Check | Tool | Row |
|---|---|---|
| self-checking bench against a reference model written apart from the RTL (`verif/`), with a model of the clock gate: every code, `en` in both clock phases, short `en` pulses, `en` falling in the hold and in the ready count, a clock that stops and restarts, no gated edge after `ready`, and every power-up state of the flops with enable high and the clock running | Verilator | `seq_bench` |
| reset test on the RTL itself, counting every output that is X or Z at a sampled cycle | Icarus | `seq_reset` |
| golrin_ctrl through OpenROAD-flow-scripts, slow and fast corners, 5% derate, routed | OpenROAD | `flow_setup`, `flow_hold`, `flow_violations` |
| pin model against a reference built from the drive's cells | Icarus | `pins_bench` |

The sequencer drives its own clock gate's enable, `gclk_en`, which is `seq_en` and not (`seq_ready` and released). Once released and ready it stops its clock and holds its state, and `seq_en` low (`en` low or `gain` low) clears every flop at once. The bench compares 8,696 samples with the reference model, fast charge, ready and `gclk_en` each, and counts gated clock edges after `ready` as failures. For power-up it writes each of the 256 states of the flops at each of the 16 codes into the running sequencer with the clock low, as a supply ramp with `en` high would leave them, and checks by property that fast charge ends within 8 edges, `ready` comes within 16 and the clock never stops while fast charge is on. These 4,096 cases are written one after another into one sequencer and not into separate copies at time zero, because 4,096 copies took 248 s to build in Verilator.

`verif/seq.sh` builds both simulations from the RTL in its run folder. The planted fault `seq_ready_count` (ready one edge early) gives 624 failures there (faults check of the CI run above). `flow/flow_figures.py` reads the worst slack at each corner, the clock-gating check, the router's DRC report and the antenna count, and fails on a report that is missing or does not parse.

`rtl/golrin_pins.sv` is a pin model of the macro for the SoC's testbench, with `clk`, `en`, `gain`, `fc_cycles` and `ready` and no analog pins. It runs the sequencer's RTL behind the drive's latch clock gate, so `ready` rises on the same `clk` edge as in the macro in high gain. In bypass, `ready` follows after `BYPASS_READY_NS`, 19 ns by default: the slowest gain-to-ready time of the mode bench, 18.7 ns at slow_cold on the extracted golrin_analog, rounded up. The macro's flops are held clear while `seq_en` is low, but the RTL's start unknown and clear only when `seq_en` falls, so the model gives its sequencer that fall at time zero when `en` starts low. `ready` is then 0 while `en` is low, and the first rise of `en` wakes the model on the macro's `clk` edge with no fall of `en` before it. With `en` high from time zero, `ready` stays unknown until `en` first falls, where the macro's flops start in any state (seq_bench's power-up cases). `verif/pins.sh` drives the model through a first wake with `en` low from time zero and the clock running, then through every `en` and `gain` sequence of the mode and wake benches, the clock stopped and started as they do it, and checks `ready` against a reference built from the drive's cells on a 0.1 ns grid and at every edge: 22 scenarios and 330,110 samples, with 0 failures. The planted fault `pins_ready` (ready taken from the bypass decode, without its delay) fails that bench with 3037 failures, none of them in the time-zero scenario, which stays in high gain.

## Running it

The project needs ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout (for IHP's PCells), Magic (for the macro's LEF), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 or later with venv, and the sign-off command `signoff`, which runs Magic and Netgen for the extractions of the core, golrin_analog and golrin_macro. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which CI prints.

Every bench at the typical corner, printing the table of rows (562 s of wall time on 8 cores in a clone with everything built, most of it the p1db runs on golrin_analog's extraction, timed before the pd bench took the routed golrin_ctrl and the pins and rules_macro benches were added):

    make table

The tests, as CI runs them: `signoff run` whole on each configuration in `signoff/` (`golrin.toml` for the macro's rows, with the rule rows of the core, golrin_analog and golrin_macro, `golrin_macro.toml` for the hard macro's DRC, LVS, LEF and its function row, `golrin_analog.toml` for the analog block's DRC, LVS, extraction and its own row, and `golrin_core.toml` for the drawn core's), side by side with the pytest tests of the measurement scripts, the noise model, the flow's report readers, the logic's SPICE writer, the sequencer's and pin model's bench scripts, the datasheet script, the rule script, the crossings table, the sizing tables and the noise fit:

    make test

`.ci/run` installs what is missing (make, python3-venv), runs `make test` and prints its wall time and its CPU time, the user and system time of every process it waited for, in CPU minutes, on its last two lines, also when a step fails. Both make targets build the Python venv from `requirements.txt`, the sequencer's Icarus image for d_cosim, the GDS of the core and of golrin_analog, the routed golrin_ctrl (about a minute of OpenROAD) and its netlist, and golrin_macro's GDS and LEF first. Each configuration and pytest write their own log under `build/test/`, which the target prints in turn once all have finished.

While working on one bench, run it at one corner with `signoff sim signoff/golrin.toml BENCH --corner tt`.

The transient benches were timed on golrin_analog's extraction at tt, by running each run folder of `signoff sim signoff/golrin.toml wake mode pd function p1db ip3 --corner tt --samples 0` again with `ngspice -b` and signoff's `.spiceinit` (one thread), eight at a time on the 8 cores. The aim is 3 CPU minutes a run, and a bench that misses it carries a time-out (`minutes`) in `signoff/golrin.toml`.

| Bench at tt | Extracted core, rest schematic | golrin_analog extracted | `minutes` |
|---|---|---|---|
| wake, default | not timed | 56 s | |
| mode, default | 67 to 75 s | 121 s | |
| mode, 5 ns pulses of `gain` | new | 88 and 100 s (CI run) | |
| pd (its row runs at fast_hot) | not timed | 152 s | |
| function | 154 s | 249 s | 10 |
| p1db, high gain | 129 s | 381 s | 15 |
| p1db, bypass | 67 s | 279 s | 15 |
| ip3, high gain | 127 s | 201 s | 10 |
| ip3, bypass | 71 s | 116 s | 10 |

The extraction has about 2,300 resistors and 860 capacitors, most of them in the switches' fingers, and the transients timed on both netlists slow by 1.6 to 4.2 times on it. The p1db bench no longer selects KLU, which stalled its bypass run on the extraction (see `doc/failures.rst`). The other transient benches keep KLU, which halves their time there, and the pd bench cannot find its operating point without it. p1db steps its tone through the power levels in one transient, so each level starts from the bias that the level below left, and p1db, function and ip3 integrate with trapezoidal steps, which read a tone within 0.01 dB of gear at an eighth of the step. The function bench's time step stays near 8 ps while the tone runs with the sequencer in d_cosim, against 20 ps with the released view or without the tone. The cause is the trtol of 1 that ngspice sets once a circuit holds an XSPICE device, and the bench keeps it, because at 7 the gain read 0.1 dB lower at slow_cold (see `doc/failures.rst`). In the CI run on 889ebf3 the 48 wake runs took about 53 CPU minutes and the 16 mode runs about 32, which together were over half of the macro's sign-off.

ngspice's trtol scales the bound on the local truncation error, and its value of 1 under d_cosim made every clk edge take about 50 steps of a few picoseconds. The wake bench now sets it back to SPICE's own 7 with `set xtrtol`, and takes steps of up to 4 ns between edges in place of 1 ns. The mode bench sets 3 in its runs with a tone and 7 in the low pulse of `gain`, which runs none, and takes steps of up to 2 ns in place of 0.5 ns. At 7 the error control let the steps in the mode bench's tone grow from 5.5 ps to 10 ps and read the bypass gain 0.05 dB low, and 3 holds them near 8 ps. The edges of clk, `en`, `gain` and the sequencer's outputs are breakpoints, so the steps stay short around every edge. golrin_macro's function bench has no XSPICE device and already ran at 7. It takes steps of up to 1 ns before its tone in place of 100 ps, and its tone starts at 260 ns in place of 200 ns, still 60 ns before `ready`.

Each pair below is one run folder of `signoff sim` at tt, run again with `ngspice -b` and signoff's `.spiceinit` (one thread) before and after the change, on the shared 8 cores while other simulations ran. The time points do not depend on the load. The CPU times do, and they run up to 1.7 times longer in `signoff sim` under heavier load. The CPU minutes saved in CI are the CI run's figures above, split between the mode runs as the pulses took 13 of its 32 minutes, and scaled by the ratio of each pair. The runs here took about twice the CI run's CPU time, so the column before it, a run's saving times the runs of the sign-off, is about twice as large. With both wake pairs the wake's saving would be 26 minutes in place of 23.

| Run at tt | Runs in the sign-off | Time points before | after | CPU a run before | after | Saved, a run times the runs | CPU minutes saved in CI |
|---|---|---|---|---|---|---|---|
| wake, `fc_code=15 en_offset=30p` | 48 | 8,308 | 4,303 | 113 s | 65 s | 39 min | 23 of 53 |
| wake, `fc_code=3 en_offset=-1n` | (same) | 8,208 | 4,269 | 140 s | 65 s | | |
| mode, default and `gain_fall=135n` | 8 | 18,540 | 12,333 | 334 s | 214 s | 16 min | 7 of 19 |
| mode, `gain_pulse=1` | 4 | 13,308 | 6,173 | 226 s | 126 s | 7 min | 3 of 6.5 |
| mode, `gain_pulse=2` | 4 | 16,319 | 11,004 | 239 s | 157 s | 5 min | 2 of 6.5 |
| golrin_macro's function | 1 | 11,323 | 6,680 | 2,172 s | 1,271 s | 15 min | 7 of 17 |
| total | | | | | | 82 min | 42 of 102 |

The p1db runs (about 11 CPU minutes) are unchanged. Their trapezoidal steps of 20 ps are set by the tone's accuracy, and KLU, the other solver, stalls their bypass run.

The figures of the benches before and after, from `signoff sim signoff/golrin.toml wake --corner tt --at fc_code=15 --at en_offset=30p` (and the same at slow_cold), `signoff sim signoff/golrin.toml mode --corner tt` (and slow_cold) and `signoff sim signoff/golrin_macro.toml function --corner tt`, all on the extractions, stay within 0.02 ns for the times, 0.005 mV and 0.001 % for the errors, and 0.03 dB for the gains:

| Figure | tt before | tt after | slow_cold before | slow_cold after |
|---|---|---|---|---|
| wake ready_ns | 375.49 | 375.51 | 375.60 | 375.61 |
| wake idd_err_ready_pct | 0.0889 | 0.0881 | 0.1832 | 0.1829 |
| wake vbase_err_ready_mv | 0.0599 | 0.0592 | 0.0918 | 0.0911 |
| wake idd_err_pct, from 400 ns | 0.0358 | 0.0362 | 0.0766 | 0.0760 |
| wake vbase_err_mv, from 400 ns | 0.0251 | 0.0229 | 0.0434 | 0.0395 |
| wake vbase_release_err_mv | 0.3727 | 0.3727 | 0.4657 | 0.4657 |
| wake idd_err_ready_pct, `ref_current=225u` | 0.0969 | 0.0964 | 0.1972 | 0.1971 |
| wake ready_ns, `wake_by=1` | 375.49 | 375.51 | 375.60 | 375.61 |
| wake idd_err_ready_pct, `wake_by=1` | 0.0875 | 0.0881 | 0.1832 | 0.1829 |
| wake vbase_err_ready_mv, `wake_by=1` | 0.0599 | 0.0592 | 0.0918 | 0.0911 |
| mode bypass_ready_ns | 14.963 | 14.964 | 18.744 | 18.745 |
| mode bypass_ready_err_db | 0.0668 | 0.0665 | 0.0494 | 0.0511 |
| mode bypass_gain_db | −3.553 | −3.575 | −3.711 | −3.725 |
| mode gain_ready_ns | 284.30 | 284.31 | 284.44 | 284.43 |
| mode bypass_ready_err_db, `gain_fall=135n` | 0.0646 | 0.0636 | 0.0487 | 0.0489 |
| mode gain_ready_ns, `gain_fall=135n` | 310.55 | 310.57 | 310.69 | 310.68 |
| mode ready_fall_ns, `gain_pulse=1` | 0.558 | 0.570 | 0.695 | 0.713 |
| mode gain_ready_ns, `gain_pulse=1` | 308.05 | 308.06 | 308.19 | 308.20 |
| mode idd_err_ready_pct, `gain_pulse=1` | 0.0875 | 0.0871 | 0.1820 | 0.1815 |
| mode vbase_err_ready_mv, `gain_pulse=1` | 0.0599 | 0.0596 | 0.0919 | 0.0916 |
| mode ready_fall_ns, `gain_pulse=2` | 0.322 | 0.322 | 0.445 | 0.445 |
| mode bypass_ready_ns, `gain_pulse=2` | 14.957 | 14.958 | 18.735 | 18.735 |
| mode bypass_ready_err_db, `gain_pulse=2` | 0.0057 | 0.0131 | 0.0024 | 0.0051 |
| golrin_macro function gain_db | 15.792 | 15.792 | fails | fails |

At slow_hot and fast_hot the new decks ran the same wake settings and all four mode runs to the end. Against the CI run above, whose extraction was another, ready_ns at slow_hot reads 375.65 against 375.62 ns, the bypass S21 error after ready at fast_hot 0.0839 against 0.0853 dB, and the bypass pulse's 0.0154 against 0.0063 dB. golrin_macro's function bench runs only at tt in the sign-off. At slow_cold its operating point fails with the old deck and the new one alike (timestep too small at an npn13G2 of the extraction), before the first time step, so the change could not be compared there. The wake pair with `fc_code=3 en_offset=-1n` gave release_ns 157.786 and 157.802 ns and ready_ns 282.773 and 282.789 ns. The switches' kick at release (vbase_kick_mv, printed and judged by no row) moved most, from 1.487 to 1.369 mV at slow_cold, because it is a peak under a nanosecond wide.

golrin_macro's function bench (`bench/macro_function.sp` in `signoff/golrin_macro.toml`) runs on the macro's whole extraction, with 5,445 resistors and 13,061 capacitors, most of them in the logic, and the logic as transistors. With 20 ps steps from the start it took 1,210 CPU seconds at tt. Its tone starts at 260 ns, in the ready count, and the edges of an unloaded pulse hold the steps to 20 ps only while the tone runs, which gives the same gain (15.79 dB) as 20 ps steps from the start. With the tone from 200 ns and steps of up to 100 ps before it, the run took 717 s of `signoff sim` at tt with the extraction. Over the runs the row read 15.79 to 15.81 dB, because Magic numbers the extracted nodes differently each time. The bench carries `minutes = 30`, because under the load of a whole CI run its row took 1,023 s, and it runs beside `golrin.toml` in `make test`. A capacitance-only extraction of the macro ran in 340 s but read the gain 0.39 dB high, because it leaves out the wire resistance, so the row keeps `parasitics = "rc"`.

Other targets:

| Target | Does |
|---|---|
| `make gds` | builds `build/gds/golrin_core.gds` from `layout/golrin_core.py` and then `build/gds/golrin_analog.gds` from `layout/golrin_analog.py` (about a minute) |
| `make macro` | builds `build/gds/golrin_macro.gds` from `layout/golrin_macro.py` and its LEF abstract `build/lef/golrin_macro.lef` with Magic (`layout/golrin_lef.tcl`) |
| `make rules` | measures LU.b and the wide-line spaces on the three GDS, and fails past their limits (the rules, rules_analog and rules_macro benches of `signoff/golrin.toml` run the same script) |
| `make plot` | redraws `doc/golrin_core_layout.png`, `doc/golrin_analog_layout.png` and `doc/golrin_macro_layout.png` from the built GDS |
| `make flow` | runs golrin_ctrl through OpenROAD-flow-scripts into `build/flow` (about a minute on 2 cores) |
| `make ctrl_spice` | writes the routed golrin_ctrl as a SPICE subcircuit of kit cells, `build/flow/golrin_ctrl.spice` |
| `make datasheet` | runs the stab and model benches at the four corners in both modes and the wake bench at tt, and redraws the datasheet's curves and model table (about 6 minutes on one core a run) |
| `make bypass-sweep` | compares the bypass with a switched attenuator ahead of C1 at tt and slow_hot, on the schematic (`sweep/`) |
| `make datasheet-table` | writes the datasheet's row table from the last `make test` and its pin map from the LEF |
| `make crossings` | runs rf, bypass, stab, wake, mode and pd at the seven crossings and writes `crossings/results.md` (not part of CI; `CROSSINGS_JOBS` sets the cores, 3 by default) |
| `make crossings58` | runs the 5.8 GHz channel's rf58, stab58 and wake58 at the same crossings into `build/crossings58` and writes `crossings/results_58.md` with the same script; it stops with SIGNOFF ERROR until those benches are in `signoff/golrin.toml` |

## Benches

| Bench | Analysis | Prints |
|---|---|---|
| rf | `.sp` and `.noise`, sequencer released | s21_db at 2.44 GHz, worst s11_db from 2.40 to 2.48 GHz, nf_db (IEEE, 290 K, noiseless 50 Ω), ic_ma |
| stab | `.sp` from 0.1 to 20 GHz, scikit-rf | mu_min, mu at 0.1, 2.44 and 20 GHz, frequency of the least |
| wake | transient, sequencer in d_cosim | ready_ns, release_ns, errors from 400 ns and from `ready`, base error when fast charge ends (vbase_release_err_mv), the switches' kick (vbase_kick_mv), power_mw, ibias_v, iref_vds_v, ibias_ns, vbase_step_mv |
| bypass | `.sp` and `.noise` of a macro in bypass beside one in high gain, sequencer released | s21_db, worst s11_db and nf_db in bypass, s21_high_db, s21_step_db |
| mode | transient, sequencer in d_cosim: `gain` falls and rises with `en` high, clk stopped after each `ready`, a −30 dBm tone around the fall, or a 5 ns pulse of `gain` in either mode | bypass_ready_ns, bypass_settle_ns, bypass_ready_err_db, gain_ready_ns, gclk_edges_ready, and for the pulses ready_fall_ns, idd_err_ready_pct, vbase_err_ready_mv, ready_rises |
| pd | transient ending in power-down, clk running, routed golrin_ctrl as kit cells | idd_ua into vdd and ibias |
| function | transient, `en` to `ready` to a −40 dBm tone, sequencer in d_cosim; in `golrin_macro.toml` the same on golrin_macro's whole extraction (`bench/macro_function.sp`) | gain_db from `ready`, ready_ns |
| p1db | transient power staircase in one run, sequencer released, either mode | gain_ss_db, ip1db_dbm |
| ip3 | two-tone transient at 2.43 and 2.45 GHz, two levels 10 dB apart, FFT, either mode | tone_dbm, gain_db, im3_dbc, iip3_dbm, im3_slope |
| rules, rules_analog, rules_macro | command: `layout/rules.py` on the core's GDS, golrin_analog's and golrin_macro's | lub_max_um, wide_space_margin_um |
| core | transient of the core alone, 5% step of ibias (`golrin_core.toml`) | ic_ma (Q1), mirror_overshoot_pct |
| analog | `.sp` of golrin_analog alone with its coils and tie cells on its controls (`golrin_analog.toml`) | s21_db, ic_ma |
| model | command: fit of golrin_analog at its base, the rfin-to-tap path with L1, the macro's `.noise`, and the macro in bypass as a passive two-port | nf_err_db, nf_model_db, nf_transistor_db, fmin_db, zopt_re_ohm, zopt_im_ohm, rn_ohm, te_model_k, nf_mismatch_db, s21_db, nf_bypass_err_db, nf_bypass_model_db, nf_bypass_transistor_db |
| seq | command: Verilator bench and Icarus reset test | failures, unknown_outputs |
| flow | command: reports of `make flow` on golrin_ctrl | setup_slack_ns, hold_slack_ns, violations |
| pins | command: Icarus bench of the pin model (`verif/pins.sh`) | failures |
| rf58, stab58 | as rf and stab, on golrin_58 at 5.80 GHz (`.sp` from 5.6 to 6.0 GHz, S11 worst from 5.725 to 5.875 GHz) | s21_db, s11_db, s22_db, nf_db, ic_ma; mu_min, mu at 0.1, 5.8 and 20 GHz |
| wake58 | as wake, on golrin_58, `en` waking it with the reference gated by `en` | ready_ns, errors from 400 ns and from `ready`, power_mw, ibias_v, iref_vds_v |
| function58 | transient, `en` to `ready` to a −40 dBm tone at 5.80 GHz from 20 ns before `ready`, 8 ps steps while it runs, sequencer in d_cosim | gain_db from `ready`, ready_ns |
| p1db58 | power staircase at 5.80 GHz in one run, 8 ps steps | gain_ss_db, ip1db_dbm |
| ip3_58 | two tones at 5.79 and 5.81 GHz, 4 ps steps, FFT | tone_dbm, gain_db, im3_dbc, iip3_dbm, im3_slope |
| model58 | command: `model/model_bench.py --band 5.8`, the fit of golrin_analog_58 at its base with the wiring inductance in series with L1 and L2, against golrin_58's `.noise` | as model, without the bypass figures |

The AC benches hold the sequencer's outputs at their released levels through sg13g2 tie cells, so Q1 runs at its working current, and set `gain` with a tie cell too (high unless a row sets `gain=0`). The wake bench takes `fc_code`, `en_offset`, `ref_current` and `wake_by` as parameters. The project's own rows run it at codes 0, 3 and 15, with `en` 1 ns before a clk edge (fastest release) and 30 ps after one (slowest `ready`), at codes 3 and 5 for the base error at release, and once with ibias 10% low. With `wake_by=1`, `en` is high from 2 ns on and `gain` rises in its place, at code 15 with the slowest phase for the time and at code 0 with the fastest for the errors. The wake bench also counts gated clock edges from `ready` to the end of its run. The mode bench takes `gain_fall` and `clk_stop`: by default `gain` falls about 60 ns after `ready` with clk stopped, and the hold rows let it fall at 135 ns, inside the fast-charge hold. With `gain_pulse=1` it pulses `gain` low for 5 ns after `ready` in high gain and runs 1.5 µs past the pulse, and with `gain_pulse=2` it pulses `gain` high for 5 ns after the bypass's `ready`, with the tone from 10 ns before the pulse ends.

## Documents

- `doc/datasheet.rst`: the macro's datasheet, with its curves, row table, pin map and views.
- `doc/design_review.rst`: findings of the plan's review and the run that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/golrin_macro_layout.png`, `doc/golrin_analog_layout.png` and `doc/golrin_core_layout.png`: the drawn blocks, from `make plot`.
- `crossings/results.md`: the rows at the crossings in both modes on golrin_analog's extraction, with the routed golrin_ctrl in the pd rows, generated by `make crossings`. `make crossings58` will write the 5.8 GHz benches' rows to `crossings/results_58.md`.
- `sweep/`: the decks of the bypass sweep (`make bypass-sweep`).
- `sizing/`: scripts and generated tables for npn13G2 and sg13_lv_nmos at the four corners. The npn13G2 sweep gives gm/IC, fT, Cin, Zin, Fmin, Rn and Zopt (fitted from `.noise` at five terminations) against current per emitter, emitter count, Cex and L2, whose loss is that of Q 10 at the sweep's frequency. `sizing/npn13g2.csv` is the 2.44 GHz table (`python3 sizing/npn13g2.py`, which defaults to `--frequency-ghz 2.44`). `sizing/npn13g2_5p80ghz.csv` serves the 5.8 GHz channel (`python3 sizing/npn13g2.py --frequency-ghz 5.80`) with 0.1 to 1 mA and 0 to 50 fF of Cex per emitter and L2 of 0 to 0.25 nH. Besides devices of 1 to 10 emitters it holds arrays of 20, 30 and 40 single-emitter instances, as Q1 is built, because the model gives one device of more than 15 emitters a negative substrate capacitance. Each row is a whole device, so `cex_ff` is its total Cex and L2 is shared by all its emitters. The 5.80 GHz table took 3.2 hours of wall time (5.9 CPU hours) on two ngspice processes, nearly all of it in the arrays.
