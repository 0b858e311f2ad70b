# Critical charge of the storage cells (extracted netlists)

Made by `make qcrit QCRIT_ARGS=--write` (flow/harden/qcrit.py, gate qcrit, on the strike
bench of flow/harden/strike.py); tests/test_53_qcrit.py remakes it on every CI run and
requires it to equal this file. The bar chart reports/qcrit.png is made by the same command.

Netlists: tb_<cell> of each storage cell (tap | cell | tap) extracted by Magic with
capacitance (flow/pex.py, `make pex`); the storage nodes are the nets Magic names
<cell>_0.<node> from the layout's labels.
Bench: write the value (G = 1, D = value), G falls, D goes to the other value 1 ns later;
5 ns after G is at 0 a double-exponential current pulse (tau_rise 10 ps, tau_fall 100 ps)
on one storage node: drawn out of a node at 1 (its N drain), driven into a node at 0 (its P
drain); Q is read 50 ns later. Upset: Q at the rail opposite to the stored value
(within spec [tolerance] output_level_margin_v). The held level of every storage node is
read from a run with no strike.
Critical charge: bisection over 12 runs between 0 and the cap 1000 fC (resolution 0.24 fC);
the figure is the least charge seen to upset (the greatest seen to hold is one step below).
"> 1000": the cap does not upset.

## Critical charge per storage node (fC)

| cell | node | stored value | node level | junction | typical | slow |
|---|---|---|---|---|---|---|
| apron_latq_1 | X0 | 0 | 0 | X0:P | 95.95 | 73.00 |
| apron_latq_1 | X0 | 1 | 1 | X0:N | 80.08 | 61.77 |
| apron_latq_1 | X1 | 0 | 1 | X1:N | 127.20 | 98.63 |
| apron_latq_1 | X1 | 1 | 0 | X1:P | 137.94 | 109.62 |
| apron_dice_latq_1 | X0 | 0 | 0 | X0:P | > 1000 | > 1000 |
| apron_dice_latq_1 | X0 | 1 | 1 | X0:N | > 1000 | > 1000 |
| apron_dice_latq_1 | X1 | 0 | 1 | X1:N | > 1000 | > 1000 |
| apron_dice_latq_1 | X1 | 1 | 0 | X1:P | > 1000 | > 1000 |
| apron_dice_latq_1 | X2 | 0 | 0 | X2:P | > 1000 | > 1000 |
| apron_dice_latq_1 | X2 | 1 | 1 | X2:N | > 1000 | > 1000 |
| apron_dice_latq_1 | X3 | 0 | 1 | X3:N | > 1000 | > 1000 |
| apron_dice_latq_1 | X3 | 1 | 0 | X3:P | > 1000 | > 1000 |

Least over nodes and values, per cell and corner (fC):

| cell | corner | least | node | value | DICE/unhardened |
|---|---|---|---|---|---|
| apron_latq_1 | typical | 80.08 | X0 | 1 | baseline |
| apron_dice_latq_1 | typical | > 1000 | every node | both | > 12.5 (> 1000 / 80.08: a lower bound) |
| apron_latq_1 | slow | 61.77 | X0 | 1 | baseline |
| apron_dice_latq_1 | slow | > 1000 | every node | both | > 16.2 (> 1000 / 61.77: a lower bound) |

Gate: every node of apron_dice_latq_1 at every corner and stored value is "> 1000". The unhardened latch's
least critical charge is the baseline: reported, not judged.

## Link-cut copy

tests/damage/dice_link_cut.patch (a deliberate test bug) applied to a copy of the crate cuts one
feedback link of apron_dice_latq_1; the copy is built, extracted and struck as above. Its extracted
netlist differs from the product's in: product sg13_hv_nmos d=X0 g=X1 s=VSS b=VSS; copy sg13_hv_nmos d=X0 g=X3 s=VSS b=VSS.

| node | stored value | node level | junction | typical | slow |
|---|---|---|---|---|---|
| X0 | 0 | 0 | X0:P | > 1000 | > 1000 |
| X0 | 1 | 1 | X0:N | > 1000 | > 1000 |
| X1 | 0 | 1 | X1:N | > 1000 | > 1000 |
| X1 | 1 | 0 | X1:P | > 1000 | > 1000 |
| X2 | 0 | 0 | X2:P | > 1000 | > 1000 |
| X2 | 1 | 1 | X2:N | 288.57 | 378.17 |
| X3 | 0 | 1 | X3:N | > 1000 | > 1000 |
| X3 | 1 | 0 | X3:P | 133.06 | 104.98 |

Least over nodes and values against the baseline (spec [strike] link_cut_band [0.5, 1.5]):

| corner | link-cut least (fC) | node | value | baseline (fC) | ratio | in band |
|---|---|---|---|---|---|---|
| typical | 133.06 | X3 | 1 | 80.08 | 1.662 | no |
| slow | 104.98 | X3 | 1 | 61.77 | 1.700 | no |

## Sensitive junction pairs of apron_dice_latq_1 (extracted netlist)

Every pair of relevant junctions of one stored value struck at once, 1000 fC on each
(flow/harden/pairs.py's study on the extracted netlist); the two-junction critical charge
(equal on both junctions) of each pair that upsets.

| corner | value | junction 1 | junction 2 | result | two-junction critical charge (fC) |
|---|---|---|---|---|---|
| typical | 0 | X0:P | X1:N | upset | 80.32 |
| typical | 0 | X0:P | X2:P | upset | 121.34 |
| typical | 0 | X0:P | X3:N | holds | > 1000 |
| typical | 0 | X1:N | X2:P | holds | > 1000 |
| typical | 0 | X1:N | X3:N | upset | 118.65 |
| typical | 0 | X2:P | X3:N | upset | 71.04 |
| typical | 1 | X0:N | X1:P | holds | > 1000 |
| typical | 1 | X0:N | X2:N | upset | 106.93 |
| typical | 1 | X0:N | X3:P | upset | 73.00 |
| typical | 1 | X1:P | X2:N | upset | 74.46 |
| typical | 1 | X1:P | X3:P | upset | 133.06 |
| typical | 1 | X2:N | X3:P | holds | > 1000 |
| slow | 0 | X0:P | X1:N | upset | 61.04 |
| slow | 0 | X0:P | X2:P | upset | 94.48 |
| slow | 0 | X0:P | X3:N | holds | > 1000 |
| slow | 0 | X1:N | X2:P | holds | > 1000 |
| slow | 0 | X1:N | X3:N | upset | 90.82 |
| slow | 0 | X2:P | X3:N | upset | 53.22 |
| slow | 1 | X0:N | X1:P | holds | > 1000 |
| slow | 1 | X0:N | X2:N | upset | 80.32 |
| slow | 1 | X0:N | X3:P | upset | 54.93 |
| slow | 1 | X1:P | X2:N | upset | 57.13 |
| slow | 1 | X1:P | X3:P | upset | 104.74 |
| slow | 1 | X2:N | X3:P | holds | > 1000 |

Sensitive pairs found (over both values):

- typical: 8 pairs: X0:N + X2:N, X0:N + X3:P, X0:P + X1:N, X0:P + X2:P, X1:N + X3:N, X1:P + X2:N, X1:P + X3:P, X2:P + X3:N
- slow: 8 pairs: X0:N + X2:N, X0:N + X3:P, X0:P + X1:N, X0:P + X2:P, X1:N + X3:N, X1:P + X2:N, X1:P + X3:P, X2:P + X3:N

The spec's list [storage.apron_dice_latq_1] sensitive (which the hardening deck spaces) equals this set at every corner.

