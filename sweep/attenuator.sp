* golrin bypass sweep: a switched 15 dB pi attenuator ahead of C1, amplifier in high gain
.include ../cells/golrin.spice
.include ../cells/golrin_seq_released.spice
.include ../bench/iref.spice

* Pi attenuator, drawn from the kit's rppd and sg13_lv_nmos, switched to its 15 dB state.
* Each shunt arm is 72 ohm with its switch, the series arm 136 ohm, and a wide switch
* shorts the series arm in high gain.
.subckt sweep_attenuator in out vss att_on att_off
xshunt_in in att_on shunt_in vss sg13_lv_nmos w=50u l=0.13u ng=10 as=0 ad=0 ps=0 pd=0 $ about 8 ohm on
xr_in shunt_in vss vss rppd w=4u l=1u b=0 $ about 64 ohm
xseries in out vss rppd w=2u l=1.05u b=0 $ about 136 ohm
xthrough in att_off out vss sg13_lv_nmos w=300u l=0.13u ng=60 as=0 ad=0 ps=0 pd=0 $ about 1.3 ohm in high gain
xshunt_out out att_on shunt_out vss sg13_lv_nmos w=50u l=0.13u ng=10 as=0 ad=0 ps=0 pd=0 $ about 8 ohm on
xr_out shunt_out vss vss rppd w=4u l=1u b=0 $ about 64 ohm
.ends sweep_attenuator

* supply, reference and static pins, gain high, attenuator in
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
xgain gain vdd 0 sg13g2_tiehi
xatt_on att_on vdd 0 sg13g2_tiehi
xatt_off att_off vdd 0 sg13g2_tielo

xattenuator rfin pad_out 0 att_on att_off sweep_attenuator
xdut vdd 0 pad_out rfout ibias en gain clk fc3 fc2 fc1 fc0 ready golrin
xready_load ready_buffered ready vdd 0 sg13g2_inv_1

* one 50 ohm port each side, and a tone in series with port 1 for the compression run
vport1 port1 0 dc 0 ac 1 portnum=1 z0=50
btone source port1 v = v(envelope) * sin(2 * pi * 2.44e9 * time)
rsource source rfin 1u noisy=0

* tone amplitude for the compression run, a staircase of available powers in dBm
* The base bias follows the rectified tone, so the levels near the knee last longest, as in the
* p1db bench, and each is read over its last 10 ns.
.func amp(dbm) {sqrt(8*50*1e-3*10^(dbm/10))}
venvelope envelope 0 pwl(0n {amp(-20)} 20n {amp(-20)} 20.01n {amp(-10)} 35n {amp(-10)} 
+ 35.01n {amp(-6)} 75n {amp(-6)} 75.01n {amp(-3)} 125n {amp(-3)} 125.01n {amp(0)} 185n {amp(0)} 
+ 185.01n {amp(2)} 245n {amp(2)} 245.01n {amp(4)} 285n {amp(4)} 285.01n {amp(6)} 325n {amp(6)})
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
tran 20p 325n 0 20p
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(envelope) v(source) v(rfout)
.endc
.end
