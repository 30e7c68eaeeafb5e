set sta_recovery_removal_checks_enabled 1

foreach file $::env(LIBERTY) {
    read_liberty $file
}
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
