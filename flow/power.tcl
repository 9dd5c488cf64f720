# Routed datapath at the typical corner: its SDF for the sine run, then, with the sine's VCD, its power
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
read_liberty $::env(TYP_LIB)
set ::clock_tree_built 1
read_sdc $::env(DATAPATH_SDC)
read_spef $results/6_final.spef

if {![info exists ::env(VCD_FILE)]} {
    write_sdf -include_typ -digits 4 $::env(WORK_DIR)/dac_datapath_typical.sdf
} else {
    read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)
    report_power -digits 6
}
