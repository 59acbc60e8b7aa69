read_db $::env(BIGLUM_ODB)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

# one extraction serves both corners, as in the flow's own final report
read_spef -corner slow $::env(BIGLUM_SPEF)
read_spef -corner fast $::env(BIGLUM_SPEF)
report_parasitic_annotation -report_unannotated

set ::clock_tree_built 1
read_sdc $::env(BIGLUM_SDC)
set_propagated_clock [all_clocks]
check_setup -verbose

set slacks [open $::env(BIGLUM_SLACKS) w]
foreach corner {slow fast} {
    foreach side {max min} {
        report_checks -path_delay $side -corner $corner -format full_clock_expanded -digits 3
        puts $slacks "$corner $side [worst_slack -$side -corner $corner]"
    }
}
close $slacks
