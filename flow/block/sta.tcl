# APRON routed block: static timing of one corner with OpenSTA.
# Run by flow/block/block.py as `sta -no_init -exit sta.tcl`, with:
#   APRON_ROOT     the repository (Liberty paths in corners.tcl are relative to it)
#   APRON_CORNER   an STA corner name from corners.tcl
#   APRON_VERILOG  the routed block netlist (route.tcl's routed.v: the clock
#                  tree's and the hold repair's buffers included)
#   APRON_TOP      top module name
#   APRON_SPEF     parasitics from OpenRCX of the routed block for this corner
#   APRON_SDC      the block's constraints (flow/block/apron_chain.sdc)
#   APRON_SDF      optional: write the corner's SDF there (write_sdf, for the
#                  gate-level simulation of block.py)
# Everything goes to standard output, which block.py keeps as the corner's
# report and parses: lines starting "APRON " carry the figures, the
# "APRON-SECTION" lines delimit the reports, "APRON-STA-END" closes a
# complete report. Any "Warning" or "Error" line fails the gate.

source [file join [file dirname [info script]] env.tcl]

set root    [need_env APRON_ROOT]
set cname   [need_env APRON_CORNER]
set verilog [need_env APRON_VERILOG]
set top     [need_env APRON_TOP]
set spef    [need_env APRON_SPEF]
set sdc     [need_env APRON_SDC]
source [file join [file dirname [info script]] corners.tcl]
set corner  [apron_sta_corner $cname]
set liberty [file join $root [lindex $corner 1]]

puts "APRON corner $cname liberty [lindex $corner 1] rc_rules [lindex $corner 2] rc_model_index [lindex $corner 3]"
read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef
read_sdc $sdc

puts "APRON-SECTION units"
report_units

puts "APRON-SECTION check_setup"
# check_setup returns 1 when it found nothing to report.
set setup_ok [check_setup -verbose]
puts "APRON check_setup [expr {$setup_ok ? "clean" : "issues"}]"

puts "APRON-SECTION paths"
# Every path: each endpoint with all of its paths (up to 100 per endpoint).
report_checks -path_delay min_max -group_path_count 10000 -endpoint_path_count 100 \
  -unique_paths_to_endpoint -fields {slew cap input_pins} -digits 4

puts "APRON-SECTION endpoints"
# The endpoints: every output port, then the data pin of every register
# (the latches' D, the flip-flops' D and RESET_B: all_registers -data_pins
# gives the pins with setup/hold or recovery/removal checks). An
# unconstrained endpoint shows slack INF. `logic` is
# the value OpenSTA's constant propagation gives the endpoint: 0 or 1 for
# one that a tie cell holds (through the Liberty functions), X for one that
# inputs or a latch drive.
set names {}
foreach port [all_outputs] { lappend names [get_full_name $port] }
foreach p [lsort $names] {
  set port [get_ports $p]
  set logic [sta::pin_sim_logic_value [sta::get_port_pin $port]]
  puts "APRON endpoint $p setup [get_property $port slack_max] hold [get_property $port slack_min] logic $logic"
}
set names {}
foreach pin [all_registers -data_pins] { lappend names [get_full_name $pin] }
foreach p [lsort $names] {
  set pin [get_pins $p]
  set logic [sta::pin_sim_logic_value $pin]
  puts "APRON endpoint $p setup [get_property $pin slack_max] hold [get_property $pin slack_min] logic $logic"
}

puts "APRON-SECTION worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

puts "APRON-SECTION pulse"
# Minimum pulse width of every clock pin that has one (the latches' G, from
# the Liberty's min_pulse_width): one row per pin and pulse sense.
report_check_types -min_pulse_width -format end -digits 4 -max_count 100000

puts "APRON-SECTION skew"
# The clock skew with the routed parasitics, for setup and for hold checks.
puts "APRON-SKEW setup"
report_clock_skew -setup -digits 4
puts "APRON-SKEW hold"
report_clock_skew -hold -digits 4

puts "APRON-SECTION limits"
report_check_types -max_slew -max_capacitance -max_fanout -digits 4 -verbose
puts "APRON limit max_slew [sta::max_slew_check_limit] slack [sta::max_slew_check_slack] violations [sta::max_slew_violation_count]"
puts "APRON limit max_capacitance [sta::max_capacitance_check_limit] slack [sta::max_capacitance_check_slack] violations [sta::max_capacitance_violation_count]"
# Every pin's worst (max) transition, rise and fall, in ns.
foreach pin [concat [get_pins -hierarchical *] [get_ports *]] {
  puts "APRON slew [get_full_name $pin] [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
}
# Every net's total capacitance (wire, pins and set_load), in pF.
set scene [sta::cmd_scene]
foreach net [get_nets *] {
  puts "APRON netcap [get_full_name $net] [format %.6g [expr {[$net capacitance $scene max] * 1e12}]]"
}
if {[info exists ::env(APRON_SDF)] && $::env(APRON_SDF) ne ""} {
  # -include_typ: Icarus takes the typical of each min:typ:max triple
  write_sdf -digits 4 -include_typ -no_timestamp -no_version $::env(APRON_SDF)
  puts "APRON-SDF-WRITTEN"
}
puts "APRON-STA-END"
