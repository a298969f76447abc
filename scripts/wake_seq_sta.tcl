# One library corner of the routed wake_seq, run as: openroad -exit -no_init scripts/wake_seq_sta.tcl

foreach name {WAKE_SEQ_ODB WAKE_SEQ_SPEF WAKE_SEQ_LIB WAKE_SEQ_SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "error: $name is not set or names no file"
        exit 1
    }
}

# Design
read_liberty $::env(WAKE_SEQ_LIB)
read_db $::env(WAKE_SEQ_ODB)
read_sdc $::env(WAKE_SEQ_SDC)
read_spef $::env(WAKE_SEQ_SPEF)
set_propagated_clock [all_clocks]

# Checks
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
report_checks -path_delay min_max -to [get_pins -hierarchical */RESET_B] -digits 4

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
