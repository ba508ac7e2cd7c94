* golrin_core alone, Q1's collector current with the bias on
.include ../cells/golrin_core.spice
.include iref.spice

vsupply vdd 0 {vdd}

* bias on, fast charge off
vbias_on bias_on 0 {vdd}
vbias_onb bias_onb 0 0
vfc_on fc_on 0 0
vfc_onb fc_onb 0 {vdd}

* reference current
xref vdd 0 bias_on ref_out bench_iref current=250u
vibias ref_out ibias 0

* L2's loss in the emitter, the load's coil as a short
remit emit 0 0.43
vdrain vdd drain 0

* The base is held only by Rf, as behind C1 in the macro.
xdut vdd 0 ibias base emit drain bias_on bias_onb fc_on fc_onb golrin_core

.control
save v(base) i(vdrain)
tran 1n 2u
let stop_time = time[length(time) - 1]
let t_last = stop_time - 200n
meas tran ic_final avg i(vdrain) from=$&t_last to=$&stop_time
meas tran vbase_final avg v(base) from=$&t_last to=$&stop_time
let ic_ma = ic_final*1e3
let vbase_v = vbase_final
echo "ic_ma = $&ic_ma"
echo "vbase_v = $&vbase_v"
.endc

.end
