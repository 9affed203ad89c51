# Sign-off timing of the routed column_seq at one Liberty corner, run by flow/run_flow.sh:
#   openroad -exit -no_init -threads 1 flow/sta_corner.tcl  (env: RESULTS, CORNER, LIB)
# One corner loaded at a time: the flow's final database and netlist, the SDC that the flow
# carried to the end (6_final.sdc: the clock, the I/O delays and the 5% derate of
# flow/column_seq/column_seq.sdc) and the parasitics that OpenRCX extracted from the routing
# (6_final.spef). column/flow.py reads what this prints.
foreach var {RESULTS CORNER LIB} {
  if {![info exists ::env($var)]} { error "sta_corner.tcl: $var is not set" }
}
set results $::env(RESULTS)
foreach f [list $::env(LIB) $results/6_final.odb $results/6_final.sdc $results/6_final.spef] {
  if {![file readable $f]} { error "sta_corner.tcl: no file $f" }
}
read_liberty $::env(LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

puts "corner $::env(CORNER) [file tail $::env(LIB)]"
# Untimed logic would give an empty slack: no unclocked register, no unconstrained endpoint.
set clean [check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]
puts "check_setup [expr {$clean ? "clean" : "issues"}]"
# Setup and recovery (max), hold and removal (min), on propagated clocks with the derate.
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# For the reader (not judged): Liberty's slew, load and fanout limits, and the clock tree's skew.
puts "limit violators (max slew, capacitance, fanout): none unless listed"
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew
# Antenna rule on the final routing (the same at both corners; column/flow.py takes the larger).
check_antennas
