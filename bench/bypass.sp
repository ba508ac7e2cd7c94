* golrin bypass: S-parameters and noise figure in bypass, beside a macro in high gain for the step
.include ../cells/golrin.spice
.include ../cells/golrin_ctrl.spice
.include ../cells/golrin_seq_released.spice
.include iref.spice

* supply and references
vvdd vdd 0 {vdd}
xref_high vdd 0 en ibias_high bench_iref
xref_low vdd 0 en ibias_low bench_iref

* static pins, one macro in each gain mode
ven en_drive 0 {vdd}
ren en_drive en 1k
vclk clk_drive 0 0
rclk clk_drive clk 1k
xfc3 fc3 vdd 0 sg13g2_tielo
xfc2 fc2 vdd 0 sg13g2_tielo
xfc1 fc1 vdd 0 sg13g2_tiehi
xfc0 fc0 vdd 0 sg13g2_tielo
xgain_high gain_high vdd 0 sg13g2_tiehi
xgain_low gain_low vdd 0 sg13g2_tielo

xhigh vdd 0 rfin_high rfout_high ibias_high en gain_high clk fc3 fc2 fc1 fc0 ready_high golrin
xlow vdd 0 rfin_low rfout_low ibias_low en gain_low clk fc3 fc2 fc1 fc0 ready_low golrin
xready_high_load ready_high_buffered ready_high vdd 0 sg13g2_inv_1
xready_low_load ready_low_buffered ready_low vdd 0 sg13g2_inv_1

* RF ports, 1 and 2 on the macro in high gain, 3 and 4 on the one in bypass
* As in the rf bench, the ports' own noiseless 50 ohm serve .noise too.
vport1 rfin_high 0 dc 0 ac 1 portnum=1 z0=50
vport2 rfout_high 0 dc 0 ac 0 portnum=2 z0=50
vport3 rfin_low 0 dc 0 ac 0 portnum=3 z0=50
vport4 rfout_low 0 dc 0 ac 0 portnum=4 z0=50

.control
op
let ic_bypass_ma = 1000*i(l.xlow.xl3.l1)
let vbase_bypass_mv = 1000*v(xlow.base)
echo "ic_bypass_ma = $&ic_bypass_ma"
echo "vbase_bypass_mv = $&vbase_bypass_mv"

sp lin 61 2.3e9 2.6e9
let s21_high = db(s_2_1)
let s21_low = db(s_4_3)
let s11_low = db(s_3_3)
let s22_low = db(s_4_4)
meas sp s21_high_db find s21_high at=2.44e9
meas sp s21_db find s21_low at=2.44e9
meas sp s11_db max s11_low from=2.40e9 to=2.48e9
meas sp s22_db max s22_low from=2.40e9 to=2.48e9
let s21_step_db = s21_high_db - s21_db
echo "s21_step_db = $&s21_step_db"

noise v(rfout_low) vport3 lin 1 2.44e9 2.44e9
setplot noise1
* F = 1 + vn,in^2 / (4 k T0 Rs), T0 = 290 K, Rs = 50 ohm
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"
.endc
.end
