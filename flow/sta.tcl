# ==============================================================================
# sta.tcl  routed timing of the calibration logic at one corner
# ==============================================================================

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

set corner  $env(FLOW_CORNER)
set results $env(FLOW_RESULTS)
set reports $env(FLOW_REPORTS)

read_liberty $env(FLOW_LIB)
read_verilog $results/6_final.v
link_design limiter_cal
read_spef $results/6_final.spef
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Whole design
# ------------------------------------------------------------------------------

set whole $reports/sta_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $whole
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $whole
report_check_types -max_slew -max_capacitance -max_fanout >> $whole

# An unconstrained endpoint would leave the slacks below looking better than they are.
if {![check_setup -verbose]} {
  error "check_setup finds unconstrained or unclocked logic"
}

# ------------------------------------------------------------------------------
# Reset synchroniser
# ------------------------------------------------------------------------------

# The synchroniser flops are the only endpoints of en, whatever names synthesis gave them.
set sync_cells {}
foreach path [find_timing_paths -from [get_ports en] -path_delay max -group_path_count 100 -endpoint_path_count 1] {
  lappend sync_cells [get_full_name [get_cells -of_objects [$path pin]]]
}
set sync_cells [get_cells [lsort -unique $sync_cells]]
if {[llength $sync_cells] != 2} {
  error "en reaches [llength $sync_cells] registers, not the two synchroniser flops"
}
set sync_clocks [get_pins -of_objects $sync_cells -filter "is_clock"]

proc title {file text} {
  set stream [open $file a]
  puts $stream "\n==== $text\n"
  close $stream
}

set sync $reports/sync_$corner.rpt
file delete $sync
title $sync "en to the synchroniser, recovery within the max_delay bound"
report_checks -from [get_ports en] -path_delay max -group_path_count 2 -endpoint_path_count 1 \
  -format full_clock_expanded -digits 3 >> $sync
title $sync "en to the synchroniser, removal: false path in the SDC"
title $sync "synchroniser to the state flops, recovery and setup"
report_checks -from $sync_clocks -path_delay max -group_path_count 100 -endpoint_path_count 1 \
  -format end -digits 3 >> $sync
report_checks -from $sync_clocks -path_delay max -format full_clock_expanded -digits 3 >> $sync
title $sync "synchroniser to the state flops, removal and hold"
report_checks -from $sync_clocks -path_delay min -group_path_count 100 -endpoint_path_count 1 \
  -format end -digits 3 >> $sync
report_checks -from $sync_clocks -path_delay min -format full_clock_expanded -digits 3 >> $sync

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# find_timing_paths gives the worst path of each group, so the least of them is taken.
proc worst {args} {
  set slacks {}
  foreach path [find_timing_paths {*}$args -group_path_count 1] {
    lappend slacks [sta::time_sta_ui [$path slack]]
  }
  if {[llength $slacks] == 0} {
    error "no constrained path for: $args"
  }
  return [tcl::mathfunc::min {*}$slacks]
}

set figures [open $reports/sta_$corner.txt w]
puts $figures "setup [worst -path_delay max]"
puts $figures "hold [worst -path_delay min]"
puts $figures "sync_enable [worst -from [get_ports en] -path_delay max]"
puts $figures "sync_setup [worst -from $sync_clocks -path_delay max]"
puts $figures "sync_hold [worst -from $sync_clocks -path_delay min]"
puts $figures "electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]"
close $figures
