# Unmet list

Every figure not yet met and every row, cell and fault of the brief not yet
built, with what is missing and why. CI prints this file on every run; it
fails only if the file cannot be read. No release is cut while it holds a row.

| id | item | what is missing | why |
|---|---|---|---|
| U04 | cell: differential flip-flop from a static DCVSL stage, both outputs | not built | later issue |
| U05 | cell: self-checking checker flagging 0-0 and 1-1 output pairs | not built | later issue |
| U06 | cells: scan variants and set variants | not built | later issue |
| U07 | cell: CPL-style input mux by the Karnaugh-map cover rules of "Chapter 4: Differential and Pass-Transistor CMOS Digital Circuits", "Extensions to CPL and DPL" (A. CPL) | not built | later issue |
| U08 | cell: DPL-style input mux by the same chapter's rules (B. DPL) | not built | later issue |
| U09 | cell: SRPL cross-coupled restore stage | not built | later issue |
| U10 | drives (toward 12-20 cells in all) | twelve cells: inv_1, buf_1, tiehi, tielo, latq_1, dice_latq_1, dfrq_1, dice_dfrq_1, tap, fill_1/2/4; one drive each | later issues |
| U15 | critical charge compared with the project's own unhardened flip-flop on the same template | not done | needs both flip-flops |
| U16 | fault: a patch cutting one DICE feedback link must bring the cell's least critical charge into the specification's band around the unhardened latch's (spec [strike] link_cut_band, 0.5 to 1.5 times) | the link-cut copy (tests/damage/dice_link_cut.patch, MN0's gate moved from X1 to X3) loses the hardening (X3 upsets at 133.06 fC at typical and 104.98 fC at slow, reports/qcrit.md) but lands at 1.66 and 1.70 times the baseline (80.08 and 61.77 fC), above the band: the qcrit gate fails there; the listed misses test_link_cut_least_within_band_known_miss and test_gate_qcrit_passes_known_miss run on every CI run and show it | the copy's struck node X3 is held at 0 by one NMOS (MN3), the unhardened latch's X0 at 1 by a stack of two PMOS through the enable (MPF1, MPF2), and the copy's X3 carries more extracted wiring capacitance than the latch's X0; the band may not be widened past 1.5 ("Storage cells, part 2" §3); the other single-gate cuts, struck once on extracted copies in a study outside the gate (its script not kept), came near or above the band's upper edge, and none replaces this case: a failing case is not swapped for one that passes |
| U19 | sequential Liberty arcs of the flip-flops (clock-to-Q, setup, hold, recovery, removal, minimum pulse width) | not characterised: apron_dfrq_1 and apron_dice_dfrq_1 are built but have no Liberty cell, and their Verilog models (verilog/apron.v) have no specify delay or timing check; the latches' arcs are in lib/*.lib | next step of "Storage cells, part 3": the flip-flops' Liberty |
| U29 | Liberty of the flip-flops apron_dfrq_1 and apron_dice_dfrq_1 (ff group, CLK->Q and RESET_B->Q arcs, leakage, internal power) | not in lib/*.lib: flow/char/cellinfo.py liberty_cells() leaves spec flop_cells out, so the Liberty writer, libcheck's cell set and OpenSTA's cell list are the specification's cells less the flip-flops (its messages say so); flow/resim/resim.py re-simulates no flip-flop (its verdict says so); reports/cells.md gives only their area | the flip-flops' characterisation is the next step (U19) |
| U31 | critical charge and sensitive pairs of the flip-flops apron_dfrq_1 and apron_dice_dfrq_1 | not struck: flow/harden/pairs.py (schematics) leaves spec flop_cells out and refuses one by name; flow/harden/qcrit.py strikes the cells of spec [strike] (latches) only, refuses a flip-flop there and its verdict names the flip-flop left out; [storage.apron_dfrq_1] sensitive = [] is not backed by a strike study; [storage.apron_dice_dfrq_1] sensitive (16 pairs: the DICE latch's 8 for the master X and 8 for the slave Y) rests on one run of flow/harden/dfrq_bench.py on the schematic at typical only (master held with CLK = 1, slave with CLK = 0), which no gate or test runs and which bisects no charge | the strike harness (flow/harden/strike.py) drives the latches' pins (data, enable) only; a clocked hold state for the flip-flops is not built yet; needed for U15 too |
| U32 | apron_dice_dfrq_1 width | 150 sites (72.00 um): the generator places the N and P devices of its two DICE loops in separate x ranges so that no Metal1 stubs of different nets meet, and the loop groups at the least x that keeps every sensitive pair 5.1 um apart; the area against apron_dfrq_1 is not yet set beside a tighter floorplan | a floorplan that shares x ranges needs a router that resolves Metal1 stub conflicts, not built in this release |
| U20 | fast corner (mos_ff, 3.6 V, -40 C) | named in spec/apron.toml, not characterised | typical and slow only in this release |
| U21 | CI order: more cells (stage 3) | stage 3 holds no tests (stage 2 holds the storage cells' hardening deck and its deliberate test bugs) | no further cells yet |
| U22 | re-simulation power to tell rise_capacitance from fall_capacitance, and buf_1's two leakage states apart | a swap of either pair passes flow/resim/resim.py; the listed misses test_resim_swap_rise_fall_capacitance_known_miss and test_resim_swap_buf_leakage_states_known_miss run on every CI run and show it | the two values of each pair are equal within 0.03 % by the physics of these cells, so no bench can separate them; rise/fall delays and transitions, sense and min/max are separated |
| U23 | block LVS in deep (hierarchical) mode | the block is compared flat (every device and net; labels inside the cells removed from a copy of the merged GDS, top-level labels kept) | the logic cells carry no ties, so in deep mode their bulks become extra pins that the CDL (bulks on VDD/VSS) cannot match; flat mode merges the cells' pin labels into the block's net names, which the kit's strict port check rejects |
| U27 | latch internal power of input edges without an output change (the kit's pin-level `internal_power` of D and GATE, e.g. G falling, D changing during hold) | lib/*.lib gives the latches' internal_power only on Q's two arcs (D->Q while transparent, G rising->Q), which include the input's own energy in those windows | not characterised in this release |
| U28 | latch D load while transparent | the latches' D capacitance in lib/*.lib is the pin's own, measured during hold (G = 0); while G = 1 the D driver also charges the storage nodes through the pass devices against the loop (apron_dice_latq_1, typical: 92 fF at 0.05 ns, 107 fF at 0.2 ns input transition), which no Liberty entry gives | a charge that depends on the input transition has no place in a single pin capacitance; an input-transition-dependent model was not built in this release |
| U33 | code written twice by this change, to be made one | `greatest()` in flow/verilog.py and flow/char/characterise.py; the latch pin-entry reader in flow/char/latch.py and flow/verilog.py (latch_entry); the preamble of check_latch and check_flop in flow/sim_logic.py; the strike steps of flow/harden/dfrq_bench.py beside flow/harden/pairs.py's study | found by the before-stop read at the end of the session, when a clean-clone CI run (about 28 minutes on 2 cores) could no longer follow a mend; the characteriser's and the constraint checker's capture benches stay apart on purpose (the check's independence) |
| U34 | timing checks in the block's gate-level simulation | Icarus (13.0) applies the SDF's cell and interconnect delays but ignores its TIMINGCHECK entries (SETUP, HOLD, RECOVERY, REMOVAL, WIDTH: "TIMINGCHECK not supported", once per flip-flop and latch instance) and the cell models' $setup, $hold, $recovery, $removal and $width ("Timing checks are not supported"): flow/block/gatesim.py checks the counters' function with the routed delays; setup, hold, recovery, removal and pulse widths of the routed block are judged by OpenSTA alone (flow/block/sta.tcl) | not supported by the simulator; reports/block.md lists the warnings |
