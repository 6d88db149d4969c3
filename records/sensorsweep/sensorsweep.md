# Sensor sweep (schematic)

Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of ladder, sensor
and comp (build/cells), kit models from records/kitcorner.py's header. PG from: the core (cells/core.sch, netlisted), body on T2 from the ladder.
Each corner at its own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),
operating points at -40, 27 and 85 C. Margin = VS - THk at the comparator inputs; one step = the mean
threshold spacing (TH4 - TH1)/3 at that corner and temperature. Expected codes: sf 0, ff 1, tt 2, ss 3, fs 4.

## Margins VS - THk, mV (steps)

| corner | T (C) | code | step mV | VS mV | TH1 | TH2 | TH3 | TH4 |
|---|---|---|---|---|---|---|---|---|
| sf | -40 | 0 | 31.2 | 117.9 | -13.8 (-0.44) | -42.0 (-1.35) | -77.4 (-2.48) | -107.3 (-3.44) |
| sf | 27 | 0 | 31.6 | 117.1 | -16.8 (-0.53) | -45.4 (-1.43) | -81.3 (-2.57) | -111.7 (-3.53) |
| sf | 85 | 0 | 32.2 | 120.8 | -15.3 (-0.47) | -44.4 (-1.38) | -80.9 (-2.52) | -111.8 (-3.48) |
| ff | -40 | 1 | 33.0 | 149.8 | +10.1 (+0.30) | -19.8 (-0.60) | -57.3 (-1.73) | -89.1 (-2.69) |
| ff | 27 | 1 | 33.5 | 152.7 | +11.0 (+0.33) | -19.3 (-0.57) | -57.3 (-1.71) | -89.5 (-2.67) |
| ff | 85 | 1 | 34.0 | 159.3 | +15.4 (+0.45) | -15.4 (-0.45) | -54.0 (-1.59) | -86.7 (-2.55) |
| tt | -40 | 2 | 32.3 | 183.9 | +47.4 (+1.47) | +18.2 (+0.56) | -18.4 (-0.57) | -49.5 (-1.53) |
| tt | 27 | 2 | 32.8 | 183.7 | +45.1 (+1.38) | +15.4 (+0.47) | -21.8 (-0.67) | -53.3 (-1.62) |
| tt | 85 | 2 | 33.4 | 188.2 | +47.2 (+1.42) | +17.0 (+0.51) | -20.8 (-0.62) | -52.9 (-1.58) |
| ss | -40 | 3 | 30.7 | 214.3 | +84.4 (+2.75) | +56.6 (+1.84) | +21.8 (+0.71) | -7.8 (-0.25) |
| ss | 27 | 3 | 31.5 | 212.8 | +79.7 (+2.53) | +51.2 (+1.63) | +15.6 (+0.49) | -14.7 (-0.47) |
| ss | 85 | 3 | 32.2 | 216.1 | +80.1 (+2.49) | +51.0 (+1.59) | +14.5 (+0.45) | -16.4 (-0.51) |
| fs | -40 | 4 | 32.5 | 246.3 | +108.9 (+3.35) | +79.5 (+2.44) | +42.6 (+1.31) | +11.4 (+0.35) |
| fs | 27 | 4 | 33.2 | 247.3 | +107.0 (+3.23) | +77.0 (+2.32) | +39.3 (+1.19) | +7.5 (+0.23) |
| fs | 85 | 4 | 33.9 | 252.9 | +109.7 (+3.24) | +79.0 (+2.33) | +40.6 (+1.20) | +8.0 (+0.24) |

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps |
|---|---|---|---|---|---|
| sf | 2.9 mV | 3.4 mV | 3.9 mV | 4.5 mV | 0.142 |
| ff | 5.3 mV | 4.4 mV | 3.4 mV | 2.8 mV | 0.159 |
| tt | 2.3 mV | 2.8 mV | 3.3 mV | 3.8 mV | 0.116 |
| ss | 4.7 mV | 5.6 mV | 7.2 mV | 8.6 mV | 0.274 |
| fs | 2.6 mV | 2.5 mV | 3.3 mV | 3.9 mV | 0.119 |

## Signal: VS at 27 C and the distance between neighbouring corners (F1: at least 10 mV)

| sf | ff | tt | ss | fs |
|---|---|---|---|---|
| 117.1 | 152.7 | 183.7 | 212.8 | 247.3 |

Distance between neighbouring corners in VS - TH2 at 27 C (thresholds move with the corner too), mV: sf-ff 26.1, ff-tt 34.7, tt-ss 35.9, ss-fs 25.7

Codes at -40/27/85 C: sf [0, 0, 0], ff [1, 1, 1], tt [2, 2, 2], ss [3, 3, 3], fs [4, 4, 4]

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 4 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off code 3: 1 of 40; more than one step off: 0 of 40.
- margin1: nominal +84.4 mV, samples mean +84.3, sigma 3.16 mV (0.103 step)
- margin2: nominal +56.6 mV, samples mean +56.5, sigma 3.55 mV (0.115 step)
- margin3: nominal +21.8 mV, samples mean +21.6, sigma 4.18 mV (0.136 step)
- margin4: nominal -7.8 mV, samples mean -7.9, sigma 4.83 mV (0.157 step)

## Currents (from the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.369 | 0.194 | 1.584 | 0.189 | 0.033 |
| ff | 0.437 | 0.268 | 1.907 | 4.286 | 0.032 |
| tt | 0.387 | 0.261 | 1.645 | 0.019 | 0.008 |
| ss | 0.340 | 0.254 | 1.429 | 0.007 | 0.006 |
| fs | 0.394 | 0.326 | 1.667 | 0.009 | 0.010 |

Worst margin movement over temperature: 0.274 step.

