# Sensitive junction pairs of the storage cells

Made by `$PYTHON_EXE flow/harden/pairs.py --write` (flow/harden/pairs.py, on the strike bench of
flow/harden/strike.py); tests/test_52_strike.py remakes it on every CI
run and requires it to equal this file.

Netlists: the schematics of cdl/apron.cdl (written as source from each
cell's intended circuit, never derived from the layout), devices as the
kit's sg13_hv_nmos / sg13_hv_pmos models, no wiring capacitance.
Bench: write the value (G = 1, D = value), G falls, D goes to the other
value 1 ns later; 5 ns after G is at 0 each junction gets a double-exponential
current pulse (tau_rise 10 ps, tau_fall 100 ps; an N drain draws
current out of its node, a P drain drives it in), and Q is read
50 ns later. Upset: Q at the rail opposite to the stored value
(within spec [tolerance] output_level_margin_v). The held level of every
storage node is read from a run with no strike; the relevant junctions
of a stored value are each node's N drain if it holds 1, its P drain if 0.
Charges per junction: 1000 fC (the cap); critical charges by bisection
over 12 steps between 0 and the cap (resolution 0.24 fC): the
least charge on each junction seen to upset, and the greatest seen to hold.

## apron_latq_1

Storage nodes: X0, X1. Corners: typical, slow.

Held levels (read in the hold, before any strike):

| corner | value | X0 | X1 |
|---|---|---|---|
| typical | 0 | 0 | 1 |
| typical | 1 | 1 | 0 |
| slow | 0 | 0 | 1 |
| slow | 1 | 1 | 0 |

Single junctions at 1000 fC:

| corner | value | junction | result |
|---|---|---|---|
| typical | 0 | X0:P | upset |
| typical | 0 | X1:N | upset |
| typical | 1 | X0:N | upset |
| typical | 1 | X1:P | upset |
| slow | 0 | X0:P | upset |
| slow | 0 | X1:N | upset |
| slow | 1 | X0:N | upset |
| slow | 1 | X1:P | upset |

A single junction upsets apron_latq_1: it is not hardened, each junction is
sensitive alone, and no pair is analysed (its spec `sensitive` list is empty).

## apron_dfrq_1

Storage nodes: M0, M1, S0, S1. Corners: typical, slow.

A flip-flop: each latch is struck in its own hold state, written with CLK and D
(RESET_B = 1), D flipped 1 ns after the hold begins: master M0, M1 held with CLK = 1; slave S0, S1 held with CLK = 0.
Pairs are struck in the hold state of a latch: two junctions of that latch, or one of it and
one of the other latch, whose nodes are then driven through its open pass devices (their
levels read in the same run, below).

Held levels (read in the hold, before any strike):

| corner | value | M0 | M1 | S0 | S1 |
|---|---|---|---|---|---|
| typical | 0 | 0 | 1 | 1 | 0 |
| typical | 1 | 1 | 0 | 0 | 1 |
| slow | 0 | 0 | 1 | 1 | 0 |
| slow | 1 | 1 | 0 | 0 | 1 |

Levels of the driven latch's nodes in each hold state (read with the held levels):

| corner | value | hold state | levels |
|---|---|---|---|
| typical | 0 | master | S0=1 S1=0 |
| typical | 0 | slave | M0=1 M1=0 |
| typical | 1 | master | S0=0 S1=1 |
| typical | 1 | slave | M0=0 M1=1 |
| slow | 0 | master | S0=1 S1=0 |
| slow | 0 | slave | M0=1 M1=0 |
| slow | 1 | master | S0=0 S1=1 |
| slow | 1 | slave | M0=0 M1=1 |

Single junctions at 1000 fC:

| corner | value | junction | result |
|---|---|---|---|
| typical | 0 | M0:P | upset |
| typical | 0 | M1:N | upset |
| typical | 0 | S0:N | upset |
| typical | 0 | S1:P | upset |
| typical | 1 | M0:N | upset |
| typical | 1 | M1:P | upset |
| typical | 1 | S0:P | upset |
| typical | 1 | S1:N | upset |
| slow | 0 | M0:P | upset |
| slow | 0 | M1:N | upset |
| slow | 0 | S0:N | upset |
| slow | 0 | S1:P | upset |
| slow | 1 | M0:N | upset |
| slow | 1 | M1:P | upset |
| slow | 1 | S0:P | upset |
| slow | 1 | S1:N | upset |

A single junction upsets apron_dfrq_1: it is not hardened, each junction is
sensitive alone, and no pair is analysed (its spec `sensitive` list is empty).

## apron_dice_latq_1

Storage nodes: X0, X1, X2, X3. Corners: typical, slow.

Held levels (read in the hold, before any strike):

| corner | value | X0 | X1 | X2 | X3 |
|---|---|---|---|---|---|
| typical | 0 | 0 | 1 | 0 | 1 |
| typical | 1 | 1 | 0 | 1 | 0 |
| slow | 0 | 0 | 1 | 0 | 1 |
| slow | 1 | 1 | 0 | 1 | 0 |

Single junctions at 1000 fC:

| corner | value | junction | result |
|---|---|---|---|
| typical | 0 | X0:P | holds |
| typical | 0 | X1:N | holds |
| typical | 0 | X2:P | holds |
| typical | 0 | X3:N | holds |
| typical | 1 | X0:N | holds |
| typical | 1 | X1:P | holds |
| typical | 1 | X2:N | holds |
| typical | 1 | X3:P | holds |
| slow | 0 | X0:P | holds |
| slow | 0 | X1:N | holds |
| slow | 0 | X2:P | holds |
| slow | 0 | X3:N | holds |
| slow | 1 | X0:N | holds |
| slow | 1 | X1:P | holds |
| slow | 1 | X2:N | holds |
| slow | 1 | X3:P | holds |

No single junction upsets apron_dice_latq_1 at the cap, at any corner.

Junction pairs, 1000 fC on each:

| corner | value | junction 1 | junction 2 | result | two-junction critical charge (fC) |
|---|---|---|---|---|---|
| typical | 0 | X0:P | X1:N | upset | 63.48 (holds at 63.23) |
| typical | 0 | X0:P | X2:P | upset | 99.85 (holds at 99.61) |
| typical | 0 | X0:P | X3:N | holds | - |
| typical | 0 | X1:N | X2:P | holds | - |
| typical | 0 | X1:N | X3:N | upset | 92.53 (holds at 92.29) |
| typical | 0 | X2:P | X3:N | upset | 55.18 (holds at 54.93) |
| typical | 1 | X0:N | X1:P | holds | - |
| typical | 1 | X0:N | X2:N | upset | 86.43 (holds at 86.18) |
| typical | 1 | X0:N | X3:P | upset | 55.18 (holds at 54.93) |
| typical | 1 | X1:P | X2:N | upset | 61.52 (holds at 61.28) |
| typical | 1 | X1:P | X3:P | upset | 106.45 (holds at 106.20) |
| typical | 1 | X2:N | X3:P | holds | - |
| slow | 0 | X0:P | X1:N | upset | 45.90 (holds at 45.65) |
| slow | 0 | X0:P | X2:P | upset | 74.95 (holds at 74.71) |
| slow | 0 | X0:P | X3:N | holds | - |
| slow | 0 | X1:N | X2:P | holds | - |
| slow | 0 | X1:N | X3:N | upset | 67.14 (holds at 66.89) |
| slow | 0 | X2:P | X3:N | upset | 39.06 (holds at 38.82) |
| slow | 1 | X0:N | X1:P | holds | - |
| slow | 1 | X0:N | X2:N | upset | 61.77 (holds at 61.52) |
| slow | 1 | X0:N | X3:P | upset | 39.06 (holds at 38.82) |
| slow | 1 | X1:P | X2:N | upset | 44.92 (holds at 44.68) |
| slow | 1 | X1:P | X3:P | upset | 80.57 (holds at 80.32) |
| slow | 1 | X2:N | X3:P | holds | - |

Sensitive pairs (the pairs that upset, over both values):

- typical: 8 pairs: X0:N + X2:N, X0:N + X3:P, X0:P + X1:N, X0:P + X2:P, X1:N + X3:N, X1:P + X2:N, X1:P + X3:P, X2:P + X3:N
- slow: 8 pairs: X0:N + X2:N, X0:N + X3:P, X0:P + X1:N, X0:P + X2:P, X1:N + X3:N, X1:P + X2:N, X1:P + X3:P, X2:P + X3:N

The set is the same at every corner: spec [storage.apron_dice_latq_1] sensitive must list exactly this set (the gate checks it at each corner).

Least two-junction critical charge:

- typical: 55.18 fC on each of X2:P + X3:N (value 0)
- slow: 39.06 fC on each of X2:P + X3:N (value 0)

## apron_dice_dfrq_1

Storage nodes: X0, X1, X2, X3, Y0, Y1, Y2, Y3. Corners: typical, slow.

A flip-flop: each latch is struck in its own hold state, written with CLK and D
(RESET_B = 1), D flipped 1 ns after the hold begins: master X0, X1, X2, X3 held with CLK = 1; slave Y0, Y1, Y2, Y3 held with CLK = 0.
Pairs are struck in the hold state of a latch: two junctions of that latch, or one of it and
one of the other latch, whose nodes are then driven through its open pass devices (their
levels read in the same run, below).

Held levels (read in the hold, before any strike):

| corner | value | X0 | X1 | X2 | X3 | Y0 | Y1 | Y2 | Y3 |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 |
| typical | 1 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 |
| slow | 0 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 |
| slow | 1 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 |

Levels of the driven latch's nodes in each hold state (read with the held levels):

| corner | value | hold state | levels |
|---|---|---|---|
| typical | 0 | master | Y0=0 Y1=1 Y2=0 Y3=1 |
| typical | 0 | slave | X0=1 X1=0 X2=1 X3=0 |
| typical | 1 | master | Y0=1 Y1=0 Y2=1 Y3=0 |
| typical | 1 | slave | X0=0 X1=1 X2=0 X3=1 |
| slow | 0 | master | Y0=0 Y1=1 Y2=0 Y3=1 |
| slow | 0 | slave | X0=1 X1=0 X2=1 X3=0 |
| slow | 1 | master | Y0=1 Y1=0 Y2=1 Y3=0 |
| slow | 1 | slave | X0=0 X1=1 X2=0 X3=1 |

Single junctions at 1000 fC:

| corner | value | junction | result |
|---|---|---|---|
| typical | 0 | X0:P | holds |
| typical | 0 | X1:N | holds |
| typical | 0 | X2:P | holds |
| typical | 0 | X3:N | holds |
| typical | 0 | Y0:P | holds |
| typical | 0 | Y1:N | holds |
| typical | 0 | Y2:P | holds |
| typical | 0 | Y3:N | holds |
| typical | 1 | X0:N | holds |
| typical | 1 | X1:P | holds |
| typical | 1 | X2:N | holds |
| typical | 1 | X3:P | holds |
| typical | 1 | Y0:N | holds |
| typical | 1 | Y1:P | holds |
| typical | 1 | Y2:N | holds |
| typical | 1 | Y3:P | holds |
| slow | 0 | X0:P | holds |
| slow | 0 | X1:N | holds |
| slow | 0 | X2:P | holds |
| slow | 0 | X3:N | holds |
| slow | 0 | Y0:P | holds |
| slow | 0 | Y1:N | holds |
| slow | 0 | Y2:P | holds |
| slow | 0 | Y3:N | holds |
| slow | 1 | X0:N | holds |
| slow | 1 | X1:P | holds |
| slow | 1 | X2:N | holds |
| slow | 1 | X3:P | holds |
| slow | 1 | Y0:N | holds |
| slow | 1 | Y1:P | holds |
| slow | 1 | Y2:N | holds |
| slow | 1 | Y3:P | holds |

No single junction upsets apron_dice_dfrq_1 at the cap, at any corner.

Junction pairs, 1000 fC on each:

| corner | value | junction 1 | junction 2 | result | two-junction critical charge (fC) |
|---|---|---|---|---|---|
| typical | 0 | X0:N | Y0:P | holds | - |
| typical | 0 | X0:N | Y1:N | holds | - |
| typical | 0 | X0:N | Y2:P | holds | - |
| typical | 0 | X0:N | Y3:N | holds | - |
| typical | 0 | X0:P | X1:N | upset | not bisected |
| typical | 0 | X0:P | X2:P | upset | not bisected |
| typical | 0 | X0:P | X3:N | holds | - |
| typical | 0 | X0:P | Y0:P | holds | - |
| typical | 0 | X0:P | Y1:N | holds | - |
| typical | 0 | X0:P | Y2:P | holds | - |
| typical | 0 | X0:P | Y3:N | holds | - |
| typical | 0 | X1:N | X2:P | holds | - |
| typical | 0 | X1:N | X3:N | upset | not bisected |
| typical | 0 | X1:N | Y0:P | holds | - |
| typical | 0 | X1:N | Y1:N | holds | - |
| typical | 0 | X1:N | Y2:P | holds | - |
| typical | 0 | X1:N | Y3:N | holds | - |
| typical | 0 | X1:P | Y0:P | holds | - |
| typical | 0 | X1:P | Y1:N | upset | not bisected |
| typical | 0 | X1:P | Y2:P | holds | - |
| typical | 0 | X1:P | Y3:N | holds | - |
| typical | 0 | X2:N | Y0:P | holds | - |
| typical | 0 | X2:N | Y1:N | holds | - |
| typical | 0 | X2:N | Y2:P | holds | - |
| typical | 0 | X2:N | Y3:N | holds | - |
| typical | 0 | X2:P | X3:N | upset | not bisected |
| typical | 0 | X2:P | Y0:P | holds | - |
| typical | 0 | X2:P | Y1:N | holds | - |
| typical | 0 | X2:P | Y2:P | holds | - |
| typical | 0 | X2:P | Y3:N | holds | - |
| typical | 0 | X3:N | Y0:P | holds | - |
| typical | 0 | X3:N | Y1:N | holds | - |
| typical | 0 | X3:N | Y2:P | holds | - |
| typical | 0 | X3:N | Y3:N | holds | - |
| typical | 0 | X3:P | Y0:P | holds | - |
| typical | 0 | X3:P | Y1:N | holds | - |
| typical | 0 | X3:P | Y2:P | holds | - |
| typical | 0 | X3:P | Y3:N | holds | - |
| typical | 0 | Y0:P | Y1:N | upset | not bisected |
| typical | 0 | Y0:P | Y2:P | upset | not bisected |
| typical | 0 | Y0:P | Y3:N | holds | - |
| typical | 0 | Y1:N | Y2:P | holds | - |
| typical | 0 | Y1:N | Y3:N | upset | not bisected |
| typical | 0 | Y2:P | Y3:N | upset | not bisected |
| typical | 1 | X0:N | X1:P | holds | - |
| typical | 1 | X0:N | X2:N | upset | not bisected |
| typical | 1 | X0:N | X3:P | upset | not bisected |
| typical | 1 | X0:N | Y0:N | holds | - |
| typical | 1 | X0:N | Y1:P | holds | - |
| typical | 1 | X0:N | Y2:N | holds | - |
| typical | 1 | X0:N | Y3:P | holds | - |
| typical | 1 | X0:P | Y0:N | holds | - |
| typical | 1 | X0:P | Y1:P | holds | - |
| typical | 1 | X0:P | Y2:N | holds | - |
| typical | 1 | X0:P | Y3:P | holds | - |
| typical | 1 | X1:N | Y0:N | holds | - |
| typical | 1 | X1:N | Y1:P | holds | - |
| typical | 1 | X1:N | Y2:N | holds | - |
| typical | 1 | X1:N | Y3:P | holds | - |
| typical | 1 | X1:P | X2:N | upset | not bisected |
| typical | 1 | X1:P | X3:P | upset | not bisected |
| typical | 1 | X1:P | Y0:N | holds | - |
| typical | 1 | X1:P | Y1:P | holds | - |
| typical | 1 | X1:P | Y2:N | holds | - |
| typical | 1 | X1:P | Y3:P | holds | - |
| typical | 1 | X2:N | X3:P | holds | - |
| typical | 1 | X2:N | Y0:N | holds | - |
| typical | 1 | X2:N | Y1:P | holds | - |
| typical | 1 | X2:N | Y2:N | holds | - |
| typical | 1 | X2:N | Y3:P | holds | - |
| typical | 1 | X2:P | Y0:N | holds | - |
| typical | 1 | X2:P | Y1:P | holds | - |
| typical | 1 | X2:P | Y2:N | holds | - |
| typical | 1 | X2:P | Y3:P | holds | - |
| typical | 1 | X3:N | Y0:N | holds | - |
| typical | 1 | X3:N | Y1:P | holds | - |
| typical | 1 | X3:N | Y2:N | holds | - |
| typical | 1 | X3:N | Y3:P | holds | - |
| typical | 1 | X3:P | Y0:N | holds | - |
| typical | 1 | X3:P | Y1:P | holds | - |
| typical | 1 | X3:P | Y2:N | holds | - |
| typical | 1 | X3:P | Y3:P | holds | - |
| typical | 1 | Y0:N | Y1:P | holds | - |
| typical | 1 | Y0:N | Y2:N | upset | not bisected |
| typical | 1 | Y0:N | Y3:P | upset | not bisected |
| typical | 1 | Y1:P | Y2:N | upset | not bisected |
| typical | 1 | Y1:P | Y3:P | upset | not bisected |
| typical | 1 | Y2:N | Y3:P | holds | - |
| slow | 0 | X0:N | Y0:P | holds | - |
| slow | 0 | X0:N | Y1:N | holds | - |
| slow | 0 | X0:N | Y2:P | holds | - |
| slow | 0 | X0:N | Y3:N | holds | - |
| slow | 0 | X0:P | X1:N | upset | not bisected |
| slow | 0 | X0:P | X2:P | upset | not bisected |
| slow | 0 | X0:P | X3:N | holds | - |
| slow | 0 | X0:P | Y0:P | holds | - |
| slow | 0 | X0:P | Y1:N | holds | - |
| slow | 0 | X0:P | Y2:P | holds | - |
| slow | 0 | X0:P | Y3:N | holds | - |
| slow | 0 | X1:N | X2:P | holds | - |
| slow | 0 | X1:N | X3:N | upset | not bisected |
| slow | 0 | X1:N | Y0:P | holds | - |
| slow | 0 | X1:N | Y1:N | holds | - |
| slow | 0 | X1:N | Y2:P | holds | - |
| slow | 0 | X1:N | Y3:N | holds | - |
| slow | 0 | X1:P | Y0:P | holds | - |
| slow | 0 | X1:P | Y1:N | holds | - |
| slow | 0 | X1:P | Y2:P | holds | - |
| slow | 0 | X1:P | Y3:N | holds | - |
| slow | 0 | X2:N | Y0:P | holds | - |
| slow | 0 | X2:N | Y1:N | holds | - |
| slow | 0 | X2:N | Y2:P | holds | - |
| slow | 0 | X2:N | Y3:N | holds | - |
| slow | 0 | X2:P | X3:N | upset | not bisected |
| slow | 0 | X2:P | Y0:P | holds | - |
| slow | 0 | X2:P | Y1:N | holds | - |
| slow | 0 | X2:P | Y2:P | holds | - |
| slow | 0 | X2:P | Y3:N | holds | - |
| slow | 0 | X3:N | Y0:P | holds | - |
| slow | 0 | X3:N | Y1:N | holds | - |
| slow | 0 | X3:N | Y2:P | holds | - |
| slow | 0 | X3:N | Y3:N | holds | - |
| slow | 0 | X3:P | Y0:P | holds | - |
| slow | 0 | X3:P | Y1:N | holds | - |
| slow | 0 | X3:P | Y2:P | holds | - |
| slow | 0 | X3:P | Y3:N | holds | - |
| slow | 0 | Y0:P | Y1:N | upset | not bisected |
| slow | 0 | Y0:P | Y2:P | upset | not bisected |
| slow | 0 | Y0:P | Y3:N | holds | - |
| slow | 0 | Y1:N | Y2:P | holds | - |
| slow | 0 | Y1:N | Y3:N | upset | not bisected |
| slow | 0 | Y2:P | Y3:N | upset | not bisected |
| slow | 1 | X0:N | X1:P | holds | - |
| slow | 1 | X0:N | X2:N | upset | not bisected |
| slow | 1 | X0:N | X3:P | upset | not bisected |
| slow | 1 | X0:N | Y0:N | holds | - |
| slow | 1 | X0:N | Y1:P | holds | - |
| slow | 1 | X0:N | Y2:N | holds | - |
| slow | 1 | X0:N | Y3:P | holds | - |
| slow | 1 | X0:P | Y0:N | holds | - |
| slow | 1 | X0:P | Y1:P | holds | - |
| slow | 1 | X0:P | Y2:N | holds | - |
| slow | 1 | X0:P | Y3:P | holds | - |
| slow | 1 | X1:N | Y0:N | holds | - |
| slow | 1 | X1:N | Y1:P | holds | - |
| slow | 1 | X1:N | Y2:N | holds | - |
| slow | 1 | X1:N | Y3:P | holds | - |
| slow | 1 | X1:P | X2:N | upset | not bisected |
| slow | 1 | X1:P | X3:P | upset | not bisected |
| slow | 1 | X1:P | Y0:N | holds | - |
| slow | 1 | X1:P | Y1:P | holds | - |
| slow | 1 | X1:P | Y2:N | holds | - |
| slow | 1 | X1:P | Y3:P | holds | - |
| slow | 1 | X2:N | X3:P | holds | - |
| slow | 1 | X2:N | Y0:N | holds | - |
| slow | 1 | X2:N | Y1:P | holds | - |
| slow | 1 | X2:N | Y2:N | holds | - |
| slow | 1 | X2:N | Y3:P | holds | - |
| slow | 1 | X2:P | Y0:N | holds | - |
| slow | 1 | X2:P | Y1:P | holds | - |
| slow | 1 | X2:P | Y2:N | holds | - |
| slow | 1 | X2:P | Y3:P | holds | - |
| slow | 1 | X3:N | Y0:N | holds | - |
| slow | 1 | X3:N | Y1:P | holds | - |
| slow | 1 | X3:N | Y2:N | holds | - |
| slow | 1 | X3:N | Y3:P | holds | - |
| slow | 1 | X3:P | Y0:N | holds | - |
| slow | 1 | X3:P | Y1:P | holds | - |
| slow | 1 | X3:P | Y2:N | holds | - |
| slow | 1 | X3:P | Y3:P | holds | - |
| slow | 1 | Y0:N | Y1:P | holds | - |
| slow | 1 | Y0:N | Y2:N | upset | not bisected |
| slow | 1 | Y0:N | Y3:P | upset | not bisected |
| slow | 1 | Y1:P | Y2:N | upset | not bisected |
| slow | 1 | Y1:P | Y3:P | upset | not bisected |
| slow | 1 | Y2:N | Y3:P | holds | - |

Sensitive pairs (the pairs that upset, over both values):

- typical: 17 pairs: X0:N + X2:N, X0:N + X3:P, X0:P + X1:N, X0:P + X2:P, X1:N + X3:N, X1:P + X2:N, X1:P + X3:P, X1:P + Y1:N, X2:P + X3:N, Y0:N + Y2:N, Y0:N + Y3:P, Y0:P + Y1:N, Y0:P + Y2:P, Y1:N + Y3:N, Y1:P + Y2:N, Y1:P + Y3:P, Y2:P + Y3:N
- slow: 16 pairs: X0:N + X2:N, X0:N + X3:P, X0:P + X1:N, X0:P + X2:P, X1:N + X3:N, X1:P + X2:N, X1:P + X3:P, X2:P + X3:N, Y0:N + Y2:N, Y0:N + Y3:P, Y0:P + Y1:N, Y0:P + Y2:P, Y1:N + Y3:N, Y1:P + Y2:N, Y1:P + Y3:P, Y2:P + Y3:N

The sets differ between corners (each corner's set is listed above): spec [storage.apron_dice_dfrq_1] sensitive must be their union, and the gate fails at each corner whose set differs from it.

The two-junction critical charges of this cell's pairs are not bisected here (CI time): the set of pairs needs only the runs at the cap.
