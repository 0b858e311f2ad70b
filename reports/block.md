# Routed block apron_chain

Made by `make block` (`$PYTHON_EXE flow/block/block.py --report reports/block.md`);
tests/test_60_block.py runs the flow on every CI run and requires its figures to equal
this file. Stage wall times are not kept here (reports/benchmark.md).

```
instances: 330, logic cells: 89
usage: apron_buf_1 54, apron_dfrq_1 4, apron_dice_dfrq_1 4, apron_dice_latq_1 1, apron_fill_1 22, apron_fill_2 28, apron_fill_4 156, apron_inv_1 35, apron_latq_1 1, apron_tap 23, apron_tiehi 1, apron_tielo 1
die: (0.0, 0.0, 114.24, 73.92) um; core area 6096.38 um2; utilisation 62.9 % (logic and taps), 60.4 % (logic)
  ROW_0: 5 taps, pitch 17.28 um, row-end gaps 17.76 / 13.92 um
  ROW_1: 1 taps, pitch 16.80 um, row-end gaps 14.40 / 26.88 um
  ROW_2: 3 taps, pitch 34.56 um, row-end gaps 17.76 / 13.92 um
  ROW_3: 1 taps, pitch 16.80 um, row-end gaps 14.40 / 26.88 um
  ROW_4: 3 taps, pitch 34.56 um, row-end gaps 17.76 / 13.92 um
  ROW_5: 1 taps, pitch 16.80 um, row-end gaps 14.40 / 26.88 um
  ROW_6: 3 taps, pitch 34.56 um, row-end gaps 17.76 / 13.92 um
  ROW_7: 1 taps, pitch 16.80 um, row-end gaps 14.40 / 26.88 um
  ROW_8: 5 taps, pitch 17.28 um, row-end gaps 17.76 / 13.92 um
widest tie stretch: 34.56 um (limit 36)
placed first at a row start: h0 (apron_dice_dfrq_1) in ROW_1 at (6.72, 13.44) um
placed first at a row start: h1 (apron_dice_dfrq_1) in ROW_3 at (6.72, 26.88) um
placed first at a row start: h2 (apron_dice_dfrq_1) in ROW_5 at (6.72, 40.32) um
placed first at a row start: h3 (apron_dice_dfrq_1) in ROW_7 at (6.72, 53.76) um
clock tree (apron_buf_1): 15 buffers: clkbuf_0_ck_g clkbuf_0_clk clkbuf_1_0__f_ck_g clkbuf_1_1__f_ck_g clkbuf_4_0_0_clk clkbuf_4_10_0_clk clkbuf_4_12_0_clk clkbuf_4_14_0_clk clkbuf_4_1_0_clk clkbuf_4_2_0_clk clkbuf_4_4_0_clk clkbuf_4_6_0_clk clkbuf_4_8_0_clk delaybuf_0_clk delaybuf_1_clk
hold repair: 0 buffers
clock skew after CTS (typical, estimated wires): setup 0.0427 ns, hold -0.2137 ns
clock skew after CTS (slow, estimated wires): setup 0.0673 ns, hold -0.3284 ns
constant outputs (tie cell through logic cells): const_hi 1, const_lo 0
detailed routing violations: 0
router Via1 on cell pins: 218 (of 234 Via1), 218 wholly inside the pin; Metal1 patches on pins: 0
STA typical: worst setup 5.5221 ns, worst hold 0.3313 ns, max transition 0.5225 ns (u0/RESET_B), max net cap 0.0878 pF (rst_u)
STA typical: register pin h0/D: setup 18.5933 ns, hold 0.8454 ns
STA typical: register pin h0/RESET_B: setup 17.3345 ns, hold 2.4792 ns
STA typical: register pin h1/D: setup 18.6948 ns, hold 0.7931 ns
STA typical: register pin h1/RESET_B: setup 17.3387 ns, hold 2.4751 ns
STA typical: register pin h2/D: setup 18.7359 ns, hold 0.7638 ns
STA typical: register pin h2/RESET_B: setup 17.3335 ns, hold 2.4804 ns
STA typical: register pin h3/D: setup 18.7479 ns, hold 0.7510 ns
STA typical: register pin h3/RESET_B: setup 17.3402 ns, hold 2.4731 ns
STA typical: register pin l2/D: setup 7.9123 ns, hold 1.9567 ns
STA typical: register pin l3/D: setup 7.8204 ns, hold 2.2222 ns
STA typical: register pin u0/D: setup 19.2922 ns, hold 0.3843 ns
STA typical: register pin u0/RESET_B: setup 18.1961 ns, hold 1.6100 ns
STA typical: register pin u1/D: setup 19.4265 ns, hold 0.3632 ns
STA typical: register pin u1/RESET_B: setup 18.1916 ns, hold 1.6151 ns
STA typical: register pin u2/D: setup 19.4487 ns, hold 0.3448 ns
STA typical: register pin u2/RESET_B: setup 18.1967 ns, hold 1.6099 ns
STA typical: register pin u3/D: setup 19.4740 ns, hold 0.3313 ns
STA typical: register pin u3/RESET_B: setup 18.1960 ns, hold 1.6109 ns
STA typical: greatest time borrowed at a latch: 0.0000 ns
STA typical: worst min pulse width slack 9.0512 ns (h3/CLK (low))
STA typical: clock skew (routed, OpenRCX): setup 0.0416 ns, hold -0.2066 ns
STA typical: constant outputs as OpenSTA propagates them: const_hi 1, const_lo 0
STA slow: worst setup 4.2263 ns, worst hold 0.5134 ns, max transition 0.7950 ns (u0/RESET_B), max net cap 0.0853 pF (rst_u)
STA slow: register pin h0/D: setup 17.8270 ns, hold 1.2648 ns
STA slow: register pin h0/RESET_B: setup 16.9661 ns, hold 2.7608 ns
STA slow: register pin h1/D: setup 17.9787 ns, hold 1.1891 ns
STA slow: register pin h1/RESET_B: setup 16.9730 ns, hold 2.7541 ns
STA slow: register pin h2/D: setup 18.0418 ns, hold 1.1475 ns
STA slow: register pin h2/RESET_B: setup 16.9645 ns, hold 2.7628 ns
STA slow: register pin h3/D: setup 18.0612 ns, hold 1.1273 ns
STA slow: register pin h3/RESET_B: setup 16.9764 ns, hold 2.7502 ns
STA slow: register pin l2/D: setup 7.8670 ns, hold 1.9372 ns
STA slow: register pin l3/D: setup 7.7223 ns, hold 2.3101 ns
STA slow: register pin u0/D: setup 18.9161 ns, hold 0.5852 ns
STA slow: register pin u0/RESET_B: setup 18.3091 ns, hold 1.4080 ns
STA slow: register pin u1/D: setup 19.1017 ns, hold 0.5656 ns
STA slow: register pin u1/RESET_B: setup 18.3002 ns, hold 1.4181 ns
STA slow: register pin u2/D: setup 19.1399 ns, hold 0.5343 ns
STA slow: register pin u2/RESET_B: setup 18.3079 ns, hold 1.4099 ns
STA slow: register pin u3/D: setup 19.1817 ns, hold 0.5134 ns
STA slow: register pin u3/RESET_B: setup 18.3060 ns, hold 1.4122 ns
STA slow: greatest time borrowed at a latch: 0.0000 ns
STA slow: worst min pulse width slack 8.6001 ns (h3/CLK (low))
STA slow: clock skew (routed, OpenRCX): setup 0.0650 ns, hold -0.3164 ns
STA slow: constant outputs as OpenSTA propagates them: const_hi 1, const_lo 0
DRC markers (merged GDS): 0
LVS: match, 606 devices in the layout
gate-level simulation (typical SDF): 8 clock cycles after reset, every counter as expected
  counter dice (cnt_h0 cnt_h1 cnt_h2 cnt_h3), stage N-1 first: 0000 0001 0011 0111 1111 1110 1100 1000 0000
  counter plain (cnt_u0 cnt_u1 cnt_u2 cnt_u3), stage N-1 first: 0000 0001 0011 0111 1111 1110 1100 1000 0000
  Icarus SDF warning: Chosen value not defined. (header VOLTAGE) (1x)
  Icarus SDF warning: Chosen value not defined. (header TEMPERATURE) (1x)
  Icarus SDF warning: TIMINGCHECK not supported. (10x)
```
