* golrin gain changes with en high: high gain to bypass and back, sequencer in d_cosim
.include ../cells/golrin.spice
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
.param rise_time={fall_time + 60n}
.csparam t_gain_fall={fall_time}
.csparam t_gain_rise={rise_time}

* A -30 dBm tone runs only around the change, from 10 ns before gain falls for 165 whole
* periods. The second source cancels the first, so the rest of the run takes long steps.
.param tone=20m
.param tone_start={fall_time - 10n}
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
vgain gain_drive 0 pwl(0 {vdd} {fall_time} {vdd} {fall_time + 100p} 0 {rise_time} 0 {rise_time + 100p} {vdd})
xgain_buf gain gain_drive vdd_bench 0 sg13g2_buf_2

* fast-charge code 3
xcode3 code3 vdd_bench 0 sg13g2_tielo
xcode2 code2 vdd_bench 0 sg13g2_tielo
xcode1 code1 vdd_bench 0 sg13g2_tiehi
xcode0 code0 vdd_bench 0 sg13g2_tiehi

* reference current, gated by the SoC with en and gain, as late as the port table allows
vref_en ref_en_drive 0 pwl(0 0 {en_time + 20n} 0 {en_time + 20.1n} {vdd} {fall_time} {vdd}
+ {fall_time + 100p} 0 {rise_time + 20n} 0 {rise_time + 20.1n} {vdd})
xref_en_buf ref_en ref_en_drive vdd_bench 0 sg13g2_buf_1
xref vdd_bench 0 ref_en ibias bench_iref

* RF ports
vtone source tone_off sin(0 {tone} 2.44g {tone_start})
vtone_off tone_off 0 sin(0 {-tone} 2.44g {tone_stop})
rsource source rfin 50
rload rfout 0 50

* macro, and the SoC's ready input
xdut vdd 0 rfin rfout ibias en gain clk code3 code2 code1 code0 ready golrin
xready_load ready_soc ready vdd_bench 0 sg13g2_buf_1

.control
save v(en) v(gain) v(ready) v(source) v(rfout) v(xdut.gclk)
let t_stop = t_gain_rise + 420n
tran 500p $&t_stop
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(en) v(gain) v(ready) v(source) v(rfout) v(xdut.gclk)
.endc

.end
