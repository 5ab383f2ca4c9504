# ----------------------------------------------------------------------------
# report.tcl : routed sequencer timed at one corner
# ----------------------------------------------------------------------------
# One corner a session, because pclk is a generated clock whose latency would
# mix the corners. Reads REPORT_ODB, REPORT_LIB, REPORT_RCX, REPORT_SDC,
# REPORT_SPEF and REPORT_CORNER; with REPORT_ANTENNA set it also checks
# antennas.

read_db $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIB)

# ---- parasitics from the kit's corner rules -------------------------------------
define_process_corner -ext_model_index 0 $::env(REPORT_CORNER)
extract_parasitics -ext_model_file $::env(REPORT_RCX)
write_spef $::env(REPORT_SPEF)
read_spef $::env(REPORT_SPEF)

# ---- constraints ------------------------------------------------------------------
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# ---- figures ------------------------------------------------------------------------
# Worst slacks cover setup, recovery and max delay, or hold and removal.
puts "corner = $::env(REPORT_CORNER)"
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]

# latest edge of each sampling output after its launching clk edge
for {set bank 0} {$bank < 5} {incr bank} {
  for {set line 0} {$line < 6} {incr line} {
    set name "phase\[[expr {8 * $bank + $line}]\]"
    set path [find_timing_paths -to [get_ports $name] -path_delay max]
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    puts [format "arrival_ns %s = %.4f" $name $arrival]
  }
}

report_checks -path_delay max -group_path_count 2
report_checks -path_delay min -group_path_count 2

if { [info exists ::env(REPORT_ANTENNA)] } {
  check_antennas -report_file $::env(REPORT_ANTENNA)
}

puts "report complete"
