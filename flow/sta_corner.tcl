# sequencer timing at one corner

foreach name {FLOW_ODB FLOW_LIBERTY FLOW_SDC FLOW_RCX FLOW_CORNER FLOW_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta_corner: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)
set out $::env(FLOW_OUT)

# load the routed design with this corner's Liberty alone
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# extract the routed wires
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# check the constraints
puts "sta_corner: check_setup at $corner"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
  -generated_clocks > $out/$corner.check_setup.rpt
set check_lines 0
set check [open $out/$corner.check_setup.rpt]
while {[gets $check line] >= 0} {
  if {[string trim $line] ne ""} {
    puts "  $line"
    incr check_lines
  }
}
close $check
if {$check_lines > 0} {
  puts stderr "sta_corner: check_setup at $corner is not clean"
  exit 1
}

# report the worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  -format full_clock_expanded > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  -format full_clock_expanded > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

# print the worst slacks
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts stderr "sta_corner: no constrained $name path at $corner ($value)"
    exit 1
  }
}
puts [format "corner %s setup_slack_ns %.4f" $corner $setup]
puts [format "corner %s hold_slack_ns %.4f" $corner $hold]
