# Worst slack at the slow and fast corners and the violations of the routed sequencer
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SDC)

# Parasitics extracted afresh from the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS)/report.spef
read_spef $::env(RESULTS)/report.spef
report_parasitic_annotation -report_unannotated

# Every path must be timed, or its slack would read as infinite
check_setup -verbose

foreach corner {slow fast} {
    foreach {kind sense} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$sense]
        puts [format "%s_slack_%s_ns = %.4f" $kind $corner $slack]
    }
}
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3

# Routing DRC markers and antenna violations after detailed routing
set drc [open $::env(REPORTS)/5_route_drc.rpt]
set markers [regexp -all -line {^\s*violation type} [read $drc]]
close $drc
puts "drc_violations = $markers"
puts "antenna_violations = [check_antennas -verbose]"
