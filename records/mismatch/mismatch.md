# Mismatch study of the core (schematic)

Made by `records/mismatch/mismatch.py` (its docstring says how): the held whole circuit (1.5 V, res/cap high at ss; 1.95 V at fs) with the kit's mismatch and fixed seeds 1..N, the same draws as the drift bench's samples of those seeds; drift by the box method (ppm/C) with SEL held at code 3, ss's own code and fs's better one. A group at area factor F has the mismatch of devices F times as large (the kit's threshold mismatch goes as 1/sqrt(W L mult); mult=F on the group's instances, operating points unchanged): a model of resizing, not a resized circuit. ngspice's default tolerances, as in the drift bench. `records/mismatch/nominal.py` gives the drift at codes 0..4 and the five corners with mismatch off (reltol=1e-5, as records/tapsweep); `records/mismatch/variants.py` typed out the tried forms of the PG unit as netlists.

Budget (the architecture, "The calibration law"): over process and mismatch, median calibrated drift at most 15 ppm/C and 90 % at most 30 ppm/C.

Reading. Area on the PG unit buys the most, but the unit cannot change its length: one W=40 L=8 pfet moves every corner's drift above 168 ppm/C, and two in parallel move the optima up by more than a step. Two W=40 L=4 in series (the L = 4 device kept, four times the area) with the trim MT at W=9 keep four corners' optima (sf's moves up about 20 mV); the PX mirror keeps the single W=20 L=4 pfet (its gate, charged by MX's nA, settled too slowly as a pair; its mismatch does not move the drift). The committed cells take the spread at ss from sd 18.2 to 9.7 (held; median 23.7 to 17.6, 90 % 49.1 to 35.9) and from 16.5 to 11.1 in the drift bench (median 24.7 to 16.0, 90 % 54.4 to 39.4); at fs held from 15.5 to 8.5 (median 27.4 to 17.8, 90 % 47.0 to 29.4). The median stays above the budget at both corners, the 90 % point at ss. The group study on the series-pair cells (after_groups_ss.csv, each group at twice its area) puts the ratio pair M1/M2/M4 first now (sd 9.3 to 8.0, worst 44.9 to 36.4 ppm/C) and leaves every PG-unit group within 0.5 ppm/C of sd; the ratio pair at twice its W and L (nominal_try_ratio_l8*.csv) moves the optima up by about a step and raises the minima, so it too needs its own form, not a longer device.

## Held at code 3, 40 seeds

The single W=20 L=4 unit with area factors (what sizing could buy, operating points kept), the forms tried for real, and the committed one (the series pair with MT at W=9).

| corner | netlists | variant (group at area factor) | seeds | min | median | 90 % | max | sd |
|---|---|---|---|---|---|---|---|---|
| ss | tree ff9ffba's cells | as netlisted | 40 | 5.4 | 23.7 | 49.1 | 96.2 | 18.2 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*2.25 | 40 | 5.4 | 18.4 | 40.0 | 72.5 | 14.1 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4 | 40 | 5.6 | 17.6 | 35.6 | 60.9 | 12.2 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*9 | 40 | 6.4 | 16.7 | 31.2 | 49.3 | 10.2 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4+ratio M1/M2/M4*2 | 40 | 5.6 | 16.8 | 30.7 | 54.4 | 10.1 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4+ratio M1/M2/M4*4 | 40 | 5.6 | 16.1 | 27.3 | 49.9 | 8.8 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4+ratio M1/M2/M4*4+share MX*4+trim MT*4 | 40 | 6.5 | 15.4 | 27.2 | 51.9 | 8.9 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4+ratio M1/M2/M4*4+share MX*4+trim MT*4+stack M3A/M3B*4+cascodes*4+resistors R1/R2/R3*4+sensor MP1 and ladder MR1/MR2*4 | 40 | 6.2 | 14.9 | 26.4 | 50.0 | 8.6 |
| ss | tree ff9ffba's cells | as netlisted | 40 | 5.4 | 23.7 | 49.1 | 96.2 | 18.2 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4+share MX*4 | 40 | 6.7 | 17.4 | 34.2 | 62.1 | 12.2 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4+ratio M1/M2/M4*2+share MX*4 | 40 | 6.8 | 16.9 | 29.6 | 55.6 | 10.0 |
| ss | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*16 | 40 | 5.6 | 15.1 | 30.0 | 43.5 | 9.2 |
| fs | tree ff9ffba's cells | as netlisted | 40 | 4.8 | 27.4 | 47.0 | 78.1 | 15.5 |
| fs | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4 | 40 | 6.2 | 19.6 | 34.2 | 51.5 | 10.1 |
| fs | tree ff9ffba's cells | PG-unit pfets (core and output mirror)*4+ratio M1/M2/M4*4 | 40 | 5.7 | 16.5 | 28.5 | 35.4 | 7.9 |
| ss | variants.py 2s on tree ff9ffba's cells | as netlisted | 40 | 9.8 | 20.5 | 32.7 | 43.7 | 8.6 |
| ss | variants.py 2s --mt 8 on tree ff9ffba's cells | as netlisted | 40 | 5.1 | 18.1 | 41.4 | 55.1 | 12.6 |
| fs | variants.py 2s --mt 8 on tree ff9ffba's cells | as netlisted | 40 | 7.2 | 18.7 | 34.6 | 48.3 | 10.0 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | as netlisted | 40 | 9.2 | 18.4 | 32.5 | 44.9 | 9.3 |
| fs | variants.py 2s --mt 9 on tree ff9ffba's cells | as netlisted | 40 | 7.0 | 19.0 | 31.9 | 39.8 | 8.3 |
| ss | the committed cells | as netlisted | 40 | 9.9 | 17.6 | 35.9 | 49.5 | 9.7 |
| fs | the committed cells | as netlisted | 40 | 7.9 | 17.8 | 29.4 | 43.7 | 8.5 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | as netlisted | 40 | 9.2 | 18.4 | 32.5 | 44.9 | 9.3 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | ratio M1/M2/M4 | 40 | 8.2 | 16.8 | 31.0 | 36.4 | 8.0 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | R3 feed MR3 | 40 | 8.9 | 18.3 | 32.5 | 43.3 | 8.8 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | output PG units | 40 | 9.4 | 17.6 | 32.8 | 45.5 | 9.0 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | share MX | 40 | 9.5 | 19.5 | 32.1 | 44.7 | 8.9 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | trim MT | 40 | 9.4 | 18.2 | 32.5 | 44.7 | 9.1 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | PT diode and copy | 40 | 9.3 | 18.3 | 32.7 | 44.9 | 9.2 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | PX diode and copies | 40 | 9.2 | 18.3 | 32.9 | 44.8 | 9.3 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | core mirror MP1/MP2 | 40 | 8.7 | 17.9 | 33.0 | 44.2 | 9.2 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | stack M3A/M3B | 40 | 9.0 | 18.5 | 33.6 | 43.8 | 9.2 |
| ss | variants.py 2s --mt 9 on tree ff9ffba's cells | resistors R1/R2/R3 | 40 | 9.0 | 18.4 | 32.1 | 44.5 | 9.2 |

Netlists: build/cells, the committed cells (the PG unit two W=40 L=4 pfets in series, MT W=9, the PX mirror one W=20 L=4); build/before_cells, tree ff9ffba's cells (the PG unit one W=20 L=4 pfet, MT W=10); build/try_l8, variants.py l8 on tree ff9ffba's cells (one W=40 L=8 pfet); build/try_2p, variants.py 2p on tree ff9ffba's cells (two W=20 L=4 in parallel); build/try_2s, variants.py 2s on tree ff9ffba's cells (two W=40 L=4 in series, MT W=10); build/try_2s2p, variants.py 2s2p on tree ff9ffba's cells (two series pairs of W=20 L=4); build/try_2s_mt8, variants.py 2s --mt 8 on tree ff9ffba's cells; build/try_2s_mt9, variants.py 2s --mt 9 on tree ff9ffba's cells (the committed form but for the PX mirror, here a pair too); build/try_2s_mt12, variants.py 2s --mt 12 on tree ff9ffba's cells; build/try_ratio_l8, variants.py none --ratio-l8 on the committed cells (M1, M2, M4, MT at twice W and L); build/try_ratio_l8_mt14, variants.py none --ratio-l8 --mt 14 on the committed cells (MT W=14 L=8).

## Confirmed in the drift bench (calibrated, core extracted from its layout)

`signoff sim signoff/chebbiref.toml drift --corner ss -j 2`: each of the 40 mismatch samples starts up, calibrates and holds its latched code for the temperature sweep; the core is the netlist extracted from build/layout/core.gds, the other blocks their schematics. Read by `mismatch.py --bench`.

| corner | tree | samples | codes | min | median | 90 % | max | sd | worst seed (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|
| ss | tree ff9ffba's core (PG unit one W=20 L=4, MT W=10) | 40 | 3 | 6.0 | 24.7 | 54.4 | 64.9 | 16.5 | 10 (64.9) |
| ss | the committed core (PG unit two W=40 L=4 in series, MT W=9, PX mirror W=20 L=4) | 40 | 3 | 6.7 | 16.0 | 39.4 | 47.5 | 11.1 | 39 (47.5) |

## Nominal drift of the tried forms, codes 0..4 (ppm/C, mismatch off)

`nominal_before.csv`, build/before_cells: tree ff9ffba's cells (the PG unit one W=20 L=4 pfet, MT W=10):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 22.5 | 22.6 | 48.7 | 77.8 | 195.1 |
| ff | 45.5 | 8.9 | 26.0 | 55.8 | 173.2 |
| tt | 66.4 | 28.3 | 9.7 | 20.9 | 122.3 |
| ss | 62.1 | 37.6 | 22.3 | 10.0 | 87.4 |
| fs | 82.1 | 50.7 | 32.5 | 13.8 | 78.4 |

`nominal_try_l8.csv`, build/try_l8: variants.py l8 on tree ff9ffba's cells (one W=40 L=8 pfet):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 239.5 | 273.8 | 296.0 | 321.6 | 396.9 |
| ff | 204.4 | 249.1 | 277.6 | 310.1 | 394.8 |
| tt | 190.3 | 224.4 | 246.6 | 272.2 | 334.9 |
| ss | 204.5 | 220.8 | 233.9 | 250.0 | 286.2 |
| fs | 168.5 | 197.6 | 217.2 | 240.0 | 286.5 |

`nominal_try_2p.csv`, build/try_2p: variants.py 2p on tree ff9ffba's cells (two W=20 L=4 in parallel):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 24.1 | 8.6 | 10.8 | 23.7 | 82.7 |
| ff | 36.7 | 16.6 | 7.7 | 11.6 | 72.7 |
| tt | 53.8 | 34.6 | 24.5 | 15.2 | 40.1 |
| ss | 58.0 | 46.0 | 39.1 | 31.8 | 15.9 |
| fs | 70.1 | 54.8 | 46.7 | 38.3 | 11.5 |

`nominal_try_2s2p.csv`, build/try_2s2p: variants.py 2s2p on tree ff9ffba's cells (two series pairs of W=20 L=4):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 45.9 | 9.0 | 28.0 | 57.7 | 185.2 |
| ff | 62.0 | 18.5 | 14.6 | 43.7 | 172.5 |
| tt | 83.9 | 42.7 | 19.8 | 7.9 | 119.6 |
| ss | 84.1 | 55.2 | 37.6 | 19.2 | 78.4 |
| fs | 99.5 | 64.9 | 44.5 | 24.2 | 75.3 |

`nominal_try_2s.csv`, build/try_2s: variants.py 2s on tree ff9ffba's cells (two W=40 L=4 in series, MT W=10):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 45.9 | 9.5 | 30.7 | 61.5 | 192.0 |
| ff | 62.2 | 17.0 | 16.3 | 48.1 | 180.0 |
| tt | 84.1 | 41.1 | 17.4 | 11.7 | 126.3 |
| ss | 84.1 | 53.9 | 35.6 | 16.8 | 85.0 |
| fs | 99.8 | 63.2 | 42.0 | 21.1 | 83.1 |

`nominal_try_2s_mt12.csv`, build/try_2s_mt12: variants.py 2s --mt 12 on tree ff9ffba's cells:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 73.7 | 28.8 | 12.8 | 34.0 | 164.7 |
| ff | 89.5 | 40.7 | 17.7 | 21.9 | 153.4 |
| tt | 111.3 | 68.0 | 42.7 | 17.7 | 100.6 |
| ss | 110.9 | 79.8 | 59.9 | 38.1 | 60.7 |
| fs | 126.4 | 89.4 | 67.6 | 43.5 | 60.1 |

`nominal_try_2s_mt8.csv`, build/try_2s_mt8: variants.py 2s --mt 8 on tree ff9ffba's cells:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 27.1 | 23.1 | 51.6 | 82.8 | 214.6 |
| ff | 42.6 | 10.0 | 37.0 | 69.2 | 202.2 |
| tt | 64.8 | 21.5 | 5.1 | 32.5 | 148.1 |
| ss | 66.5 | 36.8 | 19.8 | 12.1 | 105.5 |
| fs | 81.0 | 44.2 | 25.1 | 9.4 | 102.7 |

`nominal_try_2s_mt9.csv`, build/try_2s_mt9: variants.py 2s --mt 9 on tree ff9ffba's cells (the committed form but for the PX mirror, here a pair too):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 36.3 | 13.3 | 41.2 | 72.2 | 203.3 |
| ff | 52.2 | 9.1 | 26.8 | 58.8 | 191.2 |
| tt | 74.5 | 31.1 | 9.7 | 22.1 | 137.2 |
| ss | 75.3 | 45.2 | 27.5 | 9.9 | 95.2 |
| fs | 90.3 | 53.4 | 33.2 | 13.6 | 92.9 |

`nominal_after.csv`, /work/wt-c/build/cells:

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 36.7 | 13.0 | 40.6 | 71.5 | 202.4 |
| ff | 52.5 | 9.3 | 26.4 | 58.4 | 190.5 |
| tt | 74.7 | 31.4 | 9.9 | 21.8 | 136.6 |
| ss | 75.5 | 45.5 | 27.8 | 10.2 | 94.6 |
| fs | 90.5 | 53.6 | 33.4 | 13.9 | 92.6 |

`nominal_try_ratio_l8.csv`, build/try_ratio_l8: variants.py none --ratio-l8 on the committed cells (M1, M2, M4, MT at twice W and L):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 69.6 | 26.6 | 27.0 | 51.3 | 172.2 |
| ff | 88.4 | 38.5 | 17.7 | 38.0 | 156.3 |
| tt | 112.0 | 63.3 | 37.8 | 15.2 | 105.4 |
| ss | 113.8 | 78.0 | 55.5 | 30.9 | 66.4 |
| fs | 131.9 | 90.1 | 65.7 | 39.2 | 63.5 |

`nominal_try_ratio_l8_mt14.csv`, build/try_ratio_l8_mt14: variants.py none --ratio-l8 --mt 14 on the committed cells (MT W=14 L=8):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| sf | 54.0 | 18.5 | 37.4 | 69.4 | 190.6 |
| ff | 72.0 | 25.8 | 25.5 | 52.5 | 173.5 |
| tt | 95.6 | 47.3 | 23.8 | 18.0 | 122.3 |
| ss | 97.5 | 61.2 | 38.4 | 15.4 | 82.4 |
| fs | 115.9 | 73.7 | 49.0 | 22.6 | 78.5 |

## Earlier studies, 20 seeds at ss, codes 3 and 4

### Each group at twice its area (PG unit W=10 L=2, tree 2bc61d1)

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

### All PG-unit pfets (core and output mirror) at 4 times their area, and other groups on top of that (tree 2bc61d1)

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

### All PG-unit pfets at 8 times their area (tree 2bc61d1)

`before_family_x8.csv`: netlists in build/cells (tree 2bc61d1), seeds 1..20.

| group | area factor | drift at code 3, ppm/C: min..max (sd) | drift at code 4 (ss's upper neighbour) | sd of VS - TH4 at -40 C (mV) |
|---|---|---|---|---|
| none | 1 | 10.9..113.4 (26.0) | 13.4..159.4 (46.2) | 2.55 |
| PG-unit pfets (core and output mirror) | 8 | 6.5..47.6 (12.5) | 12.7..93.2 (22.5) | 1.93 |

### All PG-unit pfets at 16 times their area (tree 2bc61d1)

`before_family_x16.csv`: netlists in build/cells (tree 2bc61d1), seeds 1..20.

| group | area factor | drift at code 3, ppm/C: min..max (sd) | drift at code 4 (ss's upper neighbour) | sd of VS - TH4 at -40 C (mV) |
|---|---|---|---|---|
| none | 1 | 10.9..113.4 (26.0) | 13.4..159.4 (46.2) | 2.55 |
| PG-unit pfets (core and output mirror) | 16 | 6.5..39.2 (11.0) | 14.4..87.1 (19.1) | 1.90 |

### PG unit W=20 L=4 (tree ff9ffba), each group at twice its area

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

A group whose doubled area leaves the spread where it is does not set it. The spread of a sample set of 20 is itself uncertain by about 16 %, of 40 by about 11 %.

