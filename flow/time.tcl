read_liberty $::env(TIME_LIB)
read_db $::env(TIME_ODB)
read_sdc $::env(TIME_SDC)
read_spef $::env(TIME_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
