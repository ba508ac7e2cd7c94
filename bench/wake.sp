* golrin wake-up from power-down or from bypass, sequencer in d_cosim
.include ../cells/golrin.spice
.include ../cells/golrin_ctrl.spice
.include ../cells/golrin_seq_cosim.spice
.include iref.spice

* KLU runs this transient about a third faster than Sparse. It breaks .noise, so the AC
* benches keep the default.
.options klu

* By default en reaches its pin 30 ps after a clk edge, so the synchroniser
* waits a whole extra cycle (the slowest phase). en_offset = -1n puts it well
* inside the clock gate's setup time before the edge (the fastest phase).
.param period=31.25n
.csparam clk_period={period}
.param clk_start=5n
* The sign-off looks for each swept parameter as {NAME} in the deck, so the
* swept ones are copied once before they go into expressions.
.param en_offset=30p
.param en_shift={en_offset}
.param en_time={clk_start + 3*period + en_shift}
.param fc_code=3
.param code={fc_code}
* wake_by = 0 wakes from power-down on en, with gain high. wake_by = 1 has en high from
* 2 ns on, so the macro sits in bypass, and wakes on gain at the same time and phase.
.param wake_by=0
.param from_gain={wake_by}
.param wake_time={en_time}
.param en_rise={from_gain*2n + (1 - from_gain)*wake_time}
.param gain_rise={from_gain*wake_time + (1 - from_gain)*1n}
* The bias generator's own enable lags en by ref_delay, so ibias arrives within
* 1% about 24 ns after en, the longest wait that the port table allows.
.param ref_delay=20n
.param ref_lag={ref_delay}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock and enable
vclk clk_drive 0 pulse(0 {vdd} {clk_start} 100p 100p {period/2 - 100p} {period})
xclk_buf clk clk_drive vdd_bench 0 sg13g2_buf_2
ven en_drive 0 pulse(0 {vdd} {en_rise} 100p 100p 10u 20u)
xen_buf en en_drive vdd_bench 0 sg13g2_buf_2
vgain gain_drive 0 pulse(0 {vdd} {gain_rise} 100p 100p 10u 20u)
xgain_buf gain gain_drive vdd_bench 0 sg13g2_buf_2
* The SoC gates its reference with en and gain, so ibias follows the later of the two.
vref_en ref_en_drive 0 pulse(0 {vdd} {wake_time + ref_lag} 100p 100p 10u 20u)
xref_en_buf ref_en ref_en_drive vdd_bench 0 sg13g2_buf_1

* fast-charge code, static through buffers
vcode3 code3_drive 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_drive 0 {vdd*(code - 2*floor(code/2))}
xcode3 code3 code3_drive vdd_bench 0 sg13g2_buf_1
xcode2 code2 code2_drive vdd_bench 0 sg13g2_buf_1
xcode1 code1 code1_drive vdd_bench 0 sg13g2_buf_1
xcode0 code0 code0_drive vdd_bench 0 sg13g2_buf_1

* reference current
.param ref_current=250u
xref vdd_bench 0 ref_en ref_out bench_iref current={ref_current}
vibias ref_out ibias 0

* RF ports
rsource rfin 0 50
rload rfout 0 50

* macro, and the SoC's ready input
xdut vdd 0 rfin rfout ibias en gain clk code3 code2 code1 code0 ready golrin
xready_load ready_soc ready vdd_bench 0 sg13g2_buf_1

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, and
* every clk edge then takes about 50 steps. We set it back to 7, which moves ready_ns by 0.02 ns
* and the errors by under 0.005 mV and 0.001 %, and halves the run.
set xtrtol=7
save v(en) v(gain) v(xdut.xmacro.xctrl.gclk) v(ref_en) v(ready) v(xdut.base) v(xdut.xmacro.fc_on) v(ibias) v(ref_out) v(vdd_bench)
+ i(vsupply) i(vibias) l.xdut.xl3.l1#branch
* Steps of up to 4 ns between edges. The edges of clk, en and the sequencer's outputs are
* breakpoints, so the steps stay short around them.
tran 1n 1.5u 0 4n

let supply = v(vdd_bench)[0]
let half = supply/2
let period = clk_period
let stop_time = time[length(time) - 1]
let idd = i(vibias) - i(vsupply)
let vbase = v(xdut.base)

* t_en is the edge that starts the wake-up, en or gain. In bypass ready is high until
* gain rises, so ready is searched from 2 ns after that edge.
meas tran t_en_pin when v(en)=half rise=1
meas tran t_gain_pin when v(gain)=half rise=1
let t_en = t_en_pin
if t_gain_pin > t_en_pin
  let t_en = t_gain_pin
end
let t_search = t_en + 2n
meas tran t_ready when v(ready)=half rise=1 from=$&t_search
meas tran t_release when v(xdut.xmacro.fc_on)=half fall=1
let ready_ns = (t_ready - t_en)*1e9
let release_ns = (t_release - t_en)*1e9
echo "ready_ns = $&ready_ns"
echo "release_ns = $&release_ns"

* final values, averaged over the last clk period
let t_last = stop_time - period
meas tran idd_final avg idd from=$&t_last to=$&stop_time
meas tran vbase_final avg vbase from=$&t_last to=$&stop_time
meas tran ibias_v avg v(ibias) from=$&t_last to=$&stop_time
meas tran ic_final avg l.xdut.xl3.l1#branch from=$&t_last to=$&stop_time
meas tran vref_out avg v(ref_out) from=$&t_last to=$&stop_time
let power_mw = supply*idd_final*1e3
let iref_vds_v = supply - vref_out
let ic_ma = ic_final*1e3
echo "power_mw = $&power_mw"
echo "iref_vds_v = $&iref_vds_v"
echo "ic_ma = $&ic_ma"

* worst errors after 400 ns, and after ready
let t_check = t_en + 400n
let t_ready_check = t_check
if t_ready < t_check
  let t_ready_check = t_ready
end
let vbase_err = abs(vbase - vbase_final)*1e3
let vbase_err_mv = vecmax(vbase_err*(time ge t_check))
let vbase_err_ready_mv = vecmax(vbase_err*(time ge t_ready_check))
echo "vbase_err_mv = $&vbase_err_mv"
echo "vbase_err_ready_mv = $&vbase_err_ready_mv"

* The clock gate draws a spike of about 0.2 mA at every clk edge. We compare
* the supply current averaged over one clk period, which holds the spikes of
* exactly one cycle wherever it starts, so the error is that of the bias.
let idd_err_pct = 0
let idd_err_ready_pct = 0
let t_from = t_ready_check
while t_from + period le stop_time
  let t_to = t_from + period
  meas tran idd_window avg idd from=$&t_from to=$&t_to
  let window_err = abs(idd_window - idd_final)/idd_final*100
  if window_err > idd_err_ready_pct
    let idd_err_ready_pct = window_err
  end
  if t_from ge t_check
    if window_err > idd_err_pct
      let idd_err_pct = window_err
    end
  end
  let t_from = t_from + period/4
end
echo "idd_err_pct = $&idd_err_pct"
echo "idd_err_ready_pct = $&idd_err_ready_pct"

* base error when fast charge ends
* Taken 1 ns before the middle of the fc_on edge. The switches' gates kick the
* base by about 2 mV for under a nanosecond, which vbase_kick_mv reports apart.
let t_before = t_release - 1n
meas tran vbase_before find v(xdut.base) at=$&t_before
let vbase_release_err_mv = abs(vbase_before - vbase_final)*1e3
echo "vbase_release_err_mv = $&vbase_release_err_mv"
let t_kick_end = t_release + 5n
meas tran vbase_kick_max max v(xdut.base) from=$&t_before to=$&t_kick_end
meas tran vbase_kick_min min v(xdut.base) from=$&t_before to=$&t_kick_end
let vbase_kick_mv = (vbase_kick_max - vbase_before)*1e3
if vbase_before - vbase_kick_min > vbase_kick_max - vbase_before
  let vbase_kick_mv = (vbase_before - vbase_kick_min)*1e3
end
echo "vbase_kick_mv = $&vbase_kick_mv"

* base step at the release of fast charge
let t_after = t_release + 10n
meas tran vbase_after find v(xdut.base) at=$&t_after
let vbase_step_mv = (vbase_after - vbase_before)*1e3
echo "vbase_step_mv = $&vbase_step_mv"

* bias generator, en to its current's first arrival within 1% of final
meas tran t_ref_en when v(ref_en)=half rise=1
meas tran ibias_final avg i(vibias) from=$&t_last to=$&stop_time
let ibias_waiting = (i(vibias) lt 0.99*ibias_final) + (time lt t_ref_en)
let ibias_ns = (vecmin(time + (ibias_waiting gt 0)) - t_en)*1e9
echo "ibias_ns = $&ibias_ns"

* gated clock edges from ready to the end of the run
let n_last = length(time) - 1
let gclk_high = v(xdut.xmacro.xctrl.gclk) gt half
let gclk_rise = (gclk_high[1,n_last] - gclk_high[0,n_last - 1]) gt 0.5
let after_ready = time[1,n_last] gt t_ready
let gclk_edges_after_ready = mean(gclk_rise*after_ready)*n_last
echo "gclk_edges_after_ready = $&gclk_edges_after_ready"

* waveform for the datasheet, written to the run folder
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt vbase idd v(ready)
.endc

.end
