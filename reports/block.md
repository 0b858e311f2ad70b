# Routed block apron_chain

Made by `make block` (`$PYTHON_EXE flow/block/block.py --report reports/block.md`);
tests/test_60_block.py runs the flow on every CI run and requires its figures to equal
this file. Stage wall times are not kept here (reports/benchmark.md).

```
instances: 394, logic cells: 89
usage: apron_buf_1 54, apron_dfrq_1 4, apron_dice_dfrq_1 4, apron_dice_latq_1 1, apron_fill_1 20, apron_fill_2 22, apron_fill_4 217, apron_inv_1 35, apron_latq_1 1, apron_tap 34, apron_tiehi 1, apron_tielo 1
die: (0.0, 0.0, 127.68, 73.92) um; core area 6909.24 um2; utilisation 56.5 % (logic and taps), 53.3 % (logic)
tapcell -distance 37.44 um (taps 74.88 um apart in the middle rows): 73.92 um between two taps, where the widest row cell apron_dice_dfrq_1 (73.44 um) fits
  rail y=6.72 (substrate (VSS) ties, ROW_0): 5 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=13.44 (well (VDD) ties, ROW_0 ROW_1): 8 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=20.16 (substrate (VSS) ties, ROW_1 ROW_2): 7 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=26.88 (well (VDD) ties, ROW_2 ROW_3): 7 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=33.6 (substrate (VSS) ties, ROW_3 ROW_4): 7 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=40.32 (well (VDD) ties, ROW_4 ROW_5): 7 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=47.04 (substrate (VSS) ties, ROW_5 ROW_6): 7 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=53.76 (well (VDD) ties, ROW_6 ROW_7): 7 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=60.48 (substrate (VSS) ties, ROW_7 ROW_8): 8 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
  rail y=67.2 (well (VDD) ties, ROW_8): 5 ties, widest stretch 36.48 um, row-end stretches 0.00 / 0.00 um, farthest point 18.24 um
farthest rail point from a tie: 18.24 um (limit 19)
placement status (routed DEF): added 15 PLACED, filler 259 PLACED, netlist 86 PLACED, tapcell 34 FIXED
clock tree (apron_buf_1): 15 buffers: clkbuf_0_ck_g clkbuf_0_clk clkbuf_1_0__f_ck_g clkbuf_1_1__f_ck_g clkbuf_4_0_0_clk clkbuf_4_10_0_clk clkbuf_4_12_0_clk clkbuf_4_14_0_clk clkbuf_4_1_0_clk clkbuf_4_2_0_clk clkbuf_4_4_0_clk clkbuf_4_6_0_clk clkbuf_4_8_0_clk delaybuf_0_clk delaybuf_1_clk
hold repair: 0 buffers
clock skew after CTS (typical, estimated wires): setup 0.0446 ns, hold -0.2131 ns
clock skew after CTS (slow, estimated wires): setup 0.0695 ns, hold -0.3261 ns
constant outputs (tie cell through logic cells): const_hi 1, const_lo 0
detailed routing violations: 0
router Via1 on cell pins: 218 (of 234 Via1), 218 wholly inside the pin; Metal1 patches on pins: 0
STA typical: worst setup 5.6026 ns, worst hold 0.3911 ns, max transition 1.0140 ns (h2/D), max net cap 0.1719 pF (cnt_h1)
STA typical: register pin h0/D: setup 17.7588 ns, hold 1.3564 ns
STA typical: register pin h0/RESET_B: setup 17.2553 ns, hold 2.5549 ns
STA typical: register pin h1/D: setup 17.8392 ns, hold 1.3117 ns
STA typical: register pin h1/RESET_B: setup 17.2463 ns, hold 2.5636 ns
STA typical: register pin h2/D: setup 17.7861 ns, hold 1.3520 ns
STA typical: register pin h2/RESET_B: setup 17.2525 ns, hold 2.5580 ns
STA typical: register pin h3/D: setup 17.7897 ns, hold 1.3499 ns
STA typical: register pin h3/RESET_B: setup 17.2462 ns, hold 2.5644 ns
STA typical: register pin l2/D: setup 7.7945 ns, hold 2.0996 ns
STA typical: register pin l3/D: setup 7.4118 ns, hold 2.5782 ns
STA typical: register pin u0/D: setup 19.2146 ns, hold 0.4308 ns
STA typical: register pin u0/RESET_B: setup 18.1706 ns, hold 1.6375 ns
STA typical: register pin u1/D: setup 19.3351 ns, hold 0.4152 ns
STA typical: register pin u1/RESET_B: setup 18.1728 ns, hold 1.6351 ns
STA typical: register pin u2/D: setup 19.3399 ns, hold 0.4150 ns
STA typical: register pin u2/RESET_B: setup 18.1701 ns, hold 1.6381 ns
STA typical: register pin u3/D: setup 19.3703 ns, hold 0.3911 ns
STA typical: register pin u3/RESET_B: setup 18.1806 ns, hold 1.6266 ns
STA typical: greatest time borrowed at a latch: 0.0000 ns
STA typical: worst min pulse width slack 9.0523 ns (h0/CLK (low))
STA typical: clock skew (routed, OpenRCX): setup 0.0410 ns, hold -0.2033 ns
STA typical: constant outputs as OpenSTA propagates them: const_hi 1, const_lo 0
STA slow: worst setup 4.3499 ns, worst hold 0.6041 ns, max transition 1.5214 ns (h2/D), max net cap 0.1638 pF (cnt_h1)
STA slow: register pin h0/D: setup 16.6318 ns, hold 1.9817 ns
STA slow: register pin h0/RESET_B: setup 16.8345 ns, hold 2.8863 ns
STA slow: register pin h1/D: setup 16.7480 ns, hold 1.9045 ns
STA slow: register pin h1/RESET_B: setup 16.8194 ns, hold 2.9010 ns
STA slow: register pin h2/D: setup 16.6667 ns, hold 1.9610 ns
STA slow: register pin h2/RESET_B: setup 16.8303 ns, hold 2.8909 ns
STA slow: register pin h3/D: setup 16.6750 ns, hold 1.9583 ns
STA slow: register pin h3/RESET_B: setup 16.8193 ns, hold 2.9022 ns
STA slow: register pin l2/D: setup 7.6818 ns, hold 2.1690 ns
STA slow: register pin l3/D: setup 7.1262 ns, hold 2.7921 ns
STA slow: register pin u0/D: setup 18.7844 ns, hold 0.6553 ns
STA slow: register pin u0/RESET_B: setup 18.2624 ns, hold 1.4574 ns
STA slow: register pin u1/D: setup 18.9568 ns, hold 0.6421 ns
STA slow: register pin u1/RESET_B: setup 18.2663 ns, hold 1.4531 ns
STA slow: register pin u2/D: setup 18.9638 ns, hold 0.6430 ns
STA slow: register pin u2/RESET_B: setup 18.2617 ns, hold 1.4582 ns
STA slow: register pin u3/D: setup 19.0140 ns, hold 0.6041 ns
STA slow: register pin u3/RESET_B: setup 18.2789 ns, hold 1.4391 ns
STA slow: greatest time borrowed at a latch: 0.0000 ns
STA slow: worst min pulse width slack 8.5960 ns (h0/CLK (low))
STA slow: clock skew (routed, OpenRCX): setup 0.0639 ns, hold -0.3107 ns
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
