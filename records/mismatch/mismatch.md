# Mismatch study at ss (schematic)

Made by `records/mismatch/mismatch.py` (its docstring says how): the held whole circuit at ss (1.5 V, res/cap high) with the kit's mismatch and fixed seeds 1..20, the same draws as the drift bench's samples of those seeds; drift by the box method at codes 3 and 4, and the margin VS - TH4 at -40 C while sensing. A group at area factor F has the mismatch of devices F times as large (the kit's threshold mismatch goes as 1/sqrt(W L mult); mult=F on the group's instances, operating points unchanged). ngspice's default tolerances, as in the drift bench.

## Before: each group at twice its area (PG unit W=10 L=2, tree 2bc61d1)

`before_groups.csv`: netlists in build/cells (tree 2bc61d1), seeds 1..20.

| group | area factor | drift at code 3, ppm/C: min..max (sd) | drift at code 4 (ss's upper neighbour) | sd of VS - TH4 at -40 C (mV) |
|---|---|---|---|---|
| none | 1 | 10.9..113.4 (26.0) | 13.4..159.4 (46.2) | 2.55 |
| ratio M1/M2/M4 | 2 | 10.1..111.2 (26.2) | 13.3..157.5 (46.3) | 2.52 |
| trim MT | 2 | 9.8..113.5 (26.2) | 13.4..159.5 (46.1) | 2.55 |
| share MX | 2 | 11.2..112.9 (25.7) | 12.8..158.9 (45.9) | 2.55 |
| R3 feed MR3 | 2 | 9.0..105.6 (24.0) | 12.1..149.7 (43.0) | 2.55 |
| core mirror MP1/MP2 | 2 | 9.7..113.2 (25.7) | 13.5..160.0 (46.0) | 2.19 |
| PX diode and copies | 2 | 9.9..113.7 (25.8) | 13.1..159.8 (45.8) | 2.55 |
| PT diode and copy | 2 | 11.1..109.7 (25.2) | 13.2..155.8 (46.0) | 2.55 |
| output PG units | 2 | 10.3..94.8 (22.3) | 13.0..140.8 (40.2) | 2.55 |
| stack M3A/M3B | 2 | 11.4..113.7 (25.9) | 13.2..159.8 (46.2) | 2.56 |
| cascodes | 2 | 11.4..113.6 (25.9) | 14.4..159.7 (46.2) | 2.55 |
| resistors R1/R2/R3 | 2 | 10.9..114.0 (26.1) | 13.6..160.2 (46.1) | 2.55 |
| sensor MP1, ladder MR1/MR2 | 2 | 11.0..113.6 (26.0) | 13.3..159.7 (46.4) | 2.30 |
| sensor lvt diodes | 2 | 10.9..113.4 (26.0) | 13.4..159.4 (46.2) | 2.64 |
| sensor Rs, ladder string | 2 | 10.9..113.3 (26.0) | 13.4..159.4 (46.2) | 2.55 |

## Before: all PG-unit pfets (core and output mirror) at 4 times their area, and other groups on top of that

`before_family_x4.csv`: netlists in build/cells (tree 2bc61d1), seeds 1..20.

| group | area factor | drift at code 3, ppm/C: min..max (sd) | drift at code 4 (ss's upper neighbour) | sd of VS - TH4 at -40 C (mV) |
|---|---|---|---|---|
| none | 1 | 10.9..113.4 (26.0) | 13.4..159.4 (46.2) | 2.55 |
| PG-unit pfets (core and output mirror) | 4 | 7.6..62.4 (14.7) | 12.2..106.5 (27.8) | 2.01 |
| PG-unit pfets (core and output mirror)+sensor MP1 and ladder MR1/MR2+share MX | 4 | 8.3..62.0 (13.9) | 12.1..106.1 (26.5) | 1.47 |
| PG-unit pfets (core and output mirror)+ratio M1/M2/M4 | 4 | 7.8..58.6 (13.6) | 22.1..103.2 (26.3) | 1.92 |
| PG-unit pfets (core and output mirror)+trim MT | 4 | 7.8..62.6 (14.9) | 12.1..106.7 (27.6) | 2.01 |
| PG-unit pfets (core and output mirror)+share MX | 4 | 8.1..61.7 (13.9) | 11.7..105.6 (26.3) | 2.01 |
| PG-unit pfets (core and output mirror)+stack M3A/M3B | 4 | 8.4..62.9 (14.5) | 12.5..107.1 (27.5) | 2.01 |
| PG-unit pfets (core and output mirror)+cascodes | 4 | 8.4..62.7 (14.6) | 11.5..106.9 (27.7) | 2.01 |
| PG-unit pfets (core and output mirror)+resistors R1/R2/R3 | 4 | 7.7..63.4 (14.9) | 12.3..107.7 (27.5) | 2.00 |
| PG-unit pfets (core and output mirror)+sensor MP1 and ladder MR1/MR2 | 4 | 7.8..62.7 (14.7) | 12.4..107.0 (27.9) | 1.47 |

## Before: all PG-unit pfets at 8 times their area

`before_family_x8.csv`: netlists in build/cells (tree 2bc61d1), seeds 1..20.

| group | area factor | drift at code 3, ppm/C: min..max (sd) | drift at code 4 (ss's upper neighbour) | sd of VS - TH4 at -40 C (mV) |
|---|---|---|---|---|
| none | 1 | 10.9..113.4 (26.0) | 13.4..159.4 (46.2) | 2.55 |
| PG-unit pfets (core and output mirror) | 8 | 6.5..47.6 (12.5) | 12.7..93.2 (22.5) | 1.93 |

## Before: all PG-unit pfets at 16 times their area

`before_family_x16.csv`: netlists in build/cells (tree 2bc61d1), seeds 1..20.

| group | area factor | drift at code 3, ppm/C: min..max (sd) | drift at code 4 (ss's upper neighbour) | sd of VS - TH4 at -40 C (mV) |
|---|---|---|---|---|
| none | 1 | 10.9..113.4 (26.0) | 13.4..159.4 (46.2) | 2.55 |
| PG-unit pfets (core and output mirror) | 16 | 6.5..39.2 (11.0) | 14.4..87.1 (19.1) | 1.90 |

## After: PG unit W=20 L=4 (cells as committed), each group at twice its area

`after_groups.csv`: netlists in build/cells, seeds 1..20.

| group | area factor | drift at code 3, ppm/C: min..max (sd) | drift at code 4 (ss's upper neighbour) | sd of VS - TH4 at -40 C (mV) |
|---|---|---|---|---|
| none | 1 | 6.0..62.7 (15.3) | 18.2..112.3 (27.2) | 2.19 |
| ratio M1/M2/M4 | 2 | 6.0..60.6 (14.6) | 25.3..110.5 (26.2) | 2.15 |
| trim MT | 2 | 6.0..62.8 (15.3) | 18.4..112.4 (27.1) | 2.19 |
| share MX | 2 | 6.3..62.3 (14.8) | 18.9..111.8 (26.3) | 2.19 |
| R3 feed MR3 | 2 | 5.6..58.8 (14.6) | 19.2..107.9 (25.6) | 2.19 |
| core mirror MP1/MP2 | 2 | 5.5..62.7 (15.4) | 16.8..112.5 (27.4) | 2.12 |
| PX diode and copies | 2 | 5.6..62.9 (15.2) | 18.4..112.5 (26.9) | 2.19 |
| PT diode and copy | 2 | 6.2..60.8 (15.0) | 17.9..110.4 (26.9) | 2.19 |
| output PG units | 2 | 5.7..53.4 (13.4) | 21.0..103.2 (23.9) | 2.19 |
| stack M3A/M3B | 2 | 6.5..63.0 (15.1) | 17.4..112.6 (27.1) | 2.19 |
| cascodes | 2 | 6.5..62.9 (15.2) | 18.8..112.5 (27.1) | 2.19 |
| resistors R1/R2/R3 | 2 | 6.1..63.3 (15.4) | 19.3..112.9 (26.9) | 2.19 |
| sensor MP1 and ladder MR1/MR2 | 2 | 6.2..63.0 (15.3) | 18.6..112.6 (27.3) | 1.72 |
| sensor lvt diodes | 2 | 6.0..62.7 (15.3) | 18.2..112.3 (27.2) | 2.29 |
| sensor Rs and ladder string | 2 | 6.1..62.6 (15.3) | 18.1..112.1 (27.2) | 2.17 |
| sensor MP1 | 2 | 6.0..62.7 (15.3) | 18.2..112.3 (27.2) | 1.98 |
| ladder MR1/MR2 | 2 | 6.2..63.0 (15.3) | 18.6..112.6 (27.3) | 1.96 |
| sensor npn Q1 | 2 | 6.0..62.7 (15.3) | 18.2..112.3 (27.2) | 2.18 |
| ladder followers MRD/MF | 2 | 6.0..62.9 (15.3) | 18.4..112.5 (27.2) | 2.19 |
| comparators | 2 | 6.0..62.7 (15.3) | 18.2..112.3 (27.2) | 2.19 |

A group whose doubled area leaves the spread where it is does not set it. The spread of a sample set of 20 is itself uncertain by about 16 %.

