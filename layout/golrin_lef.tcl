# LEF abstract of golrin_macro from its GDS, by Magic
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/golrin_lef.tcl
# with LEF_GDS and LEF_OUT set.

# The kit's cells keep their own layers only when read as read-only.
gds readonly true
gds read $::env(LEF_GDS)
load golrin_macro
select top cell
port makeall

# pin classes
foreach name {en gain clk fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 ibias rfin} {
    port $name class input
}
foreach name {ready rfout} {
    port $name class output
}
foreach name {tap base emit drain} {
    port $name class inout
}
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

# Everything but the pins becomes an obstruction.
lef write $::env(LEF_OUT) -hide
quit -noprompt
