# The clock gate drives the sequencer's eight flops straight, as the drive
# schematic has it. Its output net is dont-touch, and CTS stops on such a net
# rather than pass it by, so it is left out of the tree.
set_cts_config -skip_nets gclk
