# Routed block apron_chain

Made by `make block` (`$PYTHON_EXE flow/block/block.py --report reports/block.md`);
tests/test_60_block.py runs the flow on every CI run and requires its figures to equal
this file. Stage wall times are not kept here (reports/benchmark.md).

```
instances: 333, logic cells: 89
usage: apron_buf_1 54, apron_dfrq_1 4, apron_dice_dfrq_1 4, apron_dice_latq_1 1, apron_fill_1 24, apron_fill_2 25, apron_fill_4 160, apron_inv_1 35, apron_latq_1 1, apron_tap 23, apron_tiehi 1, apron_tielo 1
die: (0.0, 0.0, 114.24, 73.92) um; core area 6096.38 um2; utilisation 62.2 % (logic and taps), 59.8 % (logic)
  ROW_0: 5 taps, pitch 17.28 um, row-end gaps 17.76 / 13.92 um
  ROW_1: 1 taps, pitch 17.28 um, row-end gaps 12.48 / 28.32 um
  ROW_2: 3 taps, pitch 34.56 um, row-end gaps 17.76 / 13.92 um
  ROW_3: 1 taps, pitch 17.28 um, row-end gaps 12.48 / 28.32 um
  ROW_4: 3 taps, pitch 34.56 um, row-end gaps 17.76 / 13.92 um
  ROW_5: 1 taps, pitch 17.28 um, row-end gaps 12.48 / 28.32 um
  ROW_6: 3 taps, pitch 34.56 um, row-end gaps 17.76 / 13.92 um
  ROW_7: 1 taps, pitch 17.28 um, row-end gaps 12.48 / 28.32 um
  ROW_8: 5 taps, pitch 17.28 um, row-end gaps 17.76 / 13.92 um
widest tie stretch: 34.56 um (limit 36)
placed first at a row start: h0 (apron_dice_dfrq_1) in ROW_1 at (6.72, 13.44) um
placed first at a row start: h1 (apron_dice_dfrq_1) in ROW_3 at (6.72, 26.88) um
placed first at a row start: h2 (apron_dice_dfrq_1) in ROW_5 at (6.72, 40.32) um
placed first at a row start: h3 (apron_dice_dfrq_1) in ROW_7 at (6.72, 53.76) um
clock tree (apron_buf_1): 15 buffers: clkbuf_0_ck_g clkbuf_0_clk clkbuf_1_0__f_ck_g clkbuf_1_1__f_ck_g clkbuf_4_0_0_clk clkbuf_4_10_0_clk clkbuf_4_12_0_clk clkbuf_4_14_0_clk clkbuf_4_1_0_clk clkbuf_4_2_0_clk clkbuf_4_4_0_clk clkbuf_4_6_0_clk clkbuf_4_8_0_clk delaybuf_0_clk delaybuf_1_clk
hold repair: 0 buffers
clock skew after CTS (typical, estimated wires): setup 0.0470 ns, hold -0.2143 ns
clock skew after CTS (slow, estimated wires): setup 0.0740 ns, hold -0.3287 ns
constant outputs (tie cell through logic cells): const_hi 1, const_lo 0
detailed routing violations: 0
router Via1 on cell pins: 218 (of 237 Via1), 218 wholly inside the pin; Metal1 patches on pins: 0
STA typical: worst setup 5.5374 ns, worst hold 0.3306 ns, max transition 0.5279 ns (u0/RESET_B), max net cap 0.0887 pF (rst_u)
STA typical: register pin h0/D: setup 18.5379 ns, hold 0.8676 ns
STA typical: register pin h0/RESET_B: setup 17.7723 ns, hold 2.0408 ns
STA typical: register pin h1/D: setup 18.6523 ns, hold 0.7822 ns
STA typical: register pin h1/RESET_B: setup 17.7762 ns, hold 2.0373 ns
STA typical: register pin h2/D: setup 18.6918 ns, hold 0.7509 ns
STA typical: register pin h2/RESET_B: setup 17.7746 ns, hold 2.0383 ns
STA typical: register pin h3/D: setup 18.6969 ns, hold 0.7466 ns
STA typical: register pin h3/RESET_B: setup 17.7788 ns, hold 2.0340 ns
STA typical: register pin l2/D: setup 7.8950 ns, hold 1.9768 ns
STA typical: register pin l3/D: setup 7.8008 ns, hold 2.2426 ns
STA typical: register pin u0/D: setup 19.2804 ns, hold 0.3927 ns
STA typical: register pin u0/RESET_B: setup 18.1669 ns, hold 1.6382 ns
STA typical: register pin u1/D: setup 19.4265 ns, hold 0.3625 ns
STA typical: register pin u1/RESET_B: setup 18.1625 ns, hold 1.6432 ns
STA typical: register pin u2/D: setup 19.4449 ns, hold 0.3463 ns
STA typical: register pin u2/RESET_B: setup 18.1682 ns, hold 1.6372 ns
STA typical: register pin u3/D: setup 19.4739 ns, hold 0.3306 ns
STA typical: register pin u3/RESET_B: setup 18.1676 ns, hold 1.6382 ns
STA typical: greatest time borrowed at a latch: 0.0000 ns
STA typical: worst min pulse width slack 9.3186 ns (h3/CLK (low))
STA typical: clock skew (routed, OpenRCX): setup 0.0432 ns, hold -0.2013 ns
STA typical: constant outputs as OpenSTA propagates them: const_hi 1, const_lo 0
STA slow: worst setup 4.2499 ns, worst hold 0.5126 ns, max transition 0.8034 ns (u0/RESET_B), max net cap 0.0862 pF (rst_u)
STA slow: register pin h0/D: setup 17.7191 ns, hold 1.2885 ns
STA slow: register pin h0/RESET_B: setup 17.6642 ns, hold 2.0431 ns
STA slow: register pin h1/D: setup 17.8929 ns, hold 1.1671 ns
STA slow: register pin h1/RESET_B: setup 17.6699 ns, hold 2.0378 ns
STA slow: register pin h2/D: setup 17.9530 ns, hold 1.1221 ns
STA slow: register pin h2/RESET_B: setup 17.6679 ns, hold 2.0391 ns
STA slow: register pin h3/D: setup 17.9615 ns, hold 1.1152 ns
STA slow: register pin h3/RESET_B: setup 17.6744 ns, hold 2.0324 ns
STA slow: register pin l2/D: setup 7.8394 ns, hold 1.9698 ns
STA slow: register pin l3/D: setup 7.6928 ns, hold 2.3419 ns
STA slow: register pin u0/D: setup 18.8972 ns, hold 0.5983 ns
STA slow: register pin u0/RESET_B: setup 18.2582 ns, hold 1.4574 ns
STA slow: register pin u1/D: setup 19.1026 ns, hold 0.5640 ns
STA slow: register pin u1/RESET_B: setup 18.2501 ns, hold 1.4665 ns
STA slow: register pin u2/D: setup 19.1329 ns, hold 0.5377 ns
STA slow: register pin u2/RESET_B: setup 18.2583 ns, hold 1.4578 ns
STA slow: register pin u3/D: setup 19.1817 ns, hold 0.5126 ns
STA slow: register pin u3/RESET_B: setup 18.2564 ns, hold 1.4602 ns
STA slow: greatest time borrowed at a latch: 0.0000 ns
STA slow: worst min pulse width slack 9.0442 ns (h3/CLK (low))
STA slow: clock skew (routed, OpenRCX): setup 0.0670 ns, hold -0.3077 ns
STA slow: constant outputs as OpenSTA propagates them: const_hi 1, const_lo 0
DRC markers (merged GDS): 0
LVS: match, 598 devices in the layout
gate-level simulation (typical SDF): 8 clock cycles after reset, every counter as expected
  counter dice (cnt_h0 cnt_h1 cnt_h2 cnt_h3), stage N-1 first: 0000 0001 0011 0111 1111 1110 1100 1000 0000
  counter plain (cnt_u0 cnt_u1 cnt_u2 cnt_u3), stage N-1 first: 0000 0001 0011 0111 1111 1110 1100 1000 0000
  Icarus SDF warning: Chosen value not defined. (header VOLTAGE) (1x)
  Icarus SDF warning: Chosen value not defined. (header TEMPERATURE) (1x)
  Icarus SDF warning: TIMINGCHECK not supported. (10x)
```
