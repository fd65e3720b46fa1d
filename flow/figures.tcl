foreach library $::env(LIBRARY) {
    read_liberty $library
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(PROJECT)/flow/sequencer.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# every endpoint constrained
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts "setup_$::env(CORNER)_ns = $setup"
puts "hold_$::env(CORNER)_ns = $hold"
puts [format "slack_%s_ns = %.4f" $::env(CORNER) [expr {min($setup, $hold)}]]

if {$::env(CORNER) eq "slow"} {
    puts "antenna = [check_antennas]"
}
