# Hardening deck: guard rings, node diffusions, sensitive spacing, straight gates

Made by `$PYTHON_EXE flow/harden/deck.py --report reports/hardening.md` from build/gds/apron.gds and spec/apron.toml; nodes are found from the layout's Metal1 labels and its connectivity (diffusion, GatPoly, Cont, Metal1, Via1, Metal2), never from the generator's data.
Limits ([hardening]): ring width at least 0.15 um, rail-bar contact gap at most 0.48 um (an end of the bar to its nearest contact counts doubled), sensitive spacing at least 5 um.

## apron_latq_1

Storage nodes: X0, X1. No storage pair (pairs = []): no ring is required and none is judged; the nodes' diffusions are reported.

| node | kind | diffusions | where (um) | ring | inside the ring | verdict |
|---|---|---|---|---|---|---|
| X0 | N | 1 | (2.560, 0.580)-(2.940, 1.580) | none required | - | reported |
| X0 | P | 1 | (2.560, 4.140)-(2.940, 6.140) | none required | - | reported |
| X1 | N | 1 | (5.560, 0.580)-(5.900, 1.580) | none required | - | reported |
| X1 | P | 1 | (5.560, 4.140)-(5.900, 6.140) | none required | - | reported |

No sensitive pair in the specification.

Gates: 8 merged GatPoly shapes cross Activ, 0 not a rectangle.

Findings: 0.

## apron_dfrq_1

Storage nodes: M0, M1, S0, S1. No storage pair (pairs = []): no ring is required and none is judged; the nodes' diffusions are reported.

| node | kind | diffusions | where (um) | ring | inside the ring | verdict |
|---|---|---|---|---|---|---|
| M0 | N | 1 | (3.070, 0.580)-(3.450, 1.580) | none required | - | reported |
| M0 | P | 1 | (3.070, 4.140)-(3.450, 6.140) | none required | - | reported |
| M1 | N | 2 | (6.390, 0.580)-(6.730, 1.580); (6.940, 0.580)-(7.280, 1.580) | none required | - | reported |
| M1 | P | 2 | (5.560, 4.140)-(5.940, 6.140); (6.940, 4.140)-(7.280, 6.140) | none required | - | reported |
| S0 | N | 1 | (7.730, 0.580)-(8.110, 1.580) | none required | - | reported |
| S0 | P | 1 | (7.730, 4.140)-(8.110, 6.140) | none required | - | reported |
| S1 | N | 1 | (10.220, 0.580)-(10.600, 1.580) | none required | - | reported |
| S1 | P | 1 | (11.050, 4.140)-(11.390, 6.140) | none required | - | reported |

No sensitive pair in the specification.

Gates: 17 merged GatPoly shapes cross Activ, 0 not a rectangle.

Findings: 0.

## apron_dice_latq_1

Storage nodes: X0, X1, X2, X3. Storage pairs: X0,X1; X2,X3.

| pair | ring | devices | closed | least width um | rail | contacts on rail bar | widest contact gap um | devices outside | other pairs' devices inside | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| X0,X1 | p+ | 4 | yes | 0.150 | VSS | 24 | 0.480 (from the bar end at x = 1.920 to the contact at x = 2.160 um, doubled) | 0 | none | pass |
| X0,X1 | n+ | 2 | yes | 0.150 | VDD | 7 | 0.480 (from the bar end at x = 0.000 to the contact at x = 0.240 um, doubled) | 0 | none | pass |
| X2,X3 | p+ | 4 | yes | 0.150 | VSS | 24 | 0.480 (from the bar end at x = 1.920 to the contact at x = 2.160 um, doubled) | 0 | none | pass |
| X2,X3 | n+ | 2 | yes | 0.150 | VDD | 7 | 0.480 (from the bar end at x = 5.760 to the contact at x = 6.000 um, doubled) | 0 | none | pass |

| node | kind | diffusions | where (um) | ring | inside the ring | verdict |
|---|---|---|---|---|---|---|
| X0 | N | 1 | (3.530, 0.580)-(3.910, 1.580) | X0,X1 p+ | 1 | pass |
| X0 | P | 1 | (0.770, 4.140)-(1.110, 6.140) | X0,X1 n+ | 1 | pass |
| X1 | N | 1 | (5.700, 0.580)-(6.080, 1.580) | X0,X1 p+ | 1 | pass |
| X1 | P | 1 | (2.390, 4.140)-(2.730, 6.140) | X0,X1 n+ | 1 | pass |
| X2 | N | 1 | (9.010, 0.580)-(9.390, 1.580) | X2,X3 p+ | 1 | pass |
| X2 | P | 1 | (6.690, 4.140)-(7.030, 6.140) | X2,X3 n+ | 1 | pass |
| X3 | N | 1 | (11.430, 0.580)-(11.810, 1.580) | X2,X3 p+ | 1 | pass |
| X3 | P | 1 | (8.310, 4.140)-(8.650, 6.140) | X2,X3 n+ | 1 | pass |

| sensitive pair | least spacing um | min um | verdict |
|---|---|---|---|
| X0:N X2:N | 5.100 | 5 | pass |
| X0:N X3:P | 5.091 | 5 | pass |
| X0:P X1:N | 5.256 | 5 | pass |
| X0:P X2:P | 5.580 | 5 | pass |
| X1:N X3:N | 5.350 | 5 | pass |
| X1:P X2:N | 6.782 | 5 | pass |
| X1:P X3:P | 5.580 | 5 | pass |
| X2:P X3:N | 5.091 | 5 | pass |

Gates: 16 merged GatPoly shapes cross Activ, 0 not a rectangle.

Findings: 0.

## apron_dice_dfrq_1

Storage nodes: X0, X1, X2, X3, Y0, Y1, Y2, Y3. Storage pairs: X0,X1; X2,X3; Y0,Y1; Y2,Y3.

| pair | ring | devices | closed | least width um | rail | contacts on rail bar | widest contact gap um | devices outside | other pairs' devices inside | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| X0,X1 | p+ | 5 | yes | 0.150 | VSS | 13 | 0.480 (from the bar end at x = 14.400 to the contact at x = 14.640 um, doubled) | 0 | none | pass |
| X0,X1 | n+ | 3 | yes | 0.150 | VDD | 9 | 0.480 (from the bar end at x = 10.080 to the contact at x = 10.320 um, doubled) | 0 | none | pass |
| X2,X3 | p+ | 5 | yes | 0.150 | VSS | 13 | 0.480 (from the bar end at x = 24.960 to the contact at x = 25.200 um, doubled) | 0 | none | pass |
| X2,X3 | n+ | 3 | yes | 0.150 | VDD | 9 | 0.480 (from the bar end at x = 20.640 to the contact at x = 20.880 um, doubled) | 0 | none | pass |
| Y0,Y1 | p+ | 7 | yes | 0.150 | VSS | 17 | 0.480 (from the bar end at x = 44.640 to the contact at x = 44.880 um, doubled) | 0 | none | pass |
| Y0,Y1 | n+ | 3 | yes | 0.150 | VDD | 9 | 0.480 (from the bar end at x = 40.320 to the contact at x = 40.560 um, doubled) | 0 | none | pass |
| Y2,Y3 | p+ | 7 | yes | 0.150 | VSS | 16 | 0.480 (from the bar end at x = 57.120 to the contact at x = 57.360 um, doubled) | 0 | none | pass |
| Y2,Y3 | n+ | 3 | yes | 0.150 | VDD | 9 | 0.480 (from the bar end at x = 52.800 to the contact at x = 53.040 um, doubled) | 0 | none | pass |

| node | kind | diffusions | where (um) | ring | inside the ring | verdict |
|---|---|---|---|---|---|---|
| X0 | N | 2 | (14.930, 0.580)-(15.270, 1.580); (16.550, 0.580)-(16.930, 1.580) | X0,X1 p+ | 2 | pass |
| X0 | P | 1 | (10.720, 4.140)-(11.060, 6.140) | X0,X1 n+ | 1 | pass |
| X1 | N | 1 | (18.720, 0.580)-(19.100, 1.580) | X0,X1 p+ | 1 | pass |
| X1 | P | 1 | (12.340, 4.140)-(12.720, 6.140) | X0,X1 n+ | 1 | pass |
| X2 | N | 2 | (26.310, 0.580)-(26.690, 1.580); (27.970, 0.580)-(28.310, 1.580) | X2,X3 p+ | 2 | pass |
| X2 | P | 1 | (21.310, 4.140)-(21.650, 6.140) | X2,X3 n+ | 1 | pass |
| X3 | N | 1 | (29.310, 0.580)-(29.690, 1.580) | X2,X3 p+ | 1 | pass |
| X3 | P | 1 | (22.930, 4.140)-(23.310, 6.140) | X2,X3 n+ | 1 | pass |
| Y0 | N | 3 | (45.390, 0.580)-(45.730, 1.580); (47.010, 0.580)-(47.390, 1.580); (48.670, 0.580)-(49.010, 1.580) | Y0,Y1 p+ | 3 | pass |
| Y0 | P | 1 | (41.180, 4.140)-(41.520, 6.140) | Y0,Y1 n+ | 1 | pass |
| Y1 | N | 2 | (49.220, 0.580)-(49.560, 1.580); (50.840, 0.580)-(51.220, 1.580) | Y0,Y1 p+ | 2 | pass |
| Y1 | P | 1 | (42.800, 4.140)-(43.180, 6.140) | Y0,Y1 n+ | 1 | pass |
| Y2 | N | 3 | (57.640, 0.580)-(57.980, 1.580); (59.260, 0.580)-(59.640, 1.580); (60.920, 0.580)-(61.260, 1.580) | Y2,Y3 p+ | 3 | pass |
| Y2 | P | 1 | (53.430, 4.140)-(53.770, 6.140) | Y2,Y3 n+ | 1 | pass |
| Y3 | N | 2 | (62.260, 0.580)-(62.640, 1.580); (63.920, 0.580)-(64.260, 1.580) | Y2,Y3 p+ | 2 | pass |
| Y3 | P | 1 | (55.050, 4.140)-(55.430, 6.140) | Y2,Y3 n+ | 1 | pass |

| sensitive pair | least spacing um | min um | verdict |
|---|---|---|---|
| X0:N X2:N | 9.380 | 5 | pass |
| X0:N X3:P | 6.523 | 5 | pass |
| X0:P X1:N | 8.076 | 5 | pass |
| X0:P X2:P | 10.250 | 5 | pass |
| X1:N X3:N | 10.210 | 5 | pass |
| X1:P X2:N | 13.829 | 5 | pass |
| X1:P X3:P | 10.210 | 5 | pass |
| X2:P X3:N | 8.076 | 5 | pass |
| Y0:N Y2:N | 8.630 | 5 | pass |
| Y0:N Y3:P | 6.560 | 5 | pass |
| Y0:P Y1:N | 8.114 | 5 | pass |
| Y0:P Y2:P | 11.910 | 5 | pass |
| Y1:N Y3:N | 11.040 | 5 | pass |
| Y1:P Y2:N | 14.685 | 5 | pass |
| Y1:P Y3:P | 11.870 | 5 | pass |
| Y2:P Y3:N | 8.868 | 5 | pass |

Gates: 54 merged GatPoly shapes cross Activ, 0 not a rectangle.

Findings: 0.
