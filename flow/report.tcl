set work $::env(FLOW_WORK)
set flow_dir [file dirname [file normalize [info script]]]
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $work/results/sky130hd/osc_counter/base
set reports $work/reports/sky130hd/osc_counter/base
set logs $work/logs/sky130hd/osc_counter/base

source $flow_dir/violations.tcl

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
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $flow_dir/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Both clocks must end a timed path at each corner, so a lost clock or constraint is an error,
# not a larger slack.
set setup_ns {}
set hold_ns {}
foreach corner {slow fast} {
  foreach delay {max min} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 1 -sort_by_slack]
    set worst 1e9
    set clocks {}
    foreach path $paths {
      set worst [expr {min($worst, 1e9 * [$path slack])}]
      lappend clocks [get_name [$path target_clk]]
    }
    foreach clock {clk osc} {
      if { $clock ni $clocks } {
        fail "no $delay path to a register of $clock at $corner"
      }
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
if { [catch {route_violations $reports/5_route_drc.rpt $logs/5_2_route.log} violations] } {
  fail $violations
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
