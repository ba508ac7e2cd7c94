* golrin p1db: 2.44 GHz gain against available input power
.include ../cells/golrin.spice
.include ../cells/golrin_ctrl.spice
* The released sequencer holds the bias on from the start, so no power level waits for a wake-up.
.include ../cells/golrin_seq_released.spice
.include iref.spice

* This bench keeps the default solver. With KLU on golrin_analog's extraction, the bypass
* staircase needed over 30 Newton iterations a time point and had not finished after 25 minutes,
* and the high-gain one took 476 s against 381 s without it.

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

* RF ports
* The tone's open-circuit amplitude steps through the power levels on v(envelope) within one
* transient, so each level starts from the bias that the level below has left.
venvelope envelope 0 pwl(0 0 1n 0)
btone source 0 v = v(envelope) * sin(2 * pi * 2.44e9 * time)
rsource source rfin 50
rload rfout 0 50

xdut vdd 0 rfin rfout ibias en gain clk fc3 fc2 fc1 fc0 ready golrin
xready_load ready_buffered ready vdd 0 sg13g2_inv_1

.control
* Gear at 10 ps reads the tone 0.06 to 0.09 dB low. Trapezoidal steps of 20 ps come within
* 0.01 dB of gear at 2.5 ps, with fewer points.
option method=trap

* levels in dBm and their lengths in ns, each read over its last 10 ns
* In high gain the base bias follows the rectified tone with a time constant near 30 ns, so the
* levels at the knee last longest. In bypass the LNA is off and a level comes within 0.03 dB
* of its final gain in 5 ns.
if gain_mode = 1
  set levels = ( -40 -36 -18 -16 -14 -12 -10 )
  set lengths = ( 20 15 40 50 60 60 40 )
else
  set levels = ( -20 -16 -8 -4 0 4 6 8 10 12 14 )
  set lengths = ( 20 15 15 15 15 15 15 15 15 15 15 )
end

* envelope: each level flat for its length, 10 ps steps between them
let count = 0
foreach level $levels
  let count = count + 1
end
let length = vector(count)
let index = 0
foreach value $lengths
  let length[index] = $value * 1n
  let index = index + 1
end
let points = vector(4 * count)
let index = 0
let stop = 0
foreach level $levels
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  let points[4 * index] = stop + 10p
  let points[4 * index + 1] = amplitude
  let stop = stop + length[index]
  let points[4 * index + 2] = stop
  let points[4 * index + 3] = amplitude
  let index = index + 1
end
let points[0] = 0
alter @venvelope[pwl] = points

save v(envelope) v(source) v(rfout)
tran 20p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(envelope) v(source) v(rfout)
.endc

.end
