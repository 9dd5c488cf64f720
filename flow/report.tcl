# Sign-off timing of the routed datapath at the slow and fast corners, and its SDF for the D-timing run
set results $::env(RESULTS_DIR)
set work $::env(WORK_DIR)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(DATAPATH_SDC)
read_spef $results/6_final.spef

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 -digits 3
    report_checks -corner $corner -path_delay min -group_path_count 3 -digits 3
}
report_clock_latency
puts "cells [llength [get_cells *]]"

foreach corner {slow fast} {
    write_sdf -scene $corner -include_typ -digits 4 $work/dac_datapath_$corner.sdf
}
