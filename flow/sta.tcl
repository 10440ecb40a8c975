# routed sar_cal at one Liberty corner, with routed parasitics and a 5 % derate
set corner $::env(SAR_CORNER)
set results $::env(SAR_RESULTS)
set derate 0.05

read_liberty $::env(SAR_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
read_spef $results/6_final.spef

# derate set again here, so the figure below is the one in force
set_timing_derate -early -cell_delay -net_delay [expr {1.0 - $derate}]
set_timing_derate -late -cell_delay -net_delay [expr {1.0 + $derate}]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# A slack of INF means that no path was timed, which must never pass.
foreach {name side} {setup max hold min} {
  set slack [worst_slack -$side]
  if {$slack > 1e20} { error "no $name path was timed" }
  puts "${name}_slack_${corner}_ns = [format %.4f $slack]"
}
puts "derate_pct = [format %g [expr {$derate * 100}]]"
