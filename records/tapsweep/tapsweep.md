# Tap sweep on the whole held circuit (schematic)

Made by `records/tapsweep/tapsweep.py` (`make tapsweep`) from the schematic netlists in build/cells and the analog top `spice/chebbiref_ana.spice`; ngspice, one thread a run; models and supplies of each corner from `records/kitcorner.py` (tt 1.8 V, ss 1.5 V res/cap high, ff 1.95 V res/cap low, sf 1.5 V, fs 1.95 V). Tolerances `reltol=1e-5`.

## How it was run

- The analog top as transistors, SEL held through kit buffers, EN low, output into 0.9 V through 1 kOhm and 2 pF; the output current is the current into the 0.9 V node. Taps come from the ladder, so they rise with temperature as the real ones do (column tap rise below).
- Stage 1: the ladder's tap string (183.00 um of res_high_po W=0.35 in all) is replaced in a copy by 24 equal segments; the body sits on node k (k/24 of T4) through the T2 switch; .dc temperature sweep -40 to 85 C in 5 C steps at each node; drift by the box method (`model/drift.py`).
- Stage 2: the ladder as committed, SEL held at each code 0..4.

## Stage 1: drift against the tap (ppm/C)

| node | sf tap (mV) | sf | ff tap (mV) | ff | tt tap (mV) | tt | ss tap (mV) | ss | fs tap (mV) | fs |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 22.5 | 0.0 | 45.5 | 0.0 | 66.4 | 0.0 | 62.1 | 0.0 | 82.1 |
| 1 | 12.7 | 17.4 | 13.5 | 38.8 | 13.3 | 60.7 | 12.9 | 58.7 | 13.7 | 77.5 |
| 2 | 25.4 | 12.6 | 26.9 | 32.3 | 26.5 | 54.7 | 25.8 | 55.0 | 27.3 | 72.6 |
| 3 | 38.0 | 8.2 | 40.3 | 25.9 | 39.6 | 48.4 | 38.6 | 51.0 | 40.8 | 67.5 |
| 4 | 50.5 | 8.3 | 53.6 | 19.8 | 52.7 | 41.9 | 51.3 | 46.7 | 54.3 | 62.1 |
| 5 | 63.0 | 14.6 | 66.8 | 14.1 | 65.7 | 35.1 | 63.9 | 42.3 | 67.7 | 56.5 |
| 6 | 75.3 | 22.8 | 79.9 | 8.8 | 78.6 | 28.2 | 76.5 | 37.6 | 81.0 | 50.6 |
| 7 | 87.7 | 31.2 | 93.0 | 12.2 | 91.4 | 21.5 | 89.1 | 32.6 | 94.2 | 44.6 |
| 8 | 99.9 | 40.0 | 106.0 | 17.2 | 104.2 | 15.1 | 101.5 | 27.5 | 107.4 | 38.6 |
| 9 | 112.1 | 49.1 | 118.9 | 26.3 | 116.9 | 9.6 | 113.9 | 22.1 | 120.5 | 32.4 |
| 10 | 124.2 | 58.5 | 131.8 | 36.0 | 129.6 | 7.0 | 126.3 | 16.7 | 133.6 | 26.1 |
| 11 | 136.3 | 68.3 | 144.5 | 46.0 | 142.2 | 12.3 | 138.5 | 11.5 | 146.5 | 19.7 |
| 12 | 148.3 | 78.3 | 157.3 | 56.3 | 154.7 | 21.2 | 150.7 | 9.9 | 159.4 | 13.5 |
| 13 | 160.2 | 88.7 | 169.9 | 67.0 | 167.1 | 30.4 | 162.9 | 11.7 | 172.2 | 7.9 |
| 14 | 172.0 | 99.3 | 182.4 | 77.9 | 179.5 | 39.9 | 175.0 | 18.9 | 185.0 | 7.3 |
| 15 | 183.8 | 110.1 | 194.9 | 89.0 | 191.7 | 49.5 | 187.0 | 26.5 | 197.7 | 14.3 |
| 16 | 195.5 | 121.0 | 207.3 | 100.3 | 204.0 | 59.2 | 198.9 | 34.3 | 210.3 | 22.5 |
| 17 | 207.1 | 132.0 | 219.6 | 111.6 | 216.1 | 69.0 | 210.8 | 42.0 | 222.8 | 30.6 |
| 18 | 218.7 | 143.0 | 231.9 | 122.8 | 228.2 | 78.6 | 222.6 | 49.7 | 235.3 | 38.7 |
| 19 | 230.2 | 153.8 | 244.1 | 133.8 | 240.2 | 88.0 | 234.3 | 57.1 | 247.7 | 46.3 |
| 20 | 241.6 | 164.1 | 256.2 | 144.3 | 252.1 | 96.8 | 246.0 | 64.1 | 260.0 | 53.4 |
| 21 | 253.0 | 173.8 | 268.2 | 153.9 | 264.0 | 104.9 | 257.6 | 70.3 | 272.2 | 60.1 |
| 22 | 264.3 | 182.5 | 280.2 | 162.2 | 275.8 | 111.6 | 269.1 | 76.3 | 284.4 | 66.5 |
| 23 | 275.5 | 189.7 | 292.0 | 168.7 | 287.5 | 116.9 | 280.6 | 81.9 | 296.5 | 72.7 |
| 24 | 286.6 | 194.8 | 303.8 | 172.7 | 299.1 | 122.1 | 292.0 | 87.4 | 308.5 | 78.7 |

Least drift: sf 8.2 ppm/C at node 3 (38.0 mV), ff 8.8 ppm/C at node 6 (79.9 mV), tt 7.0 ppm/C at node 10 (129.6 mV), ss 9.9 ppm/C at node 12 (150.7 mV), fs 7.3 ppm/C at node 14 (185.0 mV).

Proposed: taps on the nodes where ff, tt and ss drift least, T1 = node 6, T2 = node 10, T3 = node 12 (T0 = VSS, T4 = node 24). Segment lengths (W=0.35) that put the real ladder's taps there, each segment's head included (R = 994.9 Ohm/um x L + 963 Ohm, simulated at tt, 27 C), total resistance unchanged: T0-T1 45.75, T1-T2 30.18, T2-T3 14.6, T3-T4 92.47 um. Committed in cells/ladder.sch: 45.75, 22.39, 22.39, 92.47 um (where they differ from the proposal, cells/ladder.sch gives the reason; stage 2 gives the committed taps).

## Stage 2: the ladder as committed

| corner | code | code 0 | code 1 | code 2 | code 3 | code 4 | own | neighbours (max) | ratio own / code 2 |
|---|---|---|---|---|---|---|---|---|---|
| sf | 0 | 22.5 | 22.6 | 48.7 | 77.8 | 195.1 | 22.5 | 22.6 | 0.462 |
| ff | 1 | 45.5 | 8.9 | 26.0 | 55.8 | 173.2 | 8.9 | 45.5 | 0.342 |
| tt | 2 | 66.4 | 28.3 | 9.7 | 20.9 | 122.3 | 9.7 | 28.3 | 1.000 |
| ss | 3 | 62.1 | 37.6 | 22.3 | 10.0 | 87.4 | 10.0 | 87.4 | 0.450 |
| fs | 4 | 82.1 | 50.7 | 32.5 | 13.8 | 78.4 | 78.4 | 13.8 | 2.414 |

Taps at 27 C (mV, mean over the corners): T0 0.0, T1 77.5, T2 115.3, T3 152.5, T4 295.1; each tap rises -7.1 to -6.4 % from -40 to 85 C (I x R). Output current at 27 C at the own code: sf 3.994 uA, ff 4.662 uA, tt 4.037 uA, ss 3.603 uA, fs 4.004 uA.

## Against the previous core

The previous core (cascoded beta multiplier with a threshold-referenced CTAT part, no exponential share; figures from `signoff run signoff/chebbiref.toml` on that tree, schematic) beside this one (stage 2):

| corner | previous: own code | previous: code 2 | previous ratio | now: own code | now: code 2 | now ratio |
|---|---|---|---|---|---|---|
| sf | 89.3 | 86.8 | 1.029 | 22.5 | 48.7 | 0.462 |
| ff | 63.5 | 62.9 | 1.010 | 8.9 | 26.0 | 0.342 |
| tt | 65.0 | 65.0 | 1.000 | 9.7 | 9.7 | 1.000 |
| ss | 88.3 | 90.3 | 0.978 | 10.0 | 22.3 | 0.450 |
| fs | 80.1 | 72.5 | 1.105 | 78.4 | 32.5 | 2.414 |

Figures: schematic, this script; full tables in `tapsweep.csv` and `check.csv`, curves in `tapsweep.png`.
