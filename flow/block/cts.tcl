# APRON routed block, step 2: clock tree synthesis, hold repair, fillers.
# Run by flow/block/block.py as `openroad -exit -no_init cts.tcl` in the run
# folder (which holds place.odb from place.tcl), with:
#   APRON_ROOT      the folder the Liberty paths of corners.tcl are relative to
#   APRON_SDC       the block's constraints (flow/block/apron_chain.sdc)
#   APRON_CTS_BUF   the clock tree's buffer, root buffer and hold buffer
#                   (spec block.cts.buffer)
#   APRON_CTS_MAX_FANOUT  the most sinks a clock tree buffer drives
#                   (spec block.cts.max_fanout)
#   APRON_FILLERS   filler masters, largest first (spec library.fill_cells)
#   FLOW_HOME       the platform's wire RC (setRC.tcl) is read from there
# Writes cts.odb and cts.def (the placed design with its clock tree, hold
# buffers and fillers) and cts_report.txt, the lines block.py reads:
#   APRON cts buffers <n> <instance> ...     the clock tree's buffers
#   APRON hold buffers <n> <instance> ...    the hold repair's buffers
#   APRON skew <corner> <setup|hold> <ns>    OpenSTA's clock skew after CTS
#                                            (estimated wire parasitics)

source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] corners.tcl]

set root    [need_env APRON_ROOT]
set sdc     [need_env APRON_SDC]
set buf     [need_env APRON_CTS_BUF]
set fanout  [need_env APRON_CTS_MAX_FANOUT]
set fillers [need_env APRON_FILLERS]
set fh      [need_env FLOW_HOME]

read_db place.odb

# Every STA corner's Liberty, so that the hold repair meets hold at each.
set names {}
foreach c $::apron_sta_corners { lappend names [lindex $c 0] }
define_corners {*}$names
foreach c $::apron_sta_corners {
  set lib [file join $root [lindex $c 1]]
  if {![file isfile $lib]} {
    puts "APRON-ERROR Liberty missing: $lib"
    exit 2
  }
  read_liberty -corner [lindex $c 0] $lib
}
# Every master of the design needs a cell in every corner's Liberty (the
# library is named as its file): without it CTS and the hold repair would
# not see that instance's pins as clock sinks or timing endpoints.
set masters {}
foreach inst [[ord::get_db_block] getInsts] { dict set masters [[$inst getMaster] getName] 1 }
foreach c $::apron_sta_corners {
  set libname [file rootname [file tail [lindex $c 1]]]
  foreach m [lsort [dict keys $masters]] {
    if {[llength [get_lib_cells -quiet $libname/$m]] == 0} {
      puts "APRON-ERROR no cell $m in the Liberty library $libname (corner [lindex $c 0])"
      exit 2
    }
  }
}
read_sdc $sdc

# Wire RC of the platform (per layer and per unit length of signal and
# clock wires), for the parasitics estimated from placement.
source [file join $fh platforms ihp-sg13g2 setRC.tcl]
set_dont_use [get_lib_cells *]
unset_dont_use [get_lib_cells $buf]
estimate_parasitics -placement

set before {}
foreach inst [[ord::get_db_block] getInsts] { dict set before [$inst getName] 1 }

# The clock tree with the library's buffer (the only one) as tree and root
# buffer; its H-tree stops at the design's max fanout of sinks a branch.
set_max_fanout $fanout [current_design]
clock_tree_synthesis -root_buf $buf -buf_list $buf -dont_use_dummy_load
set_propagated_clock [all_clocks]
detailed_placement
estimate_parasitics -placement

set cts {}
foreach inst [[ord::get_db_block] getInsts] {
  if {![dict exists $before [$inst getName]]} { lappend cts [$inst getName] }
}

# Hold: buffers of the library inserted where a hold check fails at any
# corner; setup is left alone (it is judged on the routed design).
repair_timing -hold -hold_margin 0.0
detailed_placement

set hold {}
foreach inst [[ord::get_db_block] getInsts] {
  set n [$inst getName]
  if {![dict exists $before $n] && [lsearch -exact $cts $n] < 0} { lappend hold $n }
}

filler_placement $fillers
check_placement -verbose

set f [open cts_report.txt w]
puts $f "APRON cts buffers [llength $cts] [lsort $cts]"
puts $f "APRON hold buffers [llength $hold] [lsort $hold]"
foreach c $names {
  foreach kind {setup hold} {
    puts "APRON-SKEW-BEGIN $c $kind"
    report_clock_skew -$kind -scenes $c -digits 4
    puts "APRON-SKEW-END $c $kind"
  }
}
close $f

write_db cts.odb
write_def cts.def
puts "APRON-CTS-DONE"
