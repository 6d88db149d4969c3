# Sensor sweep (schematic)

Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of core, ladder,
sensor and comp (build/cells), kit models from records/kitcorner.py's header; process points from
benches/processpoint.py (tt's header, its fet and res parameters mixed from the corner deltas, 1.8 V).
Corners at their own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),
operating points at -40, 27 and 85 C, the core's body on T2. Margin = VS - THk; one step = (TH4 - TH1)/3
at that point and temperature; u = VS/R4, the reading that each comparator compares with its fraction fk = THk/R4.
b* is the calibration law's optimum: 130 mV + 1.5 dVthn + 0.9 dVthp + 160 mV x dRs/Rs -19 mV x (sum of fet weights)^2, the first estimate from the
corners' measured optima (sf 38, ff 80, tt 130, ss 151, fs 185 mV); nearest tap: the code the part should latch.

## Corners: margins VS - THk, mV (steps)

| corner | T (C) | b* (mV) | law code | code | VS mV | u | TH1 | TH2 | TH3 | TH4 |
|---|---|---|---|---|---|---|---|---|---|---|
| sf | -40 | 37.2 | 0 | 0 | 62.6 | 0.2066 | -2.3 (-0.03) | -84.2 (-1.13) | -102.6 (-1.38) | -225.6 (-3.03) |
| sf | 27 | 37.2 | 0 | 0 | 59.2 | 0.2052 | -2.5 (-0.04) | -80.4 (-1.14) | -98.0 (-1.38) | -214.9 (-3.04) |
| sf | 85 | 37.2 | 0 | 0 | 55.7 | 0.1983 | -4.4 (-0.06) | -80.3 (-1.16) | -97.3 (-1.41) | -211.2 (-3.06) |
| ff | -40 | 73.9 | 1 | 1 | 145.0 | 0.4536 | +76.6 (+0.97) | -9.8 (-0.12) | -29.2 (-0.37) | -158.9 (-2.02) |
| ff | 27 | 73.9 | 1 | 1 | 140.2 | 0.4605 | +75.0 (+1.00) | -7.2 (-0.10) | -25.7 (-0.34) | -149.3 (-2.00) |
| ff | 85 | 73.9 | 1 | 1 | 133.9 | 0.4514 | +70.4 (+0.97) | -9.7 (-0.13) | -27.8 (-0.38) | -148.2 (-2.03) |
| tt | -40 | 130.0 | 2 | 2 | 165.9 | 0.5262 | +98.4 (+1.27) | +13.2 (+0.17) | -5.9 (-0.08) | -133.8 (-1.73) |
| tt | 27 | 130.0 | 2 | 2 | 160.3 | 0.5343 | +96.1 (+1.30) | +15.0 (+0.20) | -3.2 (-0.04) | -124.9 (-1.70) |
| tt | 85 | 130.0 | 2 | 2 | 152.7 | 0.5222 | +90.1 (+1.25) | +11.1 (+0.15) | -6.6 (-0.09) | -125.3 (-1.75) |
| ss | -40 | 146.7 | 3 | 3 | 184.2 | 0.5983 | +118.3 (+1.56) | +35.1 (+0.47) | +16.4 (+0.22) | -108.5 (-1.44) |
| ss | 27 | 146.7 | 3 | 3 | 179.0 | 0.6101 | +116.2 (+1.61) | +36.9 (+0.51) | +19.1 (+0.27) | -100.0 (-1.39) |
| ss | 85 | 146.7 | 3 | 3 | 170.8 | 0.5966 | +109.5 (+1.56) | +32.2 (+0.46) | +14.8 (+0.21) | -101.4 (-1.44) |
| fs | -40 | 184.8 | 3 | 3 | 272.7 | 0.8413 | +203.3 (+2.55) | +115.7 (+1.45) | +96.0 (+1.21) | -35.5 (-0.45) |
| fs | 27 | 184.8 | 3 | 3 | 269.6 | 0.8723 | +203.4 (+2.68) | +119.9 (+1.58) | +101.2 (+1.33) | -24.2 (-0.32) |
| fs | 85 | 184.8 | 3 | 3 | 263.6 | 0.8744 | +199.1 (+2.69) | +117.6 (+1.59) | +99.3 (+1.34) | -23.0 (-0.31) |

## Gradient of the margin against the law's (tt, 27 C, points n+, p+, r+, r-)

| | dVthn (mV/mV) | dVthp (mV/mV) | dRs/Rs (mV per unit) | ratio p/n | ratio r/n (mV) |
|---|---|---|---|---|---|
| VS - TH2 | +2.326 | +1.093 | -29.3 | +0.470 | -12.6 |
| law, b* | +1.500 | +0.900 | +160.0 | +0.600 | +106.7 |

Cosine of the angle between the two (dRs/Rs taken in units of 0.01): 0.653.

## Process points (1.8 V): reading, law and code

| point | b* (mV) | law code | code -40/27/85 C | VS mV at 27 C | u at 27 C |
|---|---|---|---|---|---|
| n+ | 170.5 | 3 | 3/3/3 | 227.3 | 0.7363 |
| p+ | 163.3 | 3 | 3/3/3 | 199.7 | 0.6705 |
| r+ | 152.2 | 3 | 2/2/2 | 155.4 | 0.5222 |
| r- | 106.4 | 2 | 2/3/2 | 166.4 | 0.5492 |
| ss_rlow | 100.9 | 2 | 3/3/3 | 195.4 | 0.6431 |
| ff_rhigh | 119.7 | 2 | 1/1/1 | 127.0 | 0.4279 |
| ss_half | 132.0 | 2 | 3/3/3 | 174.8 | 0.5816 |
| ff_half | 118.5 | 2 | 1/2/1 | 146.0 | 0.4873 |
| sf_half | 88.3 | 1 | 1/1/1 | 108.4 | 0.3654 |
| fs_half | 162.2 | 3 | 3/3/3 | 213.5 | 0.7039 |
| fs_ss | 154.7 | 3 | 3/3/3 | 228.1 | 0.7511 |
| sf_ff | 67.3 | 1 | 1/1/1 | 94.9 | 0.3206 |
| fs_rhigh | 207.0 | 3 | 3/3/3 | 262.1 | 0.8617 |
| sf_rlow | 13.6 | 0 | 1/1/1 | 67.4 | 0.2276 |

Codes off the law's nearest tap at the points: 18 of 42 (point x temperature).

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |
|---|---|---|---|---|---|---|
| sf | 2.2 mV | 3.9 mV | 5.3 mV | 14.4 mV | 0.203 | 0.030 |
| ff | 6.1 mV | 2.6 mV | 3.5 mV | 10.8 mV | 0.144 | 0.082 |
| tt | 8.3 mV | 3.9 mV | 3.4 mV | 8.9 mV | 0.121 | 0.053 |
| ss | 8.8 mV | 4.8 mV | 4.3 mV | 8.5 mV | 0.122 | 0.118 |
| fs | 4.3 mV | 4.2 mV | 5.1 mV | 12.4 mV | 0.164 | 0.164 |

Worst: 0.203 step over all four margins, 0.164 step over the two thresholds beside each corner's table code.

## Line: tt at 1.5 and 1.95 V against 1.8 V

| T (C) | codes 1.5/1.8/1.95 V | largest margin change, mV |
|---|---|---|
| -40 | 2/2/2 | 5.15 |
| 27 | 2/2/2 | 4.16 |
| 85 | 2/2/2 | 3.78 |

## Input range: highest VS and TH4 (mV) at each corner over temperature

| corner | VS max | TH4 max | VS min |
|---|---|---|---|
| sf | 62.6 | 288.2 | 55.7 |
| ff | 145.0 | 303.9 | 133.9 |
| tt | 165.9 | 299.7 | 152.7 |
| ss | 184.2 | 292.7 | 170.8 |
| fs | 272.7 | 308.2 | 263.6 |

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off the table's code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +118.3 mV, samples mean +118.2, sigma 6.52 mV (0.086 step)
- margin2: nominal +35.1 mV, samples mean +35.1, sigma 6.25 mV (0.083 step)
- margin3: nominal +16.4 mV, samples mean +16.4, sigma 6.18 mV (0.082 step)
- margin4: nominal -108.5 mV, samples mean -108.3, sigma 6.23 mV (0.082 step)

Deciding margins in sigmas of these samples (each corner at its start-up temperature, against the two thresholds beside its table code):

| corner | table code | margin below (mV, sigma) | margin above (mV, sigma) |
|---|---|---|---|
| sf | 0 | - | -4.4, 0.7 |
| ff | 1 | +70.4, 10.8 | -9.7, 1.6 |
| tt | 2 | +15.0, 2.4 | -3.2, 0.5 |
| ss | 3 | +16.4, 2.7 | -108.5, 17.4 |
| fs | 3 | +96.0, 15.5 | -35.5, 5.7 |

## Currents (the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.425 | 0.219 | 2.034 | 0.216 | 0.033 |
| ff | 0.501 | 0.301 | 2.445 | 4.696 | 0.032 |
| tt | 0.438 | 0.295 | 2.121 | 0.018 | 0.008 |
| ss | 0.390 | 0.293 | 1.878 | 0.006 | 0.006 |
| fs | 0.445 | 0.339 | 2.187 | 0.007 | 0.010 |

## Placement of the thresholds (reference string RA1..RA5) and the code table

Fit over the corners and points at -40/27/85 C: u = 0.12384 + 3.45708e-3 x b* (mV); residual sigma 0.0742 (in b*: 21.5 mV), largest 49.3 mV of b*.

Thresholds at the boundaries, interpolated between the corners' readings (F4_MAX where a boundary lies beyond the last corner: 0.95):

| threshold | boundary b* (mV) | taps | fraction fk of R4 |
|---|---|---|---|
| TH1 | 38.75 | T0/T1 | 0.2140 |
| TH2 | 96.40 | T1/T2 | 0.4842 |
| TH3 | 133.90 | T2/T3 | 0.5450 |
| TH4 | 223.80 | T3/T4 | 0.9500 |

Proposed segment lengths (um): 138.8, 175.5, 38.7, 263.5, 31.7; committed in cells/ladder.sch: 138.8, 175.5, 38.7, 264, 31.2 (R4 at tt, 27 C now 300.0 mV, target 300).

Code table from the law (model/code_table.csv, written by this script): tt 2, ss 3, ff 1, sf 0, fs 3.

