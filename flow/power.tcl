# ------------------------------------------------------------------------------
# power.tcl   routed block power at typical, asleep and awake
# ------------------------------------------------------------------------------

set report $::env(POWER_REPORT)

read_liberty $::env(POWER_LIB)
read_db      $::env(POWER_ODB)
read_sdc     $::env(POWER_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $::env(POWER_RULES)
write_spef $::env(POWER_SPEF)
read_spef  $::env(POWER_SPEF)

# ------------------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------------------

set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
if {[llength $gates] != 1} {
  error "the netlist holds [llength $gates] clock gates, not one"
}
set enable [get_pins -of_objects $gates -filter "lib_pin_name == GATE"]

# ------------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------------

# Every input is held, and sleep is held high. The clock keeps its own
# activity. In sleep the gate's enable is held low, and OpenSTA gives the
# gated clock the clock's density times the enable's duty, which is zero,
# and carries that through the gated tree to every flop behind it. Awake, the
# enable is held high and the gated clock runs, as after done. The clk net
# itself (about 13 fF of wire and pins) is charged by the clock's own source,
# not by the logic's supply, so the report leaves it out.
set_power_activity -input -activity 0 -duty 0

set out [open $report w]
puts $out "clock_gate [get_full_name $gates]"
close $out

foreach {mode sleep_duty enable_duty} {asleep 1 0 awake 0 1} {
  set_power_activity -input_ports [get_ports sleep] -activity 0 -duty $sleep_duty
  set_power_activity -pins $enable -activity 0 -duty $enable_duty

  # Clock activity of every flop, which shows the gated ones idle
  set out [open $report a]
  puts $out "mode $mode"
  foreach register [all_registers -cells -edge_triggered] {
    set clock_pin [get_pins -of_objects $register -filter "is_clock"]
    set density [lindex [get_property $clock_pin activity] 0]
    puts $out "clock_activity [get_full_name $register] $density"
  }
  close $out
  report_power -digits 6 >> $report
}
