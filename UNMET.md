# Unmet list

Every figure not yet met and every row, cell and fault of the brief not yet
built, with what is missing and why. CI prints this file on every run; it
fails if the file cannot be read or parsed. A failing test case kept in (a
listed miss) is named in its row and marked `@known_miss(row, reason,
expect)` with the row's id: it leaves the run green only while it fails with
the row's named fault (a judged failure whose message matches `expect`); a
check that cannot run, a crash, another failure or a pass fails the run
(tests/run.py). No release is cut while the list holds a row.
A row that stands behind a sign-off gate's FAIL names that gate in
backquotes, `gate <name>` (the name the gate prints in "GATE <name>:");
`make signoff` reads these names and prints each failing gate's rows
(flow/signoff.py).

| id | item | what is missing | why |
|---|---|---|---|
| U04 | cell: differential flip-flop from a static DCVSL stage, both outputs | not built | later issue |
| U05 | cell: self-checking checker flagging 0-0 and 1-1 output pairs | not built | later issue |
| U06 | cells: scan variants and set variants | not built | later issue |
| U07 | cell: CPL-style input mux by the Karnaugh-map cover rules of "Chapter 4: Differential and Pass-Transistor CMOS Digital Circuits", "Extensions to CPL and DPL" (A. CPL) | not built | later issue |
| U08 | cell: DPL-style input mux by the same chapter's rules (B. DPL) | not built | later issue |
| U09 | cell: SRPL cross-coupled restore stage | not built | later issue |
| U10 | drives (toward 12-20 cells in all) | twelve cells: inv_1, buf_1, tiehi, tielo, latq_1, dice_latq_1, dfrq_1, dice_dfrq_1, tap, fill_1/2/4; one drive each | later issues |
| U16 | fault: a patch cutting one DICE feedback link must bring the cell's least critical charge into the specification's band around the unhardened latch's (spec [strike] link_cut_band, 0.5 to 1.5 times) | the link-cut copy (tests/damage/dice_link_cut.patch, MN0's gate moved from X1 to X3) loses the hardening (X3 upsets at 133.06 fC at typical and 104.98 fC at slow, reports/qcrit.md) but lands at 1.68 and 1.71 times the baseline, the unhardened latch's least over every net (79.10 and 61.28 fC, on its stack node NF), above the band: `gate qcrit` fails there; the listed misses test_link_cut_least_within_band_known_miss and test_gate_qcrit_passes_known_miss run on every CI run and show it | the copy's struck node X3 is held at 0 by one NMOS (MN3), the unhardened latch's X0 at 1 by a stack of two PMOS through the enable (MPF1, MPF2), and the copy's X3 carries more extracted wiring capacitance than the latch's X0; the band may not be widened past 1.5 (spec [strike] link_cut_band is already the widest the specification allows); the other single-gate cuts, struck once on extracted copies in a study outside the gate (its script not kept), came near or above the band's upper edge, and none replaces this case: a failing case is not swapped for one that passes |
| U19 | re-simulation power to tell the flip-flops' rise_capacitance from fall_capacitance | the capacitance benches (flow/resim/capbench.py) judge every input pin of apron_dfrq_1 and apron_dice_dfrq_1 against the greatest over the twelve states, and flow/resim/flopbench.py every leakage_power state, cell_leakage_power and internal_power entry, within resim_rel; a swap of a pin's rise_capacitance and fall_capacitance is caught on apron_dice_dfrq_1's D (144.69 against 122.10 fF at typical, 136.60 against 118.07 fF at slow) but passes on the other five pins; the listed miss test_flop_swap_rise_fall_capacitance_known_miss runs on every CI run and shows it | on those pins the greatest rise and fall figures differ by at most 0.5 % (apron_dice_dfrq_1 CLK, typical; lib/*.lib), inside the specification's resim_rel of 5 %, which is not narrowed for this; CLK->Q rise/fall power and the clear arc's clock levels are separated |
| U29 | flip-flop Liberty entries not written | internal_power of the CLK edges that do not move Q (CLK falling; CLK rising with D = Q) and of D and RESET_B edges (the kit's pin-level passive power tables of sg13g2_dfrbp_1); the clear arc's figures are the greater of CLK = 0 and CLK = 1, with no `when` per clock phase | not characterised in this release, as for the latches (U27) |
| U31 | two-junction critical charges of the DICE flip-flop's sensitive pairs | not bisected: flow/harden/pairs.py (schematic) and flow/harden/qcrit.py (extracted netlist) strike every pair of apron_dice_dfrq_1 at the cap only, which decides the set of sensitive pairs that the gates judge; reports/sensitive.md and reports/qcrit.md say "not bisected" for the 16 pairs that upset | CI time: the bisection would add 12 runs for each of the 32 pair, value and corner cases that upset on the extracted netlist (384 runs, against 920 for the flip-flops' whole part of `make qcrit`), past that part's share of the CI budget (about 6 minutes on 2 cores); the DICE latch's pairs (the same loop) are bisected |
| U32 | apron_dice_dfrq_1 width | 153 sites (73.44 um; 150 before its CKB became NOR2(CLK, R), whose two more devices did not fit in the 0.41 um left at the right edge): the generator places the N and P devices of its two DICE loops in separate x ranges so that no Metal1 stubs of different nets meet, and the loop groups at the least x that keeps every sensitive pair 5.1 um apart; the area against apron_dfrq_1 is not yet set beside a tighter floorplan | a floorplan that shares x ranges needs a router that resolves Metal1 stub conflicts, not built in this release |
| U20 | fast corner (mos_ff, 3.6 V, -40 C) | named in spec/apron.toml, not characterised | typical and slow only in this release |
| U21 | CI order: more cells (stage 3) | stage 3 holds no tests (stage 2 holds the storage cells' hardening deck and its deliberate test bugs) | no further cells yet |
| U22 | re-simulation power to tell rise_capacitance from fall_capacitance, and buf_1's two leakage states apart | a swap of either pair passes flow/resim/resim.py; the listed misses test_resim_swap_rise_fall_capacitance_known_miss and test_resim_swap_buf_leakage_states_known_miss run on every CI run and show it | the two values of each pair are equal within 0.03 % by the physics of these cells, so no bench can separate them; rise/fall delays and transitions, sense and min/max are separated |
| U23 | block LVS in deep (hierarchical) mode | the block is compared flat (every device and net; labels inside the cells removed from a copy of the merged GDS, top-level labels kept) | the logic cells carry no ties, so in deep mode their bulks become extra pins that the CDL (bulks on VDD/VSS) cannot match; flat mode merges the cells' pin labels into the block's net names, which the kit's strict port check rejects |
| U27 | latch internal power of input edges without an output change (the kit's pin-level `internal_power` of D and GATE, e.g. G falling, D changing during hold) | lib/*.lib gives the latches' internal_power only on Q's two arcs (D->Q while transparent, G rising->Q), which include the input's own energy in those windows | not characterised in this release |
| U28 | the DICE cells' D load while transparent at input transitions above the table's least | lib/*.lib gives each input pin's rise_capacitance and fall_capacitance as the greatest over every state the cell can hold (flow/char/pincap.py), D while transparent included, at the least input transition (0.05 ns). In the DICE cells a D edge while transparent drives the storage nodes against the loop, and the charge grows with the input transition: apron_dice_latq_1 D rise 106.20 fF at 0.05 ns, 130.96 fF at 0.2 ns, 492.28 fF at 2 ns; apron_dice_dfrq_1 D rise (CLK = 0) 144.69 fF, 166.86 fF, 519.41 fF (typical, reports/pincap.md). A slower D edge than 0.05 ns draws more than the file says. The other pins, and D of apron_latq_1 and apron_dfrq_1, move by less than 1 % from 0.05 to 2 ns | a charge that grows with the input transition is a current through the contention, which no single pin capacitance can hold; written at 2 ns it would exceed the specification's max_capacitance (0.2 pF) of any driver; an input-transition-dependent model or a buffered D was not built in this release |
| U34 | the DICE flip-flop's sensitive pairs on its schematic equal the specification's list (`gate sensitive`, flow/harden/pairs.py) | at typical the schematic study finds a 17th pair, X1:P + Y1:N (the slave holding value 0, the master's X1 driven through its open pass devices), which upsets at the cap (reports/sensitive.md); it holds at the cap on the schematic at slow and on the extracted netlist at typical and slow (reports/qcrit.md), and spec [storage.apron_dice_dfrq_1] sensitive leaves it out: `gate sensitive` fails at typical naming it; the listed miss test_flop_schematic_pairs_equal_spec_list_known_miss runs on every CI run and shows it | one list is compared with both studies and cannot equal both; it follows the extracted netlist, which carries the wiring capacitance that the schematic lacks and which the issue's done-when names; the pair's two-junction critical charge is not bisected (U31) and no mechanism has been traced; X1 and Y1 lie in different loop groups of the layout (master and slave in separate x ranges, U32), but the hardening deck spaces only listed pairs |
| U35 | timing checks in the block's gate-level simulation | Icarus (13.0) applies the SDF's cell and interconnect delays but ignores its TIMINGCHECK entries (SETUP, HOLD, RECOVERY, REMOVAL, WIDTH: "TIMINGCHECK not supported", once per flip-flop and latch instance) and the cell models' $setup, $hold, $recovery, $removal and $width ("Timing checks are not supported"): flow/block/gatesim.py checks the counters' function with the routed delays; setup, hold, recovery, removal and pulse widths of the routed block are judged by OpenSTA alone (flow/block/sta.tcl) | not supported by the simulator; reports/block.md lists the warnings |
| U37 | the DICE flip-flop holds at the cap on every net (spec [strike] flop_hardened) | one strike upsets apron_dice_dfrq_1 on its clock gate CKB = NOR2(CLK, R) in the master's hold state (stored 1 / 0: 219.73 / 253.42 fC at typical, 176.03 / 265.87 fC at slow) and on its reset net R = !RESET_B with stored value 1 (master hold 324.46 / 266.36 fC, slave hold 298.58 / 242.92 fC, typical / slow), reports/qcrit.md; its least critical charge is 219.73 fC at typical and 176.03 fC at slow (on CKB), 2.75 and 2.76 times the unhardened flip-flop's, not "> 1000"; `gate qcrit` fails there; the listed misses test_dice_flop_holds_every_net_at_cap_known_miss and test_case_c02_dice_flop_holds_known_miss (the case c-02-dice-ff-every-net) run on every CI run and show it | CKB gates all four master pass transistors: a strike that lifts it opens them together and D, already the other value, rewrites the whole master loop, which the transparent slave passes to Q; R gates the reset NMOS of X0 and X2 (and Y0, Y2) together, a pair of one loop that holds the same value. A mend needs a clock gate of its own for each master pass transistor (two gates of two each still write a pair of neighbouring nodes, sensitive at one of the two stored values, reports/qcrit.md's pair tables) and a reset net of its own for each of X0/Y0 and X2/Y2, with the junction pairs of the new nets found by the pair study and spaced as the storage pairs are: a new layout, characterisation and block for the cell, not made in this release |
| U38 | the specification's sensitive spacing (spec [hardening] min_spacing_um, 5 um) shown to be enough on SG13G2 | the hardening deck measures that every listed sensitive pair keeps 5 um (reports/hardening.md), but nothing in the project shows that one particle track cannot reach both junctions of a pair 5 um apart: the strike benches put ideal current pulses on one or two junctions, and their charges do not depend on the junctions' distance | charge collection against distance needs a device simulation of the kit's junctions (no such simulator on this machine) or measured data of the kit (none at hand): the figure is an assumption of the specification |
| U39 | re-simulation of every point of the internal_power tables (rise_power, fall_power) of the logic cells, latches and flip-flops | flow/resim/resim.py re-simulates every point of every delay and transition table (the grid benches, flow/resim/gridbench.py), but internal power only at the re-simulation points (typical index_1[0] x index_2[4] and index_1[1] x index_2[1], slow index_1[1] x index_2[4] and index_1[1] x index_2[1]): a copy whose inverter's rise_power and fall_power tables have the load columns index_2[2] and index_2[3] swapped passes the gate; the listed miss test_resim_power_load_columns_swapped_known_miss runs on every CI run and shows it | a window's energy needs the supply charge over a window long enough to take off the static current, at the point benches' fixed 1 to 5 ps step; the grid benches measure delays and transitions only, with short windows and an error-controlled step; an energy grid was not built in this release |
| U40 | CI within the specification's 60 minutes on 2 cores, and near 30 so that new cells fit | the clean-clone CI run of 0017ae8 took 3736 s on 2 cores (stage 1 2678 s, stage 2 1058 s; reports/benchmark.md; another clean-clone CI used the machine's other six cores during its first 40 minutes): above 60 minutes on this machine (bb22560 took 3262 s, 7fadf58 2797 s); the largest parts: the characterisation of every cell at typical and slow with every pin's capacitance from every state (1259 s, test_40_liberty::test_characterise_real_run), the qcrit gate's strikes of every net of the four storage cells (about 600 s of stage 2), the re-simulation benches (303 s, test_40_liberty::test_resim), the schematic pair study of the DICE flip-flop (149 s), DRC of every bench and the abutment array (101 s), the constraint benches (about 160 s) | each is run once per CI run and shared by the tests; cutting them further needs fewer characterised points or strike runs (a change to the specification's grids and bisection) or a faster simulator set-up, not made in this release |
