# ----------------------------------------------------------------------------
# flow_sta.tcl   Timing and power of the routed logic, one corner
# ----------------------------------------------------------------------------
# Environment: FLOW_RESULTS (the flow's results folder), FLOW_SDC, FLOW_LIBS
# (the corner's Liberty files) and FLOW_MODE (timing or power).

foreach library $::env(FLOW_LIBS) {
    read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

if {$::env(FLOW_MODE) eq "power"} {
    # Locked at 25.6: div_clk runs at the reference rate, and every other net
    # toggles 0.2 times a reference period
    create_clock -name div_clk -period 3200 -waveform {0 1600} [get_ports div_clk]
    set_propagated_clock [all_clocks]
    set_power_activity -global -activity 0.2
    report_power -digits 6
    set logic [get_cells -filter "ref_name !~ FILLER* && ref_name !~ DECAP* && ref_name !~ TAPCELL*" *]
    puts "flow_cells [llength $logic]"
    puts "flow_flops [llength [all_registers -cells]]"
    exit
}

# Every endpoint must be timed
check_setup -verbose -unconstrained_endpoints -loops -generated_clocks

puts "flow_setup_paths"
report_checks -path_delay max -group_path_count 3 -digits 2 -format full_clock_expanded
puts "flow_hold_paths"
report_checks -path_delay min -group_path_count 3 -digits 2 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "flow_setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "flow_hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "flow_setup_violators [sta::endpoint_violation_count max]"
puts "flow_hold_violators [sta::endpoint_violation_count min]"
exit
