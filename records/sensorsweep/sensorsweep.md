# Sensor sweep (schematic)

Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of ladder, sensor
and comp (build/cells), kit models from records/kitcorner.py's header. PG from: the core (cells/core.sch, netlisted), body on T2 from the ladder.
Each corner at its own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),
operating points at -40, 27 and 85 C. Margin = VS - THk at the comparator inputs; one step = the mean
threshold spacing (TH4 - TH1)/3 at that corner and temperature. Expected codes: sf 0, ff 1, tt 2, ss 3, fs 4.

## Margins VS - THk, mV (steps)

| corner | T (C) | code | step mV | VS mV | TH1 | TH2 | TH3 | TH4 |
|---|---|---|---|---|---|---|---|---|
| sf | -40 | 0 | 32.4 | 122.7 | -14.0 (-0.43) | -43.3 (-1.34) | -80.0 (-2.47) | -111.1 (-3.43) |
| sf | 27 | 0 | 32.4 | 120.5 | -16.7 (-0.52) | -46.0 (-1.42) | -82.8 (-2.55) | -114.0 (-3.52) |
| sf | 85 | 0 | 32.8 | 123.6 | -15.1 (-0.46) | -44.8 (-1.36) | -82.0 (-2.50) | -113.5 (-3.46) |
| ff | -40 | 1 | 32.7 | 148.4 | +10.2 (+0.31) | -19.4 (-0.59) | -56.5 (-1.73) | -87.9 (-2.69) |
| ff | 27 | 1 | 33.1 | 150.9 | +11.0 (+0.33) | -18.9 (-0.57) | -56.4 (-1.71) | -88.2 (-2.67) |
| ff | 85 | 1 | 33.6 | 157.4 | +15.3 (+0.46) | -15.1 (-0.45) | -53.2 (-1.58) | -85.5 (-2.54) |
| tt | -40 | 2 | 32.4 | 184.3 | +47.4 (+1.46) | +18.1 (+0.56) | -18.7 (-0.58) | -49.8 (-1.54) |
| tt | 27 | 2 | 32.7 | 183.4 | +45.1 (+1.38) | +15.5 (+0.47) | -21.7 (-0.66) | -53.1 (-1.62) |
| tt | 85 | 2 | 33.2 | 187.7 | +47.1 (+1.42) | +17.1 (+0.51) | -20.6 (-0.62) | -52.6 (-1.58) |
| ss | -40 | 3 | 31.8 | 218.7 | +84.3 (+2.65) | +55.5 (+1.75) | +19.5 (+0.61) | -11.1 (-0.35) |
| ss | 27 | 3 | 32.2 | 215.8 | +79.8 (+2.48) | +50.7 (+1.58) | +14.2 (+0.44) | -16.7 (-0.52) |
| ss | 85 | 3 | 32.7 | 218.5 | +80.3 (+2.46) | +50.7 (+1.55) | +13.6 (+0.42) | -17.8 (-0.54) |
| fs | -40 | 4 | 32.0 | 244.4 | +109.0 (+3.40) | +80.0 (+2.50) | +43.6 (+1.36) | +12.9 (+0.40) |
| fs | 27 | 4 | 32.7 | 245.1 | +107.0 (+3.27) | +77.4 (+2.37) | +40.4 (+1.24) | +9.0 (+0.28) |
| fs | 85 | 4 | 33.4 | 250.6 | +109.5 (+3.28) | +79.3 (+2.38) | +41.5 (+1.24) | +9.4 (+0.28) |

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps |
|---|---|---|---|---|---|
| sf | 2.7 mV | 2.7 mV | 2.8 mV | 2.9 mV | 0.091 |
| ff | 5.1 mV | 4.3 mV | 3.2 mV | 2.6 mV | 0.155 |
| tt | 2.3 mV | 2.6 mV | 3.0 mV | 3.3 mV | 0.101 |
| ss | 4.5 mV | 4.8 mV | 5.9 mV | 6.7 mV | 0.209 |
| fs | 2.5 mV | 2.6 mV | 3.3 mV | 3.9 mV | 0.119 |

## Signal: VS at 27 C and the distance between neighbouring corners (F1: at least 10 mV)

| sf | ff | tt | ss | fs |
|---|---|---|---|---|
| 120.5 | 150.9 | 183.4 | 215.8 | 245.1 |

Distance between neighbouring corners in VS - TH2 at 27 C (thresholds move with the corner too), mV: sf-ff 27.2, ff-tt 34.4, tt-ss 35.2, ss-fs 26.7

Codes at -40/27/85 C: sf [0, 0, 0], ff [1, 1, 1], tt [2, 2, 2], ss [3, 3, 3], fs [4, 4, 4]

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +84.3 mV, samples mean +84.5, sigma 2.58 mV (0.081 step)
- margin2: nominal +55.5 mV, samples mean +55.8, sigma 2.76 mV (0.087 step)
- margin3: nominal +19.5 mV, samples mean +19.7, sigma 3.22 mV (0.101 step)
- margin4: nominal -11.1 mV, samples mean -10.8, sigma 3.73 mV (0.117 step)

## Currents (from the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.379 | 0.199 | 1.623 | 0.190 | 0.033 |
| ff | 0.432 | 0.265 | 1.884 | 4.277 | 0.032 |
| tt | 0.386 | 0.261 | 1.642 | 0.019 | 0.008 |
| ss | 0.348 | 0.260 | 1.460 | 0.007 | 0.006 |
| fs | 0.387 | 0.320 | 1.641 | 0.009 | 0.010 |

Worst margin movement over temperature: 0.209 step.

