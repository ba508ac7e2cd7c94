* golrin_input with a wire load slipped from the tap onto emit
.subckt golrin_input rfin base emit vss
xc1 rfin tap cap_cmim w=89.5u l=89.5u
xl1 tap base golrin_coil l=3.4n
xl2 emit vss golrin_coil l=0.34n
xw_rfin rfin vss cparasitic c=30f
xw_tap tap emit cparasitic c=10f
.ends golrin_input
