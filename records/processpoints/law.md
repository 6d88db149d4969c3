# The calibration law, fitted (model/law.py)

Least squares over each tag's calibration set (the points calibrated at 1.8 V and 27 C: the box, the mobilities alone, the corners' processes and tt) of records/processpoints/TAG.csv, the whole circuit with the extracted core (`make processpoints`). Shifts: dVthn, dVthp in mV (vth0 of nfet_01v8, pfet_01v8; +37 mV of pfet is a faster pfet), dRs, dun, dup relative. b* and margins in mV at 27 C; residuals are measured minus fitted. Points outside the calibration set (the corners and crossings at their own supply and temperature) are shown against the law fitted without them.

The mobility points (nfet u0 -/+5 %, pfet u0 +/-10 %, vsat with them) give tt's figures to every digit: the kit's continuous models_fet.spice holds the lines that would apply sw_u0 and sw_vsat (mulu0, mulvsat) as comments, so its corners move thresholds, oxide, critical dimensions and junctions, not mobility. The law is therefore written without mobility terms; the fit with them shows them as zero.

## Design new (33 points in the calibration set)

### b*

| terms | equation | rms residual (mV) | worst (mV) |
|---|---|---|---|
| thresholds and sheet (the law) | bstar_mv = 123 + 1.45 dvthn_mv + 0.138 dvthp_mv + 85.5 drs | 1.6 | -3.6 at lhs11 |
| with the mobilities | bstar_mv = 123 + 1.45 dvthn_mv + 0.138 dvthp_mv + 85.5 drs - 1.13e-12 dun + 3.66e-13 dup | 1.6 | -3.6 at lhs11 |
| with the mobilities and quadratic terms | bstar_mv = 125 + 1.45 dvthn_mv + 0.142 dvthp_mv + 86.9 drs - 1.12e-12 dun + 3.71e-13 dup - 0.00855 dvthn_mv^2 + 0.00329 dvthp_mv^2 - 67.1 drs^2 - 0.00297 dvthn_mv*dvthp_mv | 0.8 | +1.4 at ss27 |

### The sensor (VS - THk just before the latch)

| margin | equation | rms residual (mV) | worst (mV) |
|---|---|---|---|
| VS - TH1 | margin1_mv = 128 + 2.77 dvthn_mv - 0.13 dvthp_mv - 91.8 drs | 1.00 | +3.50 at fs27 |
| VS - TH2 | margin2_mv = 18.5 + 2.71 dvthn_mv - 0.168 dvthp_mv - 77.5 drs | 1.01 | +3.57 at fs27 |
| VS - TH3 | margin3_mv = -8.66 + 2.7 dvthn_mv - 0.177 dvthp_mv - 73.9 drs | 1.01 | +3.59 at fs27 |
| VS - TH4 | margin4_mv = -99.1 + 2.65 dvthn_mv - 0.209 dvthp_mv - 62.2 drs | 1.02 | +3.65 at fs27 |

Gradients per unit shift (b* in mV of bias; VS - TH2 in mV of margin) and their ratio:

| shift | b* | VS - TH2 | margin per mV of b* |
|---|---|---|---|
| dvthn_mv | +1.45 | +2.71 | +1.87 |
| dvthp_mv | +0.138 | -0.168 | -1.21 |
| drs | +85.5 | -77.5 | -0.906 |

### Taps at 27 C and the V

| tap | equation | rms (mV) |
|---|---|---|
| T0 | tap0_mv = 4.94e-09 + 1.17e-12 dvthn_mv + 1.32e-12 dvthp_mv + 6.11e-09 drs | 0.00 |
| T1 | tap1_mv = 89.9 + 0.0452 dvthn_mv + 0.0311 dvthp_mv - 11.3 drs | 0.05 |
| T2 | tap2_mv = 115 + 0.0594 dvthn_mv + 0.0393 dvthp_mv - 14.6 drs | 0.07 |
| T3 | tap3_mv = 135 + 0.0707 dvthn_mv + 0.0454 dvthp_mv - 17.1 drs | 0.08 |
| T4 | tap4_mv = 287 + 0.166 dvthn_mv + 0.0927 dvthp_mv - 35.6 drs | 0.16 |

- V: slope 0.530 ppm/C per mV below b* (359 sweeps), 0.739 above (347 sweeps), within 100 mV of b*; rms residual 3.2 ppm/C
- least drift: fine_min_ppm = 7.03 - 0.0995 dvthn_mv + 0.0227 dvthp_mv + 8.7 drs, rms 1.6 ppm/C

### What the sensor must follow

The code must be the tap nearest b*: code(x) = #{k : b*(x) > B_k}, with the boundaries B_k = (T(k-1) + T_k) / 2 between the taps at tt, 27 C: B1 = 45.0, B2 = 102.6, B3 = 125.0, B4 = 211.1 mV. So each margin must vanish where b*(x) = B_k and move along the shifts as b* does (the table above, b*'s column). Over the record's points, the code of the tap nearest the measured b* against the latched code and the best: nearest = best at 36 of 41 points, latched = nearest at 24.

### Points outside the calibration set

| point | group | V, C | b*: measured, law (mV) | code: latched, law | VS - TH2: measured, law (mV) |
|---|---|---|---|---|---|
| ss | corner | 1.5, -40 | 146, 155 | 3, 3 | +56.6, +50.1 |
| ff | corner | 1.95, 85 | 87, 90 | 1, 1 | -9.9, -12.4 |
| sf | corner | 1.5, 85 | 65, 79 | 1, 1 | -47.5, -48.5 |
| fs | corner | 1.95, -40 | 162, 167 | 3, 3 | +85.0, +85.5 |
| ss_rlow | crossing | 1.5, -40 | 104, 131 | 3, 3 | +76.8, +72.3 |
| ff_rhigh | crossing | 1.95, 85 | 109, 115 | 1, 1 | -34.7, -34.6 |
| sf_rhigh | crossing | 1.5, 85 | 79, 91 | 1, 1 | -59.9, -59.2 |
| fs_rlow | crossing | 1.95, -40 | 144, 155 | 3, 3 | +95.0, +96.9 |
Points whose latched code is not the count of their positive margins: lhs07.
The law against the record over the calibration set: drift at the latched code, measured minus law, rms 2.5 ppm/C (worst -4.5 at lhs12); at every code, rms 8.2 ppm/C (the V's slopes are fitted within 100 mV of b*, and the far codes lie beyond).

The comparators' trip, from the record: VS - THk = -6.95 mV (midway between the least margin that decided above and the largest that decided below).
Codes that the sensor law (with that trip) gets wrong in the calibration set: none.

### Mismatch samples (the kit's mismatch, signoff's seeds 1..20)

From `new_mismatch.csv`; shifts against the point's nominal in `new.csv`:

| point | samples | b* shift: mean, sigma, range (mV) | VS - TH2 shift: mean, sigma (mV) | codes latched | drift at the latched code: median, worst (ppm/C) |
|---|---|---|---|---|---|
| tt | 20 | -1.5, 24.6, -64 to +43 | +0.49, 1.65 | 2: 20 | 15.9, 41.4 |
| ss27 | 20 | -2.4, 26.4, -69 to +44 | +0.49, 1.64 | 3: 20 | 18.5, 49.2 |
| fs27 | 20 | -0.4, 29.3, -77 to +52 | +0.43, 1.83 | 3: 20 | 22.5, 53.4 |

## Design old (33 points in the calibration set)

### b*

| terms | equation | rms residual (mV) | worst (mV) |
|---|---|---|---|
| thresholds and sheet (the law) | bstar_mv = 126 + 1.62 dvthn_mv + 0.209 dvthp_mv + 89.3 drs | 1.2 | -2.8 at fs27 |
| with the mobilities | bstar_mv = 126 + 1.62 dvthn_mv + 0.209 dvthp_mv + 89.3 drs - 3.89e-14 dun + 4.03e-13 dup | 1.2 | -2.8 at fs27 |
| with the mobilities and quadratic terms | bstar_mv = 127 + 1.62 dvthn_mv + 0.21 dvthp_mv + 89.8 drs - 3.15e-14 dun + 4.06e-13 dup - 0.0052 dvthn_mv^2 + 0.00213 dvthp_mv^2 - 78.1 drs^2 - 0.00216 dvthn_mv*dvthp_mv | 0.6 | +1.3 at lhs05 |

### The sensor (VS - THk just before the latch)

| margin | equation | rms residual (mV) | worst (mV) |
|---|---|---|---|
| VS - TH1 | margin1_mv = 45.7 + 2.78 dvthn_mv - 0.357 dvthp_mv - 75.1 drs | 0.06 | -0.19 at lhs17 |
| VS - TH2 | margin2_mv = 15.9 + 2.77 dvthn_mv - 0.366 dvthp_mv - 73.3 drs | 0.06 | -0.20 at lhs17 |
| VS - TH3 | margin3_mv = -18.2 + 2.75 dvthn_mv - 0.376 dvthp_mv - 71.2 drs | 0.06 | -0.22 at lhs17 |
| VS - TH4 | margin4_mv = -53.8 + 2.74 dvthn_mv - 0.386 dvthp_mv - 69 drs | 0.07 | -0.24 at lhs17 |

Gradients per unit shift (b* in mV of bias; VS - TH2 in mV of margin) and their ratio:

| shift | b* | VS - TH2 | margin per mV of b* |
|---|---|---|---|
| dvthn_mv | +1.62 | +2.77 | +1.71 |
| dvthp_mv | +0.209 | -0.366 | -1.75 |
| drs | +89.3 | -73.3 | -0.821 |

### Taps at 27 C and the V

| tap | equation | rms (mV) |
|---|---|---|
| T0 | tap0_mv = 4.93e-09 + 1.17e-12 dvthn_mv + 1.32e-12 dvthp_mv + 6.1e-09 drs | 0.00 |
| T1 | tap1_mv = 77.8 + 0.0314 dvthn_mv + 0.0233 dvthp_mv - 4.56 drs | 0.03 |
| T2 | tap2_mv = 116 + 0.0485 dvthn_mv + 0.0341 dvthp_mv - 6.87 drs | 0.04 |
| T3 | tap3_mv = 153 + 0.0663 dvthn_mv + 0.0445 dvthp_mv - 9.17 drs | 0.05 |
| T4 | tap4_mv = 296 + 0.143 dvthn_mv + 0.0825 dvthp_mv - 17.7 drs | 0.10 |

- V: slope 0.452 ppm/C per mV below b* (349 sweeps), 0.647 above (338 sweeps), within 100 mV of b*; rms residual 2.7 ppm/C
- least drift: fine_min_ppm = 7.37 - 0.186 dvthn_mv + 0.0447 dvthp_mv + 12.3 drs, rms 1.1 ppm/C

### What the sensor must follow

The code must be the tap nearest b*: code(x) = #{k : b*(x) > B_k}, with the boundaries B_k = (T(k-1) + T_k) / 2 between the taps at tt, 27 C: B1 = 38.9, B2 = 96.8, B3 = 134.5, B4 = 224.7 mV. So each margin must vanish where b*(x) = B_k and move along the shifts as b* does (the table above, b*'s column). Over the record's points, the code of the tap nearest the measured b* against the latched code and the best: nearest = best at 39 of 41 points, latched = nearest at 18.

### Points outside the calibration set

| point | group | V, C | b*: measured, law (mV) | code: latched, law | VS - TH2: measured, law (mV) |
|---|---|---|---|---|---|
| ss | corner | 1.5, -40 | 142, 160 | 3, 3 | +56.1, +50.9 |
| ff | corner | 1.95, 85 | 86, 90 | 1, 1 | -15.9, -18.5 |
| sf | corner | 1.5, 85 | 53, 74 | 0, 0 | -45.6, -45.4 |
| fs | corner | 1.95, -40 | 171, 177 | 4, 4 | +79.1, +77.1 |
| ss_rlow | crossing | 1.5, -40 | 81, 135 | 3, 4 | +70.0, +71.9 |
| ff_rhigh | crossing | 1.95, 85 | 110, 116 | 0, 0 | -42.0, -39.5 |
| sf_rhigh | crossing | 1.5, 85 | 68, 87 | 0, 0 | -57.9, -55.5 |
| fs_rlow | crossing | 1.95, -40 | 152, 164 | 4, 4 | +85.5, +87.9 |
Points whose latched code is not the count of their positive margins: lhs11, lhs14.
The law against the record over the calibration set: drift at the latched code, measured minus law, rms 2.4 ppm/C (worst -5.2 at fs27); at every code, rms 6.5 ppm/C (the V's slopes are fitted within 100 mV of b*, and the far codes lie beyond).

The comparators' trip, from the record: VS - THk = -1.73 mV (midway between the least margin that decided above and the largest that decided below).
Codes that the sensor law (with that trip) gets wrong in the calibration set: none.

### Mismatch samples (the kit's mismatch, signoff's seeds 1..20)

From `old_mismatch.csv`; shifts against the point's nominal in `old.csv`:

| point | samples | b* shift: mean, sigma, range (mV) | VS - TH2 shift: mean, sigma (mV) | codes latched | drift at the latched code: median, worst (ppm/C) |
|---|---|---|---|---|---|
| tt | 20 | -17.6, 45.9, -88 to +64 | -0.01, 2.85 | 2: 20 | 25.7, 51.1 |
| ss27 | 20 | -18.9, 48.4, -93 to +68 | -0.04, 2.85 | 3: 20 | 24.0, 55.2 |
| fs27 | 20 | -18.1, 50.3, -94 to +70 | -0.00, 2.89 | 4: 20 | 85.5, 136.3 |

