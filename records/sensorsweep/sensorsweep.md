# Sensor sweep (schematic)

Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of core, ladder,
sensor and comp (build/cells), kit models from records/kitcorner.py's header; process points from
benches/processpoint.py (tt's header, its fet and res parameters mixed from the corner deltas, 1.8 V).
Corners at their own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),
operating points at -40, 27 and 85 C, the core's body on T2. Margin = VS - THk; one step = (TH4 - TH1)/3
at that point and temperature; u = VS/R4, the reading that each comparator compares with its fraction fk = THk/R4.
b* is the calibration law's optimum: 126 mV + 1.62 dVthn + 0.209 dVthp + 89.3 mV x dRs/Rs +0 mV x (sum of fet weights)^2, the law fitted by the process-point
record (whole held circuit, extracted core, 1.8 V, 27 C); nearest tap: the code the part should latch.

## Corners: margins VS - THk, mV (steps)

| corner | T (C) | b* (mV) | law code | code | VS mV | u | TH1 | TH2 | TH3 | TH4 |
|---|---|---|---|---|---|---|---|---|---|---|
| sf | -40 | 74.5 | 1 | 1 | 61.4 | 0.2026 | +46.2 (+0.51) | -91.4 (-1.00) | -116.8 (-1.28) | -226.6 (-2.49) |
| sf | 27 | 74.5 | 1 | 1 | 55.9 | 0.1939 | +41.5 (+0.48) | -89.5 (-1.03) | -113.6 (-1.31) | -218.0 (-2.52) |
| sf | 85 | 74.5 | 1 | 1 | 44.2 | 0.1573 | +30.1 (+0.36) | -97.3 (-1.16) | -120.9 (-1.44) | -222.5 (-2.64) |
| ff | -40 | 90.6 | 1 | 1 | 150.9 | 0.4720 | +134.9 (+1.41) | -10.3 (-0.11) | -37.1 (-0.39) | -152.8 (-1.59) |
| ff | 27 | 90.6 | 1 | 1 | 147.8 | 0.4855 | +132.6 (+1.45) | -5.7 (-0.06) | -31.2 (-0.34) | -141.4 (-1.55) |
| ff | 85 | 90.6 | 1 | 1 | 133.9 | 0.4514 | +119.1 (+1.34) | -15.7 (-0.18) | -40.5 (-0.46) | -148.0 (-1.66) |
| tt | -40 | 126.0 | 2 | 2 | 171.6 | 0.5444 | +155.8 (+1.65) | +12.7 (+0.13) | -13.7 (-0.14) | -127.9 (-1.35) |
| tt | 27 | 126.0 | 2 | 2 | 166.8 | 0.5560 | +151.8 (+1.69) | +15.6 (+0.17) | -9.6 (-0.11) | -118.2 (-1.31) |
| tt | 85 | 126.0 | 2 | 2 | 151.4 | 0.5180 | +136.8 (+1.56) | +4.0 (+0.05) | -20.5 (-0.23) | -126.3 (-1.44) |
| ss | -40 | 160.6 | 3 | 3 | 190.3 | 0.6181 | +174.9 (+1.89) | +35.1 (+0.38) | +9.3 (+0.10) | -102.2 (-1.11) |
| ss | 27 | 160.6 | 3 | 3 | 185.0 | 0.6303 | +170.3 (+1.93) | +37.1 (+0.42) | +12.4 (+0.14) | -93.8 (-1.07) |
| ss | 85 | 160.6 | 3 | 3 | 168.9 | 0.5897 | +154.5 (+1.80) | +24.5 (+0.28) | +0.5 (+0.01) | -103.2 (-1.20) |
| fs | -40 | 177.5 | 3 | 3 | 281.4 | 0.8679 | +265.1 (+2.73) | +118.0 (+1.21) | +90.8 (+0.93) | -26.6 (-0.27) |
| fs | 27 | 177.5 | 3 | 3 | 279.5 | 0.9042 | +264.0 (+2.85) | +123.7 (+1.33) | +97.8 (+1.05) | -14.2 (-0.15) |
| fs | 85 | 177.5 | 3 | 3 | 266.0 | 0.8821 | +250.9 (+2.77) | +114.0 (+1.26) | +88.7 (+0.98) | -20.5 (-0.23) |

## Gradient of the margin against the law's (tt, 27 C, points n+, p+, r+, r-)

| | dVthn (mV/mV) | dVthp (mV/mV) | dRs/Rs (mV per unit) | ratio p/n | ratio r/n (mV) |
|---|---|---|---|---|---|
| VS - TH2 | +2.328 | +1.199 | -33.2 | +0.515 | -14.2 |
| law, b* | +1.620 | +0.209 | +89.3 | +0.129 | +55.1 |

Cosine of the angle between the two (dRs/Rs taken in units of 0.01): 0.758.

## Process points (1.8 V): reading, law and code

| point | b* (mV) | law code | code -40/27/85 C | VS mV at 27 C | u at 27 C |
|---|---|---|---|---|---|
| n+ | 169.7 | 3 | 3/3/3 | 234.1 | 0.7581 |
| p+ | 133.7 | 2 | 3/3/3 | 210.1 | 0.7054 |
| r+ | 138.4 | 3 | 2/2/1 | 161.4 | 0.5421 |
| r- | 112.8 | 2 | 2/2/2 | 173.5 | 0.5727 |
| ss_rlow | 135.0 | 3 | 3/3/3 | 201.4 | 0.6628 |
| ff_rhigh | 116.2 | 2 | 1/1/1 | 133.5 | 0.4499 |
| ss_half | 137.1 | 3 | 2/3/2 | 180.8 | 0.6017 |
| ff_half | 114.9 | 2 | 1/2/1 | 152.9 | 0.5104 |
| sf_half | 100.3 | 2 | 1/1/1 | 111.9 | 0.3770 |
| fs_half | 151.7 | 3 | 3/3/3 | 222.1 | 0.7323 |
| fs_ss | 162.8 | 3 | 3/3/3 | 236.1 | 0.7773 |
| sf_ff | 89.2 | 1 | 1/1/1 | 98.2 | 0.3314 |
| fs_rhigh | 189.8 | 3 | 3/3/3 | 271.9 | 0.8939 |
| sf_rlow | 61.3 | 1 | 1/1/1 | 65.5 | 0.2210 |

Codes off the law's nearest tap at the points: 16 of 42 (point x temperature).

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |
|---|---|---|---|---|---|---|
| sf | 16.1 mV | 7.9 mV | 7.3 mV | 8.6 mV | 0.186 | 0.186 |
| ff | 15.8 mV | 10.0 mV | 9.3 mV | 11.4 mV | 0.173 | 0.173 |
| tt | 19.0 mV | 11.5 mV | 10.9 mV | 9.7 mV | 0.211 | 0.128 |
| ss | 20.4 mV | 12.6 mV | 11.9 mV | 9.4 mV | 0.231 | 0.136 |
| fs | 14.2 mV | 9.7 mV | 9.0 mV | 12.4 mV | 0.153 | 0.134 |

Worst: 0.231 step over all four margins, 0.186 step over the two thresholds beside each corner's table code.

## Line: tt at 1.5 and 1.95 V against 1.8 V

| T (C) | codes 1.5/1.8/1.95 V | largest margin change, mV |
|---|---|---|
| -40 | 2/2/2 | 4.80 |
| 27 | 2/2/2 | 4.10 |
| 85 | 2/2/2 | 3.81 |

## Input range: highest VS and TH4 (mV) at each corner over temperature

| corner | VS max | TH4 max | VS min |
|---|---|---|---|
| sf | 61.4 | 288.0 | 44.2 |
| ff | 150.9 | 303.7 | 133.9 |
| tt | 171.6 | 299.5 | 151.4 |
| ss | 190.3 | 292.5 | 168.9 |
| fs | 281.4 | 308.0 | 266.0 |

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off the table's code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +174.9 mV, samples mean +175.1, sigma 4.73 mV (0.051 step)
- margin2: nominal +35.1 mV, samples mean +35.5, sigma 3.81 mV (0.041 step)
- margin3: nominal +9.3 mV, samples mean +9.7, sigma 3.69 mV (0.040 step)
- margin4: nominal -102.2 mV, samples mean -101.6, sigma 3.66 mV (0.040 step)

Deciding margins in sigmas of these samples (each corner at its start-up temperature, against the two thresholds beside its table code):

| corner | table code | margin below (mV, sigma) | margin above (mV, sigma) |
|---|---|---|---|
| sf | 1 | +30.1, 6.4 | -97.3, 25.5 |
| ff | 1 | +119.1, 25.2 | -15.7, 4.1 |
| tt | 2 | +15.6, 4.1 | -9.6, 2.6 |
| ss | 3 | +9.3, 2.5 | -102.2, 27.9 |
| fs | 3 | +90.8, 24.6 | -26.6, 7.3 |

## Currents (the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.279 | 0.251 | 2.034 | 0.201 | 0.033 |
| ff | 0.328 | 0.301 | 2.445 | 4.431 | 0.032 |
| tt | 0.287 | 0.295 | 2.122 | 0.018 | 0.008 |
| ss | 0.256 | 0.293 | 1.878 | 0.006 | 0.006 |
| fs | 0.292 | 0.339 | 2.187 | 0.007 | 0.010 |

## Placement of the thresholds (reference string RA1..RA5) and the code table

Fit over the corners and points at -40/27/85 C: u = -0.12724 + 5.32889e-3 x b* (mV); residual sigma 0.0650 (in b*: 12.2 mV), largest 26.1 mV of b*.

Thresholds at the boundaries, interpolated between the corners' readings (beyond the end corners on their line, held between 0.05 and 0.95 of R4).

Then each threshold keeps 4 sigma (4.73 mV, the largest of the ss samples' four) from the readings of the corners beside it, at their start-up temperatures, where the window between them allows:

| threshold | boundary b* (mV) | taps | at the boundary, fk | placed, fk of R4 | how |
|---|---|---|---|---|---|
| TH1 | 38.75 | T0/T1 | 0.0500 | 0.0500 | at its boundary |
| TH2 | 96.40 | T1/T2 | 0.4810 | 0.5041 | middle of a window narrower than the margin |
| TH3 | 133.90 | T2/T3 | 0.5562 | 0.5879 | middle of a window narrower than the margin |
| TH4 | 223.80 | T3/T4 | 0.9500 | 0.9500 | at its boundary |

Proposed segment lengths (um): 31.7, 295.6, 53.8, 235.5, 31.6; committed in cells/ladder.sch: 31.7, 295.6, 53.8, 235.5, 31.7 (R4 at tt, 27 C now 300.0 mV, target 300).

Code table from the law (model/code_table.csv, written by this script): tt 2, ss 3, ff 1, sf 1, fs 3.

## Departures from the specification's sensor (for the datasheet)

The specification names a subthreshold threshold sensor on nfet_01v8_lvt / nfet_01v8, four comparators and thresholds from the res_high_po ladder carrying PG copies; all of that stays. Departures in cells/sensor.sch and cells/ladder.sch:

- VS = I Rs + VGS(MD1) + VGS(MD2) - VSG(MPF): a pfet_01v8 follower MPF (W=10 L=0.5, body on its source) subtracts its VSG in place of the npn's VBE, so VS follows the pfet threshold too, with the law's sign;
- the stack carries 1 of 1.25 PG copies (MP1 W=20 L=16, MP2 W=5 L=16), MPF the quarter (its sink MNE a quarter copy of MD1), so the sink's mismatch moves I Rs a quarter as much;
- the lvt diodes are W=160 L=1.4 and Rs is 1.1 MOhm (L=1100), which hold the margins flat over temperature against MPF's slope;
- no term follows the res_high_po sheet with the right sign: the margin moves against the law's direction along dRs/Rs (gradient table above);
- the thresholds are no longer centred between the corners' VS: each sits at the sensor's reading of the boundary between two taps' optima, or 4 sigma clear of the corners beside it (placement table); TH1 at 0.05 and TH4 at 0.95 of R4, beyond every corner (by the law no corner's nearest tap is T0 or T4);
- MPF's weight follows the first estimate of the law (pfet 0.9 mV/mV), four times the fitted law's 0.209: between the corners a pfet shift reads too strongly;
- the code table follows from the law's nearest tap at each corner, not from the corners' order: tt 2, ss 3, ff 1, sf 1, fs 3.

