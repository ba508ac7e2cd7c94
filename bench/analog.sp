* golrin_analog alone: S21 at 2.44 GHz in high gain, with its three coils
.include ../cells/golrin_analog.spice
.include ../cells/golrin_coil.spice
.include iref.spice

* supply and reference
vvdd vdd 0 {vdd}
xref_en ref_en vdd 0 sg13g2_tiehi
xref vdd 0 ref_en ibias bench_iref

* controls held as the drive leaves them once released, high gain
xbias_on bias_on vdd 0 sg13g2_tiehi
xbias_onb bias_onb vdd 0 sg13g2_tielo
xfc_on fc_on vdd 0 sg13g2_tielo
xfc_onb fc_onb vdd 0 sg13g2_tiehi
xclamp_on clamp_on vdd 0 sg13g2_tielo
xbyp_on byp_on vdd 0 sg13g2_tielo
xlna_on lna_on vdd 0 sg13g2_tiehi
xbyp_drive byp_drive vdd 0 sg13g2_tielo
xbypass_b bypass_b vdd 0 sg13g2_tiehi

xdut vdd 0 rfin rfout ibias tap base emit drain bias_on bias_onb fc_on fc_onb clamp_on
+ byp_on lna_on byp_drive byp_rc bypass_b golrin_analog

* coils at the pins, as at the top level
xl1 tap base golrin_coil l=3.4n
xl2 emit 0 golrin_coil l=0.33n
xl3 vdd drain golrin_coil l=1.14n

* RF ports
vport1 port1 0 dc 0 ac 1 portnum=1 z0=50
rsource port1 rfin 1u
rload rfout port2 1u
vport2 port2 0 dc 0 ac 0 portnum=2 z0=50

.control
op
let ic_ma = 1000*i(l.xl3.l1)
echo "ic_ma = $&ic_ma"

sp lin 61 2.3e9 2.6e9
let s21 = db(s_2_1)
meas sp s21_db find s21 at=2.44e9
.endc
.end
