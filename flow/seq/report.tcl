# Routed sequencer timing at one corner

set corner $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)
set libraries $::env(SEQ_LIBS)

# load the routed design
read_db $results/6_final.odb
foreach library $libraries {
    read_liberty $library
}
read_spef $results/6_final.spef

# Read the SPEF once more after the SDC, because a set_load made after the first read is not timed until then.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
read_spef $results/6_final.spef

# report
puts "corner $corner"
puts "liberty $libraries"
report_units
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 4
