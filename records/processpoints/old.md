# Process points, design old

Made by `make processpoints TAG=old` (records/processpoints/processpoints.py) on tree 7dc91d2: the whole circuit (analog top as transistors, the core extracted from its layout, the other cells their schematics), no mismatch, one run:

    signoff sim records/processpoints/processpoints.toml points_record --corner tt --samples 0

Each point's header is tt's with its fet and res parameter files mixed from the kit's corner deltas (benches/processpoint.py); the cap file, corners/tt.spice (bipolar, special cells) and rescap stay tt's. Start-up (latched code) at the point's supply and temperature; the held circuit swept -40..85 C at that supply, box drift in ppm/C. b*: least drift of a fine tap sweep (the tap string cut into 48 segments, every even node and the odd ones beside the least; the V's vertex through the least three), in mV at 27 C. Box: shifts dVthn, dVthp (mV), dRs (%); calibration at 1.8 V, 27 C unless the group says otherwise (corner: the lock's supply and temperature; crossing: the transistor corner's).

## Summary

- points: 41; calibrated drift at most 25 ppm/C at 66 % of them
- median of calibrated over code-2 drift, over the 19 points where code 2 drifts more than 15 ppm/C: 1.01
- calibrated drift: median 17.3, worst 96.3 ppm/C at fs_rlow
- at each point's best code: median 9.9, worst 17.9 ppm/C; the latched code is the best at 18 of 41 points

## Points

| point | group | V, C | dVthn | dVthp | dun % | dup % | dRs % | code | drift | code 2 | best: code, drift | b* (mV) | least (fine) | margins VS-THk (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lhs01 | box | 1.8, 27 | -2.8 | -19.3 | +0.9 | -6.4 | +5.6 | 2 | 8.5 | 8.5 | 2, 8.5 | 123 | 6.8 | +40.4 / +10.9 / -22.8 / -58.0 |
| lhs02 | box | 1.8, 27 | +10.4 | +3.6 | -1.6 | +0.2 | -9.4 | 3 | 17.1 | 10.0 | 2, 10.0 | 135 | 4.9 | +80.3 / +50.2 / +15.7 / -20.3 |
| lhs03 | box | 1.8, 27 | +4.8 | +1.9 | -0.8 | +0.2 | -12.2 | 3 | 24.5 | 5.5 | 2, 5.5 | 123 | 4.5 | +67.6 / +37.4 / +3.0 / -32.9 |
| lhs04 | box | 1.8, 27 | +9.8 | +15.4 | -1.9 | +4.3 | -13.1 | 3 | 18.9 | 8.7 | 2, 8.7 | 132 | 4.2 | +77.3 / +47.0 / +12.3 / -23.9 |
| lhs05 | box | 1.8, 27 | +6.8 | -3.2 | -0.9 | -1.8 | +10.8 | 2 | 18.3 | 18.3 | 3, 7.9 | 147 | 6.2 | +57.5 / +27.8 / -6.2 / -41.5 |
| lhs06 | box | 1.8, 27 | +17.5 | +25.8 | -3.3 | +7.1 | +3.3 | 3 | 7.1 | 25.0 | 3, 7.1 | 164 | 4.7 | +82.6 / +52.4 / +17.9 / -18.1 |
| lhs07 | box | 1.8, 27 | -7.2 | +12.3 | +0.8 | +5.0 | +1.3 | 1 | 26.6 | 8.5 | 2, 8.5 | 119 | 8.7 | +20.3 / -9.4 / -43.5 / -79.1 |
| lhs08 | box | 1.8, 27 | +3.7 | -8.3 | -0.3 | -3.3 | -9.9 | 3 | 25.2 | 5.2 | 2, 5.2 | 122 | 5.0 | +66.3 / +36.3 / +2.0 / -33.7 |
| lhs09 | box | 1.8, 27 | -18.8 | -27.5 | +3.5 | -7.5 | +10.1 | 0 | 58.9 | 17.9 | 2, 17.9 | 97 | 11.5 | -4.5 / -33.7 / -67.0 / -101.7 |
| lhs10 | box | 1.8, 27 | -16.7 | -8.0 | +2.7 | -1.0 | -1.2 | 1 | 17.3 | 17.2 | 2, 17.2 | 96 | 10.8 | +3.0 / -26.5 / -60.3 / -95.5 |
| lhs11 | box | 1.8, 27 | +19.5 | +8.2 | -3.1 | +0.8 | -4.5 | 4 | 95.6 | 19.4 | 3, 7.3 | 153 | 6.2 | +100.3 / +70.1 / +35.5 / -0.5 |
| lhs12 | box | 1.8, 27 | -5.0 | +3.8 | +0.7 | +1.8 | -7.8 | 2 | 7.7 | 7.7 | 2, 7.7 | 112 | 6.5 | +36.3 / +6.4 / -27.8 / -63.5 |
| lhs13 | box | 1.8, 27 | -12.2 | -16.7 | +2.3 | -4.5 | +7.4 | 1 | 23.1 | 11.6 | 2, 11.6 | 109 | 10.1 | +11.9 / -17.5 / -51.0 / -86.0 |
| lhs14 | box | 1.8, 27 | -14.6 | +10.0 | +1.9 | +5.0 | +4.1 | 1 | 24.2 | 14.2 | 2, 14.2 | 108 | 12.5 | -1.5 / -31.1 / -65.0 / -100.3 |
| lhs15 | box | 1.8, 27 | -5.6 | -15.2 | +1.2 | -4.7 | -3.2 | 2 | 7.5 | 7.5 | 2, 7.5 | 112 | 6.3 | +38.0 / +8.3 / -25.6 / -61.0 |
| lhs16 | box | 1.8, 27 | +12.5 | -5.2 | -1.8 | -3.1 | -6.2 | 3 | 14.1 | 12.3 | 2, 12.3 | 139 | 5.2 | +87.1 / +57.0 / +22.6 / -13.2 |
| lhs17 | box | 1.8, 27 | +4.9 | +19.3 | -1.2 | +6.2 | -14.5 | 2 | 5.8 | 5.8 | 2, 5.8 | 125 | 4.4 | +63.0 / +32.7 / -2.0 / -38.1 |
| lhs18 | box | 1.8, 27 | +12.9 | -11.0 | -1.7 | -5.1 | +6.4 | 3 | 6.1 | 18.9 | 3, 6.1 | 151 | 5.1 | +80.5 / +50.8 / +16.7 / -18.8 |
| lhs19 | box | 1.8, 27 | +18.5 | +23.2 | -3.4 | +6.1 | -6.5 | 3 | 6.5 | 19.1 | 3, 6.5 | 154 | 5.5 | +93.7 / +63.4 / +28.6 / -7.6 |
| lhs20 | box | 1.8, 27 | -1.6 | +5.1 | +0.1 | +1.9 | +9.0 | 2 | 13.9 | 13.9 | 2, 13.9 | 132 | 8.2 | +32.4 / +2.8 / -31.2 / -66.6 |
| lhs21 | box | 1.8, 27 | -10.2 | -2.9 | +1.6 | +0.0 | +0.1 | 1 | 21.8 | 10.7 | 2, 10.7 | 109 | 9.3 | +18.2 / -11.4 / -45.4 / -80.7 |
| lhs22 | box | 1.8, 27 | -8.4 | -10.5 | +1.5 | -2.8 | +12.2 | 1 | 29.0 | 10.5 | 2, 10.5 | 120 | 10.3 | +17.0 / -12.4 / -46.1 / -81.1 |
| lhs23 | box | 1.8, 27 | -15.5 | -9.3 | +2.6 | -1.6 | +13.6 | 0 | 66.8 | 14.1 | 2, 14.1 | 109 | 12.5 | -4.4 / -33.7 / -67.2 / -102.1 |
| lhs24 | box | 1.8, 27 | +4.9 | +15.2 | -1.1 | +4.7 | -1.4 | 2 | 12.7 | 12.7 | 2, 12.7 | 138 | 5.6 | +55.0 / +25.0 / -9.4 / -45.2 |
| nmob_slow | nmob | 1.8, 27 | +0.0 | +0.0 | -5.0 | +0.0 | +0.0 | 2 | 9.3 | 9.3 | 2, 9.3 | 127 | 6.6 | +45.6 / +15.9 / -18.3 / -53.8 |
| nmob_fast | nmob | 1.8, 27 | +0.0 | +0.0 | +5.0 | +0.0 | +0.0 | 2 | 9.3 | 9.3 | 2, 9.3 | 127 | 6.6 | +45.6 / +15.9 / -18.3 / -53.8 |
| pmob_fast | pmob | 1.8, 27 | +0.0 | +0.0 | +0.0 | +10.0 | +0.0 | 2 | 9.3 | 9.3 | 2, 9.3 | 127 | 6.6 | +45.6 / +15.9 / -18.3 / -53.8 |
| pmob_slow | pmob | 1.8, 27 | +0.0 | +0.0 | +0.0 | -10.0 | +0.0 | 2 | 9.3 | 9.3 | 2, 9.3 | 127 | 6.6 | +45.6 / +15.9 / -18.3 / -53.8 |
| tt | corner | 1.8, 27 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | 2 | 9.3 | 9.3 | 2, 9.3 | 127 | 6.6 | +45.6 / +15.9 / -18.3 / -53.8 |
| ss | corner | 1.5, -40 | +15.0 | -10.0 | -2.0 | -5.0 | +13.8 | 3 | 11.2 | 20.0 | 3, 11.2 | 142 | 9.5 | +86.7 / +56.1 / +21.1 / -15.4 |
| ff | corner | 1.95, 85 | -15.0 | +10.0 | +2.0 | +5.0 | -14.8 | 1 | 10.4 | 23.2 | 1, 10.4 | 86 | 9.0 | +13.5 / -15.9 / -49.6 / -84.8 |
| sf | corner | 1.5, 85 | -27.0 | -37.0 | +5.0 | -10.0 | +0.0 | 0 | 26.9 | 42.7 | 1, 16.8 | 53 | 7.0 | -17.7 / -45.6 / -77.4 / -110.6 |
| fs | corner | 1.95, -40 | +27.0 | +37.0 | -5.0 | +10.0 | +0.0 | 4 | 85.0 | 28.1 | 3, 9.9 | 171 | 6.8 | +111.3 / +79.1 / +42.2 / +3.7 |
| ss27 | corner27 | 1.8, 27 | +15.0 | -10.0 | -2.0 | -5.0 | +13.8 | 3 | 7.1 | 24.7 | 3, 7.1 | 160 | 5.1 | +80.6 / +50.9 / +16.9 / -18.5 |
| ff27 | corner27 | 1.8, 27 | -15.0 | +10.0 | +2.0 | +5.0 | -14.8 | 1 | 11.8 | 19.7 | 1, 11.8 | 90 | 9.1 | +11.5 / -18.5 / -52.8 / -88.6 |
| sf27 | corner27 | 1.8, 27 | -27.0 | -37.0 | +5.0 | -10.0 | +0.0 | 0 | 45.0 | 31.1 | 1, 13.1 | 73 | 12.6 | -16.2 / -45.2 / -78.5 / -113.2 |
| fs27 | corner27 | 1.8, 27 | +27.0 | +37.0 | -5.0 | +10.0 | +0.0 | 4 | 80.1 | 30.4 | 3, 12.4 | 175 | 6.5 | +107.7 / +77.2 / +42.3 / +6.0 |
| ss_rlow | crossing | 1.5, -40 | +15.0 | -10.0 | -2.0 | -5.0 | -14.8 | 3 | 34.6 | 19.9 | 1, 16.8 | 81 | 16.6 | +101.0 / +70.0 / +34.6 / -2.4 |
| ff_rhigh | crossing | 1.95, 85 | -15.0 | +10.0 | +2.0 | +5.0 | +13.8 | 0 | 69.2 | 16.0 | 2, 16.0 | 110 | 14.2 | -13.2 / -42.0 / -75.0 / -109.4 |
| sf_rhigh | crossing | 1.5, 85 | -27.0 | -37.0 | +5.0 | -10.0 | +13.8 | 0 | 38.7 | 32.4 | 1, 11.0 | 68 | 9.5 | -30.3 / -57.9 / -89.4 / -122.3 |
| fs_rlow | crossing | 1.95, -40 | +27.0 | +37.0 | -5.0 | +10.0 | -14.8 | 4 | 96.3 | 18.3 | 3, 9.3 | 152 | 7.1 | +117.9 / +85.5 / +48.4 / +9.7 |

## The mixer against the kit's corner files

The sign-off's drift bench at the five corners (`signoff sim signoff/chebbiref.toml drift --corner tt,ss,ff,sf,fs --samples 0 -j 3`, same tree, the corner's own header: its cap file, corners/CORNER.spice and rescap) against the set's corner point (the same process and passives mixed into tt's header, at the same supply and temperature):

| corner | code: kit, mixed | drift at that code: kit, mixed | code 2: kit, mixed | deciding margin (mV): kit, mixed |
|---|---|---|---|---|
| tt | 2, 2 | 9.29, 9.29 | 9.29, 9.29 | +15.85, +15.85 |
| ss | 3, 3 | 11.22, 11.22 | 19.98, 19.98 | -15.37, -15.37 |
| ff | 1, 1 | 10.40, 10.40 | 23.16, 23.16 | +13.49, +13.49 |
| sf | 0, 0 | 26.91, 26.91 | 42.66, 42.66 | -17.75, -17.74 |
| fs | 4, 4 | 84.98, 84.98 | 28.08, 28.08 | +3.74, +3.74 |

Full figures: `old.csv`, `old_sweep.csv`.
