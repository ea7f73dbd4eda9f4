# Sign-off timing of the routed block at one Liberty corner
set corner $::env(KEDLO_CORNER)
set library [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

read_db $::env(KEDLO_RESULTS)/6_final.odb
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$library
read_spef $::env(KEDLO_RESULTS)/6_final.spef
read_sdc $::env(KEDLO_SDC)
set_propagated_clock [all_clocks]

# Every register clocked and every endpoint timed
if { ![check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks] } {
  error "$corner: timing setup is incomplete"
}

report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators

puts "$corner setup [format %.4f [worst_slack -max]]"
puts "$corner hold [format %.4f [worst_slack -min]]"
