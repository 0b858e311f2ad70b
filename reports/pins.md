# Via1 landings of the signal pins

Made by `$PYTHON_EXE flow/pins.py --report reports/pins.md` from lef/apron.lef and build/gds/apron.gds
(the library GDS that `apron build` writes); a test (tests/test_13_pins.py) remakes it
and requires it to be equal. The lefcheck gate fails on any FAIL row.
A full landing is a Metal1 square of 0.29 um (spec [pins] landing_um) centred on a
crossing x = k * 0.48 um, y = j * 0.42 um of the cell frame and wholly inside
the pin's Metal1 shapes, counted with the cell placed in each orientation.
Required: 2 in cells of 3 sites or more, else 1.

| cell | pin | from | N | FS | FN | S | required | verdict |
|---|---|---|---|---|---|---|---|---|
| apron_inv_1 | A | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_inv_1 | Y | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_buf_1 | A | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_buf_1 | Y | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_tiehi | HI | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_tielo | LO | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_latq_1 | G | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_latq_1 | D | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_latq_1 | Q | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_latq_1 | D | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_latq_1 | Q | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_latq_1 | G | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dfrq_1 | RESET_B | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dfrq_1 | CLK | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dfrq_1 | D | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dfrq_1 | Q | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_dfrq_1 | D | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_dfrq_1 | CLK | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_dfrq_1 | RESET_B | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_dfrq_1 | Q | LEF | 2 | 2 | 2 | 2 | 2 | pass |
| apron_inv_1 | A | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_inv_1 | Y | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_buf_1 | A | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_buf_1 | Y | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_tiehi | HI | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_tielo | LO | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_latq_1 | G | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_latq_1 | D | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_latq_1 | Q | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_latq_1 | D | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_latq_1 | Q | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_latq_1 | G | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dfrq_1 | RESET_B | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dfrq_1 | CLK | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dfrq_1 | D | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dfrq_1 | Q | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_dfrq_1 | D | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_dfrq_1 | CLK | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_dfrq_1 | RESET_B | GDS | 2 | 2 | 2 | 2 | 2 | pass |
| apron_dice_dfrq_1 | Q | GDS | 2 | 2 | 2 | 2 | 2 | pass |

40 pin views, 0 below the required count.
