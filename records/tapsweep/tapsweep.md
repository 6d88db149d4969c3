# Tap sweep on the whole held circuit (schematic)

Made by `records/tapsweep/tapsweep.py` (`make tapsweep`) from the schematic netlists in build/cells and the analog top `spice/chebbiref_ana.spice`; ngspice, one thread a run; models and supplies of each corner from `records/kitcorner.py` (tt 1.8 V, ss 1.5 V res/cap high, ff 1.95 V res/cap low, sf 1.5 V, fs 1.95 V). Tolerances `reltol=1e-5`.

## How it was run

- The analog top as transistors, SEL held through kit buffers, EN low, output into 0.9 V through 1 kOhm and 2 pF; the output current is the current into the 0.9 V node. Taps come from the ladder, so they rise with temperature as the real ones do (column tap rise below).
- Stage 1: the ladder's tap string (183.00 um of res_high_po W=0.35 in all) is replaced in a copy by 24 equal segments; the body sits on node k (k/24 of T4) through the T2 switch; .dc temperature sweep -40 to 85 C in 5 C steps at each node; drift by the box method (`model/drift.py`).
- Stage 2: the ladder as committed, SEL held at each code 0..4.

## Stage 1: drift against the tap (ppm/C)

| node | sf tap (mV) | sf | ff tap (mV) | ff | tt tap (mV) | tt | ss tap (mV) | ss | fs tap (mV) | fs |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 43.3 | 0.0 | 60.4 | 0.0 | 85.0 | 0.0 | 82.7 | 0.0 | 98.4 |
| 1 | 12.8 | 37.5 | 13.6 | 54.0 | 13.3 | 79.7 | 13.0 | 79.5 | 13.7 | 94.1 |
| 2 | 25.5 | 31.9 | 27.1 | 47.5 | 26.6 | 74.0 | 25.9 | 76.1 | 27.4 | 89.5 |
| 3 | 38.2 | 26.4 | 40.5 | 41.2 | 39.8 | 68.1 | 38.8 | 72.2 | 41.0 | 84.7 |
| 4 | 50.7 | 21.0 | 53.9 | 34.9 | 53.0 | 62.0 | 51.5 | 68.0 | 54.6 | 79.6 |
| 5 | 63.3 | 15.9 | 67.2 | 28.9 | 66.0 | 55.5 | 64.3 | 63.5 | 68.0 | 74.3 |
| 6 | 75.7 | 11.1 | 80.4 | 23.1 | 79.0 | 48.8 | 76.9 | 58.7 | 81.4 | 68.7 |
| 7 | 88.1 | 12.8 | 93.5 | 17.8 | 91.9 | 41.8 | 89.5 | 53.6 | 94.8 | 62.9 |
| 8 | 100.4 | 17.2 | 106.6 | 12.8 | 104.8 | 35.0 | 102.0 | 48.3 | 108.0 | 56.8 |
| 9 | 112.7 | 23.1 | 119.6 | 16.5 | 117.6 | 28.3 | 114.5 | 42.7 | 121.2 | 50.4 |
| 10 | 124.8 | 32.1 | 132.5 | 22.0 | 130.3 | 21.9 | 126.9 | 36.9 | 134.3 | 43.8 |
| 11 | 136.9 | 41.4 | 145.4 | 28.6 | 142.9 | 15.8 | 139.2 | 31.0 | 147.4 | 36.9 |
| 12 | 149.0 | 51.0 | 158.1 | 37.1 | 155.5 | 10.2 | 151.5 | 24.9 | 160.3 | 29.7 |
| 13 | 160.9 | 60.8 | 170.8 | 47.3 | 168.0 | 11.8 | 163.7 | 18.9 | 173.2 | 22.4 |
| 14 | 172.8 | 70.9 | 183.4 | 57.7 | 180.4 | 16.5 | 175.8 | 13.1 | 186.0 | 15.6 |
| 15 | 184.7 | 81.2 | 196.0 | 68.5 | 192.7 | 24.8 | 187.9 | 7.9 | 198.8 | 9.4 |
| 16 | 196.4 | 91.6 | 208.4 | 79.3 | 205.0 | 34.1 | 199.9 | 5.9 | 211.5 | 4.2 |
| 17 | 208.1 | 102.1 | 220.8 | 90.2 | 217.2 | 43.3 | 211.8 | 12.2 | 224.1 | 8.5 |
| 18 | 219.7 | 112.5 | 233.1 | 100.9 | 229.4 | 52.5 | 223.6 | 19.4 | 236.6 | 16.0 |
| 19 | 231.3 | 122.6 | 245.4 | 111.4 | 241.4 | 61.3 | 235.4 | 26.3 | 249.1 | 23.2 |
| 20 | 242.7 | 132.4 | 257.6 | 121.3 | 253.4 | 69.6 | 247.1 | 32.7 | 261.4 | 30.3 |
| 21 | 254.2 | 141.4 | 269.6 | 130.4 | 265.3 | 76.9 | 258.8 | 39.2 | 273.7 | 37.1 |
| 22 | 265.5 | 149.3 | 281.7 | 138.0 | 277.2 | 83.0 | 270.4 | 45.5 | 286.0 | 43.6 |
| 23 | 276.8 | 155.8 | 293.6 | 143.7 | 289.0 | 88.7 | 281.9 | 51.4 | 298.1 | 50.0 |
| 24 | 287.9 | 160.0 | 305.4 | 147.9 | 300.7 | 94.1 | 293.3 | 57.4 | 310.2 | 56.0 |

Least drift: sf 11.1 ppm/C at node 6 (75.7 mV), ff 12.8 ppm/C at node 8 (106.6 mV), tt 10.2 ppm/C at node 12 (155.5 mV), ss 5.9 ppm/C at node 16 (199.9 mV), fs 4.2 ppm/C at node 16 (211.5 mV).

Taps placed on the nodes where ff, tt and ss drift least: T1 = node 8, T2 = node 12, T3 = node 16 (T0 = VSS, T4 = node 24). Segment lengths (W=0.35) that put the real ladder's taps there, each segment's head included (R = 994.9 Ohm/um x L + 963 Ohm, simulated at tt, 27 C), total resistance unchanged: T0-T1 61.32, T1-T2 30.18, T2-T3 30.18, T3-T4 61.32 um. Committed in cells/ladder_sch.py: 61.32, 30.18, 30.18, 61.32 um.

## Stage 2: the ladder as committed

| corner | code | code 0 | code 1 | code 2 | code 3 | code 4 | own | neighbours (max) | ratio own / code 2 |
|---|---|---|---|---|---|---|---|---|---|
| sf | 0 | 43.3 | 16.9 | 50.4 | 90.7 | 160.5 | 43.3 | 16.9 | 0.859 |
| ff | 1 | 60.4 | 12.9 | 36.5 | 78.4 | 147.9 | 12.9 | 60.4 | 0.353 |
| tt | 2 | 85.0 | 35.1 | 10.3 | 33.4 | 93.9 | 10.3 | 35.1 | 1.000 |
| ss | 3 | 82.7 | 48.4 | 25.2 | 5.9 | 57.1 | 5.9 | 57.1 | 0.235 |
| fs | 4 | 98.4 | 56.9 | 29.9 | 4.4 | 55.6 | 55.6 | 4.4 | 1.857 |

Taps at 27 C (mV, mean over the corners): T0 0.0, T1 103.3, T2 153.3, T3 202.2, T4 296.6; each tap rises -7.1 to -6.3 % from -40 to 85 C (I x R). Output current at 27 C at the own code: sf 3.959 uA, ff 4.597 uA, tt 3.971 uA, ss 3.537 uA, fs 3.969 uA.

## Against the previous core

The previous core (cascoded beta multiplier with a threshold-referenced CTAT part, no exponential share; figures from `signoff run signoff/chebbiref.toml` on that tree, schematic) beside this one (stage 2):

| corner | previous: own code | previous: code 2 | previous ratio | now: own code | now: code 2 | now ratio |
|---|---|---|---|---|---|---|
| sf | 89.3 | 86.8 | 1.029 | 43.3 | 50.4 | 0.859 |
| ff | 63.5 | 62.9 | 1.010 | 12.9 | 36.5 | 0.353 |
| tt | 65.0 | 65.0 | 1.000 | 10.3 | 10.3 | 1.000 |
| ss | 88.3 | 90.3 | 0.978 | 5.9 | 25.2 | 0.235 |
| fs | 80.1 | 72.5 | 1.105 | 55.6 | 29.9 | 1.857 |

Figures: schematic, this script; full tables in `tapsweep.csv` and `check.csv`, curves in `tapsweep.png`.
