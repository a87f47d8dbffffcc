# Routed controller at one Liberty corner, with parasitics from that corner's RC rules
set corner $::env(GROCA_CORNER)
set out $::env(GROCA_OUT)

read_liberty $::env(GROCA_LIBERTY)
read_db $::env(GROCA_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(GROCA_RC_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

set ::clock_tree_built 1
source $::env(GROCA_SDC)

# A load set after the parasitics is timed wrongly until they are read again. The SDC
# carries the 5 % derate.
read_spef $out/$corner.spef

# Reports for the log, and a stop on any unclocked register or unconstrained port
if {![check_setup -verbose]} {
  error "check_setup found unclocked or unconstrained paths"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/${corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/${corner}_electrical.rpt

# Figures, in ns as the Liberty gives them. With no path timed the slack is
# near 1e39, which must not pass for a figure.
proc worst {side} {
  set slack [sta::worst_slack $side]
  if {abs($slack) > 1e6} {
    error "no path timed for [string range $side 1 end]"
  }
  return [format %.4f $slack]
}
set figures [open $out/$corner.figures w]
puts $figures "setup_slack_ns = [worst -max]"
puts $figures "hold_slack_ns = [worst -min]"
if {$::env(GROCA_ANTENNAS)} {
  puts $figures "antenna_nets = [check_antennas -report_file $out/antennas.rpt]"
}
close $figures
