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
