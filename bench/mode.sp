* golrin gain changes with en high: high gain to bypass and back, and 5 ns pulses of gain, sequencer in d_cosim
.include ../cells/golrin.spice
.include ../cells/golrin_ctrl.spice
.include ../cells/golrin_seq_cosim.spice
.include iref.spice

* KLU runs this transient about a third faster than Sparse. It breaks .noise, so the AC
* benches keep the default.
.options klu

* en rises 1 ns before a clk edge and ready follows near 320 ns. gain falls at gain_fall and
* rises 60 ns later. The SoC stops its clock at clk_stop, once ready is high, and starts it
* again as gain rises.
.param period=31.25n
.param clk_start=5n
.param en_time={clk_start + period - 1n}
.param gain_fall=380n
.param fall_time={gain_fall}
.param clk_stop=345n
.param stop_time={clk_stop}

* gain pulses
* gain_pulse = 1 makes the bypass a 5 ns low pulse of gain in high gain. gain_pulse = 2 keeps
* the bypass and adds a 5 ns high pulse 60 ns after the fall, from which the macro goes back to
* bypass. The tone then runs around the pulse's fall, and the SoC's reference stays off,
* because it comes on only 20 ns after gain rises. An edge at 1 s never comes.
.param gain_pulse=0
.param pulse_case={gain_pulse}
.param pulse_width=5n
.param rise_time={fall_time + (pulse_case == 1 ? pulse_width : 60n)}
.param back_time={pulse_case == 2 ? rise_time + pulse_width : 1}
.param bypass_time={pulse_case == 2 ? back_time : fall_time}
.param ref_time={pulse_case == 2 ? 1 : rise_time + 20n}

* The high-gain pulse runs 1.5 us past the rise, as the wake bench does past en, so that the
* bias errors from ready are taken against a settled final value.
.param run_end={pulse_case == 1 ? rise_time + 1.5u : (pulse_case == 2 ? back_time + 60n : rise_time + 420n)}
.csparam t_run_end={run_end}
.csparam pulse_kind={pulse_case}

* A -30 dBm tone runs only around the entry into bypass, from 10 ns before gain falls for 165
* whole periods. The second source cancels the first, so the rest of the run takes long steps.
* The low pulse runs without it.
.param tone={pulse_case == 1 ? 0 : 20m}
.param tone_start={bypass_time - 10n}
.param tone_stop={tone_start + 165/2.44g}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock through the SoC's own clock gate, enable and gain
vclk clk_drive 0 pulse(0 {vdd} {clk_start} 100p 100p {period/2 - 100p} {period})
vclk_run clk_run 0 pwl(0 {vdd} {stop_time} {vdd} {stop_time + 100p} 0 {rise_time} 0 {rise_time + 100p} {vdd})
xsoc_gate clk clk_drive clk_run vdd_bench 0 sg13g2_lgcp_1
ven en_drive 0 pwl(0 0 {en_time} 0 {en_time + 100p} {vdd})
xen_buf en en_drive vdd_bench 0 sg13g2_buf_2
vgain gain_drive 0 pwl(0 {vdd} {fall_time} {vdd} {fall_time + 100p} 0 {rise_time} 0 {rise_time + 100p} {vdd}
+ {back_time} {vdd} {back_time + 100p} 0)
xgain_buf gain gain_drive vdd_bench 0 sg13g2_buf_2

* fast-charge code 3
xcode3 code3 vdd_bench 0 sg13g2_tielo
xcode2 code2 vdd_bench 0 sg13g2_tielo
xcode1 code1 vdd_bench 0 sg13g2_tiehi
xcode0 code0 vdd_bench 0 sg13g2_tiehi

* reference current, gated by the SoC with en and gain, as late as the port table allows
vref_en ref_en_drive 0 pwl(0 0 {en_time + 20n} 0 {en_time + 20.1n} {vdd} {fall_time} {vdd}
+ {fall_time + 100p} 0 {ref_time} 0 {ref_time + 100p} {vdd})
xref_en_buf ref_en ref_en_drive vdd_bench 0 sg13g2_buf_1
xref vdd_bench 0 ref_en ref_out bench_iref
vibias ref_out ibias 0

* RF ports
vtone source tone_off sin(0 {tone} 2.44g {tone_start})
vtone_off tone_off 0 sin(0 {-tone} 2.44g {tone_stop})
rsource source rfin 50
rload rfout 0 50

* macro, and the SoC's ready input
xdut vdd 0 rfin rfout ibias en gain clk code3 code2 code1 code0 ready golrin
xready_load ready_soc ready vdd_bench 0 sg13g2_buf_1

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, and
* every clk edge then takes about 50 steps. We raise it to 3 where a tone runs, because at 7 the
* steps in the tone grew enough to read the bypass gain 0.05 dB low, and to SPICE's own 7 for
* the low pulse, which runs no tone.
if pulse_kind = 1
  set xtrtol=7
else
  set xtrtol=3
end
save v(en) v(gain) v(ready) v(source) v(rfout) v(xdut.xmacro.xctrl.gclk) v(xdut.base) i(vsupply) i(vibias)
* Steps of up to 2 ns between edges, while the clock is stopped and before the tone. The error
* control holds them near 8 ps in the tone, and the edges are breakpoints.
tran 500p $&t_run_end 0 2n
let gain_pulse = 0*time + pulse_kind
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(en) v(gain) v(ready) v(source) v(rfout) v(xdut.xmacro.xctrl.gclk) v(xdut.base) i(vsupply)
+ i(vibias) gain_pulse
.endc

.end
