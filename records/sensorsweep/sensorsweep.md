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
| sf | -40 | 74.5 | 1 | 1 | 127.9 | 0.4218 | +76.8 (+0.97) | -37.6 (-0.48) | -65.9 (-0.83) | -160.1 (-2.03) |
| sf | 27 | 74.5 | 1 | 1 | 112.6 | 0.3906 | +64.0 (+0.85) | -44.8 (-0.60) | -71.7 (-0.95) | -161.3 (-2.15) |
| sf | 85 | 74.5 | 1 | 1 | 106.5 | 0.3796 | +59.3 (+0.81) | -46.7 (-0.64) | -72.9 (-1.00) | -160.1 (-2.19) |
| ff | -40 | 90.6 | 1 | 1 | 163.6 | 0.5116 | +109.7 (+1.32) | -11.0 (-0.13) | -40.8 (-0.49) | -140.1 (-1.68) |
| ff | 27 | 90.6 | 1 | 1 | 153.9 | 0.5055 | +102.7 (+1.29) | -12.3 (-0.15) | -40.7 (-0.51) | -135.3 (-1.71) |
| ff | 85 | 90.6 | 1 | 1 | 152.6 | 0.5142 | +102.6 (+1.33) | -9.4 (-0.12) | -37.1 (-0.48) | -129.3 (-1.67) |
| tt | -40 | 126.0 | 2 | 2 | 193.6 | 0.6142 | +140.5 (+1.71) | +21.5 (+0.26) | -7.9 (-0.10) | -105.9 (-1.29) |
| tt | 27 | 126.0 | 2 | 2 | 181.6 | 0.6052 | +131.1 (+1.68) | +17.8 (+0.23) | -10.2 (-0.13) | -103.4 (-1.32) |
| tt | 85 | 126.0 | 2 | 2 | 178.2 | 0.6097 | +129.0 (+1.69) | +18.6 (+0.24) | -8.7 (-0.11) | -99.5 (-1.31) |
| ss | -40 | 160.6 | 3 | 3 | 224.6 | 0.7297 | +172.8 (+2.15) | +56.6 (+0.70) | +27.8 (+0.35) | -67.8 (-0.85) |
| ss | 27 | 160.6 | 3 | 3 | 210.8 | 0.7182 | +161.4 (+2.11) | +50.5 (+0.66) | +23.2 (+0.30) | -68.0 (-0.89) |
| ss | 85 | 160.6 | 3 | 3 | 205.9 | 0.7190 | +157.7 (+2.11) | +49.5 (+0.66) | +22.8 (+0.31) | -66.2 (-0.89) |
| fs | -40 | 177.5 | 3 | 3 | 262.0 | 0.8083 | +207.4 (+2.46) | +85.0 (+1.01) | +54.8 (+0.65) | -45.9 (-0.54) |
| fs | 27 | 177.5 | 3 | 3 | 257.5 | 0.8332 | +205.5 (+2.55) | +88.8 (+1.10) | +59.9 (+0.74) | -36.1 (-0.45) |
| fs | 85 | 177.5 | 3 | 3 | 258.1 | 0.8560 | +207.4 (+2.64) | +93.5 (+1.19) | +65.4 (+0.83) | -28.4 (-0.36) |

## Gradient of the margin against the law's (tt, 27 C, points n+, p+, r+, r-)

| | dVthn (mV/mV) | dVthp (mV/mV) | dRs/Rs (mV per unit) | ratio p/n | ratio r/n (mV) |
|---|---|---|---|---|---|
| VS - TH2 | +2.239 | +0.298 | -80.0 | +0.133 | -35.7 |
| law, b* | +1.620 | +0.209 | +89.3 | +0.129 | +55.1 |

Cosine of the angle between the two (dRs/Rs taken in units of 0.01): 0.667.

## Process points (1.8 V): reading, law and code

| point | b* (mV) | law code | code -40/27/85 C | VS mV at 27 C | u at 27 C |
|---|---|---|---|---|---|
| n+ | 169.7 | 3 | 3/3/3 | 246.8 | 0.7993 |
| p+ | 133.7 | 3 | 2/3/3 | 191.4 | 0.6426 |
| r+ | 138.4 | 3 | 2/2/2 | 170.1 | 0.5713 |
| r- | 112.8 | 2 | 3/3/3 | 195.8 | 0.6463 |
| ss_rlow | 135.0 | 3 | 3/3/3 | 239.7 | 0.7888 |
| ff_rhigh | 116.2 | 2 | 1/1/1 | 128.2 | 0.4319 |
| ss_half | 137.1 | 3 | 3/3/3 | 203.2 | 0.6763 |
| ff_half | 114.9 | 2 | 1/1/1 | 160.2 | 0.5348 |
| sf_half | 100.3 | 1 | 1/1/1 | 147.6 | 0.4976 |
| fs_half | 151.7 | 3 | 3/3/3 | 217.5 | 0.7171 |
| fs_ss | 162.8 | 3 | 3/3/3 | 238.4 | 0.7848 |
| sf_ff | 89.2 | 1 | 1/1/1 | 125.7 | 0.4245 |
| fs_rhigh | 189.8 | 3 | 3/3/3 | 246.7 | 0.8111 |
| sf_rlow | 61.3 | 1 | 1/1/1 | 129.8 | 0.4384 |

Codes off the law's nearest tap at the points: 13 of 42 (point x temperature).

## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)

| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |
|---|---|---|---|---|---|---|
| sf | 17.5 mV | 9.1 mV | 7.0 mV | 1.2 mV | 0.234 | 0.234 |
| ff | 7.1 mV | 2.9 mV | 3.7 mV | 10.8 mV | 0.136 | 0.090 |
| tt | 11.5 mV | 3.7 mV | 2.3 mV | 6.4 mV | 0.147 | 0.048 |
| ss | 15.1 mV | 7.0 mV | 5.0 mV | 1.9 mV | 0.198 | 0.065 |
| fs | 2.0 mV | 8.4 mV | 10.6 mV | 17.6 mV | 0.218 | 0.218 |

Worst: 0.234 step over all four margins, 0.234 step over the two thresholds beside each corner's table code.

## Line: tt at 1.5 and 1.95 V against 1.8 V

| T (C) | codes 1.5/1.8/1.95 V | largest margin change, mV |
|---|---|---|
| -40 | 2/2/2 | 3.04 |
| 27 | 2/2/2 | 2.43 |
| 85 | 2/2/2 | 2.08 |

## Input range: highest VS and TH4 (mV) at each corner over temperature

| corner | VS max | TH4 max | VS min |
|---|---|---|---|
| sf | 127.9 | 288.0 | 106.5 |
| ff | 163.6 | 303.7 | 152.6 |
| tt | 193.6 | 299.5 | 178.2 |
| ss | 224.6 | 292.5 | 205.9 |
| fs | 262.0 | 307.9 | 257.5 |

## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)

Codes: 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
Samples off the table's code 3: 0 of 40; more than one step off: 0 of 40.
- margin1: nominal +172.8 mV, samples mean +172.4, sigma 2.13 mV (0.027 step)
- margin2: nominal +56.6 mV, samples mean +56.3, sigma 2.35 mV (0.029 step)
- margin3: nominal +27.8 mV, samples mean +27.6, sigma 2.54 mV (0.032 step)
- margin4: nominal -67.8 mV, samples mean -67.9, sigma 3.54 mV (0.044 step)

Deciding margins in sigmas of these samples (each corner at its start-up temperature, against the two thresholds beside its table code):

| corner | table code | margin below (mV, sigma) | margin above (mV, sigma) |
|---|---|---|---|
| sf | 1 | +59.3, 27.9 | -46.7, 19.9 |
| ff | 1 | +102.6, 48.3 | -9.4, 4.0 |
| tt | 2 | +17.8, 7.6 | -10.2, 4.0 |
| ss | 3 | +27.8, 10.9 | -67.8, 19.2 |
| fs | 3 | +54.8, 21.5 | -45.9, 13.0 |

## Currents (the same runs)

| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |
|---|---|---|---|---|---|
| sf | 0.280 | 0.251 | 2.034 | 0.201 | 0.033 |
| ff | 0.330 | 0.301 | 2.444 | 4.431 | 0.032 |
| tt | 0.288 | 0.295 | 2.121 | 0.018 | 0.008 |
| ss | 0.257 | 0.292 | 1.878 | 0.006 | 0.006 |
| fs | 0.293 | 0.339 | 2.186 | 0.007 | 0.010 |

## Placement of the thresholds (reference string RA1..RA5) and the code table

Fit over the corners and points at -40/27/85 C: u = 0.15007 + 3.70103e-3 x b* (mV); residual sigma 0.0620 (in b*: 16.8 mV), largest 41.4 mV of b*.

Thresholds at the boundaries, interpolated between the corners' readings (beyond the end corners on their line, held between 0.05 and 0.95 of R4).

Then each threshold k keeps 4 sigma of its own margin VS - THk in the ss samples (2.13, 2.35, 2.54, 3.54 mV for TH1..TH4) from the readings of the corners beside it, at their start-up temperatures, where the window between them allows:

| threshold | boundary b* (mV) | taps | at the boundary, fk | placed, fk of R4 | how |
|---|---|---|---|---|---|
| TH1 | 42.00 | T0/T1 | 0.1684 | 0.1684 | at its boundary |
| TH2 | 101.50 | T1/T2 | 0.5410 | 0.5459 | raised to keep the corner below its margin |
| TH3 | 129.00 | T2/T3 | 0.6195 | 0.6392 | raised to keep the corner below its margin |
| TH4 | 217.05 | T3/T4 | 0.9500 | 0.9500 | at its boundary |

Proposed segment lengths (um): 109.1, 245.8, 60, 202.2, 31.6; committed in cells/ladder.sch: 109.1, 245.8, 60, 202.1, 31.7 (R4 at tt, 27 C now 300.0 mV, target 300).

Code table from the law (model/code_table.csv, written by this script): tt 2, ss 3, ff 1, sf 1, fs 3.

## Departures from the specification's sensor (for the datasheet)

The specification names a subthreshold threshold sensor on nfet_01v8_lvt / nfet_01v8, four comparators and thresholds from the res_high_po ladder carrying PG copies; all of that stays. Departures in cells/sensor.sch and cells/ladder.sch:

- VS = I Rs + VGS(MD1) + VGS(MD2) - V(MPF || Q1): a pfet_01v8 diode MPF (W=36 L=0.5, body on its source) beside the npn diode Q1 (collector and base on A) shares the drop from A to VS, so VS follows the pfet threshold by the pfet's share of the conductance, with the law's sign and about its weight (gradient table);
- the stack carries 1 of 1.25 PG copies (MP1 W=20 L=16, MP2 W=5 L=16), MPF the quarter (its sink MNE a quarter copy of MD1), so the sink's mismatch moves I Rs a quarter as much;
- the lvt diodes are W=70 L=1.4 (their CTAT against the shared drop's splits sf's fall of u over temperature and fs's rise) and Rs is 0.47 MOhm (L=470, the level of u);
- no term follows the res_high_po sheet with the right sign: the margin moves against the law's direction along dRs/Rs (gradient table above);
- the thresholds are no longer centred between the corners' VS: each sits at the sensor's reading of the boundary between two taps' optima, or 4 sigma clear of the corners beside it (placement table); TH4 at 0.95 of R4, beyond every corner (by the law no corner's nearest tap is T4);
- T1, T2, T3 (about 84, 119, 139 mV at 27 C) are chosen by taps.py against the measured law and the sensor's own reading error, not on the corners' optima;
- the code table follows from the law's nearest tap at each corner, not from the corners' order: tt 2, ss 3, ff 1, sf 1, fs 3.

