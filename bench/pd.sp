* golrin power-down current with clk running, the routed logic block as kit cells
.include ../cells/golrin.spice
.include ../build/flow/golrin_ctrl.spice
.include iref.spice

* KLU runs this transient about a third faster than Sparse. It breaks .noise, so the AC
* benches keep the default.
.options klu

* The routed logic block is transistors, so the leakage of every routed cell and the
* clock tree ahead of the gate count here with the analog block's. Its flops start
* unknown and take their reset when en falls.
.param period=31.25n
.param clk_start=5n
.param en_fall=400n

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock, and en high from the start until en_fall
vclk clk_drive 0 pulse(0 {vdd} {clk_start} 100p 100p {period/2 - 100p} {period})
xclk_buf clk clk_drive vdd_bench 0 sg13g2_buf_2
ven en_drive 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall + 100p} 0)
xen_buf en en_drive vdd_bench 0 sg13g2_buf_2

* fast-charge code 2
xcode3 code3 vdd_bench 0 sg13g2_tielo
xcode2 code2 vdd_bench 0 sg13g2_tielo
xcode1 code1 vdd_bench 0 sg13g2_tiehi
xcode0 code0 vdd_bench 0 sg13g2_tielo

* high gain
xgain gain vdd_bench 0 sg13g2_tiehi

* reference current
xref vdd_bench 0 en ref_out bench_iref
vibias ref_out ibias 0

* RF ports
rsource rfin 0 50
rload rfout 0 50

* macro, and the SoC's ready input
xdut vdd 0 rfin rfout ibias en gain clk code3 code2 code1 code0 ready golrin
xready_load ready_soc ready vdd_bench 0 sg13g2_buf_1

.control
save i(vsupply) i(vibias)
tran 1n 2u

let idd = i(vibias) - i(vsupply)

* ten clk periods, more than 1.2 us after en fell
meas tran idd_avg avg idd from=1.6875u to=2u
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"

meas tran ibias_avg avg i(vibias) from=1.6875u to=2u
let ibias_ua = ibias_avg*1e6
echo "ibias_ua = $&ibias_ua"
.endc

.end
