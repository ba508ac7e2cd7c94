* golrin bypass sweep: the built bypass from Q1's base to rfout, S-parameters, NF and compression
.include ../cells/golrin.spice
.include ../cells/golrin_seq_released.spice
.include ../bench/iref.spice

* supply, reference and static pins, gain low
vvdd vdd 0 {vdd}
xref vdd 0 en ibias bench_iref
ven en_drive 0 {vdd}
ren en_drive en 1k
vclk clk_drive 0 0
rclk clk_drive clk 1k
xfc3 fc3 vdd 0 sg13g2_tielo
xfc2 fc2 vdd 0 sg13g2_tielo
xfc1 fc1 vdd 0 sg13g2_tiehi
xfc0 fc0 vdd 0 sg13g2_tielo
xgain gain vdd 0 sg13g2_tielo

xdut vdd 0 rfin rfout ibias en gain clk fc3 fc2 fc1 fc0 ready golrin
xready_load ready_buffered ready vdd 0 sg13g2_inv_1

* one 50 ohm port each side, and a tone in series with port 1 for the compression run
vport1 port1 0 dc 0 ac 1 portnum=1 z0=50
btone source port1 v = v(envelope) * sin(2 * pi * 2.44e9 * time)
rsource source rfin 1u noisy=0

* tone amplitude for the compression run, a staircase of available powers in dBm
* The path is passive, so each level settles within 15 ns and is read over its last 10 ns.
.func amp(dbm) {sqrt(8*50*1e-3*10^(dbm/10))}
venvelope envelope 0 pwl(0n {amp(-20)} 20n {amp(-20)} 20.01n {amp(-10)} 35n {amp(-10)} 
+ 35.01n {amp(-3)} 50n {amp(-3)} 50.01n {amp(0)} 65n {amp(0)} 65.01n {amp(3)} 80n {amp(3)} 
+ 80.01n {amp(6)} 95n {amp(6)} 95.01n {amp(8)} 110n {amp(8)} 110.01n {amp(10)} 125n {amp(10)} 
+ 125.01n {amp(12)} 140n {amp(12)} 140.01n {amp(14)} 155n {amp(14)})
rload rfout port2 1u noisy=0
vport2 port2 0 dc 0 ac 0 portnum=2 z0=50

.control
sp lin 61 2.3e9 2.6e9
let s11 = db(s_1_1)
let s21 = db(s_2_1)
meas sp s11_db max s11 from=2.40e9 to=2.48e9
meas sp s21_db find s21 at=2.44e9

alter vport1 z0=1e-6
alter vport2 z0=1e-6
alter rsource r=50
alter rload r=50
noise v(rfout) vport1 lin 1 2.44e9 2.44e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"

* trapezoidal steps of 20 ps, as in the p1db bench
option method=trap
save v(envelope) v(source) v(rfout)
tran 20p 155n 0 20p
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(envelope) v(source) v(rfout)
.endc
.end
