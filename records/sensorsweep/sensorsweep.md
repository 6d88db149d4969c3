# Sensor sweep (schematic)

Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of core, ladder,
sensor and comp (build/cells), kit models from records/kitcorner.py's header; process points from
benches/processpoint.py (tt's header, its fet and res parameters mixed from the corner deltas, 1.8 V).
Corners at their own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),
operating points at -40, 27 and 85 C, the core's body on T2. Margin = VS - THk; one step = (TH4 - TH1)/3
at that point and temperature; u = VS/R4, the reading that each comparator compares with its fraction fk = THk/R4.
b* is the calibration law's optimum: 123 mV + 1.45 dVthn + 0.138 dVthp + 85.5 mV x dRs/Rs +0 mV x (sum of fet weights)^2, the law fitted by the process-point
record (whole held circuit, extracted core, 1.8 V, 27 C); nearest tap: the code the part should latch.

## Corners: margins VS - THk, mV (steps)

| corner | T (C) | b* (mV) | law code | code | VS mV | u | TH1 | TH2 | TH3 | TH4 |
|---|---|---|---|---|---|---|---|---|---|---|
| sf | -40 | 78.7 | 1 | 1 | 127.6 | 0.4216 | +76.6 (+0.97) | -37.6 (-0.48) | -65.9 (-0.84) | -159.9 (-2.03) |
| sf | 27 | 78.7 | 1 | 1 | 107.0 | 0.3842 | +60.1 (+0.83) | -45.1 (-0.62) | -71.0 (-0.98) | -157.6 (-2.17) |
| sf | 85 | 78.7 | 1 | 1 | 98.0 | 0.3679 | +53.1 (+0.77) | -47.5 (-0.68) | -72.3 (-1.04) | -155.1 (-2.23) |
| ff | -40 | 90.0 | 1 | 1 | 165.6 | 0.5118 | +111.1 (+1.32) | -11.1 (-0.13) | -41.2 (-0.49) | -141.8 (-1.68) |
| ff | 27 | 90.0 | 1 | 1 | 150.5 | 0.5045 | +100.2 (+1.29) | -12.4 (-0.16) | -40.2 (-0.52) | -132.9 (-1.71) |
| ff | 85 | 90.0 | 1 | 1 | 146.0 | 0.5114 | +97.9 (+1.32) | -9.9 (-0.13) | -36.5 (-0.49) | -125.2 (-1.68) |
| tt | -40 | 123.0 | 2 | 2 | 194.1 | 0.6139 | +140.9 (+1.71) | +21.5 (+0.26) | -8.0 (-0.10) | -106.3 (-1.29) |
| tt | 27 | 123.0 | 2 | 2 | 176.6 | 0.6066 | +127.5 (+1.68) | +17.6 (+0.23) | -9.5 (-0.13) | -100.0 (-1.32) |
| tt | 85 | 123.0 | 2 | 2 | 170.1 | 0.6106 | +123.2 (+1.70) | +18.0 (+0.25) | -8.0 (-0.11) | -94.6 (-1.30) |
| ss | -40 | 155.2 | 3 | 3 | 224.0 | 0.7304 | +172.4 (+2.16) | +56.6 (+0.71) | +27.9 (+0.35) | -67.3 (-0.84) |
| ss | 27 | 155.2 | 3 | 3 | 204.6 | 0.7241 | +157.0 (+2.13) | +50.3 (+0.68) | +24.0 (+0.33) | -63.8 (-0.87) |
| ss | 85 | 155.2 | 3 | 3 | 196.6 | 0.7259 | +151.0 (+2.14) | +48.7 (+0.69) | +23.4 (+0.33) | -60.7 (-0.86) |
| fs | -40 | 167.3 | 3 | 3 | 263.4 | 0.8060 | +208.3 (+2.45) | +85.0 (+1.00) | +54.5 (+0.64) | -47.0 (-0.55) |
| fs | 27 | 167.3 | 3 | 3 | 253.2 | 0.8409 | +202.5 (+2.58) | +88.8 (+1.13) | +60.7 (+0.77) | -32.9 (-0.42) |
| fs | 85 | 167.3 | 3 | 3 | 250.7 | 0.8688 | +202.1 (+2.69) | +93.1 (+1.24) | +66.2 (+0.88) | -23.4 (-0.31) |

## Gradient of the margin against the law's (tt, 27 C, points n+, p+, r+, r-)

| | dVthn (mV/mV) | dVthp (mV/mV) | dRs/Rs (mV per unit) | ratio p/n | ratio r/n (mV) |
|---|---|---|---|---|---|
| VS - TH2 | +2.241 | +0.301 | -80.2 | +0.134 | -35.8 |
| law, b* | +1.450 | +0.138 | +85.5 | +0.095 | +59.0 |

Cosine of the angle between the two (dRs/Rs taken in units of 0.01): 0.643.

## Process points (1.8 V): reading, law and code

| point | b* (mV) | law code | code -40/27/85 C | VS mV at 27 C | u at 27 C |
|---|---|---|---|---|---|
| n+ | 162.2 | 3 | 3/3/3 | 242.0 | 0.8063 |
| p+ | 128.1 | 3 | 2/3/3 | 186.9 | 0.6453 |
| r+ | 134.8 | 3 | 2/2/2 | 163.6 | 0.5717 |
| r- | 110.4 | 2 | 3/3/3 | 192.5 | 0.6480 |
| ss_rlow | 130.7 | 3 | 3/3/3 | 236.6 | 0.7930 |
| ff_rhigh | 114.5 | 2 | 1/1/1 | 121.7 | 0.4268 |
| ss_half | 133.2 | 3 | 3/3/3 | 198.3 | 0.6798 |
| ff_half | 112.8 | 2 | 1/1/1 | 155.1 | 0.5340 |
| sf_half | 100.9 | 1 | 1/1/1 | 142.2 | 0.4954 |
| fs_half | 145.1 | 3 | 3/3/3 | 212.9 | 0.7218 |
| fs_ss | 155.3 | 3 | 3/3/3 | 233.8 | 0.7913 |
| sf_ff | 90.7 | 1 | 1/1/1 | 120.3 | 0.4198 |
| fs_rhigh | 179.1 | 3 | 3/3/3 | 241.1 | 0.8206 |
| sf_rlow | 66.1 | 1 | 1/1/1 | 125.9 | 0.4352 |

Codes off the law's nearest tap at the points: 13 of 42 (point x temperature).

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |
|---|---|---|---|---|---|---|
| sf | 23.5 mV | 9.8 mV | 6.4 mV | 4.8 mV | 0.324 | 0.324 |
| ff | 13.2 mV | 2.5 mV | 4.7 mV | 16.5 mV | 0.213 | 0.169 |
| tt | 17.7 mV | 3.9 mV | 1.5 mV | 11.7 mV | 0.233 | 0.051 |
| ss | 21.4 mV | 7.9 mV | 4.5 mV | 6.6 mV | 0.290 | 0.090 |
| fs | 6.2 mV | 8.2 mV | 11.7 mV | 23.6 mV | 0.301 | 0.301 |

Worst: 0.324 step over all four margins, 0.324 step over the two thresholds beside each corner's table code.

## Line: tt at 1.5 and 1.95 V against 1.8 V

| T (C) | codes 1.5/1.8/1.95 V | largest margin change, mV |
|---|---|---|
| -40 | 2/2/2 | 2.99 |
| 27 | 2/2/2 | 2.34 |
| 85 | 2/2/2 | 1.95 |

## Input range: highest VS and TH4 (mV) at each corner over temperature

| corner | VS max | TH4 max | VS min |
|---|---|---|---|
| sf | 127.6 | 287.5 | 98.0 |
| ff | 165.6 | 307.3 | 146.0 |
| tt | 194.1 | 300.4 | 170.1 |
| ss | 224.0 | 291.3 | 196.6 |
| fs | 263.4 | 310.4 | 250.7 |

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off the table's code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +172.4 mV, samples mean +171.9, sigma 2.10 mV (0.026 step)
- margin2: nominal +56.6 mV, samples mean +56.7, sigma 2.54 mV (0.032 step)
- margin3: nominal +27.9 mV, samples mean +28.2, sigma 2.77 mV (0.035 step)
- margin4: nominal -67.3 mV, samples mean -66.6, sigma 3.73 mV (0.047 step)

Deciding margins in sigmas of these samples (each corner at its start-up temperature, against the two thresholds beside its table code):

| corner | table code | margin below (mV, sigma) | margin above (mV, sigma) |
|---|---|---|---|
| sf | 1 | +53.1, 25.3 | -47.5, 18.7 |
| ff | 1 | +97.9, 46.5 | -9.9, 3.9 |
| tt | 2 | +17.6, 6.9 | -9.5, 3.4 |
| ss | 3 | +27.9, 10.1 | -67.3, 18.0 |
| fs | 3 | +54.5, 19.7 | -47.0, 12.6 |

## Currents (the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.270 | 0.242 | 1.966 | 0.200 | 0.033 |
| ff | 0.323 | 0.294 | 2.396 | 4.402 | 0.032 |
| tt | 0.279 | 0.286 | 2.059 | 0.018 | 0.008 |
| ss | 0.248 | 0.281 | 1.809 | 0.006 | 0.006 |
| fs | 0.286 | 0.330 | 2.132 | 0.007 | 0.010 |

## Placement of the thresholds (reference string RA1..RA5) and the code table

Fit over the corners and points at -40/27/85 C: u = 0.08935 + 4.29301e-3 x b* (mV); residual sigma 0.0651 (in b*: 15.2 mV), largest 37.6 mV of b*.

Thresholds at the boundaries, interpolated between the corners' readings (beyond the end corners on their line, held between 0.05 and 0.95 of R4).

Then each threshold k keeps 4 sigma of its own margin VS - THk in the ss samples (2.10, 2.54, 2.77, 3.73 mV for TH1..TH4) from the readings of the corners beside it, at their start-up temperatures, where the window between them allows:

| threshold | boundary b* (mV) | taps | at the boundary, fk | placed, fk of R4 | how |
|---|---|---|---|---|---|
| TH1 | 44.70 | T0/T1 | 0.0500 | 0.0500 | at its boundary |
| TH2 | 102.35 | T1/T2 | 0.5471 | 0.5471 | at its boundary |
| TH3 | 125.30 | T2/T3 | 0.6187 | 0.6446 | raised to keep the corner below its margin |
| TH4 | 217.45 | T3/T4 | 0.9500 | 0.9500 | at its boundary |

Proposed segment lengths (um): 31.7, 323.9, 62.8, 198.6, 51.8; committed in cells/ladder.sch: 109.1, 245.8, 60, 202.1, 31.7 (R4 at tt, 27 C now 291.0 mV, target 300).

Code table from the law (model/code_table.csv, written by this script): tt 2, ss 3, ff 1, sf 1, fs 3.

## Departures from the specification's sensor (for the datasheet)

The specification names a subthreshold threshold sensor on nfet_01v8_lvt / nfet_01v8, four comparators and thresholds from the res_high_po ladder carrying PG copies; all of that stays. Departures in cells/sensor.sch and cells/ladder.sch:

- VS = I Rs + VGS(MD1) + VGS(MD2) - V(MPF || Q1): a pfet_01v8 diode MPF (W=36 L=0.5, body on its source) beside the npn diode Q1 (collector and base on A) shares the drop from A to VS, so VS follows the pfet threshold by the pfet's share of the conductance, with the law's sign and about its weight (gradient table);
- the stack carries 1 of 1.25 PG copies (MP1 W=20 L=16, MP2 W=5 L=16), MPF the quarter (its sink MNE a quarter copy of MD1), so the sink's mismatch moves I Rs a quarter as much;
- the lvt diodes are W=70 L=1.4 (their CTAT against the shared drop's splits sf's fall of u over temperature and fs's rise) and Rs is 0.47 MOhm (L=470, the level of u);
- no term follows the res_high_po sheet with the right sign: the margin moves against the law's direction along dRs/Rs (gradient table above);
- the thresholds are no longer centred between the corners' VS: each sits at the sensor's reading of the boundary between two taps' optima, or 4 sigma clear of the corners beside it (placement table); TH4 at 0.95 of R4, beyond every corner (by the law no corner's nearest tap is T4);
- T2 and T3 (about 115 and 135 mV at 27 C) are chosen by taps.py against the measured law and the sensor's own reading error, not on the corners' optima; T1 (about 89 mV) sits above taps.py's 84 mV, where the whole circuit's process points read as code 1 hold their drift within 25 ppm/C (records/processpoints);
- the code table follows from the law's nearest tap at each corner, not from the corners' order: tt 2, ss 3, ff 1, sf 1, fs 3.

