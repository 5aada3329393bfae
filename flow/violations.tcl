# The detailed router's report lists one entry a violation, headed by its type, and its log gives
# the count of each pass. Both are read, and they must agree.
proc route_violations {report_file log_file} {
  foreach file [list $report_file $log_file] {
    if { ![file exists $file] } {
      error "missing $file"
    }
  }

  set violations 0
  set report [open $report_file]
  set lines [split [read $report] "\n"]
  close $report
  foreach line $lines {
    if { [regexp {^violation type:} $line] } {
      incr violations
    } elseif { [string trim $line] ne "" && ![regexp {^\s+(srcs|bbox|congestion information)} $line] } {
      error "unparsed line in [file tail $report_file]: $line"
    }
  }

  set logged {}
  set log [open $log_file]
  set lines [split [read $log] "\n"]
  close $log
  foreach line $lines {
    if { [regexp {Completing 100% with ([0-9]+) violations} $line -> count]
         || [regexp {Number of violations = ([0-9]+)} $line -> count] } {
      set logged $count
    }
  }
  if { $logged eq "" } {
    error "no violation count in [file tail $log_file]"
  }
  if { $logged != $violations } {
    error "[file tail $report_file] lists $violations violations and the router logged $logged"
  }
  return $violations
}
