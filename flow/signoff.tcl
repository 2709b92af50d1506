# DESIGN AT ONE CORNER
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set corner $::env(CORNER)
set figures $::env(FIGURES)

proc write_counts {file counts} {
  set out [open $file w]
  foreach {name count} $counts {
    puts $out "$name $count"
  }
  close $out
}

# TIMING AND ELECTRICAL LIMITS
if {$corner in {slow fast}} {
  report_worst_slack -max -digits 4 > $figures/$corner.slack
  report_worst_slack -min -digits 4 >> $figures/$corner.slack
  report_checks -path_delay min_max -format full_clock_expanded > $figures/$corner.paths
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $figures/$corner.violators
  write_counts $figures/$corner.checks [list \
    max_slew [sta::max_slew_violation_count] \
    max_capacitance [sta::max_capacitance_violation_count] \
    max_fanout [sta::max_fanout_violation_count]]
}

# POWER AND LAYOUT
# Inputs toggle 0.1 times a clock period with a duty of 0.5, and OpenSTA carries
# that activity through the logic. The clock runs at its full rate.
if {$corner eq "typical"} {
  set_power_activity -input -activity 0.1 -duty 0.5
  report_power -digits 6 > $figures/typical.power
  drt::check_drc -output_file $figures/drc.rpt
  write_counts $figures/typical.checks [list \
    antenna_nets [check_antennas -report_file $figures/antenna.rpt]]
}
