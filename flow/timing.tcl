foreach library $::env(OVERTIA_LIBS) {
  read_liberty $library
}
read_db $::env(OVERTIA_ODB)

# routed design, one corner to a session
# Its parasitics come before the constraints, whose port budgets are measured on the built tree.
if {$::env(OVERTIA_STAGE) eq "routed"} {
  read_spef $::env(OVERTIA_SPEF)
  set ::clock_tree_built 1
}
read_sdc $::env(OVERTIA_SDC)
if {$::env(OVERTIA_STAGE) eq "routed"} {
  set_propagated_clock [all_clocks]
}

set_cmd_units -time ns

puts "begin libraries"
foreach library [get_libs *] {
  puts "library [get_name $library] [get_property $library filename]"
}
puts "end libraries"

puts "begin clocks"
foreach clock [all_clocks] {
  set sources [lsort [get_full_name [get_property $clock sources]]]
  puts "clock [get_name $clock] [get_property $clock period] [join $sources ,]"
}
puts "end clocks"

puts "begin checks"
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -multiple_clock -loops \
  -generated_clocks
puts "end checks"

if {$::env(OVERTIA_STAGE) ne "routed"} {
  exit
}

# parasitics
# The tree builder's dummy loads drive no net and so have no parasitics. The reader takes every driver without
# parasitics to be one of these dangling outputs only when the counts agree.
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
set dangling 0
foreach instance [[ord::get_db_block] getInsts] {
  foreach term [$instance getITerms] {
    if {[$term isOutputSignal] && [$term getNet] eq "NULL"} {
      incr dangling
    }
  }
}
puts "begin parasitics"
foreach line [split [string trim $annotation] "\n"] {
  if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers?\.$} $line -> count kind]} {
    puts "[string map {" " _} $kind] $count"
  } else {
    puts $line
  }
}
puts "dangling $dangling"
puts "end parasitics"

puts "begin slack"
foreach {check side} {setup max hold min} {
  foreach path [find_timing_paths -path_delay $side -group_path_count 1 -endpoint_path_count 1] {
    puts "path $check [get_property $path slack] [get_full_name [get_property $path endpoint_clock]]\
      [get_full_name [get_property $path endpoint]]"
  }
  puts "worst $check [format %.6f [expr {[sta::worst_slack_cmd $side] * 1e9}]]"
}
puts "end slack"

# derate
# The derate is measured, not read from the constraints: the worst register-to-register path is timed again
# without it, through the same pins to the same edge at its end, and the ratio of the two arrival spans is the
# derate applied.
proc span {side from to {edge ""} {through {}}} {
  set arguments [list -path_delay $side -from $from]
  foreach pin $through {
    lappend arguments -through $pin
  }
  if {$edge eq ""} {
    lappend arguments -to $to
  } else {
    lappend arguments -${edge}_to $to
  }
  set path [lindex [find_timing_paths {*}$arguments] 0]
  if {$path eq ""} {
    return {}
  }
  set start [get_full_name [get_property $path startpoint]]
  set points [get_property $path points]
  set pins {}
  foreach point $points {
    lappend pins [get_full_name [get_property $point pin]]
  }
  set first [expr {[lsearch -exact $pins $start] + 1}]
  set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
  return [list $start [get_full_name [get_property $path endpoint]] $delay [lrange $pins $first end-1]]
}

# Spans are taken in ps to six places, because the worst path can be a reset path of about 15 ps, whose
# arrivals to 1 fs would leave the ratio 0.01% off.
set_cmd_units -time ps -digits 6
set measured {}
foreach side {max min} {
  lassign [span $side [all_registers -clock_pins] [all_registers -data_pins]] start end
  foreach edge {rise fall} {
    set derated [span $side $start $end $edge]
    if {$derated ne ""} {
      lappend measured [list $side $edge $derated]
    }
  }
}
unset_timing_derate

puts "begin derate"
foreach entry $measured {
  lassign $entry side edge derated
  lassign $derated start end delay pins
  set plain [span $side $start $end $edge $pins]
  set name [expr {$side eq "max" ? "late" : "early"}]
  if {$plain eq ""} {
    puts "error $name path from $start to $end ($edge) not found without the derate"
  } else {
    puts "$name $delay [lindex $plain 2] $end"
  }
}
puts "end derate"
