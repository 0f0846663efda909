# ---------------------------------------------------------------------------
# final_check.tcl  slack or layout counts of the routed trim_sar
# ---------------------------------------------------------------------------

# Run by the stock flow's 'run' target, so its paths and lists are set. One
# corner is loaded in each session, as sign-off times them.
set check $::env(FLOWRUN_CHECK)
set final $::env(RESULTS_DIR)/6_final

# ---------------------------------------------------------------------------
# Timing at one corner
# ---------------------------------------------------------------------------

if {$check in $::env(CORNERS)} {
  foreach library $::env([string toupper $check]_LIB_FILES) {
    read_liberty $library
  }
  read_db $final.odb

  # The SPEF is read before the SDC, so that the port budgets see the routed
  # tree, and again after it, because a later set_load is timed wrongly until
  # the SPEF is read once more.
  read_spef $final.spef
  set ::clock_tree_built 1
  read_sdc $::env(TRIM_SAR_SDC)
  read_spef $final.spef
  write_sdc -no_timestamp $::env(REPORTS_DIR)/flowrun_$check.sdc

  puts "flowrun corner $check"
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4

  # The counts below crash OpenSTA unless a limit report has run first.
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "flowrun max slew violations [sta::max_slew_violation_count]"
  puts "flowrun max capacitance violations [sta::max_capacitance_violation_count]"
  puts "flowrun max fanout violations [sta::max_fanout_violation_count]"

  puts "flowrun check_setup"
  check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
    -unconstrained_endpoints -loops -generated_clocks
  puts "flowrun check_setup end"

  report_checks -path_delay max -format full_clock_expanded -digits 4
  report_checks -path_delay min -format full_clock_expanded -digits 4
  puts "flowrun done"
  exit
}

# ---------------------------------------------------------------------------
# Routed layout
# ---------------------------------------------------------------------------

if {$check eq "layout"} {
  read_db $final.odb
  puts "flowrun layout"
  check_antennas -report_file $::env(REPORTS_DIR)/flowrun_antennas.log

  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
      puts "flowrun unrouted net [$net getName]"
      incr unrouted
    }
  }
  puts "flowrun unrouted nets $unrouted"
  puts "flowrun done"
  exit
}

error "FLOWRUN_CHECK must be layout or one of the corners $::env(CORNERS), not $check"
