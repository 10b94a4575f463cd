# Final timing and antennas of the self-test controller

# Load both corners and the routed design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIBERTY)
read_liberty -corner fast $::env(FAST_LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)
report_units

# Report the worst slack of every path group at each corner
foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "== end"

# Keep the worst paths in the log
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
check_setup -verbose

# Count antenna violations
check_antennas
