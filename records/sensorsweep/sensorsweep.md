# Sensor sweep (schematic)

Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of ladder, sensor
and comp (build/cells), kit models from records/kitcorner.py's header. PG from: the core (cells/core.sch, netlisted), body on T2 from the ladder.
Each corner at its own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),
operating points at -40, 27 and 85 C. Margin = VS - THk at the comparator inputs; one step = the mean
threshold spacing (TH4 - TH1)/3 at that corner and temperature. Expected codes: sf 0, ff 1, tt 2, ss 3, fs 4.

## Margins VS - THk, mV (steps)

| corner | T (C) | code | step mV | VS mV | TH1 | TH2 | TH3 | TH4 |
|---|---|---|---|---|---|---|---|---|
| sf | -40 | 0 | 34.1 | 128.0 | -11.5 (-0.34) | -41.9 (-1.23) | -76.9 (-2.26) | -113.8 (-3.34) |
| sf | 27 | 0 | 32.4 | 116.3 | -16.4 (-0.51) | -45.3 (-1.40) | -78.6 (-2.42) | -113.6 (-3.50) |
| sf | 85 | 0 | 31.6 | 111.6 | -17.6 (-0.56) | -45.7 (-1.45) | -78.2 (-2.48) | -112.2 (-3.56) |
| ff | -40 | 1 | 36.0 | 159.4 | +12.4 (+0.34) | -19.7 (-0.55) | -56.7 (-1.58) | -95.5 (-2.66) |
| ff | 27 | 1 | 34.2 | 151.9 | +11.8 (+0.34) | -18.8 (-0.55) | -54.0 (-1.58) | -90.9 (-2.65) |
| ff | 85 | 1 | 33.4 | 150.2 | +13.7 (+0.41) | -16.1 (-0.48) | -50.4 (-1.51) | -86.4 (-2.59) |
| tt | -40 | 2 | 35.5 | 195.0 | +50.0 (+1.41) | +18.4 (+0.52) | -18.0 (-0.51) | -56.3 (-1.59) |
| tt | 27 | 2 | 33.7 | 183.9 | +45.8 (+1.36) | +15.7 (+0.47) | -19.0 (-0.56) | -55.4 (-1.64) |
| tt | 85 | 2 | 32.9 | 179.8 | +45.3 (+1.38) | +16.0 (+0.49) | -17.8 (-0.54) | -53.3 (-1.62) |
| ss | -40 | 3 | 34.6 | 228.6 | +86.9 (+2.51) | +56.1 (+1.62) | +20.5 (+0.59) | -16.9 (-0.49) |
| ss | 27 | 3 | 33.0 | 215.3 | +80.3 (+2.43) | +50.9 (+1.54) | +16.9 (+0.51) | -18.7 (-0.57) |
| ss | 85 | 3 | 32.2 | 209.9 | +78.1 (+2.43) | +49.4 (+1.53) | +16.3 (+0.51) | -18.5 (-0.57) |
| fs | -40 | 4 | 36.5 | 260.6 | +111.5 (+3.06) | +79.0 (+2.17) | +41.5 (+1.14) | +2.1 (+0.06) |
| fs | 27 | 4 | 34.8 | 250.2 | +108.0 (+3.11) | +77.0 (+2.22) | +41.3 (+1.19) | +3.8 (+0.11) |
| fs | 85 | 4 | 33.9 | 247.0 | +108.2 (+3.19) | +78.0 (+2.30) | +43.1 (+1.27) | +6.5 (+0.19) |

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |
|---|---|---|---|---|---|---|
| sf | 6.1 mV | 3.8 mV | 1.7 mV | 1.5 mV | 0.188 | 0.188 |
| ff | 1.9 mV | 3.6 mV | 6.3 mV | 9.1 mV | 0.265 | 0.106 |
| tt | 4.7 mV | 2.7 mV | 1.2 mV | 3.0 mV | 0.140 | 0.079 |
| ss | 8.8 mV | 6.7 mV | 4.2 mV | 1.8 mV | 0.268 | 0.127 |
| fs | 3.5 mV | 2.0 mV | 1.8 mV | 4.4 mV | 0.125 | 0.125 |

## Signal: VS at 27 C and the distance between neighbouring corners (F1: at least 10 mV)

| sf | ff | tt | ss | fs |
|---|---|---|---|---|
| 116.3 | 151.9 | 183.9 | 215.3 | 250.2 |

Distance between neighbouring corners in VS - TH2 at 27 C (thresholds move with the corner too), mV: sf-ff 26.5, ff-tt 34.5, tt-ss 35.1, ss-fs 26.2

Codes at -40/27/85 C: sf [0, 0, 0], ff [1, 1, 1], tt [2, 2, 2], ss [3, 3, 3], fs [4, 4, 4]

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +86.9 mV, samples mean +87.1, sigma 2.37 mV (0.068 step)
- margin2: nominal +56.1 mV, samples mean +56.3, sigma 2.36 mV (0.068 step)
- margin3: nominal +20.5 mV, samples mean +20.7, sigma 2.43 mV (0.070 step)
- margin4: nominal -16.9 mV, samples mean -16.6, sigma 2.63 mV (0.076 step)

## Currents (from the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.415 | 0.218 | 2.058 | 0.191 | 0.033 |
| ff | 0.491 | 0.301 | 2.473 | 4.322 | 0.032 |
| tt | 0.437 | 0.295 | 2.146 | 0.019 | 0.008 |
| ss | 0.392 | 0.292 | 1.900 | 0.007 | 0.006 |
| fs | 0.453 | 0.374 | 2.212 | 0.009 | 0.010 |

Worst margin movement over temperature: 0.268 step over all four margins, 0.188 step over the margins to the thresholds that decide each corner's code.

## Placement of the thresholds (reference string RA1..RA5)

Rules (this script's docstring): TH1..TH3 centred between the corners beside them over -40/27/85 C; TH4 as far above ss as fs allows with fs keeping 4 mV at each temperature; R4 = 300 mV at tt, 27 C (now 305.3 mV). Segment R = 994.9 Ohm/um x L + 963 Ohm (res_high_po W=0.35, tt, 27 C).

| threshold | between | fraction of TH4's resistance | worst margin below (mV) | worst margin above (mV) | gap (mV) |
|---|---|---|---|---|---|
| TH1 | sf/ff | 0.5776 | -11.6 | +11.6 | 23.3 |
| TH2 | ff/tt | 0.7020 | -15.9 | +15.9 | 31.8 |
| TH3 | tt/ss | 0.8445 | -17.0 | +17.0 | 34.1 |
| TH4 | ss/fs | 0.9928 | -15.2 | +4.0 | 19.2 |

Proposed segment lengths (um): 300, 63.9, 73.3, 76.4, 135.1; committed in cells/ladder_sch.py: 299.7, 64.6, 74.6, 78.4, 143.

ss against TH4 at -40 C: nominal -16.9 mV with the committed string, samples' sigma 2.63 mV: 6.4 sigma. The gap between ss and fs at TH4 (worst temperatures) bounds it: ss gets the gap less fs's share.

