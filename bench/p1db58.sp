* golrin p1db58: 5.80 GHz gain of the 5.8 GHz channel against available input power
.include ../cells/golrin_58.spice
.include ../cells/golrin_ctrl.spice
* The released sequencer holds the bias on from the start, so no power level waits for a wake-up.
.include ../cells/golrin_seq_released.spice
.include iref.spice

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

* RF ports
* The tone's open-circuit amplitude steps through the power levels on v(envelope) within one
* transient, so each level starts from the bias that the level below has left.
venvelope envelope 0 pwl(0 0 1n 0)
btone source 0 v = v(envelope) * sin(2 * pi * 5.80e9 * time)
rsource source rfin 50
rload rfout 0 50

xdut vdd 0 rfin rfout ibias en clk fc3 fc2 fc1 fc0 ready golrin_58
xready_load ready_buffered ready vdd 0 sg13g2_inv_1

.control
* Trapezoidal steps of 20 ps read a 5.8 GHz tank 4.7% off tune, so the tone runs at 8 ps.
option method=trap

* levels in dBm and their lengths in ns, each read over its last 10 ns
* Levels of 40 to 60 ns read the same gain within 0.013 dB over 15 to 25 ns from their start as
* over their last 10 ns, up to -14 dBm at tt, so each level after the first two lasts 25 ns.
set levels = ( -40 -36 -22 -20 -18 -16 -14 )
set lengths = ( 20 15 25 25 25 25 25 )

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
tran 8p $&stop 0 8p
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(envelope) v(source) v(rfout)
.endc

.end
