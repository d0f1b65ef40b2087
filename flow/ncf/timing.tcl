# Routed timing of the noise-cancellation logic
set results $::env(RESULTS_DIR)
set report $::env(NCF_TIMING_REPORT)

# read the libraries, the routed block and its parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set out [open $report w]
puts $out "Routed timing of $results/6_final.odb with $results/6_final.spef"
close $out

# time both ends of the duty-cycle range
# The constraint file is sourced again for each duty cycle, so the clock, port delays and
# derates of both runs come from the same file as the flow's.
foreach duty {0.45 0.55} {
  set ::env(NCF_CLK_DUTY) $duty
  source $::env(NCF_SDC)
  set_propagated_clock [all_clocks]
  report_clock_properties >> $report

  set out [open $report a]
  foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
    set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    puts $out [format "setup_slack %s %s = %.4f" $corner $duty $setup]
    puts $out [format "hold_slack %s %s = %.4f" $corner $duty $hold]
  }
  close $out

  foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded \
      -fields {slew cap} -digits 3 >> $report
    report_checks -path_delay min -scenes $corner -format full_clock_expanded \
      -fields {slew cap} -digits 3 >> $report
  }
  report_checks -path_delay max -through [get_pins d*_fall*/Q] -format full_clock_expanded \
    -digits 3 >> $report
  report_checks -path_delay max -to [get_pins d*_fall*/D] -format full_clock_expanded \
    -digits 3 >> $report
}

# load that d1 and d2 put on the analog latches
set out [open $report a]
set block [ord::get_db_block]
foreach name {d1[0] d1[1] d1[2] d2[0] d2[1] d2[2] d2[3] d2[4] d2[5] d2[6]} {
  set net [get_nets [[[$block findBTerm $name] getNet] getName]]
  set loads {}
  foreach iterm [[[$block findBTerm $name] getNet] getITerms] {
    lappend loads "[[[$iterm getInst] getMaster] getName]/[[$iterm getMTerm] getName]"
  }
  foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    set pins [expr {[$net pin_capacitance $scene max] * 1e15}]
    set wire [expr {[$net wire_capacitance $scene max] * 1e15}]
    puts $out [format "input_load %s %s pins_ff = %.3f wire_ff = %.3f (%s)" \
      $name $corner $pins $wire [join $loads " "]]
  }
}
close $out
