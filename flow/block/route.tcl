# APRON routed block, step 3: global and detailed routing, then the views
# for sign-off. Run by flow/block/block.py as `openroad -exit -no_init
# route.tcl` in the run folder (which holds cts.odb from cts.tcl), with:
#   APRON_TECH_LEF, APRON_CELL_LEF  as for place.tcl (for write_cdl masters)
#   APRON_CELL_CDL      the cells' schematics (cdl/apron.cdl)
# Writes routed.odb, routed.def, drt.rpt (DRT violations), apron_chain.cdl
# (block netlist from write_cdl, without the cell subcircuits) and routed.v
# (the routed netlist with the clock tree and hold buffers, for OpenSTA and
# the gate-level simulation).

source [file join [file dirname [info script]] env.tcl]

set cell_cdl [need_env APRON_CELL_CDL]
read_db cts.odb
set top [[ord::get_db_block] getName]

# Signals on Metal1 (cell pins) to Metal4; Metal5 and above stay free.
set_routing_layers -signal Metal1-Metal4
global_route -verbose
# The router stops after at most 64 optimisation passes (-droute_end_iter): a
# limit by count, never by time. The block converges long before that.
detailed_route -output_drc drt.rpt -verbose 1 -droute_end_iter 64

# The count the router itself holds after its last iteration; block.py
# compares it with the log's last "Number of violations" and drt.rpt.
puts "APRON-DRT-VIOLATIONS [detailed_route_num_drvs]"

write_db routed.odb
write_def routed.def
write_verilog routed.v

# Block netlist for LVS: every instance including taps and fillers, power
# pins connected through the global connections made in place.tcl.
global_connect
write_cdl -include_fillers -masters $cell_cdl ${top}.cdl
puts "APRON-ROUTE-DONE"
