# Sequencer timing at one corner

# load the routed block at one corner
read_db $::env(RESULTS)/6_final.odb
foreach liberty $::env(LIBERTY_FILES) {
    read_liberty $liberty
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# list paths that the constraints leave untimed
# The figures script fails unless nothing is printed between the two markers.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# report the worst path each way
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
