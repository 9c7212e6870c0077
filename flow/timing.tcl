# Routed design at one corner: slack, antennas and size

proc figure {name value} {
  puts [format "%s = %s" $name $value]
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(FLOW_SDC)
sta::set_recovery_removal_checks_enabled 1

# Slack
# An unconstrained design reports an infinite slack, which must not pass for a figure.
set corner $::env(FLOW_CORNER)
foreach {side name} {max setup min hold} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} {
    error "no constrained $name path at $corner"
  }
  figure ${name}_slack_${corner}_ns [format %.3f $slack]
}

# Antennas and size
figure antenna_violations [check_antennas]
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
figure cells $cells
figure area_um2 [format %.1f $area]
