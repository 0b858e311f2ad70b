# Input capacitance against the input transition

Made by `$PYTHON_EXE flow/char/pincap.py --study --pex run/pex` on 2026-12-18
(flow/char/pincap.py, `study()`), corner typical. The characteriser's bench (every
state the cell can hold, the least load on Q) at every input transition of the
specification's [liberty] slew_index_ns; each entry is the greatest figure over the
states and, in brackets, its state. The Liberty files hold the first column
(0.05 ns). fF.

| cell | pin | edge | 0.05 ns | 0.2 ns | 0.5 ns | 1 ns | 2 ns |
|---|---|---|---|---|---|---|---|
| apron_latq_1 | D | rise | 18.98 (G&!Q) | 19.00 (G&!Q) | 18.97 (G&!Q) | 18.97 (G&!Q) | 18.97 (G&!Q) |
| apron_latq_1 | D | fall | 18.97 (G&Q) | 19.04 (G&Q) | 19.00 (G&Q) | 19.00 (G&Q) | 18.98 (G&Q) |
| apron_latq_1 | G | rise | 20.55 (!D&Q) | 20.57 (!D&Q) | 20.56 (!D&Q) | 20.57 (!D&Q) | 20.59 (!D&Q) |
| apron_latq_1 | G | fall | 18.33 (D&Q) | 18.32 (D&Q) | 18.32 (D&Q) | 18.32 (D&Q) | 18.33 (D&Q) |
| apron_dice_latq_1 | D | rise | 106.20 (G&!Q) | 130.96 (G&!Q) | 189.23 (G&!Q) | 291.64 (G&!Q) | 492.28 (G&!Q) |
| apron_dice_latq_1 | D | fall | 77.53 (G&Q) | 85.70 (G&Q) | 107.78 (G&Q) | 141.50 (G&Q) | 191.05 (G&Q) |
| apron_dice_latq_1 | G | rise | 11.18 (D&!Q) | 11.15 (D&!Q) | 11.13 (D&!Q) | 11.13 (D&!Q) | 11.12 (D&!Q) |
| apron_dice_latq_1 | G | fall | 11.12 (D&Q) | 11.11 (D&Q) | 11.11 (D&Q) | 11.11 (D&Q) | 11.11 (D&Q) |
| apron_dfrq_1 | D | rise | 20.37 (!CLK&RESET_B&Q) | 20.42 (!CLK&RESET_B&Q) | 20.41 (!CLK&RESET_B&Q) | 20.40 (!CLK&RESET_B&Q) | 20.40 (!CLK&RESET_B&Q) |
| apron_dfrq_1 | D | fall | 20.40 (!CLK&RESET_B&Q) | 20.48 (!CLK&RESET_B&Q) | 20.45 (!CLK&RESET_B&Q) | 20.43 (!CLK&RESET_B&Q) | 20.42 (!CLK&RESET_B&Q) |
| apron_dfrq_1 | CLK | rise | 31.25 (D&!RESET_B&!Q) | 31.38 (D&!RESET_B&!Q) | 31.38 (D&!RESET_B&!Q) | 31.37 (D&!RESET_B&!Q) | 31.37 (D&!RESET_B&!Q) |
| apron_dfrq_1 | CLK | fall | 31.28 (D&!RESET_B&!Q) | 31.37 (D&!RESET_B&!Q) | 31.37 (D&!RESET_B&!Q) | 31.37 (D&!RESET_B&!Q) | 31.37 (D&!RESET_B&!Q) |
| apron_dfrq_1 | RESET_B | rise | 19.04 (!CLK&D&!Q) | 19.14 (!CLK&D&!Q) | 19.12 (!CLK&D&!Q) | 19.12 (!CLK&D&!Q) | 19.12 (!CLK&D&!Q) |
| apron_dfrq_1 | RESET_B | fall | 19.07 (!CLK&D&Q) | 19.12 (!CLK&D&Q) | 19.12 (!CLK&D&Q) | 19.11 (!CLK&D&Q) | 19.11 (!CLK&D&Q) |
| apron_dice_dfrq_1 | D | rise | 144.69 (!CLK&RESET_B&!Q) | 166.86 (!CLK&RESET_B&!Q) | 217.45 (!CLK&RESET_B&!Q) | 316.10 (!CLK&RESET_B&!Q) | 519.41 (!CLK&RESET_B&!Q) |
| apron_dice_dfrq_1 | D | fall | 122.10 (!CLK&RESET_B&Q) | 126.02 (!CLK&RESET_B&Q) | 144.29 (!CLK&RESET_B&Q) | 180.50 (!CLK&RESET_B&Q) | 240.74 (!CLK&RESET_B&Q) |
| apron_dice_dfrq_1 | CLK | rise | 52.19 (!D&RESET_B&Q) | 52.14 (!D&RESET_B&Q) | 52.12 (!D&RESET_B&Q) | 52.09 (!D&RESET_B&Q) | 52.11 (!D&RESET_B&Q) |
| apron_dice_dfrq_1 | CLK | fall | 51.93 (!D&RESET_B&!Q) | 51.90 (!D&RESET_B&!Q) | 51.87 (!D&RESET_B&!Q) | 51.86 (!D&RESET_B&!Q) | 51.88 (!D&RESET_B&!Q) |
| apron_dice_dfrq_1 | RESET_B | rise | 58.41 (!CLK&D&!Q) | 58.37 (!CLK&D&!Q) | 58.36 (!CLK&D&!Q) | 58.36 (!CLK&D&!Q) | 58.34 (!CLK&D&!Q) |
| apron_dice_dfrq_1 | RESET_B | fall | 58.65 (CLK&!D&Q) | 58.64 (CLK&D&Q) | 58.66 (CLK&!D&Q) | 58.65 (CLK&D&Q) | 58.66 (CLK&D&Q) |
