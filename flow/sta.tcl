# ----------------------------------------------------------------------------
# sta.tcl    Routed sequencer timed at one Liberty corner
# ----------------------------------------------------------------------------

foreach name {LIBERTY ODB SDC SPEF CORNER FIGURES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# An unconstrained design reports an infinite slack, which must not pass.
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path, worst slack $slack"
  }
}

set antennas [check_antennas]

set figures [open $::env(FIGURES) w]
puts $figures "corner                  $::env(CORNER)"
puts $figures [format "setup_slack_ns          %.4f" $setup]
puts $figures [format "hold_slack_ns           %.4f" $hold]
puts $figures "max_slew_violations     [sta::max_slew_violation_count]"
puts $figures "max_cap_violations      [sta::max_capacitance_violation_count]"
puts $figures "max_fanout_violations   [sta::max_fanout_violation_count]"
puts $figures "antenna_violations      $antennas"
close $figures
