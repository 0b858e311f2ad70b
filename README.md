# APRON

Storage cells meant to be upset-hardened (DICE), for IHP SG13G2 thick-oxide
rows (sg13_hv_nmos / sg13_hv_pmos, 3.3 V, L 0.45 µm), for 3.3 V
housekeeping ASICs in space electronics; how hard each cell is, net by net,
is in `reports/qcrit.md` (the DICE latch holds at the cap on every net; the
DICE flip-flop does not, see below). A Rust crate with its own geometry
core generates every cell's GDS (gds21) and LEF (lef21); every shape comes
from the generator and no kit cell is copied. One row template and twelve cells so far: `apron_inv_1`,
`apron_buf_1`, the tie cells `apron_tiehi` and `apron_tielo`, the unhardened
D latch `apron_latq_1` and the DICE latch `apron_dice_latq_1` (guard rings,
spaced sensitive junctions), the unhardened D flip-flop with asynchronous
reset `apron_dfrq_1` (positive edge, active-low RESET_B, output Q; a
master-slave flip-flop with no rings and no spacing) and the DICE D
flip-flop with reset `apron_dice_dfrq_1` (a DICE master and a DICE slave,
a reset device on every DICE node, the master's pass transistors gated by
CKB = NOR2(CLK, !RESET_B) so that they are off while reset is held, guard
rings, spaced sensitive junctions), `apron_tap` and
`apron_fill_1/2/4`. Both latches have Liberty arcs, a critical charge per
net on their extracted netlists (every storage node and every other
internal net), and a place in the routed block.
The flip-flops pass DRC, LVS, the hardening deck, the extraction
simulation against their Verilog models, the not-a-kit-cell check and the
LEF checks, and have Liberty arcs (typical and slow), whose delay arcs are
re-simulated and whose capacitance, leakage, internal power and
constraints are checked by separate benches, a critical charge per net
(every storage node, and every clock, reset, input-stage, buffer and stack
net) in both clock phases on their extracted netlists (`reports/qcrit.md`),
the DICE flip-flop set beside the unhardened one in `reports/cells.md`, and
a place in the clocked, routed block (two Johnson counters), where
OpenROAD's own steps (tapcell, global and detailed placement) place the
73.44 µm DICE flip-flop like every other cell: the tap distance leaves it
room between two taps, and no script places a cell. What is not met is on
the unmet list.

The DICE flip-flop is not hardened on every net. Its storage nodes hold at
the 1000 fC cap, but one strike on its clock gate CKB (in the master's hold
state) upsets it at 219.73 fC at typical and 176.03 fC at slow, and one on
its reset net R (stored value 1) at 298.58 and 242.92 fC: its least
critical charge is 2.75 (typical) and 2.76 (slow) times the unhardened
flip-flop's (79.83 and 63.72 fC, on S1), not the factor above 12 that its
storage nodes alone would give (`make qcrit QCRIT_ARGS=--write`,
2026-12-18, `reports/qcrit.md`; unmet list U37, with what a fix needs).
The DICE latch holds at the cap on every net.

## The two commands

Set up and run the main job (build the crate, every cell and view, then run
every sign-off gate):

    make signoff

It runs the gates of the Makefile's `GATES` list (build, drc, lvs, pex,
sim_logic, sim_dc, characterise, libcheck, resim, constraints, verilog,
notkit, lefcheck, block, harden, sensitive, qcrit) with `make -k`: every
gate runs to its end even when an earlier one fails, and the prerequisites
that gates share (the build, the extraction, `run/venv`) run once. The
output goes to the terminal and to `run/signoff.log`; then
`flow/signoff.py` prints one table: every gate, PASS or FAIL with its
detail, and for each FAIL the rows of the unmet list that stand behind it,
that is the rows whose text names the gate as `gate <name>` (read from
`UNMET.md` on every run, so a row filed later is named with no change
here). A FAIL that no row names is marked "not on the unmet list"; a gate
that printed no GATE line (a prerequisite failed, it crashed, the run was
cut short), a garbled GATE line and a gate that printed two are each a
FAIL, never a pass. The last line says `SIGNOFF: PASS` or `SIGNOFF: FAIL`;
while any gate fails, on the unmet list or not, `make signoff` exits
non-zero.

So `make signoff` fails today. In its run at commit d76d80e (2026-12-18,
APRON_JOBS=4, in a clean clone; the summary is `reports/signoff.md`,
written by `make signoff SIGNOFF_ARGS="--report reports/signoff.md"`) every
gate ran; two failed, both judged FAILs with their unmet rows: `sensitive`
(U34: at typical the DICE flip-flop's schematic study finds a sensitive
pair that the specification's list leaves out) and `qcrit` (U16, U37: the
link-cut copy's least critical charge lies above the specification's band
around the baseline, and one strike on the DICE flip-flop's clock gate CKB
or reset net R upsets it below the cap); the other fifteen passed. The
summary of a new run, not this paragraph, is the account of what fails and
which rows stand behind it.

`make views` alone builds every view into `build/`: GDS and LEF from the
generator, Liberty characterised on the extracted netlists, and the Verilog
models made from that Liberty.

Run the tests (what `.ci/run` calls):

    make test

Both need `$PDK_ROOT` (with `ihp-sg13g2`), `$FLOW_HOME` (OpenROAD flow
scripts, for the kit's technology LEF and `def2stream.py`) and `$PYTHON_EXE`
(a Python with the `klayout` module), plus cargo, KLayout, Magic, ngspice,
OpenROAD, OpenSTA (`sta`) and Icarus Verilog on PATH. `.ci/run` checks each
one and stops with a clear message if one is missing. Runs write only into
`build/` (views) and `run/` (one folder per worker), both git-ignored.
`APRON_JOBS` sets the number of parallel workers (default: the core count);
each ngspice run uses one thread.

## Repository

| path | what |
|---|---|
| `crates/apron` | generator: geometry core (`geom.rs`), the kit's layers (`layers.rs`), the rule table with citations (`rules.rs`), the row template (`template.rs`), cells (`cells/`), test arrangements (`structures.rs`), GDS and LEF writers |
| `docs/template.md` | the row template, with a picture made from the generated GDS |
| `spec/apron.toml` | the specification: cells and functions, storage nodes and sensitive pairs, hardening limits, strikes, pins, corners, Liberty grid, tolerances, the block's SDC values, derates, timing corner and RC pairs |
| `cdl/apron.cdl` | schematics, written as source from each cell's intended circuit (never derived from the layout) |
| `lef/`, `lib/`, `verilog/` | committed views, as in the kit's libs.ref layout |
| `flow/` | the sign-off gates (Python for KLayout, Magic Tcl, ngspice decks, OpenROAD Tcl); `flow/harden/` the hardening deck and the strike simulation |
| `tests/` | the test runner, tests, damage patches (`tests/damage/`), cases written here (`tests/cases/`) |
| `UNMET.md` | the unmet list |

## Template summary

Row height 6.72 µm (16 horizontal tracks of 0.42), SITE `apron_core`
0.48 × 6.72, rows N/FS sharing Metal1 rails 0.48 µm wide centred on the cell
edges (VSS below, VDD above). Signal pins are Metal1 pads holding two full
Via1 landings on track crossings; all other Metal1 (and the latches' Metal2
and Via1) is in OBS. Every cell draws the same NWell band (y 2.80 to 7.49)
and a ThickGateOx cover that overlaps its neighbours'; the plain cells draw
the PMOS pSD band (3.70 to 6.54), the ringed DICE latch pSD per PMOS group.
Logic and fill cells are tapless; `apron_tap` carries the rail ties on site
centres. In the generator's abutment array no stretch of a row between rail
ties exceeds 36 µm, for LU.a/LU.b; in the routed block OpenROAD's tapcell sets them in
its checkerboard 74.88 µm apart in a row, so that the 73.44 µm DICE
flip-flop fits between two, and the two rows that share a rail put a tie on
it every 37.44 µm (no rail point more than 18.24 µm from a tie). The DICE
cells' rings are ties of their own, which the block's tap pattern does not
rely on. Devices: NMOS W 1.0, PMOS W 2.0, L 0.45,
straight gates. Cells are drawn as netlists on columns and tracks
(`crates/apron/src/draw.rs`). Details, rule by rule: `docs/template.md`.

## What is checked

Each gate prints `GATE <name>: PASS|FAIL` (the summary of `make signoff`
reads these lines). A judged FAIL names the fault
(rule, cell, pin, arc or node) and exits 1; a gate that cannot run (missing
tool, file or report section, unparsable line, a hang guard reached, a crash,
or nothing judged) prints `FAIL - cannot run: ...` and exits 2. Neither is a
pass. Every external tool runs under a generous hang guard (`flow/common.py`
HANG_GUARD_S), which fails the gate as "cannot run"; results are never
decided by time (the router's passes, for example, are a count).

The tests hold the same line. A test passes only when it returns; anything
it raises fails it. A test of a judged failure (a warning, a mismatch, a
fault named) requires that verdict and the fault's name, so a check that
cannot run fails it; a test of a "cannot run" case refuses a message saying
that a tool is missing or cannot start, unless a missing tool is what it
tests (`tests/helpers.py`, `expect_gate_error`). A failing test case kept
in is a listed miss, marked `@known_miss(row, reason, expect)`: it counts
as a listed miss (`MISS`, the run stays green) only when it fails with a
judged failure (an assertion) whose message matches `expect`, a regular
expression naming the listed fault (cell, pin, pair, node or figure), and
its row of the unmet list names the test as a whole word. Every other
outcome fails the run with a line saying why: the check cannot run (a
missing tool or a tool that crashes), the test crashes, it fails for
another fault, its row is missing or does not name it, or it passes (the
row is met: take it off the unmet list and drop the mark). Case c-01 (a
listed miss whose ngspice crashes, and the same without ngspice on PATH)
must fail the run (`tests/test_90_runner.py`).

- **Build** (`make build`): `cargo build`, then `apron build` writes
  `build/gds/*.gds` and `build/lef/apron.lef`; two builds are byte-identical
  (gds21 dates are fixed); the committed `lef/apron.lef` must equal the
  regenerated one byte for byte.
- **DRC** (`make drc`): the kit's `run_drc.py --no_density` with the extra
  rules on, on each cell placed between two taps (`tb_<cell>`) and on an
  abutment array (rows N, FS, FN, S at the true row pitch, every cell beside
  every other cell in both orders). The verdict counts the markers in the
  `*_full.lyrdb` report; a missing or unreadable report fails, as does a run
  whose log does not show the extra rule set completed.
- **LVS** (`make lvs`): the kit's `run_lvs.py` compares each cell's bench
  with a schematic that instantiates the cell by position, in the port order
  of its Verilog model followed by VDD VSS. The verdict is read from the log
  and from the `.lvsdb` (both must say match; the runner's exit code is
  ignored, it is 0 on a mismatch). The report lists the devices compared with
  W and L. Tap and fill cells have no devices and extract as empty circuits,
  which the kit's LVS cannot compare on their own; each is checked beside an
  inverter that has no ties of its own (`lvs_apron_tap` = inv_1 | tap,
  `lvs_apron_fill_k` = inv_1 | fill_k | tap): the inverter's bulks reach the
  rails only through them, so an untied well, a broken rail or a rail short
  fails LVS. An inverter with no tap beside it fails LVS (tested). Each
  storage node of the specification must pair with a layout net carrying
  exactly its label (read from the lvsdb cross-reference).
- **Extraction and simulation** (`make sim`): Magic extracts each bench with
  capacitance only, flattened. Resistance extraction (`extresist`) is not
  used: the cells' nets are a few µm of Metal1 and poly, and the project has
  not measured what `extresist` would change on them. The
  extracted devices keep the model default `pre_layout=1`: Magic's
  capacitance-only extraction adds wiring capacitance but not the
  gate-to-contact fringe inside each device, which `pre_layout=1` models.
  ngspice reproduces each logic cell's Verilog truth table at typical and slow,
  with output levels within the specification's margin of the rails, the
  expected table coming from simulating the Verilog models in Icarus. Tap and
  fill cells get a stated DC test instead (`flow/sim_dc.py`): on the extracted
  benches `dc_tap` (inv_1 | tap | inv_1) and `dc_fill_k` (inv_1 | fill_k |
  tap | fill_k | inv_1), whose inverters reach the rails' wells only through
  the tap and the fills, every PMOS bulk must be VDD and every NMOS bulk VSS
  (wells tied), the supply current at each input level must stay below the
  specification's rail-short current, and the outputs must sit at the rails;
  on `tb_apron_tap` and `tb_apron_fill_k`, VDD and VSS must extract as two
  distinct ports drawing less than that current. The tie cells' stated DC
  test: with 1 MΩ to the opposite rail, the output within the margin of its
  rail at typical and slow, and the supply current below the rail-short
  limit. The latches: a fixed sequence of D and G changes (transparency,
  hold, D changing during hold, both values; the specification's largest
  input transition at slow), sampled at fixed times against Icarus running
  the Verilog model; the extracted netlist keeps every storage node's name.
  The flip-flops: a fixed sequence of CLK, D and RESET_B changes (reset
  asserted from the start and released, asserted again while CLK is 1 and
  while it is 0, a CLK rising edge during reset, both D values captured, D
  changing while CLK is 1 and while it is 0; the latches' edges), sampled at
  fixed times against Icarus running the Verilog model.
- **Liberty** (`make libcheck`, `make resim`, `make constraints`): every
  cell characterised on extracted netlists at typical and slow, the latches
  with a `latch` group, D to Q while transparent, G rising to Q, setup and
  hold of D to G falling, the minimum pulse width of G high, leakage per
  (D, G, Q) state and internal power (`flow/char/latch.py`; the constraint
  criterion is the specification's `[latch]`, stated in the Liberty
  header). Every input pin's capacitance (`flow/char/pincap.py`, stated in
  the Liberty header) is measured on the pin's edge from every state the
  cell can hold: every input combination and, in a latch or flip-flop, the
  stored Q (a latch with G = 1 holds Q = D, a flip-flop with RESET_B = 0
  holds Q = 0), at the least input transition (0.05 ns) with the least
  load; `rise_capacitance` and `fall_capacitance` are each the greatest
  over the states in which the pin rises or falls, `capacitance` their
  mean, and each pin group lists every state's figure in a comment. The
  state moves some pins by far more than 5 %: apron_latq_1's G rises from
  14.84 fF (passing D = 1) to 20.55 fF (D = 0, Q = 1: passing 0), a D
  edge while transparent draws the storage nodes' charge as well. In the
  DICE cells that charge grows with D's input transition (the loop is
  written against its own contention): the file gives its figure at
  0.05 ns, and a slower D edge draws more (`reports/pincap.md`, unmet
  list U28); committed vs
  regenerated within 1 % or 0.5 ps; OpenSTA reads each file with no warning;
  the limits (`max_transition`, `max_capacitance` and their library defaults)
  equal the specification's. Separate ngspice `.meas` benches
  (`flow/resim/resim.py`) re-simulate, on the extracted netlists at typical
  and slow, every point of every cell_rise, cell_fall, rise_transition and
  fall_transition table of every cell with timing arcs (the inverter's and
  the buffer's A->Y, both latches' D->Q and G->Q, both flip-flops' CLK->Q
  and RESET_B->Q): the 5 × 5 grid of the specification's `[liberty]`
  indices, never the file's (the grid benches, `flow/resim/gridbench.py`
  and `flow/resim/grid.sp`: each kind's stimulus at every input transition,
  one ngspice run per cell, corner and input transition holding several
  loads, the time step set by ngspice's truncation-error control; the
  study `flow/resim/gridstep.py` compares it with a fine step). Each point
  must lie within 5 % or 2 ps; a FAIL names the cell, corner, arc, table
  and every point that differs, with its input transition and load. Every
  input pin's capacitance is re-simulated by its own benches
  (`flow/resim/capbench.py`, templates `flow/resim/pin_cap.sp` and
  `flow/resim/pin_cap_edge.sp`, written apart from the characteriser's):
  the pin's edge from every state the specification's cell can hold, each
  state reached by the bench's own stimulus and Q checked before and
  after the edge, at the least input transition and load, the charge over
  the full ramp and 3 ns; `rise_capacitance` and `fall_capacitance` must
  each lie within 5 % of the greatest over the states, `capacitance`
  within 5 % of their mean, and a FAIL names cell, corner, pin, entry and
  the state of the greatest (`flow/resim/capstep.py` compares the bench's
  time step with a fine one). Planted copies fail that way: the
  case c-05 figure (apron_latq_1's G written as the edge that passes a
  new D, 14.87 fF) at both corners, one pin of one cell at one corner just
  past 5 % on each side while the rest pass, and the lesser of two
  states written, in both orders. The other entries (internal power,
  leakage) are re-simulated at the re-simulation points (typical index_1[0] ×
  index_2[4] and index_1[1] × index_2[1], slow index_1[1] × index_2[4] and
  index_1[1] × index_2[1]) within 5 %, as are the delays there once more;
  the internal_power tables' other points are not re-simulated (unmet
  list).
  The benches read no Liberty file: pins, sense, edge directions and
  leakage states come from the specification's function and the
  schematic, and the Liberty file's sense, function and states are judged
  against them (the latches: pins from `[library.latches]`, its own bench
  `flow/resim/latch.sp`). Planted copies fail naming cell, corner, arc,
  table and point: two load columns swapped in every delay and transition
  table of one cell of each kind, the 2.0 ns input-transition row halved
  in every table of one corner's file while the other corner's is right
  (each way round), one table point of each cell doubled or halved, the
  clear arc's table written as the lesser clock level's, a point of the
  inverter's tables just past 5 % and one just past 2 ps, on each side
  (just inside passes); so does the
  case c-03 (the committed files with the inverter's and the buffer's
  load columns index_2[2] and index_2[3] swapped in every delay and
  transition table), judged against the benches of the same test run. The
  measurement runs once per test run and every test shares it
  (`tests/helpers.py` `resim_measured`); its wall time is in
  `reports/benchmark.md`. Each latch constraint at every table point is
  simulated by a separate bench (`flow/resim/constraints.py`) with the value
  plus and minus the specification's `constraint_tol_ns`: plus must pass the
  capture criterion, minus must not; planted copies (a factor of 2, setup and
  hold swapped, rise and fall swapped, the least value for the greatest) fail
  naming the table. The flip-flops (`flop_cells`) are characterised by
  `flow/char/flop.py` in the kit's form (an `ff` group with `clear`, CLK->Q
  `rising_edge`, RESET_B->Q `clear`, setup/hold, recovery/removal, pulse
  widths of CLK high and low and RESET_B low, input capacitance, leakage per
  state, internal power; the capture criterion of `[flop]`, stated in the
  Liberty header). Their own separate bench (`flow/resim/flopbench.py`,
  `flow/resim/flop.sp`; pins from `[library.flops]`) re-simulates CLK
  rising->Q (rise and fall) and RESET_B falling->Q (the greater of CLK low
  and high) within 5 % or 2 ps at every point of their delay and
  transition tables (the grid above) and at the re-simulation points, and
  judges the
  `ff` group, `timing_type` and `timing_sense` against the specification;
  every point of every constraint table (setup, hold, recovery, removal, the
  three pulse widths) is simulated at its value plus and minus `[flop]`
  `constraint_tol_ns`; planted copies (a factor of 2, setup and hold,
  rise and fall, recovery and removal swapped, the pulse width of the
  smaller written value, one point just past each side) fail naming the
  cell and table. The same bench judges the leakage of the twelve (CLK, D,
  RESET_B, Q) states of the specification's flip-flop, cell_leakage_power
  (the mean) and the internal power of CLK->Q and of the clear arc
  (`flow/resim/flop_leak.sp`) within 5 %, and the capacitance benches above
  their input capacitances; planted copies (a capacitance or a state's
  leakage doubled, two states swapped, the greatest state for the mean,
  internal power doubled or rise and fall swapped, the clear arc's lesser
  clock level) fail naming cell, pin or state, and entry. A swap of rise
  and fall capacitance stays within 5 % on most flip-flop pins (unmet
  list).
- **Verilog** (`make verilog`): the specify delays come from the Liberty file
  and a test compares them; the tie and latch models come from the
  specification's functions, the latches with (D => Q) and (posedge G => Q)
  delays and $setup, $hold and $width limits from their Liberty; the
  flip-flops (`always @(posedge CLK or negedge RESET_B)`, reset to 0) from
  `[library.flops]`, with (posedge CLK => (Q +: D)) and (negedge RESET_B =>
  (Q +: 1'b0)) delays (the paths OpenSTA's `write_sdf` names IOPATH CLK Q
  and IOPATH RESET_B Q) and $setup, $hold, $recovery, $removal and $width
  limits from their Liberty. The numbers are the Liberty's, so the gate
  also judges the unit they are read in: the model file must hold one
  `` `timescale ``, before its first module, whose unit is the Liberty
  `time_unit` (1 ns) and whose precision is the delays' last printed digit
  (1 ps); and a timed testbench (its own `` `timescale 1ns/1fs ``) runs the
  models in Icarus with `-gspecify` and requires every specify path's
  output edge (18 edges) to come after the Liberty's delay at the same
  table point within 1.1 ps. Copies of the models with `` `timescale ``
  1ps, 100ps or 10ns, a 10ps precision, none, two, or one after the first
  module, and a Liberty copy whose `time_unit` is 1ps, fail naming the
  time unit; a delay 1.2 ps or 1.8 ps off fails the timed testbench
  naming the cell and path. Case c-04 (the model writer patched to state
  `` `timescale 1ps/1ps ``, the models remade by the README's command)
  fails naming the models' time unit against the Liberty's 1 ns.
- **Not a kit cell** (`make notkit`): a KLayout XOR of Activ, GatPoly and
  Metal1 against every cell of the kit's `sg13g2_stdcell` GDS, read from
  `$PDK_ROOT` at run time, in all eight orientations; a kit cell compared with
  itself, or copied under another name, moved and mirrored, is reported equal.
- **LEF** (`make lefcheck`): a strict reader (any statement lef21 does not
  write fails, with its line); each LEF pin equals its GDS pin shapes, all
  other Metal1 is in OBS, SIZE equals the cell boundary; ORIGIN, FOREIGN,
  SYMMETRY, SITE, CLASS and each pin's DIRECTION and USE against the
  specification and the Verilog model; the macros equal the library's cells
  (specification and GDS); every subcircuit line of `cdl/apron.cdl` against
  the LEF pins and their USE. Every signal pin holds the specification's count
  of full Via1 landings in every orientation, counted from the LEF and from
  the GDS pin shapes (`reports/pins.md`, remade and compared on every CI run).
  OpenROAD (after the kit's technology LEF) reads the LEF with no warning and
  lef21 reads it back.
- **Block** (`make block`): a plain OpenROAD Tcl flow places, clocks and
  routes a block (netlist `tests/cases/block/apron_chain.v`) that uses every
  row cell: two 4-bit Johnson counters, one of apron_dice_dfrq_1 and one of
  apron_dfrq_1, reset from the port rst_n; four chains of inverters and
  buffers, two of them through a latch (apron_latq_1, apron_dice_latq_1)
  whose G hangs from the clock port clk through an inverter; two constant
  outputs from the tie cells; taps and fills. OpenROAD's steps place every
  cell: tapcell (the tap also as the endcap at each row end) at a distance
  of 37.44 µm, the least number of sites at which the widest row cell
  (apron_dice_dfrq_1, 73.44 µm) fits between two taps of a middle row
  (74.88 µm apart); global and detailed placement then place every instance
  of the netlist, the four DICE flip-flops included. The gate fails on a
  placing command in the block's scripts (`setLocation`, `place_inst`, ...)
  and on any instance in the placed or routed DEF that is not PLACED by the
  placers, tapcell's taps aside (a copy of place.tcl that sets a DICE
  flip-flop FIRM is caught, naming it). Along each rail the taps of the two
  rows that share it leave no point more than 18.24 µm from a tie (gate
  limit 19 µm, `block.tie_reach_um`), and the kit's DRC finds no LU.a or LU.b
  marker, also with the DICE cells' own ties taken out (docs/template.md,
  "Ties and taps"). The core has room for 7 cells as wide as the DICE
  flip-flop (one per middle row); a block with more needs a larger core.
  OpenROAD's clock_tree_synthesis builds the clock tree with apron_buf_1 and
  repair_timing -hold repairs hold with it; OpenSTA times the routed netlist
  at typical and slow with the specification's SDC (a propagated clock on
  clk) and OpenRCX parasitics (no unconstrained endpoint allowed; setup,
  hold, recovery, removal and pulse widths judged), and the
  merged GDS from `def2stream.py` passes the kit's DRC (zero markers) and LVS
  (`write_cdl -include_fillers` after `global_connect`). Icarus simulates the
  routed netlist with OpenSTA's typical SDF through one full cycle of both
  counters after a reset. Every Via1 the router
  puts on a cell pin must lie wholly inside the pin (read from the routed
  DEF). The run's figures are `reports/block.md`, compared with a fresh run on
  every CI run. LVS of the block runs
  flat, on a copy of the merged GDS whose labels inside the cells are removed
  (top-level labels kept): see `flow/block/README.md` and the unmet list.
- **Hardening** (`make harden`, `make sensitive`): the project's KLayout deck
  (`flow/harden/deck.py`) reads the GDS and the specification and finds the
  storage nodes from the layout's labels and connectivity: a closed p+ ring
  around each storage pair's NMOS and an n+ ring around its PMOS, at least
  the specification's width everywhere, contacted to its rail at no more than
  its pitch, holding no other pair's device; every diffusion of a storage
  node inside its pair's rings; each sensitive junction pair's diffusions at
  least `min_spacing_um` apart; every gate over Activ a rectangle
  (`reports/hardening.md`). The spacing limit, 5 µm, is the specification's
  and an assumption that nothing here checks: the deck measures that the
  layout keeps it, but no simulation or measurement in the project shows
  that 5 µm keeps one particle track from reaching both junctions of a pair
  on SG13G2 (the strike benches inject ideal currents and cannot tell how
  charge collection falls with distance; that needs a device simulation of
  the kit's junctions, which this machine does not have; unmet list U38).
  The sensitive pairs come from strikes of two junctions at once on the schematic at typical and slow
  (`flow/harden/pairs.py`, `reports/sensitive.md`); the specification's list
  must equal the simulated set (on the DICE flip-flop's schematic it does
  not at typical: unmet list). A flip-flop is struck in the hold state of
  each of its latches (the master with CLK = 1, the slave with CLK = 0; the
  specification's `master` and `slave` node lists).
- **Critical charge** (`make qcrit`, `flow/harden/qcrit.py`): strikes on
  the Magic-extracted netlists of both latches and both flip-flops at
  typical and slow, one net at a time for each stored value: every storage
  node (a flip-flop's in its latch's hold state) and every other internal
  net of the cell's schematic (clock and reset nets, the input stage,
  buffers, stack nodes, a flip-flop's other latch; found in the extracted
  netlist by its connections, `flow/harden/nets.py`) in every hold state,
  through each junction that can move it from its held level, with the
  critical charge bisected up to the specification's cap. A cell is as hard
  as its weakest net: every net of the DICE latch and of the DICE flip-flop
  must hold at the cap (the DICE flip-flop's CKB and R do not: unmet list
  U37), and the unhardened latch's and flip-flop's least critical charges
  over every net are the baselines. The case `c-02-dice-ff-every-net`
  (four strikes on CKB and R) runs on the same bench on every CI run; each
  outcome must agree with the gate's own figure for that net. On the DICE cells'
  extracted netlists every pair of junctions is struck too (on the DICE
  flip-flop also each junction of the holding latch with each of the other
  latch), and the specification's sensitive lists must equal the pairs that
  upset.
  A copy of the crate with one DICE feedback link cut
  (`tests/damage/dice_link_cut.patch`) is built, extracted and struck: its
  least critical charge must lie in the specification's band around the
  baseline (it lies above it: unmet list). Report `reports/qcrit.md` (remade
  and compared on every CI run) and the bar chart `reports/qcrit.png`; the
  chart needs matplotlib, installed into `run/venv` by `make venv`.
- **Cell report** (`reports/cells.md`, remade and compared on every CI run):
  area, delay, input capacitance and leakage beside the kit's own cells, and
  the DICE latch's area as a ratio to the unhardened latch's.
- **Damaged copies** (`tests/test_70_damage.py`, all run on every CI run):
  patches in `tests/damage/` applied to a copy of the crate (each says in its
  first line that it is a deliberate test bug) and scripts applied to copies
  of views: a Metal1 space 5 nm below M1.b (DRC must fail; the same space at
  M1.b must pass), the only contact of a node removed (LVS), `buf_1`'s inner
  node cut (LVS and extraction simulation), one device's W and one L just
  past the LVS tolerance (just inside must pass), two ports swapped in a
  subcircuit line (LVS), a LEF pin moved off its GDS shape (LEF check), one
  Liberty delay halved (Liberty gate), a latch's D and G swapped in the
  wrapper (LVS and extraction simulation), a DICE storage node's only gate
  contact removed (LVS). `tests/test_56_harden_damage.py`: the DICE latch
  with one ring narrowed 5 nm below the width, one ring opened, a sensitive
  pair 5 nm inside the minimum (and exactly at it, which passes), a node's
  diffusion outside its ring, a bent gate (hardening deck).

What is not built or not met is on the unmet list, `UNMET.md`, which CI
prints on every run. Each failing test case kept in is named in its row and
marked with the row's id (a listed miss, "What is checked").

## Figures

Sizes from the committed LEF (`lef/apron.lef`, written by `apron build`);
delays and input capacitance from the committed Liberty files, made by
`make views` on 2026-12-17 (commit abafd8b; apron_dice_dfrq_1's entries
remade by `make lib` after its CKB became NOR2(CLK, !RESET_B), every other
cell's entries unchanged by that run); every input capacitance remade on
2026-12-18 by `$PYTHON_EXE flow/char/characterise.py --out build/lib --pex
run/pex` with the pin-capacitance benches of every state
(`flow/char/pincap.py`; no other entry moved). `reports/cells.md` holds the
full table beside the kit's cells and is remade on every CI run;
`tests/test_85_docs.py` compares every figure below with the committed LEF
and Liberty files that hold it.

| cell | size µm | area µm² |
|---|---|---|
| apron_inv_1 | 1.44 × 6.72 | 9.6768 |
| apron_buf_1 | 2.40 × 6.72 | 16.1280 |
| apron_tiehi | 1.44 × 6.72 | 9.6768 |
| apron_tielo | 1.44 × 6.72 | 9.6768 |
| apron_latq_1 | 6.24 × 6.72 | 41.9328 |
| apron_dice_latq_1 | 13.44 × 6.72 | 90.3168 |
| apron_dfrq_1 | 12.96 × 6.72 | 87.0912 |
| apron_dice_dfrq_1 | 73.44 × 6.72 | 493.5168 |
| apron_tap | 0.96 × 6.72 | 6.4512 |
| apron_fill_1 | 0.48 × 6.72 | 3.2256 |
| apron_fill_2 | 0.96 × 6.72 | 6.4512 |
| apron_fill_4 | 1.92 × 6.72 | 12.9024 |

At 0.2 ns input transition and 0.01 pF load (Liberty index_1[1] × index_2[1]):

| cell | corner | cell_rise ps | cell_fall ps | input capacitance fF |
|---|---|---|---|---|
| apron_inv_1 | typical (mos_tt, 3.3 V, 25 °C) | 128.9 | 93.2 | 8.07 |
| apron_inv_1 | slow (mos_ss, 3.0 V, 125 °C) | 165.8 | 131.1 | 7.77 |

The hardening figures (each ring's width and contacts, each sensitive
pair's measured spacing): `reports/hardening.md`; the sensitive pairs and
their two-junction critical charges on the schematic: `reports/sensitive.md`;
the critical charge of every net and of every sensitive pair on the
extracted netlists, and of the link-cut copy: `reports/qcrit.md` (made by
`make qcrit QCRIT_ARGS=--write`, remade by `tests/test_53_qcrit.py`).
The routed block's figures: `reports/block.md`. Test-suite wall times:
`reports/benchmark.md`.

## LEF and lef21

lef21 `=3.0.0-pre.2` writes LEF with three syntax defects that OpenROAD and
lef21's own reader reject: `SITE x ;` and `MACRO x ;` headers, `END x ;`
closers, and `CLASS CORE;` without a space before the semicolon. After lef21
writes, `lef_out::fixup` applies the smallest textual fix-up of exactly these
three, line by line, and nothing else (unit-tested). OpenROAD and lef21 both
read the result (`make lefcheck`).
