# one-corner timing of the routed sequencer: only this corner's Liberty, the committed SDC,
# the flow's extracted parasitics, clocks propagated (run by flow/run.sh, env STA_*)
read_db $::env(STA_ODB)
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set out $::env(STA_OUT)

# the constraints as the timer holds them, derates included: run.sh reads derate_pct here
write_sdc $out/applied.sdc

report_checks -path_delay max -group_path_count 10 -format full_clock_expanded > $out/setup.rpt
report_checks -path_delay min -group_path_count 10 -format full_clock_expanded > $out/hold.rpt
# unclocked, unconstrained or looped points: run.sh fails on any
check_setup -verbose > $out/check_setup.rpt

# slacks before paths: a search after find_timing_paths frees its path ends (Path::prevArc aborts)
set fh [open $out/figures.txt w]
foreach {kind delay} {setup max hold min} {
  puts $fh "${kind}_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd $delay]]]"
  puts $fh "failing $kind [sta::endpoint_violation_count $delay] [llength [sta::endpoints]]"
}
foreach {kind delay} {setup max hold min} {
  foreach path [find_timing_paths -path_delay $delay -group_path_count 10 -sort_by_slack] {
    puts $fh "path $kind [get_full_name [get_property $path startpoint]]\
      [get_full_name [get_property $path endpoint]] [format %.4f [get_property $path slack]]"
  }
}
close $fh
