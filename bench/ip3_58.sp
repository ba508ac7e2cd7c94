* golrin ip3_58: two tones at 5.79 and 5.81 GHz through the 5.8 GHz channel, third-order intercept
.include ../cells/golrin_58.spice
.include ../cells/golrin_ctrl.spice
* The released sequencer holds the bias on from the start, so no level waits for a wake-up.
.include ../cells/golrin_seq_released.spice
.include iref.spice

* KLU runs this transient about a third faster than Sparse. It breaks .noise, so the AC
* benches keep the default.
.options klu

* supply and reference
vvdd vdd 0 {vdd}
xref vdd 0 en ibias bench_iref

* static pins
ven en_drive 0 {vdd}
ren en_drive en 1k
vclk clk_drive 0 0
rclk clk_drive clk 1k
xfc3 fc3 vdd 0 sg13g2_tielo
xfc2 fc2 vdd 0 sg13g2_tielo
xfc1 fc1 vdd 0 sg13g2_tiehi
xfc0 fc0 vdd 0 sg13g2_tielo

* RF ports: two tones of equal available power from one 50 ohm source
vlow source middle dc 0 sin(0 1m 5.79g)
vhigh middle 0 dc 0 sin(0 1m 5.81g)
rsource source rfin 50
rload rfout 0 50

xdut vdd 0 rfin rfout ibias en clk fc3 fc2 fc1 fc0 ready golrin_58
xready_load ready_buffered ready vdd 0 sg13g2_inv_1

.control
* Trapezoidal steps of 8 ps, which hold a 5.8 GHz tank's tune, still raise a spurious floor under
* the products: they read -65 dBc and a slope of 2.48 at -40 dBm, against -70.5 dBc and 3.13 at 4 ps.
option method=trap

* Per-tone levels in dBm, 10 dB apart and inside the weakly nonlinear range, so the products
* move 3 dB per dB between them. At tt the products read over 100 ns from 20 ns after the tones'
* start lie within 0.04 dB of those read from 120 ns, so each run lasts 120 ns.
set levels = ( -40 -30 )
set stop = 120n

* one run for each level, read over its last 100 ns
save v(source) v(rfout)
set wr_singlescale
set wr_vecnames
foreach level $levels
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vlow[sin] = [ 0 $&amplitude 5.79g ]
  alter @vhigh[sin] = [ 0 $&amplitude 5.81g ]
  tran 4p $stop 0 4p
  wrdata ip3_{$level}.txt v(source) v(rfout)
  destroy all
end
.endc

.end
