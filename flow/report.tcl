# Slack of the routed logic at the slow and fast corners, and its power at the typical corner
# openroad -exit flow/report.tcl, with RESULTS, SDC, SLOW_LIBS, FAST_LIBS and TYPICAL_LIBS set

read_db $::env(RESULTS)/6_final.odb

define_corners slow fast typical
foreach corner {slow fast typical} {
  foreach library $::env([string toupper $corner]_LIBS) {
    read_liberty -corner $corner $library
  }
}

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

puts "== units"
report_units

# slack, derates from the SDC
foreach corner {slow fast} {
  puts "== setup $corner"
  puts "worst slack max [format %.3f [sta::worst_slack -max -scene $corner]]"
  puts "== hold $corner"
  puts "worst slack min [format %.3f [sta::worst_slack -min -scene $corner]]"
}

foreach corner {slow fast} {
  puts "== paths $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 3 -endpoint_path_count 1 -format end
  report_checks -path_delay min -scenes $corner -group_path_count 3 -endpoint_path_count 1 -format end
}

# For power the counter runs at the prescaler's output at 6 GHz (1.5 GHz), not at the constraint's
# 3 GHz, which is the prescaler's own limit. Activity is the tool's default, with no vectors.
create_clock -name prescaler -period 667 [get_ports prescaler_clock]
set_propagated_clock [get_clocks prescaler]

puts "== power typical"
report_power -corner typical -digits 6
