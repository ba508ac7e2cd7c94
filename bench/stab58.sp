* golrin stab58: S-parameters 0.1 to 20 GHz of the 5.8 GHz channel for the stability factor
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

* RF ports
vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50
vport2 rfout 0 dc 0 ac 0 portnum=2 z0=50

.control
op
let ic_ma = 1000*i(l.xdut.xl3.l1)
echo "ic_ma = $&ic_ma"

sp lin 1991 0.1e9 20e9
* wrs2p writes nothing, silently, unless the plot holds an Rbase vector.
let Rbase = 50
wrs2p stab.s2p
.endc
.end
