# Test inputs of the routed block (tests/test_60_block.py)

All written by the project's own flow; none is taken from elsewhere.

| file | what it is | made by |
|---|---|---|
| sta_typical.rpt, sta_slow.rpt | the two corner reports of flow/block/sta.tcl for the routed block with its two constant outputs (const_hi, const_lo from the tie cells) and its two latches (l2 apron_latq_1, l3 apron_dice_latq_1; their D pins are endpoints, their G pins have pulse width rows); each endpoint line carries OpenSTA's constant value of the endpoint | `make block` (run/block/sta_*.rpt), 2026-12-17, after the latches joined the block, with lib/ holding the latch cells' Liberty of the latch-arc work (sha256 of apron_typ_3p30V_25C.lib 32593d72314470f3..., apron_slow_3p00V_125C.lib 8fe24f24f27e342f...) |
| drt_one_violation.rpt | a detailed-routing report holding one violation (the lines of that run's log that the gate reads are in the test, DRT_LOG_ONE) | flow/block/route.tcl with `detailed_route ... -droute_end_iter 0` (the router stopped after its first pass) on an earlier floorplan of the block (core 47.04 um wide), 2026-12-17 |
| merge_wrong_reference_dir.patch | a deliberate test bug for a copy of flow/block/block.py: the KLayout tech file made with --reference-dir one folder above the DEF's | written for test_merge_missing_def_or_wrong_tech_file_fails |

The tests plant figures into copies of the STA reports (one endpoint's
slack, one pin's transition, one net's capacitance, one pulse width row, the
time borrowed) and keep the report's other figures consistent with the
planted one.
