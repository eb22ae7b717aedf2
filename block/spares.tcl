# Spare gates, their ties, the port diodes and the constant outputs of the
# pinch block.
# The spares and their ties are made here, after synthesis and dead-logic
# removal, and marked dont_touch, because an output that drives nothing would
# be removed. global_connect skips dont_touch cells, so their supply pins are
# joined here.

source [file join [file dirname [info script]] pinch.tcl]

set block [ord::get_db_block]
set spare_count $::env(PINCH_SPARES)

proc pinch_supply { name type } {
  set net [[ord::get_db_block] findNet $name]
  if { $net == "NULL" } {
    set net [odb::dbNet_create [ord::get_db_block] $name]
    $net setSpecial
    $net setSigType $type
  }
  return $net
}

set vdd [pinch_supply VDD POWER]
set vss [pinch_supply VSS GROUND]

# SPARE GATES
# Each spare has its own tie-lo on A and B and tie-hi on C, so Y rests high.
for { set i 0 } { $i < $spare_count } { incr i } {
  set spare [pinch_instance SPARE_$i pinch_spare_1]
  set tielo [pinch_instance SPARE_TIELO_$i pinch_tielo_1]
  set tiehi [pinch_instance SPARE_TIEHI_$i pinch_tiehi_1]
  set low [odb::dbNet_create $block spare_low_$i]
  set high [odb::dbNet_create $block spare_high_$i]
  set out [odb::dbNet_create $block spare_y_$i]
  pinch_connect $tielo L_LO $low
  pinch_connect $spare A $low
  pinch_connect $spare B $low
  pinch_connect $tiehi L_HI $high
  pinch_connect $spare C $high
  pinch_connect $spare Y $out
  foreach inst [list $spare $tielo $tiehi] {
    pinch_connect $inst VDD $vdd
    pinch_connect $inst VSS $vss
    set_dont_touch [get_cells [$inst getName]]
  }
  foreach net [list $low $high $out] {
    set_dont_touch [get_nets [$net getName]]
  }
}

# PORT DIODES
# The clock port gets its diode after clock tree synthesis (clock_diode.tcl),
# because the tree builder moves every load of the clock net and fails on a
# dont_touch one.
set clock_ports {}
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    lappend clock_ports [get_full_name $source]
  }
}
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] != "INPUT" || [$bterm getName] in $clock_ports } {
    continue
  }
  pinch_port_diode $bterm $vdd $vss
}

# CONSTANT OUTPUTS
# Synthesis drives a constant output port from a tie cell through a buffer.
# remove_buffers at global placement would join the tie to the port, and
# buffer_ports skips a constant net, so the tie would drive no gate inside
# the block. Keep each cell between a tie and an output port as dont_touch,
# with its supply pins joined here.
set tie_masters [list [lindex $::env(TIEHI_CELL_AND_PORT) 0] [lindex $::env(TIELO_CELL_AND_PORT) 0]]

proc pinch_tie_driven { net masters } {
  foreach iterm [$net getITerms] {
    if { [[[$iterm getInst] getMaster] getName] in $masters } {
      return 1
    }
  }
  return 0
}

foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" } {
    continue
  }
  foreach iterm [[$bterm getNet] getITerms] {
    set inst [$iterm getInst]
    foreach input [$inst getITerms] {
      set input_net [$input getNet]
      if { [$input isInputSignal] && $input_net != "NULL" && [pinch_tie_driven $input_net $tie_masters] } {
        pinch_connect $inst VDD $vdd
        pinch_connect $inst VSS $vss
        set_dont_touch [get_cells [$inst getName]]
        set_dont_touch [get_nets [$input_net getName]]
      }
    }
  }
}
