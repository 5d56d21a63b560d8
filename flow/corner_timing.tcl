# Routed timing at each corner

source $::env(SCRIPTS_DIR)/util.tcl

# Load the routed design with its extracted parasitics
foreach file {6_final.odb 6_final.spef} {
  if { ![file exists $::env(RESULTS_DIR)/$file] } {
    error "missing $::env(RESULTS_DIR)/$file"
  }
}
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TRIM_CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Write the worst slacks and the paths behind them
set summary [open $::env(REPORTS_DIR)/7_corner_slack.txt w]
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set slack [sta::worst_slack -$path_delay -scene $corner]
    if { abs($slack) > 1e6 } {
      error "no constrained $check path at the $corner corner"
    }
    puts $summary [format "%s %s %.4f" $check $corner $slack]
  }
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew capacitance input_pin} -digits 4 > $::env(REPORTS_DIR)/7_${corner}_checks.rpt
}
close $summary
