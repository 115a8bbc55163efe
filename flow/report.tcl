# Timing of the routed logic at each corner

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_PLATFORM)

# Load both Liberty corners, the routed database and its extracted parasitics
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Check that every endpoint is constrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

# Report the worst slack of each check at each corner
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set slack [sta::worst_slack -corner $corner -$delay]
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
  }
}

# Print the worst paths behind those figures
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 4
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 4
}
