# Routed logic timing at one corner

set corner $::env(NUMIRA_CORNER)
set results $::env(NUMIRA_RESULTS)

read_liberty $::env(NUMIRA_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(NUMIRA_SDC)

# Print figures and stop on a missing one
proc figure {name value} {
  puts [format "%s = %.4f" $name $value]
}

proc fail {message} {
  puts "error: $message"
  exit 1
}

# Report anything left unconstrained
check_setup -verbose

# Report the worst slacks
figure setup_slack_ns [worst_slack -max]
figure hold_slack_ns [worst_slack -min]
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max
report_checks -path_delay min

# Look up rising arrivals in ns, and the pins on the path to them
proc rise_time {pin side} {
  sta::find_timing
  set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise $side]
  if {$path eq "NULL"} {
    return ""
  }
  return [expr {[$path arrival] * 1e9}]
}

proc arrival {pin side} {
  set time [rise_time $pin $side]
  if {$time eq ""} {
    fail "no $side arrival at [get_full_name $pin]"
  }
  return $time
}

proc path_names {pin} {
  set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise max]
  if {$path eq "NULL"} {
    return {}
  }
  return [lmap step [$path pins] {get_full_name $step}]
}

# Find the gate that compares each pulse with its delayed copy
proc window_pins {side} {
  set last [get_pins lock_detect.${side}_window.second_stage/X]
  set loads [get_pins -of_objects [get_nets -of_objects $last] -filter "direction == input"]
  if {[llength $loads] != 1} {
    fail "the $side chain drives [llength $loads] pins, not only the comparing gate"
  }
  set delayed [lindex $loads 0]
  set gate [get_cells -of_objects $delayed]
  set direct {}
  foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[get_full_name $pin] eq [get_full_name $delayed]} continue
    set names [path_names $pin]
    if {"${side}_sense" in $names && [get_full_name $last] ni $names} {
      lappend direct $pin
    }
  }
  if {[llength $direct] != 1} {
    fail "found [llength $direct] direct ${side}_sense pins on [get_full_name $gate]"
  }
  puts "$side window: [get_full_name $delayed] against [get_full_name [lindex $direct 0]]\
    ([get_property $gate ref_name])"
  return [list $delayed [lindex $direct 0]]
}

# Time the window of a rising pulse as the delayed copy's arrival less the direct one's
# The long end takes the chain late and the direct path early, the short end the reverse.
foreach side {up dn} {
  lassign [window_pins $side] delayed direct
  set delayed_pin($side) $delayed
  set long($side) [expr {[arrival $delayed max] - [arrival $direct min]}]
  set short($side) [expr {[arrival $delayed min] - [arrival $direct max]}]
  figure window_${side}_long_ns $long($side)
  figure window_${side}_short_ns $short($side)
}

# Write the window that the corner's limit judges, for the model
# Slow takes the long end, fast the short end, typical the middle.
set window_file $::env(NUMIRA_WINDOW_OUT)
set out [open $window_file w]
foreach side {up dn} {
  switch $corner {
    slow {set chosen($side) $long($side)}
    fast {set chosen($side) $short($side)}
    default {set chosen($side) [expr {($long($side) + $short($side)) / 2}]}
  }
}
puts $out [format "%-8s %.4f %.4f" $corner $chosen(up) $chosen(dn)]
close $out

# Report the sense loads that the PFD drives
report_net -digits 5 up_sense
report_net -digits 5 dn_sense

# Count cells and area, without taps and fill
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set microns [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cells = $cells"
figure area_um2 [expr {$area / $microns / $microns}]

# Find the net with the longest wire delay
# The chain's own wires are too short to show a derate, so the wire part is measured there.
set longest 0.0
foreach net [get_nets *] {
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $drivers] != 1} continue
  set start [rise_time [lindex $drivers 0] max]
  if {$start eq ""} continue
  foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
    set end [rise_time $load max]
    if {$end ne "" && $end - $start > $longest} {
      set longest [expr {$end - $start}]
      set wire [list [lindex $drivers 0] $load]
    }
  }
}
if {![info exists wire]} {
  fail "no net with a wire delay to measure the derate on"
}

# Measure the derate on a delay cell and on that wire against the same arcs without it
set cell [list [get_pins lock_detect.up_window.first_stage/A] [get_pins lock_detect.up_window.first_stage/X]]
proc span {pins side} {
  lassign $pins from to
  return [expr {[arrival $to $side] - [arrival $from $side]}]
}

foreach part {cell wire} {
  set late($part) [span [set $part] max]
  set early($part) [span [set $part] min]
}
unset_timing_derate
set percents {}
foreach part {cell wire} {
  set nominal_late [span [set $part] max]
  set nominal_early [span [set $part] min]
  puts [format "%s %s to %s: %.5f ns without derate" $part \
    [get_full_name [lindex [set $part] 0]] [get_full_name [lindex [set $part] 1]] $nominal_late]
  lappend percents [expr {100 * ($late($part) / $nominal_late - 1)}]
  lappend percents [expr {100 * (1 - $early($part) / $nominal_early)}]
}
puts "derate (cell late, cell early, wire late, wire early): [lmap percent $percents {format %.3f $percent}] %"
puts [format "derate_pct = %.2f" [tcl::mathfunc::min {*}$percents]]
