* golrin rf58: S-parameters 5.6 to 6.0 GHz and noise figure at 5.80 GHz of the 5.8 GHz channel
.include ../cells/golrin_58.spice
.include ../cells/golrin_ctrl.spice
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

xdut vdd 0 rfin rfout ibias en clk fc3 fc2 fc1 fc0 ready golrin_58
xready_load ready_buffered ready vdd 0 sg13g2_inv_1

* RF ports, whose 50 ohm is noiseless and serves .noise as the IEEE source and load
vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50
vport2 rfout 0 dc 0 ac 0 portnum=2 z0=50

.control
op
let ic_ma = 1000*i(l.xdut.xl3.l1)
echo "ic_ma = $&ic_ma"

sp lin 81 5.6e9 6.0e9
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s22 = db(s_2_2)
meas sp s11_db max s11 from=5.725e9 to=5.875e9
meas sp s21_db find s21 at=5.80e9
meas sp s22_db find s22 at=5.80e9

noise v(rfout) vport1 lin 1 5.80e9 5.80e9
setplot noise1
* F = 1 + vn,in^2 / (4 k T0 Rs), T0 = 290 K, Rs = 50 ohm
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"
.endc
.end
