* golrin_macro function: enable, ready, then a -40 dBm tone at 2.44 GHz, the whole macro extracted
.include ../cells/golrin.spice
.include ../cells/golrin_coil.spice
.include iref.spice

* KLU runs this transient about a third faster than Sparse. It breaks .noise, so the AC
* benches keep the default.
.options klu

.param period=31.25n
.param clk_start=5n
.param en_time=20n
* open-circuit peak of a -40 dBm available 50 ohm source
.param tone=6.3246m
.param tone_start=260n

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock and enable
vclk clk_drive 0 pulse(0 {vdd} {clk_start} 100p 100p {period/2 - 100p} {period})
xclk_buf clk clk_drive vdd_bench 0 sg13g2_buf_2
ven en_drive 0 pwl(0 0 {en_time} 0 {en_time + 100p} {vdd})
xen_buf en en_drive vdd_bench 0 sg13g2_buf_2

* fast-charge code 3
xcode3 code3 vdd_bench 0 sg13g2_tielo
xcode2 code2 vdd_bench 0 sg13g2_tielo
xcode1 code1 vdd_bench 0 sg13g2_tiehi
xcode0 code0 vdd_bench 0 sg13g2_tiehi

* high gain
xgain gain vdd_bench 0 sg13g2_tiehi

* reference current, as late as the port table allows
vref_en ref_en_drive 0 pwl(0 0 {en_time + 20n} 0 {en_time + 20.1n} {vdd})
xref_en_buf ref_en ref_en_drive vdd_bench 0 sg13g2_buf_1
xref vdd_bench 0 ref_en ibias bench_iref

* RF ports
* The tone starts in the ready count, about 80 ns after fast charge has ended and 60 ns before
* ready, so the amplifier still meets it while it wakes. A start at 200 ns gave the same gain within
* 0.001 dB at tt, with 48% more time steps.
vtone source 0 dc 0 sin(0 {tone} 2.44g {tone_start})
rsource source rfin 50
rload rfout 0 50

* time step
* The edges of this unloaded pulse set a breakpoint every 20 ps from the tone's start, which holds
* the trapezoidal steps to 20 ps while the tone runs. Before it the wake-up takes steps of up to
* 1 ns between the clk edges.
vstep step 0 pulse(0 1m {tone_start} 20p 20p 0 40p)
rstep step 0 1meg

* macro, and the SoC's ready input
xdut vdd 0 rfin rfout ibias en gain clk code3 code2 code1 code0 ready golrin
xready_load ready_soc ready vdd_bench 0 sg13g2_buf_1

.control
* Gear at 10 ps reads the tone 0.06 to 0.09 dB low, and trapezoidal steps of 20 ps come within
* 0.01 dB of gear at 2.5 ps. Steps of 20 ps from the start gave the same gain within 0.001 dB here.
option method=trap
save v(en) v(ready) v(source) v(rfout)
* Ready rises near 320 ns at tt, which leaves about 30 ns of tone, over 70 periods, to 350 ns.
tran 100p 350n 0 1n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(en) v(ready) v(source) v(rfout)
.endc

.end
