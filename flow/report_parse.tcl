# plain Tcl only, so that pytest can run these readers under tclsh on recorded reports

# check_setup -verbose findings by kind; clean is check_setup's own result
proc check_setup_counts {text clean} {
  set counts [dict create unclocked_registers 0 unconstrained_endpoints 0 other_constraint_warnings 0]
  set findings 0
  set key ""
  foreach line [split $text "\n"] {
    if {[regexp {^Warning: There (?:is|are) (\d+) (.+)\.$} $line -> count what]} {
      if {$key ne ""} { check_setup_items $key $listed $stated }
      if {[regexp {^unclocked register/latch pins?$} $what]} {
        set key unclocked_registers
      } elseif {[regexp {^unconstrained endpoints?$} $what]} {
        set key unconstrained_endpoints
      } elseif {[regexp {^(?:input ports? missing set_input_delay|output ports? missing set_output_delay|register/latch pins? with multiple clocks|generated clocks? not connected to a clock source)$} $what]} {
        set key other_constraint_warnings
      } elseif {[regexp {^combinational loops? in the design$} $what]} {
        # the items of a loop are its pins, not loops
        set key loops
      } else {
        error "check_setup finding not understood: $line"
      }
      dict incr counts [expr {$key eq "loops" ? "other_constraint_warnings" : $key}] $count
      set stated $count
      set listed 0
      incr findings
    } elseif {[regexp {^  \S} $line] && $key ne ""} {
      incr listed
    } elseif {[string trim $line] ne ""} {
      error "check_setup line not understood: $line"
    }
  }
  if {$key ne ""} { check_setup_items $key $listed $stated }
  if {$clean ne "1" && $clean ne "0"} {
    error "check_setup returned '$clean'"
  }
  if {$clean && $findings} {
    error "check_setup returned clean with $findings findings"
  }
  if {!$clean && !$findings} {
    error "check_setup found something but printed no finding"
  }
  return $counts
}

proc check_setup_items {key listed stated} {
  if {$key ne "loops" && $listed != $stated} {
    error "check_setup counts $stated for $key but lists $listed"
  }
}

# drivers listed by report_parasitic_annotation -report_unannotated, whole and partial
proc unannotated_drivers {text} {
  set names {}
  set kind ""
  foreach line [split $text "\n"] {
    if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
      if {[info exists stated($kind)]} { error "report_parasitic_annotation counts $kind drivers twice" }
      set stated($kind) $count
      set listed($kind) 0
    } elseif {[regexp {^ (\S+)$} $line -> name] && $kind ne ""} {
      incr listed($kind)
      lappend names $name
    } elseif {[string trim $line] ne ""} {
      error "report_parasitic_annotation line not understood: $line"
    }
  }
  foreach kind {unannotated "partially unannotated"} {
    if {![info exists stated($kind)]} {
      error "report_parasitic_annotation gave no count of $kind drivers"
    }
    if {$listed($kind) != $stated($kind)} {
      error "report_parasitic_annotation counts $stated($kind) $kind drivers but lists $listed($kind)"
    }
  }
  return $names
}

# total power in W from report_power
proc power_total {text} {
  if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$} $text -> internal switching leakage total]} {
    error "report_power gave no total"
  }
  foreach value [list $internal $switching $leakage $total] {
    if {![string is double -strict $value] || $value < 0} {
      error "report_power total '$value' is not a power"
    }
  }
  if {abs($internal + $switching + $leakage - $total) > 0.02 * $total} {
    error "report_power's total $total is not the sum of its parts"
  }
  return [list $internal $switching $leakage $total]
}
