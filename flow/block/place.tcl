# APRON routed block, step 1: floorplan, the wide cells, taps, power grid,
# pins and placement. Run by flow/block/block.py as `openroad -exit -no_init place.tcl`
# in the run folder, with these environment variables:
#   APRON_TECH_LEF      the platform's tech LEF (read first)
#   APRON_CELL_LEF      the APRON cell LEF (build/lef/apron.lef)
#   APRON_VERILOG       the block netlist (tests/cases/block/apron_chain.v)
#   APRON_TOP           top module name (spec block.name)
#   APRON_TAP_DISTANCE  tapcell -distance in um (block.py derives it from spec
#                       block.tap_pitch_um and measures the tap spacing that results)
#   APRON_TAP           the tap master (spec library.tap_cell)
#   APRON_SITE          the row site (spec library.site_name)
#   APRON_RAIL_W        the cells' rail width in um (followpins width)
# Writes place.odb and place.def in the current folder: the design placed
# (global and detailed placement), before clock tree synthesis; cts.tcl goes on
# from place.odb and adds the fillers.

source [file join [file dirname [info script]] env.tcl]

set tech_lef [need_env APRON_TECH_LEF]
set cell_lef [need_env APRON_CELL_LEF]
set verilog  [need_env APRON_VERILOG]
set top      [need_env APRON_TOP]
set tap_dist [need_env APRON_TAP_DISTANCE]
set tap      [need_env APRON_TAP]
set site     [need_env APRON_SITE]
set rail_w   [need_env APRON_RAIL_W]

read_lef $tech_lef
read_lef $cell_lef
read_verilog $verilog
link_design $top

# Floorplan. The core origin (6.72, 6.72) is a multiple of 3.36 um, the least
# common multiple of the 0.48 um vertical and 0.42 um horizontal track
# pitches, so cell pin tracks (x = k * 0.48 in cell coordinates, row height
# 16 * 0.42) fall on routing tracks. The core is 210 sites wide (100.8 um,
# 30 * 3.36) and 9 rows high (60.48 um); a 6.72 um margin around it holds
# the I/O pins. The width leaves 28.8 um beside each 72 um DICE flip-flop
# in its row (see below).
set core_llx 6.72
set core_lly 6.72
set core_urx [expr {$core_llx + 100.8}]
set core_ury [expr {$core_lly + 9 * 6.72}]
set die_urx  [expr {$core_urx + 6.72}]
set die_ury  [expr {$core_ury + 6.72}]
initialize_floorplan -site $site \
  -die_area  [list 0 0 $die_urx $die_ury] \
  -core_area [list $core_llx $core_lly $core_urx $core_ury]

# Routing tracks from the tech LEF pitches (offset 0): Metal1, Metal3 and
# Metal5 horizontal at 0.42 um, Metal2 and Metal4 vertical at 0.48 um. The
# -x_pitch of a horizontal layer and the -y_pitch of a vertical layer set
# the tracks of the non-preferred direction, at the other layer's pitch.
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# Cells wider than the taps' spacing in the middle rows (2 * distance, see
# below) cannot sit between two taps: each such instance (the DICE
# flip-flop, 72 um) is placed first, fixed (FIRM in OpenDB, FIXED in the
# DEF), at the start of a row of its own, rows 1, 3, 5, ... in instance
# name order, in the row's orientation, with a tap abutting its right side
# (TAP_WIDE_<instance>, added after tapcell, which removes the tap master's
# instances before it inserts its own). tapcell leaves out every tap
# position that a placed instance covers, so without that tap the rest of
# such a row would hold no tap. A wide cell must carry its own
# substrate and well ties (the DICE flip-flop's guard rings): block.py
# measures the tie spacing along each row with the ties inside the cells
# (tap_rows), and the kit's DRC checks latch-up (LU.a, LU.b) on the merged
# GDS.
set db    [ord::get_db]
set block [ord::get_db_block]
set rows  [$block getRows]
set tapm  [$db findMaster $tap]
set wide {}
set wide_taps {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getWidth] > 2 * [ord::microns_to_dbu $tap_dist]} {
    lappend wide [list [$inst getName] $inst]
  }
}
set k 1
foreach pair [lsort -index 0 $wide] {
  set inst [lindex $pair 1]
  if {$k >= [llength $rows]} {
    puts "APRON-ERROR no row left for the wide cell [$inst getName]"
    exit 2
  }
  set row [lindex $rows $k]
  set origin [$row getOrigin]
  set x [lindex $origin 0]
  set y [lindex $origin 1]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus "FIRM"
  lappend wide_taps [list "TAP_WIDE_[$inst getName]" [$row getOrient] [expr {$x + [[$inst getMaster] getWidth]}] $y]
  puts "APRON wide cell [$inst getName] [[$inst getMaster] getName] row [$row getName] x [ord::dbu_to_microns $x] y [ord::dbu_to_microns $y]"
  incr k 2
}

# Well taps. tapcell places a checkerboard: in the rows between the first and
# the last, taps repeat every 2 * distance, the even rows starting at
# distance and the odd rows at 2 * distance from the row start; the first and
# last rows get a tap every distance. The distance snaps down to whole sites.
# No endcaps: the library has no endcap cell, and the tap cell
# ties both the NWell and the substrate, so a row end needs nothing else;
# latch-up distance (LU.a, LU.b) is checked by the kit DRC on the merged GDS.
tapcell -tapcell_master $tap -distance $tap_dist
foreach wt $wide_taps {
  lassign $wt name orient x y
  set t [odb::dbInst_create $block $tapm $name]
  $t setOrient $orient
  $t setLocation $x $y
  $t setPlacementStatus "FIRM"
}

# Power: VDD and VSS rails on Metal1 follow the rows at the cells' rail
# width (pdngen does not compare it with the cells: it is set here), and
# Metal4 stripes tie the rails of all rows together. The stripes are the
# block's VDD and VSS pins.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core_grid -voltage_domains CORE -pins {Metal4}
add_pdn_stripe -grid core_grid -layer Metal1 -width $rail_w -followpins
add_pdn_stripe -grid core_grid -layer Metal4 -width 1.6 -pitch 20.16 -offset 4.8 -extend_to_boundary
add_pdn_connect -grid core_grid -layers {Metal1 Metal4}
pdngen

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
check_placement -verbose

write_db place.odb
write_def place.def
puts "APRON-PLACE-DONE"
