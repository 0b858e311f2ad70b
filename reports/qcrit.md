# Critical charge of the storage cells (extracted netlists)

Made by `make qcrit QCRIT_ARGS=--write` (flow/harden/qcrit.py, gate qcrit, on the strike
bench of flow/harden/strike.py); tests/test_53_qcrit.py remakes it on every CI run and
requires it to equal this file. The bar chart reports/qcrit.png is made by the same command.

Netlists: tb_<cell> of each storage cell (tap | cell | tap) extracted by Magic with
capacitance (flow/pex.py, `make pex`); the storage nodes are the nets Magic names
<cell>_0.<node> from the layout's labels.
Bench of a latch: write the value (G = 1, D = value), G falls, D goes to the other value 1 ns
later. Bench of a flip-flop (RESET_B = 1): write the value with CLK = 0 (D = value); for a
master node CLK rises and the master holds with CLK = 1 (the slave transparent); for a slave
node CLK rises, falls 2 ns later, and the slave holds with CLK = 0 (the master transparent);
D goes to the other value 1 ns after the hold begins, so that only the holding loop keeps it.
5 ns after the hold begins a double-exponential current pulse (tau_rise 10 ps, tau_fall 100 ps)
on one storage node: drawn out of a node at 1 (its N drain), driven into a node at 0 (its P
drain); Q is read 50 ns later. Upset: Q at the rail opposite to the stored value
(within spec [tolerance] output_level_margin_v); for a flip-flop every node of the holding
loop is read at the same time and must agree with Q. The held level of every storage node is
read from a run with no strike.
Critical charge: bisection over 12 runs between 0 and the cap 1000 fC (resolution 0.24 fC);
the figure is the least charge seen to upset (the greatest seen to hold is one step below).
"> 1000": the cap does not upset.

## Critical charge per storage node (fC)

| cell | node | hold state | stored value | node level | junction | typical | slow |
|---|---|---|---|---|---|---|---|
| apron_latq_1 | X0 | G = 0 | 0 | 0 | X0:P | 95.95 | 73.00 |
| apron_latq_1 | X0 | G = 0 | 1 | 1 | X0:N | 80.08 | 61.77 |
| apron_latq_1 | X1 | G = 0 | 0 | 1 | X1:N | 127.20 | 98.63 |
| apron_latq_1 | X1 | G = 0 | 1 | 0 | X1:P | 137.94 | 109.62 |
| apron_dice_latq_1 | X0 | G = 0 | 0 | 0 | X0:P | > 1000 | > 1000 |
| apron_dice_latq_1 | X0 | G = 0 | 1 | 1 | X0:N | > 1000 | > 1000 |
| apron_dice_latq_1 | X1 | G = 0 | 0 | 1 | X1:N | > 1000 | > 1000 |
| apron_dice_latq_1 | X1 | G = 0 | 1 | 0 | X1:P | > 1000 | > 1000 |
| apron_dice_latq_1 | X2 | G = 0 | 0 | 0 | X2:P | > 1000 | > 1000 |
| apron_dice_latq_1 | X2 | G = 0 | 1 | 1 | X2:N | > 1000 | > 1000 |
| apron_dice_latq_1 | X3 | G = 0 | 0 | 1 | X3:N | > 1000 | > 1000 |
| apron_dice_latq_1 | X3 | G = 0 | 1 | 0 | X3:P | > 1000 | > 1000 |
| apron_dfrq_1 | M0 | master (CLK = 1) | 0 | 0 | M0:P | 115.23 | 89.84 |
| apron_dfrq_1 | M0 | master (CLK = 1) | 1 | 1 | M0:N | 89.11 | 70.07 |
| apron_dfrq_1 | M1 | master (CLK = 1) | 0 | 1 | M1:N | 170.41 | 135.25 |
| apron_dfrq_1 | M1 | master (CLK = 1) | 1 | 0 | M1:P | 139.40 | 109.62 |
| apron_dfrq_1 | S0 | slave (CLK = 0) | 0 | 1 | S0:N | 104.98 | 82.76 |
| apron_dfrq_1 | S0 | slave (CLK = 0) | 1 | 0 | S0:P | 111.33 | 86.91 |
| apron_dfrq_1 | S1 | slave (CLK = 0) | 0 | 0 | S1:P | 123.54 | 98.63 |
| apron_dfrq_1 | S1 | slave (CLK = 0) | 1 | 1 | S1:N | 79.83 | 63.72 |
| apron_dice_dfrq_1 | X0 | master (CLK = 1) | 0 | 0 | X0:P | > 1000 | > 1000 |
| apron_dice_dfrq_1 | X0 | master (CLK = 1) | 1 | 1 | X0:N | > 1000 | > 1000 |
| apron_dice_dfrq_1 | X1 | master (CLK = 1) | 0 | 1 | X1:N | > 1000 | > 1000 |
| apron_dice_dfrq_1 | X1 | master (CLK = 1) | 1 | 0 | X1:P | > 1000 | > 1000 |
| apron_dice_dfrq_1 | X2 | master (CLK = 1) | 0 | 0 | X2:P | > 1000 | > 1000 |
| apron_dice_dfrq_1 | X2 | master (CLK = 1) | 1 | 1 | X2:N | > 1000 | > 1000 |
| apron_dice_dfrq_1 | X3 | master (CLK = 1) | 0 | 1 | X3:N | > 1000 | > 1000 |
| apron_dice_dfrq_1 | X3 | master (CLK = 1) | 1 | 0 | X3:P | > 1000 | > 1000 |
| apron_dice_dfrq_1 | Y0 | slave (CLK = 0) | 0 | 0 | Y0:P | > 1000 | > 1000 |
| apron_dice_dfrq_1 | Y0 | slave (CLK = 0) | 1 | 1 | Y0:N | > 1000 | > 1000 |
| apron_dice_dfrq_1 | Y1 | slave (CLK = 0) | 0 | 1 | Y1:N | > 1000 | > 1000 |
| apron_dice_dfrq_1 | Y1 | slave (CLK = 0) | 1 | 0 | Y1:P | > 1000 | > 1000 |
| apron_dice_dfrq_1 | Y2 | slave (CLK = 0) | 0 | 0 | Y2:P | > 1000 | > 1000 |
| apron_dice_dfrq_1 | Y2 | slave (CLK = 0) | 1 | 1 | Y2:N | > 1000 | > 1000 |
| apron_dice_dfrq_1 | Y3 | slave (CLK = 0) | 0 | 1 | Y3:N | > 1000 | > 1000 |
| apron_dice_dfrq_1 | Y3 | slave (CLK = 0) | 1 | 0 | Y3:P | > 1000 | > 1000 |

Least over nodes and values (and a flip-flop's two hold states), per cell and corner (fC);
each hardened cell against the unhardened cell of its kind:

| cell | corner | least | node | value | DICE/unhardened |
|---|---|---|---|---|---|
| apron_latq_1 | typical | 80.08 | X0 | 1 | baseline |
| apron_dice_latq_1 | typical | > 1000 | every node | both | > 12.5 (> 1000 / 80.08: a lower bound) |
| apron_dfrq_1 | typical | 79.83 | S1 (slave) | 1 | baseline |
| apron_dice_dfrq_1 | typical | > 1000 | every node | both | > 12.5 (> 1000 / 79.83: a lower bound) |
| apron_latq_1 | slow | 61.77 | X0 | 1 | baseline |
| apron_dice_latq_1 | slow | > 1000 | every node | both | > 16.2 (> 1000 / 61.77: a lower bound) |
| apron_dfrq_1 | slow | 63.72 | S1 (slave) | 1 | baseline |
| apron_dice_dfrq_1 | slow | > 1000 | every node | both | > 15.7 (> 1000 / 63.72: a lower bound) |

Gate: every node of apron_dice_latq_1, apron_dice_dfrq_1 at every corner and stored value
(a flip-flop's in the hold state of its latch) is "> 1000". The unhardened cells' least critical
charges (apron_latq_1, apron_dfrq_1) are the baselines: reported, not judged.

## Least critical charge of the flip-flops

The least critical charge over every storage node, stored value and hold state of each
flip-flop (fC), from the table above:

| cell | typical | slow |
|---|---|---|
| apron_dfrq_1 | 79.83 | 63.72 |
| apron_dice_dfrq_1 | > 1000 | > 1000 |
| apron_dice_dfrq_1 / apron_dfrq_1 | > 12.5 (> 1000 / 79.83: a lower bound) | > 15.7 (> 1000 / 63.72: a lower bound) |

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

Least over nodes and values against the baseline apron_latq_1 (spec [strike] link_cut_band [0.5, 1.5]):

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


## Sensitive junction pairs of apron_dice_dfrq_1 (extracted netlist)

Every pair of relevant junctions of one stored value struck at once, 1000 fC on each
(flow/harden/pairs.py's study on the extracted netlist).
Pairs are struck in the hold state of one latch (X0, X1, X2, X3 in the master (CLK = 1) hold state; Y0, Y1, Y2, Y3 in the slave (CLK = 0) hold state):
two junctions of that latch, or one of it and one of the other latch, whose nodes are then
driven through its open pass devices.
The two-junction critical charges of this cell's pairs are not bisected here (CI time): the set of pairs needs only the runs at the cap.

| corner | value | junction 1 | junction 2 | result | two-junction critical charge (fC) |
|---|---|---|---|---|---|
| typical | 0 | X0:N | Y0:P | holds | > 1000 |
| typical | 0 | X0:N | Y1:N | holds | > 1000 |
| typical | 0 | X0:N | Y2:P | holds | > 1000 |
| typical | 0 | X0:N | Y3:N | holds | > 1000 |
| typical | 0 | X0:P | X1:N | upset | not bisected |
| typical | 0 | X0:P | X2:P | upset | not bisected |
| typical | 0 | X0:P | X3:N | holds | > 1000 |
| typical | 0 | X0:P | Y0:P | holds | > 1000 |
| typical | 0 | X0:P | Y1:N | holds | > 1000 |
| typical | 0 | X0:P | Y2:P | holds | > 1000 |
| typical | 0 | X0:P | Y3:N | holds | > 1000 |
| typical | 0 | X1:N | X2:P | holds | > 1000 |
| typical | 0 | X1:N | X3:N | upset | not bisected |
| typical | 0 | X1:N | Y0:P | holds | > 1000 |
| typical | 0 | X1:N | Y1:N | holds | > 1000 |
| typical | 0 | X1:N | Y2:P | holds | > 1000 |
| typical | 0 | X1:N | Y3:N | holds | > 1000 |
| typical | 0 | X1:P | Y0:P | holds | > 1000 |
| typical | 0 | X1:P | Y1:N | holds | > 1000 |
| typical | 0 | X1:P | Y2:P | holds | > 1000 |
| typical | 0 | X1:P | Y3:N | holds | > 1000 |
| typical | 0 | X2:N | Y0:P | holds | > 1000 |
| typical | 0 | X2:N | Y1:N | holds | > 1000 |
| typical | 0 | X2:N | Y2:P | holds | > 1000 |
| typical | 0 | X2:N | Y3:N | holds | > 1000 |
| typical | 0 | X2:P | X3:N | upset | not bisected |
| typical | 0 | X2:P | Y0:P | holds | > 1000 |
| typical | 0 | X2:P | Y1:N | holds | > 1000 |
| typical | 0 | X2:P | Y2:P | holds | > 1000 |
| typical | 0 | X2:P | Y3:N | holds | > 1000 |
| typical | 0 | X3:N | Y0:P | holds | > 1000 |
| typical | 0 | X3:N | Y1:N | holds | > 1000 |
| typical | 0 | X3:N | Y2:P | holds | > 1000 |
| typical | 0 | X3:N | Y3:N | holds | > 1000 |
| typical | 0 | X3:P | Y0:P | holds | > 1000 |
| typical | 0 | X3:P | Y1:N | holds | > 1000 |
| typical | 0 | X3:P | Y2:P | holds | > 1000 |
| typical | 0 | X3:P | Y3:N | holds | > 1000 |
| typical | 0 | Y0:P | Y1:N | upset | not bisected |
| typical | 0 | Y0:P | Y2:P | upset | not bisected |
| typical | 0 | Y0:P | Y3:N | holds | > 1000 |
| typical | 0 | Y1:N | Y2:P | holds | > 1000 |
| typical | 0 | Y1:N | Y3:N | upset | not bisected |
| typical | 0 | Y2:P | Y3:N | upset | not bisected |
| typical | 1 | X0:N | X1:P | holds | > 1000 |
| typical | 1 | X0:N | X2:N | upset | not bisected |
| typical | 1 | X0:N | X3:P | upset | not bisected |
| typical | 1 | X0:N | Y0:N | holds | > 1000 |
| typical | 1 | X0:N | Y1:P | holds | > 1000 |
| typical | 1 | X0:N | Y2:N | holds | > 1000 |
| typical | 1 | X0:N | Y3:P | holds | > 1000 |
| typical | 1 | X0:P | Y0:N | holds | > 1000 |
| typical | 1 | X0:P | Y1:P | holds | > 1000 |
| typical | 1 | X0:P | Y2:N | holds | > 1000 |
| typical | 1 | X0:P | Y3:P | holds | > 1000 |
| typical | 1 | X1:N | Y0:N | holds | > 1000 |
| typical | 1 | X1:N | Y1:P | holds | > 1000 |
| typical | 1 | X1:N | Y2:N | holds | > 1000 |
| typical | 1 | X1:N | Y3:P | holds | > 1000 |
| typical | 1 | X1:P | X2:N | upset | not bisected |
| typical | 1 | X1:P | X3:P | upset | not bisected |
| typical | 1 | X1:P | Y0:N | holds | > 1000 |
| typical | 1 | X1:P | Y1:P | holds | > 1000 |
| typical | 1 | X1:P | Y2:N | holds | > 1000 |
| typical | 1 | X1:P | Y3:P | holds | > 1000 |
| typical | 1 | X2:N | X3:P | holds | > 1000 |
| typical | 1 | X2:N | Y0:N | holds | > 1000 |
| typical | 1 | X2:N | Y1:P | holds | > 1000 |
| typical | 1 | X2:N | Y2:N | holds | > 1000 |
| typical | 1 | X2:N | Y3:P | holds | > 1000 |
| typical | 1 | X2:P | Y0:N | holds | > 1000 |
| typical | 1 | X2:P | Y1:P | holds | > 1000 |
| typical | 1 | X2:P | Y2:N | holds | > 1000 |
| typical | 1 | X2:P | Y3:P | holds | > 1000 |
| typical | 1 | X3:N | Y0:N | holds | > 1000 |
| typical | 1 | X3:N | Y1:P | holds | > 1000 |
| typical | 1 | X3:N | Y2:N | holds | > 1000 |
| typical | 1 | X3:N | Y3:P | holds | > 1000 |
| typical | 1 | X3:P | Y0:N | holds | > 1000 |
| typical | 1 | X3:P | Y1:P | holds | > 1000 |
| typical | 1 | X3:P | Y2:N | holds | > 1000 |
| typical | 1 | X3:P | Y3:P | holds | > 1000 |
| typical | 1 | Y0:N | Y1:P | holds | > 1000 |
| typical | 1 | Y0:N | Y2:N | upset | not bisected |
| typical | 1 | Y0:N | Y3:P | upset | not bisected |
| typical | 1 | Y1:P | Y2:N | upset | not bisected |
| typical | 1 | Y1:P | Y3:P | upset | not bisected |
| typical | 1 | Y2:N | Y3:P | holds | > 1000 |
| slow | 0 | X0:N | Y0:P | holds | > 1000 |
| slow | 0 | X0:N | Y1:N | holds | > 1000 |
| slow | 0 | X0:N | Y2:P | holds | > 1000 |
| slow | 0 | X0:N | Y3:N | holds | > 1000 |
| slow | 0 | X0:P | X1:N | upset | not bisected |
| slow | 0 | X0:P | X2:P | upset | not bisected |
| slow | 0 | X0:P | X3:N | holds | > 1000 |
| slow | 0 | X0:P | Y0:P | holds | > 1000 |
| slow | 0 | X0:P | Y1:N | holds | > 1000 |
| slow | 0 | X0:P | Y2:P | holds | > 1000 |
| slow | 0 | X0:P | Y3:N | holds | > 1000 |
| slow | 0 | X1:N | X2:P | holds | > 1000 |
| slow | 0 | X1:N | X3:N | upset | not bisected |
| slow | 0 | X1:N | Y0:P | holds | > 1000 |
| slow | 0 | X1:N | Y1:N | holds | > 1000 |
| slow | 0 | X1:N | Y2:P | holds | > 1000 |
| slow | 0 | X1:N | Y3:N | holds | > 1000 |
| slow | 0 | X1:P | Y0:P | holds | > 1000 |
| slow | 0 | X1:P | Y1:N | holds | > 1000 |
| slow | 0 | X1:P | Y2:P | holds | > 1000 |
| slow | 0 | X1:P | Y3:N | holds | > 1000 |
| slow | 0 | X2:N | Y0:P | holds | > 1000 |
| slow | 0 | X2:N | Y1:N | holds | > 1000 |
| slow | 0 | X2:N | Y2:P | holds | > 1000 |
| slow | 0 | X2:N | Y3:N | holds | > 1000 |
| slow | 0 | X2:P | X3:N | upset | not bisected |
| slow | 0 | X2:P | Y0:P | holds | > 1000 |
| slow | 0 | X2:P | Y1:N | holds | > 1000 |
| slow | 0 | X2:P | Y2:P | holds | > 1000 |
| slow | 0 | X2:P | Y3:N | holds | > 1000 |
| slow | 0 | X3:N | Y0:P | holds | > 1000 |
| slow | 0 | X3:N | Y1:N | holds | > 1000 |
| slow | 0 | X3:N | Y2:P | holds | > 1000 |
| slow | 0 | X3:N | Y3:N | holds | > 1000 |
| slow | 0 | X3:P | Y0:P | holds | > 1000 |
| slow | 0 | X3:P | Y1:N | holds | > 1000 |
| slow | 0 | X3:P | Y2:P | holds | > 1000 |
| slow | 0 | X3:P | Y3:N | holds | > 1000 |
| slow | 0 | Y0:P | Y1:N | upset | not bisected |
| slow | 0 | Y0:P | Y2:P | upset | not bisected |
| slow | 0 | Y0:P | Y3:N | holds | > 1000 |
| slow | 0 | Y1:N | Y2:P | holds | > 1000 |
| slow | 0 | Y1:N | Y3:N | upset | not bisected |
| slow | 0 | Y2:P | Y3:N | upset | not bisected |
| slow | 1 | X0:N | X1:P | holds | > 1000 |
| slow | 1 | X0:N | X2:N | upset | not bisected |
| slow | 1 | X0:N | X3:P | upset | not bisected |
| slow | 1 | X0:N | Y0:N | holds | > 1000 |
| slow | 1 | X0:N | Y1:P | holds | > 1000 |
| slow | 1 | X0:N | Y2:N | holds | > 1000 |
| slow | 1 | X0:N | Y3:P | holds | > 1000 |
| slow | 1 | X0:P | Y0:N | holds | > 1000 |
| slow | 1 | X0:P | Y1:P | holds | > 1000 |
| slow | 1 | X0:P | Y2:N | holds | > 1000 |
| slow | 1 | X0:P | Y3:P | holds | > 1000 |
| slow | 1 | X1:N | Y0:N | holds | > 1000 |
| slow | 1 | X1:N | Y1:P | holds | > 1000 |
| slow | 1 | X1:N | Y2:N | holds | > 1000 |
| slow | 1 | X1:N | Y3:P | holds | > 1000 |
| slow | 1 | X1:P | X2:N | upset | not bisected |
| slow | 1 | X1:P | X3:P | upset | not bisected |
| slow | 1 | X1:P | Y0:N | holds | > 1000 |
| slow | 1 | X1:P | Y1:P | holds | > 1000 |
| slow | 1 | X1:P | Y2:N | holds | > 1000 |
| slow | 1 | X1:P | Y3:P | holds | > 1000 |
| slow | 1 | X2:N | X3:P | holds | > 1000 |
| slow | 1 | X2:N | Y0:N | holds | > 1000 |
| slow | 1 | X2:N | Y1:P | holds | > 1000 |
| slow | 1 | X2:N | Y2:N | holds | > 1000 |
| slow | 1 | X2:N | Y3:P | holds | > 1000 |
| slow | 1 | X2:P | Y0:N | holds | > 1000 |
| slow | 1 | X2:P | Y1:P | holds | > 1000 |
| slow | 1 | X2:P | Y2:N | holds | > 1000 |
| slow | 1 | X2:P | Y3:P | holds | > 1000 |
| slow | 1 | X3:N | Y0:N | holds | > 1000 |
| slow | 1 | X3:N | Y1:P | holds | > 1000 |
| slow | 1 | X3:N | Y2:N | holds | > 1000 |
| slow | 1 | X3:N | Y3:P | holds | > 1000 |
| slow | 1 | X3:P | Y0:N | holds | > 1000 |
| slow | 1 | X3:P | Y1:P | holds | > 1000 |
| slow | 1 | X3:P | Y2:N | holds | > 1000 |
| slow | 1 | X3:P | Y3:P | holds | > 1000 |
| slow | 1 | Y0:N | Y1:P | holds | > 1000 |
| slow | 1 | Y0:N | Y2:N | upset | not bisected |
| slow | 1 | Y0:N | Y3:P | upset | not bisected |
| slow | 1 | Y1:P | Y2:N | upset | not bisected |
| slow | 1 | Y1:P | Y3:P | upset | not bisected |
| slow | 1 | Y2:N | Y3:P | holds | > 1000 |

Sensitive pairs found (over both values):

- typical: 16 pairs: X0:N + X2:N, X0:N + X3:P, X0:P + X1:N, X0:P + X2:P, X1:N + X3:N, X1:P + X2:N, X1:P + X3:P, X2:P + X3:N, Y0:N + Y2:N, Y0:N + Y3:P, Y0:P + Y1:N, Y0:P + Y2:P, Y1:N + Y3:N, Y1:P + Y2:N, Y1:P + Y3:P, Y2:P + Y3:N
- slow: 16 pairs: X0:N + X2:N, X0:N + X3:P, X0:P + X1:N, X0:P + X2:P, X1:N + X3:N, X1:P + X2:N, X1:P + X3:P, X2:P + X3:N, Y0:N + Y2:N, Y0:N + Y3:P, Y0:P + Y1:N, Y0:P + Y2:P, Y1:N + Y3:N, Y1:P + Y2:N, Y1:P + Y3:P, Y2:P + Y3:N

The spec's list [storage.apron_dice_dfrq_1] sensitive (which the hardening deck spaces) equals this set at every corner.

