# Tap sweep on the whole held circuit (schematic)

Made by `records/tapsweep/tapsweep.py` (`make tapsweep`) from the schematic netlists in build/cells and the analog top `spice/chebbiref_ana.spice`; ngspice, one thread a run; models and supplies of each corner from `records/kitcorner.py` (tt 1.8 V, ss 1.5 V res/cap high, ff 1.95 V res/cap low, sf 1.5 V, fs 1.95 V). Tolerances `reltol=1e-5`.

## How it was run

- The analog top as transistors, SEL held through kit buffers, EN low, output into 0.9 V through 1 kOhm and 2 pF; the output current is the current into the 0.9 V node. Taps come from the ladder, so they rise with temperature as the real ones do (column tap rise below).
- Stage 1: the ladder's tap string (182.99 um of res_high_po W=0.35 in all) is replaced in a copy by 24 equal segments; the body sits on node k (k/24 of T4) through the T2 switch; .dc temperature sweep -40 to 85 C in 5 C steps at each node; drift by the box method (`model/drift.py`).
- Stage 2: the ladder as committed, SEL held at each code 0..4.

## Stage 1: drift against the tap (ppm/C)

| node | sf tap (mV) | sf | ff tap (mV) | ff | tt tap (mV) | tt | ss tap (mV) | ss | fs tap (mV) | fs |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 9.0 | 0.0 | 20.6 | 0.0 | 43.6 | 0.0 | 47.9 | 0.0 | 56.1 |
| 1 | 12.5 | 6.4 | 12.8 | 17.2 | 12.7 | 40.0 | 12.5 | 45.9 | 12.7 | 53.7 |
| 2 | 24.9 | 6.8 | 25.4 | 14.0 | 25.3 | 36.1 | 24.9 | 43.7 | 25.3 | 51.1 |
| 3 | 37.3 | 12.0 | 38.1 | 10.9 | 37.8 | 32.0 | 37.2 | 41.3 | 37.8 | 48.4 |
| 4 | 49.6 | 17.5 | 50.6 | 8.9 | 50.3 | 27.9 | 49.5 | 38.7 | 50.3 | 45.4 |
| 5 | 61.8 | 23.3 | 63.1 | 12.0 | 62.7 | 23.7 | 61.7 | 35.8 | 62.8 | 42.2 |
| 6 | 74.0 | 29.4 | 75.5 | 15.7 | 75.0 | 19.7 | 73.8 | 32.7 | 75.1 | 38.9 |
| 7 | 86.1 | 35.8 | 87.9 | 20.1 | 87.3 | 15.7 | 85.9 | 29.5 | 87.4 | 35.3 |
| 8 | 98.1 | 42.5 | 100.2 | 25.4 | 99.5 | 12.0 | 98.0 | 26.0 | 99.7 | 31.6 |
| 9 | 110.1 | 49.6 | 112.4 | 32.3 | 111.7 | 8.5 | 109.9 | 22.3 | 111.9 | 27.6 |
| 10 | 122.0 | 56.9 | 124.6 | 39.5 | 123.8 | 9.2 | 121.8 | 18.4 | 124.0 | 23.4 |
| 11 | 133.8 | 64.5 | 136.6 | 47.0 | 135.8 | 12.5 | 133.7 | 14.6 | 136.1 | 19.3 |
| 12 | 145.6 | 72.5 | 148.7 | 54.8 | 147.7 | 16.7 | 145.5 | 11.0 | 148.0 | 15.2 |
| 13 | 157.3 | 80.7 | 160.6 | 62.9 | 159.6 | 23.4 | 157.2 | 7.5 | 160.0 | 11.4 |
| 14 | 168.9 | 89.1 | 172.5 | 71.2 | 171.4 | 30.3 | 168.8 | 7.3 | 171.8 | 7.9 |
| 15 | 180.5 | 97.7 | 184.3 | 79.8 | 183.2 | 37.4 | 180.4 | 10.9 | 183.7 | 4.7 |
| 16 | 191.9 | 106.4 | 196.1 | 88.5 | 194.9 | 44.6 | 192.0 | 16.2 | 195.4 | 7.3 |
| 17 | 203.4 | 115.2 | 207.7 | 97.3 | 206.5 | 51.9 | 203.4 | 21.4 | 207.1 | 12.7 |
| 18 | 214.7 | 123.9 | 219.3 | 106.0 | 218.0 | 59.0 | 214.8 | 26.6 | 218.7 | 18.0 |
| 19 | 226.0 | 132.3 | 230.9 | 114.6 | 229.5 | 66.0 | 226.2 | 31.5 | 230.2 | 23.1 |
| 20 | 237.2 | 140.3 | 242.4 | 122.8 | 241.0 | 72.4 | 237.4 | 36.0 | 241.7 | 27.8 |
| 21 | 248.4 | 147.5 | 253.8 | 130.4 | 252.3 | 78.2 | 248.7 | 39.9 | 253.2 | 31.9 |
| 22 | 259.5 | 153.6 | 265.1 | 136.9 | 263.6 | 82.9 | 259.8 | 43.9 | 264.5 | 35.9 |
| 23 | 270.5 | 158.2 | 276.4 | 142.0 | 274.8 | 86.0 | 270.9 | 47.8 | 275.8 | 39.7 |
| 24 | 281.4 | 160.5 | 287.6 | 145.1 | 286.0 | 89.3 | 281.9 | 51.5 | 287.1 | 43.3 |

Least drift: sf 6.4 ppm/C at node 1 (12.5 mV), ff 8.9 ppm/C at node 4 (50.6 mV), tt 8.5 ppm/C at node 9 (111.7 mV), ss 7.3 ppm/C at node 14 (168.8 mV), fs 4.7 ppm/C at node 15 (183.7 mV).

Taps placed on the nodes where ff, tt and ss drift least: T1 = node 4, T2 = node 9, T3 = node 14 (T0 = VSS, T4 = node 24). Segment lengths (W=0.35) that put the real ladder's taps there, each segment's head included (R = 994.9 Ohm/um x L + 963 Ohm, simulated at tt, 27 C), total resistance unchanged: T0-T1 30.18, T1-T2 37.96, T2-T3 37.96, T3-T4 76.89 um. Committed in cells/ladder_sch.py: 30.18, 37.96, 37.96, 76.89 um.

## Stage 2: the ladder as committed

| corner | code | code 0 | code 1 | code 2 | code 3 | code 4 | own | neighbours (max) | ratio own / code 2 |
|---|---|---|---|---|---|---|---|---|---|
| sf | 0 | 9.0 | 17.5 | 49.3 | 88.4 | 161.2 | 9.0 | 17.5 | 0.183 |
| ff | 1 | 20.6 | 8.9 | 32.0 | 70.6 | 145.4 | 8.9 | 32.0 | 0.277 |
| tt | 2 | 43.6 | 27.9 | 8.5 | 29.9 | 89.5 | 8.5 | 29.9 | 1.000 |
| ss | 3 | 47.9 | 38.6 | 22.4 | 7.4 | 51.3 | 7.4 | 51.3 | 0.330 |
| fs | 4 | 56.1 | 45.4 | 27.6 | 8.0 | 43.2 | 43.2 | 8.0 | 1.565 |

Taps at 27 C (mV, mean over the corners): T0 0.0, T1 49.5, T2 110.0, T3 168.9, T4 281.9; each tap rises -0.8 to 2.7 % from -40 to 85 C (I x R). Output current at 27 C at the own code: sf 3.923 uA, ff 4.615 uA, tt 3.975 uA, ss 3.529 uA, fs 3.960 uA.

## Against the previous core

The previous core (cascoded beta multiplier with a threshold-referenced CTAT part, no exponential share; figures from `signoff run signoff/chebbiref.toml` on that tree, schematic) beside this one (stage 2):

| corner | previous: own code | previous: code 2 | previous ratio | now: own code | now: code 2 | now ratio |
|---|---|---|---|---|---|---|
| sf | 89.3 | 86.8 | 1.029 | 9.0 | 49.3 | 0.183 |
| ff | 63.5 | 62.9 | 1.010 | 8.9 | 32.0 | 0.277 |
| tt | 65.0 | 65.0 | 1.000 | 8.5 | 8.5 | 1.000 |
| ss | 88.3 | 90.3 | 0.978 | 7.4 | 22.4 | 0.330 |
| fs | 80.1 | 72.5 | 1.105 | 43.2 | 27.6 | 1.565 |

Figures: schematic, this script; full tables in `tapsweep.csv` and `check.csv`, curves in `tapsweep.png`.
