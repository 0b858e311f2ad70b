# APRON cells beside the kit's cells

Made by `$PYTHON_EXE flow/report.py` from the committed Liberty files and the
committed LEF; a test (tests/test_80_report.py) remakes it on every CI run and
requires it to be equal.
Delays at input transition 0.2 ns (20-80 %) and load 0.01 pF: APRON at that exact
table point; the kit's cells (sg13g2_stdcell_typ_1p20V_25C.lib: 1.2 V thin-oxide devices, 3.78 µm rows)
interpolated bilinearly to it. APRON rows are 6.72 µm tall and run at 3.3 V
(typical: mos_tt, 3.3 V, 25 °C; slow: mos_ss, 3.0 V, 125 °C).

| cell | area µm² | rise / fall ps, typical | rise / fall ps, slow | input cap fF | leakage pW, typical | kit cell (1.2 V) | kit area µm² | kit rise / fall ps | kit input cap fF | kit leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|
| apron_inv_1 | 9.6768 | 128.9 / 93.2 | 165.8 / 131.1 | 8.07 | 0.932 | sg13g2_inv_1 | 5.4432 | 99.0 / 96.0 | 2.87 | 63.003 |
| apron_buf_1 | 16.1280 | 163.4 / 190.1 | 236.3 / 254.7 | 8.27 | 1.865 | sg13g2_buf_1 | 7.2576 | 135.8 / 133.6 | 2.26 | 110.317 |
| apron_tiehi | 9.6768 | – (no arc) | – (no arc) | – (no input) | 0.000 | sg13g2_tiehi | 7.2576 | – (no arc) | – (no input) | 58.066 |
| apron_tielo | 9.6768 | – (no arc) | – (no arc) | – (no input) | 0.000 | sg13g2_tielo | 7.2576 | – (no arc) | – (no input) | 57.848 |
| apron_latq_1 | 41.9328 | G→Q 337.7 / 279.2; D→Q 263.5 / 273.2 | G→Q 485.7 / 413.9; D→Q 382.1 / 386.5 | D 18.98, G 19.44 | 3.911 | sg13g2_dlhq_1 | 30.8448 | GATE→Q 238.2 / 244.8; D→Q 263.6 / 237.9 | D 2.28, GATE 2.28 | 368.537 |
| apron_dice_latq_1 | 90.3168 | G→Q 629.4 / 365.3; D→Q 644.9 / 405.1 | G→Q 934.6 / 497.9; D→Q 970.0 / 545.5 | D 91.87, G 11.15 | 5.981 | sg13g2_dlhq_1 | 30.8448 | GATE→Q 238.2 / 244.8; D→Q 263.6 / 237.9 | D 2.28, GATE 2.28 | 368.537 |
| apron_dfrq_1 | 87.0912 | CLK→Q 289.9 / 348.6 | CLK→Q 421.8 / 517.8 | D 20.38, CLK 31.27, RESET_B 19.05 | 7.562 | sg13g2_dfrbp_1 | 52.6176 | CLK→Q 283.7 / 262.4 | D 1.55, CLK 2.80, RESET_B 5.13 | 567.010 |
| apron_dice_dfrq_1 | 493.5168 | CLK→Q 314.1 / 324.6 | CLK→Q 447.2 / 472.5 | D 133.39, CLK 52.06, RESET_B 58.53 | 18.712 | sg13g2_dfrbp_1 | 52.6176 | CLK→Q 283.7 / 262.4 | D 1.55, CLK 2.80, RESET_B 5.13 | 567.010 |
| apron_tap | 6.4512 | – | – | – | – | – (the kit has no tap cell) | – | – | – | – |
| apron_fill_1 | 3.2256 | – | – | – | – | sg13g2_fill_1 | 1.8144 | – | – | 0.000 |
| apron_fill_2 | 6.4512 | – | – | – | – | sg13g2_fill_2 | 3.6288 | – | – | 0.000 |
| apron_fill_4 | 12.9024 | – | – | – | – | sg13g2_fill_4 | 7.2576 | – | – | 0.000 |

Tie cells have no input and no timing arc; their leakage is the one state's. With
the output unloaded every device of apron_tiehi and apron_tielo sits at zero bias,
and the characteriser writes a supply current below the specification's
leakage_floor_a (1e-15 A) as 0.

Latch cells: delays G→Q (rising_edge) and D→Q (transparent), rise / fall; input
capacitance of D and G; leakage the mean of the (D, G, Q) states. Constraints at D and
G transitions of 0.5 ns (ps; setup and hold rise / fall: D rising / falling; the
criterion is the specification's [latch] capture criterion, stated in the Liberty
header; the kit's figures are its own characteriser's, whose criterion its file does
not state):

| cell | setup rise / fall, typical | hold rise / fall, typical | min pulse G high, typical | setup rise / fall, slow | hold rise / fall, slow | min pulse G high, slow | kit cell | kit setup | kit hold | kit min pulse |
|---|---|---|---|---|---|---|---|---|---|---|
| apron_latq_1 | 122.3 / 322.3 | -120.1 / -320.1 | 173.1 | 161.9 / 368.4 | -159.7 / -366.2 | 274.2 | sg13g2_dlhq_1 | 188.3 / 33.6 | -170.7 / -26.0 | 826.7 |
| apron_dice_latq_1 | 935.3 / 647.5 | -933.1 / -645.3 | 957.5 | 1163.8 / 695.8 | -1161.6 / -693.6 | 1164.1 | sg13g2_dlhq_1 | 188.3 / 33.6 | -170.7 / -26.0 | 826.7 |

Flip-flop cells: delays CLK→Q (rising_edge), rise / fall; input capacitance of D, CLK
and RESET_B; leakage the mean of the (CLK, D, RESET_B, Q) states. Constraints at
constrained-pin and CLK transitions of 0.05 ns (ps; setup and hold rise / fall: D rising /
falling; the criterion is the specification's [flop] capture criterion, stated in the
Liberty header; the kit's figures are its own characteriser's, interpolated). RESET_B→Q:
the clear arc's cell_fall at the delay point.

| cell | corner | setup rise / fall | hold rise / fall | recovery | removal | min pulse CLK high / low | min pulse RESET_B low | RESET_B→Q fall | kit cell | kit setup (typical) | kit hold (typical) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| apron_dfrq_1 | typical | 121.1 / 33.2 | -43.0 / 5.9 | 82.0 | -68.4 | 238.3 / 189.5 | 248.0 | 567.7 | sg13g2_dfrbp_1 | 117.9 / 118.2 | -61.3 / -35.4 |
| apron_dfrq_1 | slow | 169.9 / 43.0 | -72.3 / 15.6 | 101.6 | -97.7 | 365.2 / 287.1 | 365.2 | 837.8 | sg13g2_dfrbp_1 | 117.9 / 118.2 | -61.3 / -35.4 |
| apron_dice_dfrq_1 | typical | 550.8 / 218.8 | -550.8 / -218.8 | 1087.9 | -1074.2 | 150.4 / 843.8 | 394.5 | 695.5 | sg13g2_dfrbp_1 | 117.9 / 118.2 | -61.3 / -35.4 |
| apron_dice_dfrq_1 | slow | 853.5 / 306.6 | -863.3 / -306.6 | 1683.6 | -1679.7 | 218.8 / 1361.3 | 599.6 | 1017.7 | sg13g2_dfrbp_1 | 117.9 / 118.2 | -61.3 / -35.4 |

DICE flip-flop against the unhardened flip-flop (typical; delays and energies at 0.2 ns / 0.01 pF,
constraints at 0.05 ns; the ratio is apron_dice_dfrq_1 / apron_dfrq_1); the kit's sg13g2_dfrbp_1 (1.2 V thin oxide,
interpolated) beside them for area and CLK→Q only, as context:

| figure | apron_dfrq_1 | apron_dice_dfrq_1 | ratio | sg13g2_dfrbp_1 (kit) |
|---|---|---|---|---|
| area µm² | 87.0912 | 493.5168 | 5.667 | 52.6176 |
| CLK→Q rise ps | 289.9 | 314.1 | 1.08 | 283.7 |
| CLK→Q fall ps | 348.6 | 324.6 | 0.93 | 262.4 |
| setup, D rising, ps | 121.1 | 550.8 | 4.55 | – |
| setup, D falling, ps | 33.2 | 218.8 | 6.59 | – |
| hold, D rising, ps | -43.0 | -550.8 | – | – |
| hold, D falling, ps | 5.9 | -218.8 | – | – |
| energy per CLK rising edge, Q rising, pJ | 0.2036 | 1.0329 | 5.07 | – |
| energy per CLK rising edge, Q falling, pJ | 0.3340 | 1.1242 | 3.37 | – |
| leakage pW (mean of the states) | 7.562 | 18.712 | 2.47 | – |
| least critical charge fC, typical | 79.83 (S1) | 219.73 (CKB) | 2.75 | – |
| least critical charge fC, slow | 63.72 (S1) | 176.03 (CKB) | 2.76 | – |

A ratio is left out (–) where the unhardened figure is not above 0 or the DICE figure is negative. The least critical charge is the least over every net of the cell (its storage nodes and every other internal net: clock, reset, input stage, buffers, stack nodes), stored value and hold state of reports/qcrit.md at that corner, with the net it is on; a cell is as hard as its weakest net. "> 1000" is the cap that no net upsets at, so a ratio to it is a lower bound.

Leakage of the state !CLK&D&!RESET_B&!Q (reset held while CLK = 0 and D = 1), typical: apron_dice_dfrq_1 15.699 pW, apron_dfrq_1 4.10851 pW. In apron_dice_dfrq_1 the master's pass transistors are gated by CKB = NOR2(CLK, !RESET_B), so they are off while reset is held and D does not drive the master against its reset devices in this state.

DICE latch area against the unhardened latch (LEF sizes): apron_dice_latq_1 13.44 µm wide, 90.3168 µm²; apron_latq_1 6.24 µm wide, 41.9328 µm²; ratio 2.154.
