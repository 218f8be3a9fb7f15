# Worst slack of the routed sequencer at each library corner, under its own SDC and derates
set results $::env(RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts "setup_slack_${corner}_ns = [sta::time_sta_ui [sta::worst_slack_scene $scene max]]"
    puts "hold_slack_${corner}_ns = [sta::time_sta_ui [sta::worst_slack_scene $scene min]]"
}
report_checks -path_delay min_max -scenes slow -format end
report_checks -path_delay min_max -scenes fast -format end
exit
