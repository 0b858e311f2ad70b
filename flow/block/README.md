# Routed block apron_chain (`make block`)

A plain OpenROAD Tcl flow (no ORFS Makefile) that places and routes a small
block on the APRON rows, then times it, merges its GDS and runs the kit's
DRC and LVS on the merged GDS. `flow/block/block.py` is the gate "block";
it writes everything to `run/block/` and a summary to
`run/block/block_report.txt`.

| file | what it is |
|---|---|
| apron_chain.v | the netlist: 4 chains of 16 logic cells (32 apron_inv_1, 32 apron_buf_1) from in0..in3 to out0..out3; chain 2 passes through an apron_latq_1 (l2) and chain 3 through an apron_dice_latq_1 (l3) after its eighth cell; both latches' G on the clock port clk through one apron_inv_1 (ck_i); two constant outputs: apron_tiehi and apron_tielo, each feeding an apron_buf_1 that drives const_hi (1) and const_lo (0) |
| apron_chain.sdc | constraints, written as source; values equal spec [block.sdc] and [block.derate]: a propagated clock clk on the port clk, input and output delays against it |
| corners.tcl | STA corners: Liberty, OpenRCX rules and model index; values equal spec [sta.*] |
| place.tcl | floorplan on SITE apron_core, tracks, tapcell, pdngen, pins, placement, fillers, check_placement |
| route.tcl | global and detailed routing, DEF, write_cdl |
| rcx.tcl | OpenRCX parasitics per STA corner (SPEF) |
| sta.tcl | OpenSTA of one corner: every path, per-endpoint slack and constant value (output ports and latch D pins), check_setup, minimum pulse widths, limits |
| block.py | the gate: runs the steps and judges them |

## Floorplan
- Tech LEF first (`$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef`), then `build/lef/apron.lef`.
- Core origin (6.72, 6.72) um, a multiple of 3.36 um; core 53.76 x 33.6 um
  (112 sites, 5 rows), die 67.2 x 47.04 um.
- Tracks from the tech LEF pitches, offset 0: Metal1/3/5 horizontal 0.42 um,
  Metal2/4 vertical 0.48 um. Signals route on Metal1 to Metal4.
- Taps: `tapcell -tapcell_master apron_tap -distance d` with
  d = (tap_pitch_um - tap width) / 2 = 17.52 um. tapcell's checkerboard puts
  a tap every 2 d in the inner rows (odd rows starting 2 d from the row start)
  and every d in the first and last rows, d snapped down to whole sites.
  block.py measures each row: the longest stretch from a row end or tap centre
  to the next tap centre must not exceed spec block.tap_pitch_um (36 um).
  No endcaps: the library has none, and the tap ties both the well and the
  substrate. Latch-up distance (LU.a, LU.b) is checked by the kit DRC.
- Power: Metal1 rails along the rows at the cells' rail width (0.48 um, read
  from the cell LEF and passed to pdngen, which does not check it; block.py
  compares the DEF's rails with it), tied together by two Metal4 stripes that
  are the block's VDD and VSS pins.

## The latches and the clock
The latches (positive enable: Q follows D while G = 1) take their G from
the clock port clk through one apron_inv_1, so G = !clk. Data leave the
input ports at the clock's rising edge (set_input_delay), pass 8 logic
cells and reach D while G is low (the latch is closed); G opens at the
clock's falling edge and closes at its next rising edge, where D's setup
and hold are checked (the Liberty's setup/hold to G falling). Q feeds 8
logic cells to an output port, timed against the next rising edge. So
OpenSTA times each latch's D (setup and hold), its G->Q arc (the paths to
out2 and out3) and its G pin's minimum pulse width. Data reach D before
the latch opens, so no time is borrowed in this block; the report gives
the greatest time borrowed that OpenSTA reports all the same. The clock is
propagated (spec block.sdc.clock_propagated): its arrival at G includes
the driving cell, the inverter and the wires. There is no clock tree.

## Checks of the gate
- every row cell of spec library.cells placed at least once (the latch
  cells included); at least spec block.min_logic_cells logic cells; tap
  spacing per row; the rails;
- detailed routing: 0 violations, from three sources that must agree (the
  router's count, the log's last "Number of violations", the DRT report);
- STA at each corner of corners.tcl: worst setup and hold slack >= 0 over
  every endpoint (the output ports and the latches' D pins, which must be
  exactly the netlist's: `endpoint_levels`); every endpoint that input
  ports or a latch drive constrained and not held constant by OpenSTA;
  check_setup clean; every latch's G pin with a minimum pulse width check
  (`latch_enable_pins`) and no check's slack below 0; no max transition or
  max capacitance violation (the tool's count and the gate's own greatest
  value over all pins and nets); no Warning or Error line;
- the constant outputs: a tie output has no timing arc, so no timed path
  reaches const_hi or const_lo (slack INF both ways). Instead, OpenSTA's
  constant propagation (through the Liberty functions "1", "0" and those of
  the buffers) must hold each port at the level that block.py computes from
  the netlist and the specification's functions (`output_levels`); a port
  OpenSTA does not hold, holds at the other level, or reaches by a timed
  path fails, naming it;
- the merged GDS: no warning from KLayout's DEF reader, every port labelled,
  every row cell the block must use and the routing's vias present; DRC 0
  markers; LVS match.

LVS is flat: the logic cells carry no well or substrate ties (the tap does),
so in a hierarchical (deep) compare each logic cell's NMOS and PMOS bulks are
pins of their own and cannot match the schematic, where they are VSS and VDD.
For the flat run, the text labels inside the row cells are removed from a copy
of the merged GDS: flattened, they would join the block's net names (as
"Y|out0") and the kit's strict port check would flag the renamed ports.

## Results
`make block` writes the run's figures (placement, taps, routing, router vias
on pins, STA per corner: worst setup and hold slack, each latch's D setup and
hold slack, the greatest time borrowed, the worst minimum pulse width slack;
DRC, LVS) to `reports/block.md`, without wall times.
The flow is deterministic: a run on 2 cores and one on 8 gave the same text
(2026-12-17, the netlist before the latches joined). `tests/test_60_block.py` runs the flow on every CI run and
requires its figures to equal the committed `reports/block.md`. Stage wall
times are in `reports/benchmark.md` and in each run's
`run/block/block_report.txt`.
