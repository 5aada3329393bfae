set work $::env(FLOW_WORK)
set flow_dir [file dirname [file normalize [info script]]]
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $work/results/sky130hd/osc_counter/base
set reports $work/reports/sky130hd/osc_counter/base
set logs $work/logs/sky130hd/osc_counter/base

proc fail {message} {
  puts "error: $message"
  exit 1
}

foreach file [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt $logs/5_2_route.log] {
  if { ![file exists $file] } {
    fail "missing $file"
  }
}

# TIMING
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $flow_dir/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every path group must report, so a missing clock or constraint shows as an error, not a pass.
set setup_ns {}
set hold_ns {}
foreach corner {slow fast} {
  foreach delay {max min} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 1 -sort_by_slack]
    if { [llength $paths] < 2 } {
      fail "only [llength $paths] path groups at $corner $delay"
    }
    set worst 1e9
    foreach path $paths {
      set worst [expr {min($worst, 1e9 * [$path slack])}]
    }
    puts [format "%s_slack_%s_ns = %.3f" [expr {$delay == "max" ? "setup" : "hold"}] $corner $worst]
    if { $delay == "max" } {
      lappend setup_ns $worst
    } else {
      lappend hold_ns $worst
    }
  }
  report_checks -scenes $corner -path_delay min_max -group_path_count 3 -format end
}
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_ns]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_ns]]

# ROUTING
# The report lists one entry a violation, headed by its type. The router's log gives the count of
# its last pass, and the two must agree.
set violations 0
set report [open $reports/5_route_drc.rpt]
foreach line [split [read $report] "\n"] {
  if { [regexp {^violation type:} $line] } {
    incr violations
  } elseif { [string trim $line] ne "" && ![regexp {^\s+(srcs|bbox|congestion information):?} $line] } {
    fail "unparsed line in 5_route_drc.rpt: $line"
  }
}
close $report

set log [open $logs/5_2_route.log]
set logged {}
foreach line [split [read $log] "\n"] {
  if { [regexp {Completing 100% with ([0-9]+) violations} $line -> count]
       || [regexp {Number of violations = ([0-9]+)} $line -> count] } {
    set logged $count
  }
}
close $log
if { $logged eq "" } {
  fail "no violation count in 5_2_route.log"
}
if { $logged != $violations } {
  fail "5_route_drc.rpt lists $violations violations and the router logged $logged"
}
puts "route_violations = $violations"

# CELLS
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] eq "CORE" && ![regexp {decap|fill|tap} [$master getName]] } {
    incr cells
  }
}
puts "cells = $cells"
