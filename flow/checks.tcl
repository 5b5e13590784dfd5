# Antenna and placement checks on the final layout
read_db $::env(RESULTS)/6_final.odb
set block [ord::get_db_block]

set antenna [check_antennas -report_file $::env(ANTENNA)]

# check_placement stops with DPL-0033 when it finds a fault, so the count is read from its markers.
if { [catch { check_placement -verbose } message] && $message ne "DPL-0033" } {
  error "check_placement: $message"
}
set category [$block findMarkerCategory DPL]
set placement [expr { $category eq "NULL" ? 0 : [$category getMarkerCount] }]
if { $message eq "DPL-0033" && $placement == 0 } {
  error "check_placement failed without a marker"
}

set report [open $::env(REPORT) w]
puts $report "antenna_violations = $antenna"
puts $report "placement_violations = $placement"
close $report
