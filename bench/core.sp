* golrin_core alone, Q1's collector current with the bias on
.include ../cells/golrin_core.spice
.include iref.spice

vsupply vdd 0 {vdd}

* bias on, fast charge and base clamp off
vbias_on bias_on 0 {vdd}
vbias_onb bias_onb 0 0
vfc_on fc_on 0 0
vfc_onb fc_onb 0 {vdd}
vclamp_on clamp_on 0 0

* reference current
xref vdd 0 bias_on ref_out bench_iref current=250u
vibias ref_out ibias 0

* 5% step of the reference for the mirror loop's step response
istep 0 ibias pulse(0 12.5u 2u 1n 1n 10u 20u)

* L2's loss in the emitter, the load's coil as a short
remit emit 0 0.52
vdrain vdd drain 0

* The base is held only by Rf, as behind C1 in the macro.
xdut vdd 0 ibias base emit drain bias_on bias_onb fc_on fc_onb clamp_on golrin_core

.control
save v(base) v(ibias) i(vdrain)
tran 0.1n 2.5u
let t_step = 2u
let t_last = t_step - 200n
meas tran ic_final avg i(vdrain) from=$&t_last to=$&t_step
meas tran vbase_final avg v(base) from=$&t_last to=$&t_step
let ic_ma = ic_final*1e3
let vbase_v = vbase_final
echo "ic_ma = $&ic_ma"
echo "vbase_v = $&vbase_v"

* overshoot of the bias line after the reference step
let stop_time = time[length(time) - 1]
let t_settled = stop_time - 100n
meas tran vline_before avg v(ibias) from=$&t_last to=$&t_step
meas tran vline_after avg v(ibias) from=$&t_settled to=$&stop_time
meas tran vline_peak max v(ibias) from=$&t_step to=$&t_settled
let mirror_overshoot_pct = (vline_peak - vline_after)/(vline_after - vline_before)*100
echo "mirror_overshoot_pct = $&mirror_overshoot_pct"
.endc

.end
