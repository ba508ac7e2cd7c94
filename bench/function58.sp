* golrin function58: enable, ready, then a -40 dBm tone at 5.80 GHz through the 5.8 GHz channel, sequencer in d_cosim
.include ../cells/golrin_58.spice
.include ../cells/golrin_ctrl.spice
.include ../cells/golrin_seq_cosim.spice
.include iref.spice

* KLU runs this transient about a third faster than Sparse. It breaks .noise, so the AC
* benches keep the default.
.options klu

.param period=31.25n
.param clk_start=5n
.param en_time=20n
* open-circuit peak of a -40 dBm available 50 ohm source
.param tone=6.3246m
.param tone_start=298n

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

* reference current, as late as the port table allows
vref_en ref_en_drive 0 pwl(0 0 {en_time + 20n} 0 {en_time + 20.1n} {vdd})
xref_en_buf ref_en ref_en_drive vdd_bench 0 sg13g2_buf_1
xref vdd_bench 0 ref_en ibias bench_iref

* RF ports
* The tone starts about 20 ns before ready (near 318 ns at tt), so the amplifier still meets it
* while it wakes, and is read over about 140 periods.
vtone source 0 dc 0 sin(0 {tone} 5.80g {tone_start})
rsource source rfin 50
rload rfout 0 50

* time step
* The edges of this unloaded pulse set a breakpoint every 8 ps from the tone's start, which holds
* the trapezoidal steps to 8 ps while the tone runs. Steps of 20 ps read a 5.8 GHz tank 4.7% off
* tune. Before the tone the wake-up takes steps of up to 100 ps.
vstep step 0 pulse(0 1m {tone_start} 8p 8p 0 16p)
rstep step 0 1meg

* macro, and the SoC's ready input
xdut vdd 0 rfin rfout ibias en clk code3 code2 code1 code0 ready golrin_58
xready_load ready_soc ready vdd_bench 0 sg13g2_buf_1

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, so
* every clk edge takes many small steps. We set it back to 7. The breakpoints hold the tone's
* steps to 8 ps whatever trtol is, and the gain read 16.252 dB at tt against 16.256 dB at trtol 1.
set xtrtol=7
option method=trap
save v(en) v(ready) v(source) v(rfout)
tran 100p 342n 0 100p
set wr_singlescale
set wr_vecnames
wrdata function.txt v(en) v(ready) v(source) v(rfout)
.endc

.end
