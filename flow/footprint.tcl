# Pins and dont-touch of golrin_ctrl, sourced by the floorplan step

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set die [$block getDieArea]
set die_width [ord::dbu_to_microns [$die dx]]
set die_height [ord::dbu_to_microns [$die dy]]

# drive cells
# Every net of a drive cell is kept too, so that no buffer lands on a switch
# control and the gated clock reaches its flops as drawn. Global connection
# skips a dont-touch instance, so the supplies are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set drive_cells {
  gate seq_en bias_and bias_nand clamp_inv fc_buf fc_inv byp_nor byp_buf lna_buf
  delay_drive bypass_inv delay_sense byp_ready ready_or ready_buf
}
foreach name $drive_cells {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    utl::error FLW 1 "drive cell $name is not in the synthesised netlist"
  }
  $inst setDoNotTouch 1
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [$net getSigType] == "SIGNAL" } {
      $net setDoNotTouch 1
    }
  }
}

# Metal2 track nearest to x
# The floorplan step sources this script inside a procedure, so the procedures
# below take what they need as arguments rather than as globals.
set tracks [[$block findTrackGrid [$tech findLayer Metal2]] getGridX]
proc nearest_track { tracks x } {
  set target [ord::microns_to_dbu $x]
  set best [lindex $tracks 0]
  foreach track $tracks {
    if { abs($track - $target) < abs($best - $target) } {
      set best $track
    }
  }
  return [ord::dbu_to_microns $best]
}

# Pins 0.3 um wide on neighbouring tracks would be 0.18 um apart, under the
# Metal2 spacing of 0.21 um, so each pin must lie two tracks or more east of the
# one before it.
proc place_edge_pins { tracks names xs y } {
  set pitch [ord::dbu_to_microns [expr { [lindex $tracks 1] - [lindex $tracks 0] }]]
  set previous -1e6
  foreach name $names x $xs {
    set track [nearest_track $tracks $x]
    if { $track - $previous < 2 * $pitch - 1e-6 } {
      utl::error FLW 2 "pin $name at $track um is too close to the pin west of it"
    }
    place_pin -pin_name $name -layer Metal2 -location [list $track $y] \
      -pin_size {0.3 1.0} -force_to_die_boundary
    set previous $track
  }
}

# north edge, facing the analog block
# These x positions are those of the analog block's control inputs, west to east.
# The flow stops if the die is made too narrow for them.
set north_pins {clamp_on fc_on bias_on bias_onb fc_onb byp_on lna_on byp_drive bypass_b byp_rc}
set north_x {5.47 7.22 8.10 13.47 14.35 18.30 19.90 30.30 83.70 89.73}
if { [lindex $north_x end] + 2.0 > $die_width } {
  utl::error FLW 3 "the die is $die_width um wide, too narrow for the analog block's pins"
}
place_edge_pins $tracks $north_pins $north_x $die_height

# south edge, to the SoC
set south_pins {en gain clk {fc_cycles[3]} {fc_cycles[2]} {fc_cycles[1]} {fc_cycles[0]} ready}
set south_x {}
set count [llength $south_pins]
for { set index 1 } { $index <= $count } { incr index } {
  lappend south_x [expr { $die_width * $index / ($count + 1) }]
}
place_edge_pins $tracks $south_pins $south_x 0

foreach bterm [$block getBTerms] {
  if { [$bterm getFirstPinPlacementStatus] == "NONE" } {
    utl::error FLW 4 "port [$bterm getName] has no pin"
  }
}
