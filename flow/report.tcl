# Route violations and slack of the routed block, from its final database and extraction
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

read_db $results/6_final.odb

# violations
drt::check_drc -output_file $reports/final_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "check_drc left no DRC markers category"
}
set drc [$category getMarkerCount]

check_antennas -report_file $reports/final_antennas.rpt
set antenna [ant::antenna_violation_count]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

# timing at each corner
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

set figures {}
foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    report_checks -path_delay $min_max -scenes $corner -group_path_count 5 -digits 3 \
      -format full_clock_expanded > $reports/${check}_${corner}.rpt
    set slack [sta::worst_slack -corner $corner -$min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      error "no $check path was timed at the $corner corner"
    }
    lappend figures "${check}_slack_${corner}_ns = [format %.3f $slack]"
  }
  report_check_types -min_pulse_width -verbose -scenes $corner -max_count 5 > $reports/pulse_width_$corner.rpt
}
report_check_types -violators > $reports/violators.rpt
check_setup -verbose > $reports/check_setup.rpt

puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
puts "route_violations = [expr {$drc + $antenna + $unrouted}]"
puts [join $figures \n]
