* golrin ip3: two tones at 2.43 and 2.45 GHz, third-order intercept
.include ../cells/golrin.spice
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

* static pins, and the gain mode from a tie cell (1 high gain, 0 bypass)
.param gain=1
.param gain_mode={gain}
.csparam gain_mode={gain_mode}
.if (gain_mode == 1)
xgain gain vdd 0 sg13g2_tiehi
.else
xgain gain vdd 0 sg13g2_tielo
.endif
ven en_drive 0 {vdd}
ren en_drive en 1k
vclk clk_drive 0 0
rclk clk_drive clk 1k
xfc3 fc3 vdd 0 sg13g2_tielo
xfc2 fc2 vdd 0 sg13g2_tielo
xfc1 fc1 vdd 0 sg13g2_tiehi
xfc0 fc0 vdd 0 sg13g2_tielo

* RF ports: two tones of equal available power from one 50 ohm source
vlow source middle dc 0 sin(0 1m 2.43g)
vhigh middle 0 dc 0 sin(0 1m 2.45g)
rsource source rfin 50
rload rfout 0 50

xdut vdd 0 rfin rfout ibias en gain clk fc3 fc2 fc1 fc0 ready golrin
xready_load ready_buffered ready vdd 0 sg13g2_inv_1

.control
* Gear at 10 ps puts the high-gain IIP3 1.3 dB below gear at 2.5 ps, and trapezoidal steps of
* 10 ps agree with the latter within 0.02 dB. Trapezoidal steps of 20 ps raise a spurious floor
* near -60 dBc, as high as the products.
option method=trap

* Per-tone levels in dBm, 10 dB apart and inside the weakly nonlinear range of each mode, so
* the products move 3 dB per dB between them. In high gain the products settle with the base
* bias over about 120 ns. In bypass the LNA is off and they settle within 20 ns.
if gain_mode = 1
  set levels = ( -40 -30 )
  set stop = 220n
else
  set levels = ( -20 -10 )
  set stop = 120n
end

* one run for each level, read over its last 100 ns
save v(source) v(rfout)
set wr_singlescale
set wr_vecnames
foreach level $levels
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vlow[sin] = [ 0 $&amplitude 2.43g ]
  alter @vhigh[sin] = [ 0 $&amplitude 2.45g ]
  tran 10p $stop 0 10p
  wrdata ip3_{$level}.txt v(source) v(rfout)
  destroy all
end
.endc

.end
