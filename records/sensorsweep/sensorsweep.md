# Sensor sweep (schematic)

Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of ladder, sensor
and comp (build/cells), kit models from records/kitcorner.py's header. PG from: the core (cells/core.sch, netlisted), body on T2 from the ladder.
Each corner at its own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),
operating points at -40, 27 and 85 C. Margin = VS - THk at the comparator inputs; one step = the mean
threshold spacing (TH4 - TH1)/3 at that corner and temperature. Expected codes: sf 0, ff 1, tt 2, ss 3, fs 4.

## Margins VS - THk, mV (steps)

| corner | T (C) | code | step mV | VS mV | TH1 | TH2 | TH3 | TH4 |
|---|---|---|---|---|---|---|---|---|
| sf | -40 | 0 | 33.5 | 125.3 | -11.5 (-0.34) | -41.4 (-1.24) | -75.8 (-2.27) | -111.9 (-3.35) |
| sf | 27 | 0 | 31.8 | 113.6 | -16.6 (-0.52) | -45.0 (-1.42) | -77.8 (-2.44) | -112.1 (-3.52) |
| sf | 85 | 0 | 31.0 | 108.9 | -17.9 (-0.58) | -45.6 (-1.47) | -77.5 (-2.50) | -111.0 (-3.58) |
| ff | -40 | 1 | 35.3 | 156.7 | +12.4 (+0.35) | -19.1 (-0.54) | -55.4 (-1.57) | -93.5 (-2.65) |
| ff | 27 | 1 | 33.6 | 149.2 | +11.6 (+0.34) | -18.4 (-0.55) | -53.0 (-1.58) | -89.3 (-2.65) |
| ff | 85 | 1 | 32.8 | 147.6 | +13.3 (+0.41) | -15.9 (-0.49) | -49.7 (-1.51) | -85.2 (-2.59) |
| tt | -40 | 2 | 34.8 | 192.3 | +50.0 (+1.44) | +18.9 (+0.54) | -16.9 (-0.48) | -54.4 (-1.56) |
| tt | 27 | 2 | 33.1 | 181.2 | +45.6 (+1.38) | +16.0 (+0.48) | -18.1 (-0.55) | -53.9 (-1.62) |
| tt | 85 | 2 | 32.3 | 177.2 | +44.9 (+1.39) | +16.1 (+0.50) | -17.1 (-0.53) | -52.0 (-1.61) |
| ss | -40 | 3 | 34.0 | 226.0 | +86.8 (+2.55) | +56.5 (+1.66) | +21.5 (+0.63) | -15.2 (-0.45) |
| ss | 27 | 3 | 32.4 | 212.6 | +80.0 (+2.47) | +51.1 (+1.58) | +17.8 (+0.55) | -17.2 (-0.53) |
| ss | 85 | 3 | 31.6 | 207.1 | +77.7 (+2.46) | +49.5 (+1.56) | +16.9 (+0.54) | -17.2 (-0.54) |
| fs | -40 | 4 | 35.8 | 257.9 | +111.5 (+3.11) | +79.5 (+2.22) | +42.7 (+1.19) | +4.1 (+0.11) |
| fs | 27 | 4 | 34.2 | 247.5 | +107.8 (+3.16) | +77.3 (+2.26) | +42.2 (+1.24) | +5.3 (+0.16) |
| fs | 85 | 4 | 33.4 | 244.3 | +107.9 (+3.23) | +78.1 (+2.34) | +43.8 (+1.31) | +7.8 (+0.23) |

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |
|---|---|---|---|---|---|---|
| sf | 6.4 mV | 4.2 mV | 2.0 mV | 1.2 mV | 0.201 | 0.201 |
| ff | 1.7 mV | 3.1 mV | 5.7 mV | 8.3 mV | 0.247 | 0.093 |
| tt | 5.0 mV | 2.9 mV | 1.2 mV | 2.4 mV | 0.152 | 0.088 |
| ss | 9.2 mV | 7.0 mV | 4.6 mV | 2.0 mV | 0.283 | 0.142 |
| fs | 3.7 mV | 2.2 mV | 1.6 mV | 3.8 mV | 0.110 | 0.110 |

## Signal: VS at 27 C and the distance between neighbouring corners (F1: at least 10 mV)

| sf | ff | tt | ss | fs |
|---|---|---|---|---|
| 113.6 | 149.2 | 181.2 | 212.6 | 247.5 |

Distance between neighbouring corners in VS - TH2 at 27 C (thresholds move with the corner too), mV: sf-ff 26.6, ff-tt 34.4, tt-ss 35.1, ss-fs 26.2

Codes at -40/27/85 C: sf [0, 0, 0], ff [1, 1, 1], tt [2, 2, 2], ss [3, 3, 3], fs [4, 4, 4]

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +86.8 mV, samples mean +86.4, sigma 2.52 mV (0.074 step)
- margin2: nominal +56.5 mV, samples mean +56.1, sigma 2.66 mV (0.078 step)
- margin3: nominal +21.5 mV, samples mean +21.2, sigma 2.89 mV (0.085 step)
- margin4: nominal -15.2 mV, samples mean -15.5, sigma 3.23 mV (0.095 step)

## Currents (from the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.407 | 0.214 | 2.022 | 0.191 | 0.033 |
| ff | 0.482 | 0.295 | 2.431 | 4.327 | 0.032 |
| tt | 0.429 | 0.289 | 2.109 | 0.019 | 0.008 |
| ss | 0.385 | 0.287 | 1.867 | 0.007 | 0.006 |
| fs | 0.445 | 0.367 | 2.175 | 0.009 | 0.010 |

Worst margin movement over temperature: 0.283 step over all four margins, 0.201 step over the margins to the thresholds that decide each corner's code.

## Placement of the thresholds (reference string RA1..RA5)

Rules (this script's docstring): TH1..TH3 centred between the corners beside them over -40/27/85 C; TH4 as far above ss as fs allows with fs keeping 4 mV at each temperature; R4 = 300 mV at tt, 27 C (now 299.9 mV). Segment R = 994.9 Ohm/um x L + 963 Ohm (res_high_po W=0.35, tt, 27 C).

| threshold | between | fraction of TH4's resistance | worst margin below (mV) | worst margin above (mV) | gap (mV) |
|---|---|---|---|---|---|
| TH1 | sf/ff | 0.5770 | -11.6 | +11.6 | 23.1 |
| TH2 | ff/tt | 0.7028 | -16.0 | +16.0 | 32.0 |
| TH3 | tt/ss | 0.8479 | -16.9 | +16.9 | 33.8 |
| TH4 | ss/fs | 1.0002 | -15.3 | +4.0 | 19.3 |

Proposed segment lengths (um): 299.7, 64.6, 74.6, 78.4, 143; committed in cells/ladder_sch.py: 299.7, 64.6, 74.6, 78.4, 143.

ss against TH4 at -40 C: nominal -15.2 mV with the committed string, samples' sigma 3.23 mV: 4.7 sigma. The gap between ss and fs at TH4 (worst temperatures) bounds it: ss gets the gap less fs's share.

