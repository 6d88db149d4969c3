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
| 1 | 12.9 | 17.3 | 13.7 | 38.7 | 13.5 | 60.6 | 13.1 | 58.6 | 13.9 | 77.4 |
| 2 | 25.8 | 12.4 | 27.3 | 32.0 | 26.9 | 54.5 | 26.2 | 54.8 | 27.7 | 72.4 |
| 3 | 38.5 | 8.0 | 40.9 | 25.6 | 40.2 | 48.1 | 39.1 | 50.8 | 41.4 | 67.2 |
| 4 | 51.2 | 8.5 | 54.4 | 19.4 | 53.4 | 41.5 | 52.0 | 46.4 | 55.1 | 61.8 |
| 5 | 63.9 | 15.3 | 67.8 | 13.6 | 66.6 | 34.5 | 64.9 | 41.9 | 68.6 | 56.0 |
| 6 | 76.4 | 23.6 | 81.1 | 8.5 | 79.7 | 27.5 | 77.7 | 37.1 | 82.2 | 50.0 |
| 7 | 88.9 | 32.2 | 94.4 | 12.7 | 92.8 | 20.7 | 90.4 | 32.0 | 95.6 | 44.0 |
| 8 | 101.4 | 41.1 | 107.5 | 18.2 | 105.7 | 14.4 | 103.0 | 26.8 | 109.0 | 37.7 |
| 9 | 113.7 | 50.4 | 120.7 | 27.7 | 118.6 | 8.8 | 115.6 | 21.3 | 122.3 | 31.4 |
| 10 | 126.0 | 60.1 | 133.7 | 37.6 | 131.5 | 7.5 | 128.1 | 15.8 | 135.5 | 25.0 |
| 11 | 138.2 | 70.0 | 146.6 | 47.8 | 144.2 | 13.9 | 140.6 | 10.6 | 148.6 | 18.6 |
| 12 | 150.4 | 80.3 | 159.5 | 58.3 | 156.9 | 23.0 | 152.9 | 10.3 | 161.7 | 12.4 |
| 13 | 162.5 | 90.9 | 172.3 | 69.2 | 169.5 | 32.4 | 165.2 | 13.1 | 174.7 | 6.8 |
| 14 | 174.5 | 101.7 | 185.0 | 80.3 | 182.0 | 42.0 | 177.5 | 20.7 | 187.6 | 8.0 |
| 15 | 186.4 | 112.7 | 197.7 | 91.7 | 194.5 | 51.8 | 189.6 | 28.4 | 200.5 | 16.3 |
| 16 | 198.3 | 123.8 | 210.2 | 103.1 | 206.9 | 61.7 | 201.7 | 36.3 | 213.3 | 24.6 |
| 17 | 210.1 | 135.0 | 222.7 | 114.6 | 219.2 | 71.6 | 213.8 | 44.2 | 226.0 | 32.9 |
| 18 | 221.8 | 146.1 | 235.2 | 126.0 | 231.4 | 81.4 | 225.7 | 51.9 | 238.6 | 41.0 |
| 19 | 233.4 | 156.9 | 247.5 | 137.0 | 243.6 | 90.8 | 237.6 | 59.3 | 251.2 | 48.6 |
| 20 | 245.0 | 167.3 | 259.7 | 147.5 | 255.7 | 99.6 | 249.4 | 66.3 | 263.7 | 55.6 |
| 21 | 256.5 | 176.9 | 271.9 | 156.9 | 267.7 | 107.4 | 261.2 | 72.3 | 276.1 | 62.4 |
| 22 | 267.9 | 185.3 | 284.0 | 164.9 | 279.6 | 113.8 | 272.9 | 78.5 | 288.4 | 68.9 |
| 23 | 279.3 | 192.1 | 296.1 | 170.8 | 291.5 | 119.3 | 284.5 | 84.2 | 300.6 | 75.0 |
| 24 | 290.6 | 196.5 | 308.0 | 175.0 | 303.3 | 124.3 | 296.0 | 89.6 | 312.8 | 80.9 |

Least drift: sf 8.0 ppm/C at node 3 (38.5 mV), ff 8.5 ppm/C at node 6 (81.1 mV), tt 7.5 ppm/C at node 10 (131.5 mV), ss 10.3 ppm/C at node 12 (152.9 mV), fs 6.8 ppm/C at node 13 (174.7 mV).

Proposed: taps on the nodes where ff, tt and ss drift least, T1 = node 6, T2 = node 10, T3 = node 12 (T0 = VSS, T4 = node 24). Segment lengths (W=0.35) that put the real ladder's taps there, each segment's head included (R = 994.9 Ohm/um x L + 963 Ohm, simulated at tt, 27 C), total resistance unchanged: T0-T1 45.75, T1-T2 30.18, T2-T3 14.6, T3-T4 92.47 um. Committed in cells/ladder_sch.py: 45.75, 22.39, 22.39, 92.47 um (where they differ from the proposal, cells/ladder_sch.py gives the reason; stage 2 gives the committed taps).

## Stage 2: the ladder as committed

| corner | code | code 0 | code 1 | code 2 | code 3 | code 4 | own | neighbours (max) | ratio own / code 2 |
|---|---|---|---|---|---|---|---|---|---|
| sf | 0 | 22.5 | 23.4 | 50.1 | 79.7 | 197.0 | 22.5 | 23.4 | 0.450 |
| ff | 1 | 45.5 | 8.4 | 27.4 | 57.8 | 175.0 | 8.4 | 45.5 | 0.306 |
| tt | 2 | 66.4 | 27.6 | 8.9 | 22.6 | 124.3 | 8.9 | 27.6 | 1.000 |
| ss | 3 | 62.1 | 37.1 | 21.5 | 10.4 | 89.5 | 10.4 | 89.5 | 0.484 |
| fs | 4 | 82.1 | 50.1 | 31.6 | 12.6 | 80.8 | 80.8 | 12.6 | 2.561 |

Taps at 27 C (mV, mean over the corners): T0 0.0, T1 78.6, T2 117.0, T3 154.7, T4 299.2; each tap rises -7.2 to -6.4 % from -40 to 85 C (I x R). Output current at 27 C at the own code: sf 3.994 uA, ff 4.661 uA, tt 4.036 uA, ss 3.601 uA, fs 4.001 uA.

## Against the previous core

The previous core (cascoded beta multiplier with a threshold-referenced CTAT part, no exponential share; figures from `signoff run signoff/chebbiref.toml` on that tree, schematic) beside this one (stage 2):

| corner | previous: own code | previous: code 2 | previous ratio | now: own code | now: code 2 | now ratio |
|---|---|---|---|---|---|---|
| sf | 89.3 | 86.8 | 1.029 | 22.5 | 50.1 | 0.450 |
| ff | 63.5 | 62.9 | 1.010 | 8.4 | 27.4 | 0.306 |
| tt | 65.0 | 65.0 | 1.000 | 8.9 | 8.9 | 1.000 |
| ss | 88.3 | 90.3 | 0.978 | 10.4 | 21.5 | 0.484 |
| fs | 80.1 | 72.5 | 1.105 | 80.8 | 31.6 | 2.561 |

Figures: schematic, this script; full tables in `tapsweep.csv` and `check.csv`, curves in `tapsweep.png`.
