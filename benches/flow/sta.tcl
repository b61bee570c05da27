# one corner a session, so that no latency or slew of the other corner leaks in
set corner $::env(FLOW_CORNER)
set out $::env(FLOW_REPORTS)

proc report_to { file args } {
    sta::redirect_file_begin $file
    report_units
    {*}$args
    sta::redirect_file_end
}

source $::env(FLOW_PLATFORM_TCL)
foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

report_to $out/clocks_$corner.rpt report_clock_properties
report_to $out/check_$corner.rpt check_setup -verbose
report_to $out/setup_$corner.rpt report_checks -path_delay max -group_path_count 5 -endpoint_path_count 1 -digits 2
report_to $out/hold_$corner.rpt report_checks -path_delay min -group_path_count 5 -endpoint_path_count 1 -digits 2

if {[info exists ::env(FLOW_ACTIVITY)]} {
    set_power_activity -global -activity $::env(FLOW_ACTIVITY)
    report_to $out/power_$corner.rpt report_power -digits 4
}
