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
| sf | -40 | 37.2 | 0 | 0 | 61.4 | 0.2026 | -5.1 (-0.07) | -91.3 (-1.24) | -116.8 (-1.58) | -226.6 (-3.07) |
| sf | 27 | 37.2 | 0 | 0 | 55.9 | 0.1939 | -7.3 (-0.10) | -89.4 (-1.27) | -113.6 (-1.62) | -218.0 (-3.10) |
| sf | 85 | 37.2 | 0 | 0 | 44.2 | 0.1574 | -17.4 (-0.26) | -97.3 (-1.42) | -120.8 (-1.77) | -222.5 (-3.25) |
| ff | -40 | 73.9 | 1 | 1 | 150.9 | 0.4721 | +80.8 (+1.04) | -10.2 (-0.13) | -37.0 (-0.48) | -152.8 (-1.96) |
| ff | 27 | 73.9 | 1 | 1 | 147.8 | 0.4855 | +81.0 (+1.09) | -5.6 (-0.08) | -31.1 (-0.42) | -141.4 (-1.91) |
| ff | 85 | 73.9 | 1 | 1 | 133.9 | 0.4514 | +68.8 (+0.95) | -15.6 (-0.22) | -40.5 (-0.56) | -147.9 (-2.05) |
| tt | -40 | 130.0 | 2 | 2 | 171.6 | 0.5444 | +102.5 (+1.33) | +12.8 (+0.17) | -13.7 (-0.18) | -127.8 (-1.67) |
| tt | 27 | 130.0 | 2 | 2 | 166.8 | 0.5561 | +101.0 (+1.38) | +15.6 (+0.21) | -9.5 (-0.13) | -118.2 (-1.62) |
| tt | 85 | 130.0 | 2 | 2 | 151.4 | 0.5180 | +87.3 (+1.23) | +4.1 (+0.06) | -20.4 (-0.29) | -126.3 (-1.77) |
| ss | -40 | 146.7 | 3 | 3 | 190.3 | 0.6182 | +122.8 (+1.64) | +35.2 (+0.47) | +9.3 (+0.12) | -102.1 (-1.36) |
| ss | 27 | 146.7 | 3 | 3 | 185.0 | 0.6304 | +120.6 (+1.69) | +37.1 (+0.52) | +12.5 (+0.17) | -93.8 (-1.31) |
| ss | 85 | 146.7 | 3 | 3 | 168.9 | 0.5898 | +106.0 (+1.52) | +24.6 (+0.35) | +0.5 (+0.01) | -103.2 (-1.48) |
| fs | -40 | 184.8 | 3 | 3 | 281.4 | 0.8681 | +210.3 (+2.66) | +118.0 (+1.50) | +90.8 (+1.15) | -26.5 (-0.34) |
| fs | 27 | 184.8 | 3 | 3 | 279.5 | 0.9043 | +211.7 (+2.81) | +123.7 (+1.64) | +97.8 (+1.30) | -14.1 (-0.19) |
| fs | 85 | 184.8 | 3 | 3 | 266.0 | 0.8822 | +199.9 (+2.72) | +114.0 (+1.55) | +88.8 (+1.21) | -20.4 (-0.28) |

## Gradient of the margin against the law's (tt, 27 C, points n+, p+, r+, r-)

| | dVthn (mV/mV) | dVthp (mV/mV) | dRs/Rs (mV per unit) | ratio p/n | ratio r/n (mV) |
|---|---|---|---|---|---|
| VS - TH2 | +2.328 | +1.199 | -33.2 | +0.515 | -14.3 |
| law, b* | +1.500 | +0.900 | +160.0 | +0.600 | +106.7 |

Cosine of the angle between the two (dRs/Rs taken in units of 0.01): 0.646.

## Process points (1.8 V): reading, law and code

| point | b* (mV) | law code | code -40/27/85 C | VS mV at 27 C | u at 27 C |
|---|---|---|---|---|---|
| n+ | 170.5 | 3 | 3/3/3 | 234.1 | 0.7582 |
| p+ | 163.3 | 3 | 3/3/3 | 210.1 | 0.7055 |
| r+ | 152.2 | 3 | 2/2/1 | 161.4 | 0.5422 |
| r- | 106.4 | 2 | 2/2/2 | 173.5 | 0.5728 |
| ss_rlow | 100.9 | 2 | 3/3/3 | 201.4 | 0.6629 |
| ff_rhigh | 119.7 | 2 | 1/1/1 | 133.5 | 0.4500 |
| ss_half | 132.0 | 2 | 2/3/2 | 180.8 | 0.6018 |
| ff_half | 118.5 | 2 | 1/2/1 | 152.9 | 0.5105 |
| sf_half | 88.3 | 1 | 1/1/1 | 111.9 | 0.3770 |
| fs_half | 162.2 | 3 | 3/3/3 | 222.1 | 0.7324 |
| fs_ss | 154.7 | 3 | 3/3/3 | 236.1 | 0.7774 |
| sf_ff | 67.3 | 1 | 1/1/1 | 98.2 | 0.3314 |
| fs_rhigh | 207.0 | 3 | 3/3/3 | 271.9 | 0.8940 |
| sf_rlow | 13.6 | 0 | 1/1/0 | 65.5 | 0.2211 |

Codes off the law's nearest tap at the points: 14 of 42 (point x temperature).

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |
|---|---|---|---|---|---|---|
| sf | 12.3 mV | 7.9 mV | 7.2 mV | 8.6 mV | 0.176 | 0.176 |
| ff | 12.2 mV | 10.0 mV | 9.3 mV | 11.4 mV | 0.165 | 0.165 |
| tt | 15.2 mV | 11.5 mV | 10.9 mV | 9.7 mV | 0.208 | 0.158 |
| ss | 16.7 mV | 12.6 mV | 11.9 mV | 9.4 mV | 0.234 | 0.167 |
| fs | 11.8 mV | 9.7 mV | 9.0 mV | 12.4 mV | 0.165 | 0.165 |

Worst: 0.234 step over all four margins, 0.176 step over the two thresholds beside each corner's table code.

## Line: tt at 1.5 and 1.95 V against 1.8 V

| T (C) | codes 1.5/1.8/1.95 V | largest margin change, mV |
|---|---|---|
| -40 | 2/2/2 | 3.76 |
| 27 | 2/2/2 | 3.24 |
| 85 | 2/2/2 | 3.04 |

## Input range: highest VS and TH4 (mV) at each corner over temperature

| corner | VS max | TH4 max | VS min |
|---|---|---|---|
| sf | 61.4 | 288.0 | 44.2 |
| ff | 150.9 | 303.7 | 133.9 |
| tt | 171.6 | 299.4 | 151.4 |
| ss | 190.3 | 292.4 | 168.9 |
| fs | 281.4 | 307.9 | 266.0 |

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off the table's code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +122.8 mV, samples mean +123.0, sigma 4.30 mV (0.057 step)
- margin2: nominal +35.2 mV, samples mean +35.5, sigma 3.81 mV (0.051 step)
- margin3: nominal +9.3 mV, samples mean +9.7, sigma 3.68 mV (0.049 step)
- margin4: nominal -102.1 mV, samples mean -101.6, sigma 3.65 mV (0.049 step)

Deciding margins in sigmas of these samples (each corner at its start-up temperature, against the two thresholds beside its table code):

| corner | table code | margin below (mV, sigma) | margin above (mV, sigma) |
|---|---|---|---|
| sf | 0 | - | -17.4, 4.0 |
| ff | 1 | +68.8, 16.0 | -15.6, 4.1 |
| tt | 2 | +15.6, 4.1 | -9.5, 2.6 |
| ss | 3 | +9.3, 2.5 | -102.1, 28.0 |
| fs | 3 | +90.8, 24.7 | -26.5, 7.3 |

## Currents (the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.279 | 0.219 | 2.034 | 0.201 | 0.033 |
| ff | 0.328 | 0.301 | 2.445 | 4.431 | 0.032 |
| tt | 0.287 | 0.295 | 2.121 | 0.018 | 0.008 |
| ss | 0.256 | 0.293 | 1.878 | 0.006 | 0.006 |
| fs | 0.292 | 0.339 | 2.187 | 0.007 | 0.010 |

## Placement of the thresholds (reference string RA1..RA5) and the code table

Fit over the corners and points at -40/27/85 C: u = 0.10965 + 3.65553e-3 x b* (mV); residual sigma 0.0771 (in b*: 21.1 mV), largest 50.4 mV of b*.

Thresholds at the boundaries, interpolated between the corners' readings (F4_MAX where a boundary lies beyond the last corner: 0.95):

Then each threshold keeps 4 sigma (4.30 mV, the largest of the ss samples' four) from the readings of the corners beside it, at their start-up temperatures, where the window between them allows:

| threshold | boundary b* (mV) | taps | at the boundary, fk | placed, fk of R4 | how |
|---|---|---|---|---|---|
| TH1 | 38.75 | T0/T1 | 0.1967 | 0.2187 | raised to keep the corner below its margin |
| TH2 | 96.40 | T1/T2 | 0.4977 | 0.5041 | middle of a window narrower than the margin |
| TH3 | 133.90 | T2/T3 | 0.5567 | 0.5879 | middle of a window narrower than the margin |
| TH4 | 223.80 | T3/T4 | 0.9500 | 0.9500 | at its boundary |

Proposed segment lengths (um): 141.8, 185.4, 53.8, 235.5, 31.7; committed in cells/ladder.sch: 142.3, 184.9, 53.8, 235.5, 31.7 (R4 at tt, 27 C now 300.0 mV, target 300).

Code table from the law (model/code_table.csv, written by this script): tt 2, ss 3, ff 1, sf 0, fs 3.

## Departures from the specification's sensor (for the datasheet)

The specification names a subthreshold threshold sensor on nfet_01v8_lvt / nfet_01v8, four comparators and thresholds from the res_high_po ladder carrying PG copies; all of that stays. Departures in cells/sensor.sch and cells/ladder.sch:

- VS = I Rs + VGS(MD1) + VGS(MD2) - VSG(MPF): a pfet_01v8 follower MPF (W=10 L=0.5, body on its source) subtracts its VSG in place of the npn's VBE, so VS follows the pfet threshold too, with the law's sign;
- the stack carries 1 of 1.25 PG copies (MP1 W=20 L=16, MP2 W=5 L=16), MPF the quarter (its sink MNE a quarter copy of MD1), so the sink's mismatch moves I Rs a quarter as much;
- the lvt diodes are W=160 L=1.4 and Rs is 1.1 MOhm (L=1100), which hold the margins flat over temperature against MPF's slope;
- no term follows the res_high_po sheet with the right sign: the margin moves against the law's direction along dRs/Rs (gradient table above);
- the thresholds are no longer centred between the corners' VS: each sits at the sensor's reading of the boundary between two taps' optima, or 4 sigma clear of the corners beside it (placement table), and TH4 at 0.95 of R4, above fs;
- the code table follows from the law's nearest tap at each corner, not from the corners' order.

