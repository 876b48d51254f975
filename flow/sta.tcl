# Routed controller timed at each corner with the flow's parasitics and the SDC's derate
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -$side -corner $corner]
        puts [format "sta: %s_slack_%s_ns = %.4f" $check $corner $slack]
    }
}

# paths behind the figures, for the log
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "sta: finished"
