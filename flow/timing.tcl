# ------------------------------------------------------------------------------
# timing.tcl   routed block timed at one corner
# ------------------------------------------------------------------------------

# The corner comes in the environment, so that every run loads one Liberty
# view and one set of extraction rules and never mixes corners in a session.
set corner  $::env(TIMING_CORNER)
set report  $::env(TIMING_REPORT)

read_liberty $::env(TIMING_LIB)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef  $::env(TIMING_SPEF)

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# An endpoint left without a clock or a port delay would drop out of the
# worst slack unseen, so the run stops instead.
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked timing at $corner"
}

set out [open $report w]
puts $out "corner $corner"

# Fill, tap and decap cells have no signal pins, so they are not listed.
foreach cell [get_cells *] {
  if {[llength [get_pins -of_objects $cell]] > 0} {
    puts $out "cell [get_full_name $cell]"
  }
}
foreach register [all_registers -cells -edge_triggered] {
  puts $out "register [get_full_name $register]"
}
foreach gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *] {
  puts $out "clock_gate [get_full_name $gate]"
}
close $out

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_parasitic_annotation -report_unannotated >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
