# Sensor sweep (schematic)

Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of ladder, sensor
and comp (build/cells), kit models from records/kitcorner.py's header. PG from: the core (cells/core.sch, netlisted), body on T2 from the ladder.
Each corner at its own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),
operating points at -40, 27 and 85 C. Margin = VS - THk at the comparator inputs; one step = the mean
threshold spacing (TH4 - TH1)/3 at that corner and temperature. Expected codes: sf 0, ff 1, tt 2, ss 3, fs 4.

## Margins VS - THk, mV (steps)

| corner | T (C) | code | step mV | VS mV | TH1 | TH2 | TH3 | TH4 |
|---|---|---|---|---|---|---|---|---|
| sf | -40 | 0 | 33.5 | 128.0 | -11.7 (-0.35) | -41.8 (-1.25) | -76.2 (-2.28) | -112.2 (-3.35) |
| sf | 27 | 0 | 31.9 | 116.3 | -16.6 (-0.52) | -45.2 (-1.42) | -78.0 (-2.45) | -112.1 (-3.52) |
| sf | 85 | 0 | 31.0 | 111.7 | -17.7 (-0.57) | -45.6 (-1.47) | -77.5 (-2.50) | -110.7 (-3.57) |
| ff | -40 | 1 | 35.3 | 159.5 | +12.2 (+0.34) | -19.6 (-0.56) | -56.0 (-1.58) | -93.8 (-2.66) |
| ff | 27 | 1 | 33.6 | 151.9 | +11.6 (+0.34) | -18.6 (-0.55) | -53.2 (-1.58) | -89.3 (-2.65) |
| ff | 85 | 1 | 32.8 | 150.2 | +13.5 (+0.41) | -15.9 (-0.49) | -49.7 (-1.52) | -84.8 (-2.59) |
| tt | -40 | 2 | 34.8 | 195.1 | +49.8 (+1.43) | +18.5 (+0.53) | -17.3 (-0.50) | -54.7 (-1.57) |
| tt | 27 | 2 | 33.1 | 183.9 | +45.6 (+1.38) | +15.8 (+0.48) | -18.3 (-0.55) | -53.8 (-1.62) |
| tt | 85 | 2 | 32.3 | 179.9 | +45.2 (+1.40) | +16.1 (+0.50) | -17.1 (-0.53) | -51.7 (-1.60) |
| ss | -40 | 3 | 34.0 | 228.6 | +86.7 (+2.55) | +56.2 (+1.65) | +21.1 (+0.62) | -15.3 (-0.45) |
| ss | 27 | 3 | 32.4 | 215.4 | +80.1 (+2.47) | +51.0 (+1.57) | +17.6 (+0.54) | -17.2 (-0.53) |
| ss | 85 | 3 | 31.6 | 209.9 | +77.9 (+2.46) | +49.5 (+1.56) | +16.9 (+0.54) | -17.0 (-0.54) |
| fs | -40 | 4 | 35.8 | 260.7 | +111.3 (+3.11) | +79.1 (+2.21) | +42.2 (+1.18) | +3.8 (+0.11) |
| fs | 27 | 4 | 34.1 | 250.3 | +107.8 (+3.16) | +77.2 (+2.26) | +42.0 (+1.23) | +5.4 (+0.16) |
| fs | 85 | 4 | 33.3 | 247.0 | +108.1 (+3.24) | +78.1 (+2.35) | +43.8 (+1.32) | +8.1 (+0.24) |

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |
|---|---|---|---|---|---|---|
| sf | 6.1 mV | 3.8 mV | 1.7 mV | 1.4 mV | 0.190 | 0.190 |
| ff | 1.9 mV | 3.7 mV | 6.3 mV | 9.0 mV | 0.268 | 0.108 |
| tt | 4.7 mV | 2.7 mV | 1.2 mV | 3.0 mV | 0.141 | 0.081 |
| ss | 8.8 mV | 6.7 mV | 4.2 mV | 1.8 mV | 0.271 | 0.130 |
| fs | 3.5 mV | 2.0 mV | 1.8 mV | 4.3 mV | 0.125 | 0.125 |

## Signal: VS at 27 C and the distance between neighbouring corners (F1: at least 10 mV)

| sf | ff | tt | ss | fs |
|---|---|---|---|---|
| 116.3 | 151.9 | 183.9 | 215.4 | 250.3 |

Distance between neighbouring corners in VS - TH2 at 27 C (thresholds move with the corner too), mV: sf-ff 26.6, ff-tt 34.5, tt-ss 35.1, ss-fs 26.2

Codes at -40/27/85 C: sf [0, 0, 0], ff [1, 1, 1], tt [2, 2, 2], ss [3, 3, 3], fs [4, 4, 4]

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +86.7 mV, samples mean +86.9, sigma 2.37 mV (0.070 step)
- margin2: nominal +56.2 mV, samples mean +56.4, sigma 2.36 mV (0.069 step)
- margin3: nominal +21.1 mV, samples mean +21.4, sigma 2.43 mV (0.071 step)
- margin4: nominal -15.3 mV, samples mean -15.0, sigma 2.62 mV (0.077 step)

## Currents (from the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.415 | 0.218 | 2.035 | 0.191 | 0.033 |
| ff | 0.491 | 0.301 | 2.446 | 4.322 | 0.032 |
| tt | 0.437 | 0.295 | 2.122 | 0.019 | 0.008 |
| ss | 0.392 | 0.292 | 1.879 | 0.007 | 0.006 |
| fs | 0.453 | 0.374 | 2.188 | 0.009 | 0.010 |

Worst margin movement over temperature: 0.271 step over all four margins, 0.190 step over the margins to the thresholds that decide each corner's code.

## Placement of the thresholds (reference string RA1..RA5)

Rules (this script's docstring): TH1..TH3 centred between the corners beside them over -40/27/85 C; TH4 as far above ss as fs allows with fs keeping 4 mV at each temperature; R4 = 300 mV at tt, 27 C (now 300.2 mV). Segment R = 994.9 Ohm/um x L + 963 Ohm (res_high_po W=0.35, tt, 27 C).

| threshold | between | fraction of TH4's resistance | worst margin below (mV) | worst margin above (mV) | gap (mV) |
|---|---|---|---|---|---|
| TH1 | sf/ff | 0.5815 | -11.6 | +11.6 | 23.3 |
| TH2 | ff/tt | 0.7068 | -15.9 | +15.9 | 31.8 |
| TH3 | tt/ss | 0.8502 | -17.0 | +17.0 | 34.0 |
| TH4 | ss/fs | 0.9994 | -15.2 | +4.0 | 19.2 |

Proposed segment lengths (um): 299.9, 63.8, 73.2, 76.2, 134.9; committed in cells/ladder.sch: 300, 63.9, 73.3, 76.4, 135.1.

ss against TH4 at -40 C: nominal -15.3 mV with the committed string, samples' sigma 2.62 mV: 5.9 sigma. The gap between ss and fs at TH4 (worst temperatures) bounds it: ss gets the gap less fs's share.

