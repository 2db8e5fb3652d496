# One corner's sign-off timing of the routed notch_cal: only that corner's Liberty, the flow's extracted
# parasitics, the committed SDC (with its 5% derate) and propagated clocks. flow/run.py runs it once for
# each corner, and once with ANTENNA set for check_antennas on the routed design.
foreach name {LIB ODB SPEF SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}
foreach lib $::env(LIB) { read_liberty $lib }
read_db $::env(ODB)

if {[info exists ::env(ANTENNA)] && $::env(ANTENNA) ne ""} {
  puts "=== antennas"
  check_antennas -report_file $::env(ANTENNA)
  puts "=== end antennas"
}

read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

puts "=== cells"
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set type [[$inst getMaster] getType]
  if {$type ne "CORE_SPACER" && $type ne "CORE_WELLTAP" && ![string match "*fill*" [[$inst getMaster] getName]]} { incr cells }
}
puts "cell count $cells"
puts "=== end cells"

puts "=== setup"
report_worst_slack -max -digits 4
puts "=== end setup"
puts "=== hold"
report_worst_slack -min -digits 4
puts "=== end hold"
puts "=== checks"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "=== end checks"
