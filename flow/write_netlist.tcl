# Every instance of the routed block, fill and antenna cells included
read_db $::env(ROUTED_ODB)
write_verilog $::env(ROUTED_NETLIST)
