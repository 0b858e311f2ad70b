# Routed block apron_chain

Made by `make block` (`$PYTHON_EXE flow/block/block.py --report reports/block.md`);
tests/test_60_block.py runs the flow on every CI run and requires its figures to equal
this file. Stage wall times are not kept here (reports/benchmark.md).

```
instances: 162, logic cells: 67
usage: apron_buf_1 34, apron_dice_latq_1 1, apron_fill_1 16, apron_fill_2 26, apron_fill_4 39, apron_inv_1 33, apron_latq_1 1, apron_tap 10, apron_tiehi 1, apron_tielo 1
die: (0.0, 0.0, 67.2, 47.04) um; core area 1806.34 um2; utilisation 60.0 % (logic and taps), 56.4 % (logic)
  ROW_0: 3 taps, pitch 17.28 um, row-end gaps 17.76 / 1.44 um
  ROW_1: 1 taps, pitch 0.00 um, row-end gaps 35.04 / 18.72 um
  ROW_2: 2 taps, pitch 34.56 um, row-end gaps 17.76 / 1.44 um
  ROW_3: 1 taps, pitch 0.00 um, row-end gaps 35.04 / 18.72 um
  ROW_4: 3 taps, pitch 17.28 um, row-end gaps 17.76 / 1.44 um
widest tap stretch: 35.04 um (limit 36)
constant outputs (tie cell through logic cells): const_hi 1, const_lo 0
detailed routing violations: 0
router Via1 on cell pins: 142 (of 148 Via1), 142 wholly inside the pin; Metal1 patches on pins: 0
STA typical: worst setup 6.2280 ns, worst hold 2.6416 ns, max transition 0.1831 ns (l2/G), max net cap 0.0314 pF (ck_g)
STA typical: latch data pin l2/D: setup 7.2976 ns, hold 2.6416 ns
STA typical: latch data pin l3/D: setup 7.2363 ns, hold 2.9065 ns
STA typical: greatest time borrowed at a latch: 0.0000 ns
STA typical: worst min pulse width slack 9.4287 ns (l3/G (high))
STA typical: constant outputs as OpenSTA propagates them: const_hi 1, const_lo 0
STA slow: worst setup 5.2807 ns, worst hold 2.9757 ns, max transition 0.2822 ns (l2/G), max net cap 0.0308 pF (ck_g)
STA slow: latch data pin l2/D: setup 6.9444 ns, hold 2.9757 ns
STA slow: latch data pin l3/D: setup 6.8478 ns, hold 3.3452 ns
STA slow: greatest time borrowed at a latch: 0.0000 ns
STA slow: worst min pulse width slack 9.1184 ns (l3/G (high))
STA slow: constant outputs as OpenSTA propagates them: const_hi 1, const_lo 0
DRC markers (merged GDS): 0
LVS: match, 234 devices in the layout
```
