# one library corner in the session, so that pclk's latency up to its divider is that corner's
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
source [file join [file dirname [file normalize [info script]]] report_parse.tcl]
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
set_propagated_clock [all_clocks]

# OpenSTA's with_output_to_variable swallows errors, so a report is captured here and an error in it
# stops the script
proc captured {body} {
  sta::redirect_string_begin
  set code [catch {uplevel 1 $body} result options]
  set text [sta::redirect_string_end]
  if {$code == 1} { return -options $options $result }
  return $text
}

set paths [open $::env(FLOW_PATHS) w]
set figures [open $::env(FLOW_REPORT) w]
puts $figures "corner $::env(FLOW_CORNER)"
puts $figures "liberty [file tail $::env(FLOW_LIBERTY)]"
puts $figures "rcx_rules [file tail $::env(FLOW_RCX_RULES)]"

# check_setup with every check on, its findings counted from its own text
set text [captured { set clean [check_setup -verbose] }]
puts $paths "check_setup:\n$text"
dict for {key count} [check_setup_counts $text $clean] { puts $figures "$key $count" }

# loaded nets that the extraction left without parasitics, whole or in part; a driver whose net
# has no load (an unused input, a tie cell's other output, a clock tree's dummy load) is left out
set block [ord::get_db_block]
proc loads {net} {
  set count 0
  foreach term [$net getITerms] { if {[$term getIoType] in {INPUT INOUT}} { incr count } }
  foreach term [$net getBTerms] { if {[$term getIoType] in {OUTPUT INOUT}} { incr count } }
  return $count
}
set text [captured { report_parasitic_annotation -report_unannotated }]
puts $paths $text
set unannotated 0
foreach name [unannotated_drivers $text] {
  set term [$block findITerm $name]
  if {$term eq "NULL"} { set term [$block findBTerm $name] }
  if {$term eq "NULL"} { error "report_parasitic_annotation names $name, which is no pin or port" }
  set net [$term getNet]
  if {$net ne "NULL" && [loads $net] > 0} {
    puts $paths "unannotated and loaded: $name"
    incr unannotated
  }
}
puts $figures "unannotated_nets $unannotated"

# instances with a supply pin on no net
set unpowered 0
foreach instance [$block getInsts] {
  foreach term [$instance getITerms] {
    if {[$term getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} {
      puts $paths "unpowered: [$instance getName] [[$term getMTerm] getName]"
      incr unpowered
      break
    }
  }
}
puts $figures "unpowered_instances $unpowered"

# paths: the worst of each group with the worst of all first, then the worst few of each group
puts $paths [captured {
  report_checks -path_delay max -sort_by_slack -format full_clock_expanded
  report_checks -path_delay min -sort_by_slack -format full_clock_expanded
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
}]

# the fanout count crashes OpenSTA unless a check of the limits has run before it
puts $paths [captured {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}]

puts $figures "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $figures "max_slew_violations [sta::max_slew_violation_count]"
puts $figures "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $figures "max_fanout_violations [sta::max_fanout_violation_count]"
puts $figures "antenna_violations [check_antennas -report_file $::env(FLOW_PATHS).antenna]"

# size of the block
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set units [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $units / $units}]
puts $figures "cells $cells"
puts $figures "core_area_um2 [format %.1f $core_area]"
puts $figures "utilisation_pct [format %.1f [expr {100.0 * $cell_area / $units / $units / $core_area}]]"

# Power in lock, with OpenSTA's default activity: clk_cnt runs at 250 MHz there, not at the band
# search's highest rate that the timing above takes, so its clock is made again at 4.0 ns first.
create_clock -name clk_cnt -period 4.0 [get_ports clk_cnt]
set_propagated_clock [get_clocks clk_cnt]
foreach {clock period} {clk_ref 8.0 pclk 16.0 clk_cnt 4.0} {
  set found [sta::time_sta_ui [[sta::find_clock $clock] period]]
  if {abs($found - $period) > 1e-6} { error "power: clock $clock has a period of $found ns, not $period" }
}
set text [captured { report_power }]
puts $paths $text
lassign [power_total $text] internal switching leakage total
puts $figures "power_mw [format %.4f [expr {1e3 * $total}]]"
puts $figures "leakage_power_uw [format %.3f [expr {1e6 * $leakage}]]"

close $paths
close $figures
