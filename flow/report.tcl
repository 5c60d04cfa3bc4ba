set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# what the constraints leave untimed
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay \
    -generated_clocks -loops -no_clock

# worst paths of each corner
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -fields {slew cap} -digits 3
    report_checks -corner $corner -path_delay min -fields {slew cap} -digits 3
    report_checks -corner $corner -to [get_ports hit] -path_delay max -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach corner {slow fast} {
    puts "slack $corner setup [worst_slack -corner $corner -max]"
    puts "slack $corner hold [worst_slack -corner $corner -min]"
}
puts "routed [design_is_routed]"
puts "antennas [check_antennas]"
