# Routed controller's timing at one corner, in OpenSTA
set results $::env(RESULTS)

# Every connected driver has to carry the routed parasitics. The clock tree's dummy loads drive no net.
proc check_annotation {} {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set annotation [sta::redirect_string_end]

  set lines [split [string trim $annotation "\n"] "\n"]
  if { ![regexp {^Found (\d+) unannotated drivers\.$} [lindex $lines 0] -> count]
       || [lindex $lines end] ne "Found 0 partially unannotated drivers."
       || [llength $lines] != $count + 2 } {
    error "unexpected parasitic annotation report:\n$annotation"
  }
  foreach line [lrange $lines 1 end-1] {
    set driver [string trim $line]
    if { [string first / $driver] < 0 || [[get_pins $driver] net] ne "NULL" } {
      error "no parasitics on the net of $driver"
    }
  }
}

foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_verilog $results/6_final.v
link_design tac

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef
check_annotation

if { ![check_setup -verbose] } {
  error "check_setup found unclocked, unconstrained or looped timing"
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no constrained path at the $::env(CORNER) corner"
}

# paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(PATHS)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $::env(PATHS)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(PATHS)

set report [open $::env(REPORT) w]
puts $report [format "setup_slack_ns = %.4f" $setup]
puts $report [format "hold_slack_ns = %.4f" $hold]
close $report
