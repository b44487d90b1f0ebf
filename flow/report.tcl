# rp_ctrl after routing: violations and extraction (RP_MODE checks), or one corner's slack (slack).

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "rp_report error $name is not set"
    exit 1
  }
  return $::env($name)
}

set mode [need RP_MODE]
read_db [need RP_ODB]
set block [ord::get_db_block]
set dbu [$block getDefUnits]

if {$mode eq "checks"} {
  # unrouted: a signal net with two or more pins and no wire
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
  }
  puts "rp_report unrouted_nets $unrouted"

  # antenna: the net and pin counts of the kit's rule check
  set ant_nets [check_antennas -report_file [need RP_ANT_RPT]]
  puts "rp_report antenna_nets $ant_nets"

  # cells and area: logic cells, without taps, fillers and decaps
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {[regexp {tapvpwrvgnd|__fill_|__decap_} $name]} { continue }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
  }
  puts "rp_report cells $cells"
  puts [format "rp_report area_um2 %.1f" $area]

  # parasitics of the routed wires, the platform's one rules file, for the corner sessions
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file [need RP_RCX]
  write_spef [need RP_SPEF]
  puts "rp_report spef written"
} elseif {$mode eq "slack"} {
  read_liberty [need RP_LIB]
  read_sdc [need RP_SDC]
  read_spef [need RP_SPEF]
  set_propagated_clock [all_clocks]
  set sta_recovery_removal_checks_enabled 1
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  report_check_types -violators
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
  if {abs([sta::unit_scale time] - 1e-9) > 1e-12} {
    puts "rp_report error time unit is not 1 ns"
    exit 1
  }
  puts [format "rp_report setup_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
  puts [format "rp_report hold_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
  # Liberty's and the SDC's slew, capacitance and fanout limits
  set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                        + [sta::max_fanout_violation_count]}]
  puts "rp_report electrical $electrical"
} else {
  puts "rp_report error unknown RP_MODE $mode"
  exit 1
}
puts "rp_report end $mode"
