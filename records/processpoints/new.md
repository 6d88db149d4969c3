# Process points, design new

Made by `make processpoints TAG=new` (records/processpoints/processpoints.py) on tree 80d4b4d: the whole circuit (analog top as transistors, the core extracted from its layout, the other cells their schematics), no mismatch, one run:

    signoff sim records/processpoints/processpoints.toml points_record --corner tt --samples 0

Each point's header is tt's with its fet and res parameter files mixed from the kit's corner deltas (benches/processpoint.py); the cap file, corners/tt.spice (bipolar, special cells) and rescap stay tt's. Start-up (latched code) at the point's supply and temperature; the held circuit swept -40..85 C at that supply, box drift in ppm/C. b*: least drift of a fine tap sweep (the tap string cut into 48 segments, every even node and the odd ones beside the least; the V's vertex through the least three), in mV at 27 C. Box: shifts dVthn, dVthp (mV), dRs (%); calibration at 1.8 V, 27 C unless the group says otherwise (corner: the lock's supply and temperature; crossing: the transistor corner's).

## Summary

- points: 41; calibrated drift at most 25 ppm/C at 100 % of them
- median of calibrated over code-2 drift, over the 18 points where code 2 drifts more than 15 ppm/C: 0.53
- calibrated drift: median 11.5, worst 23.9 ppm/C at lhs22
- at each point's best code: median 9.3, worst 19.3 ppm/C; the latched code is the best at 29 of 41 points

## Points

| point | group | V, C | dVthn | dVthp | dun % | dup % | dRs % | code | drift | code 2 | best: code, drift | b* (mV) | least (fine) | margins VS-THk (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lhs01 | box | 1.8, 27 | -2.8 | -19.3 | +0.9 | -6.4 | +5.6 | 2 | 8.2 | 8.2 | 2, 8.2 | 122 | 6.4 | +118.3 / +10.1 / -16.6 / -105.7 |
| lhs02 | box | 1.8, 27 | +10.4 | +3.6 | -1.6 | +0.2 | -9.4 | 3 | 8.9 | 9.2 | 3, 8.9 | 131 | 5.4 | +164.8 / +52.8 / +25.1 / -67.1 |
| lhs03 | box | 1.8, 27 | +4.8 | +1.9 | -0.8 | +0.2 | -12.2 | 3 | 16.2 | 4.4 | 2, 4.4 | 120 | 4.8 | +152.6 / +40.6 / +12.9 / -79.4 |
| lhs04 | box | 1.8, 27 | +9.8 | +15.4 | -1.9 | +4.3 | -13.1 | 3 | 11.5 | 7.4 | 2, 7.4 | 127 | 5.7 | +165.7 / +52.6 / +24.6 / -68.4 |
| lhs05 | box | 1.8, 27 | +6.8 | -3.2 | -0.9 | -1.8 | +10.8 | 3 | 8.4 | 18.5 | 3, 8.4 | 143 | 4.7 | +137.1 / +28.4 / +1.5 / -88.0 |
| lhs06 | box | 1.8, 27 | +17.5 | +25.8 | -3.3 | +7.1 | +3.3 | 3 | 13.5 | 24.4 | 3, 13.5 | 156 | 6.3 | +171.6 / +60.2 / +32.7 / -59.1 |
| lhs07 | box | 1.8, 27 | -7.2 | +12.3 | +0.8 | +5.0 | +1.3 | 2 | 7.4 | 7.4 | 2, 7.4 | 116 | 7.4 | +105.3 / -4.4 / -31.5 / -121.8 |
| lhs08 | box | 1.8, 27 | +3.7 | -8.3 | -0.3 | -3.3 | -9.9 | 3 | 16.2 | 4.4 | 2, 4.4 | 120 | 4.9 | +149.0 / +37.8 / +10.3 / -81.3 |
| lhs09 | box | 1.8, 27 | -18.8 | -27.5 | +3.5 | -7.5 | +10.1 | 1 | 15.0 | 16.1 | 1, 15.0 | 99 | 11.1 | +71.9 / -34.4 / -60.7 / -148.2 |
| lhs10 | box | 1.8, 27 | -16.7 | -8.0 | +2.7 | -1.0 | -1.2 | 1 | 11.5 | 16.3 | 1, 11.5 | 97 | 9.3 | +83.8 / -24.9 / -51.8 / -141.2 |
| lhs11 | box | 1.8, 27 | +19.5 | +8.2 | -3.1 | +0.8 | -4.5 | 3 | 9.4 | 19.1 | 3, 9.4 | 145 | 8.0 | +184.5 / +72.5 / +44.8 / -47.4 |
| lhs12 | box | 1.8, 27 | -5.0 | +3.8 | +0.7 | +1.8 | -7.8 | 2 | 7.1 | 7.1 | 2, 7.1 | 111 | 5.5 | +120.6 / +9.7 / -17.7 / -108.9 |
| lhs13 | box | 1.8, 27 | -12.2 | -16.7 | +2.3 | -4.5 | +7.4 | 1 | 17.9 | 10.2 | 2, 10.2 | 109 | 8.9 | +89.9 / -17.6 / -44.1 / -132.6 |
| lhs14 | box | 1.8, 27 | -14.6 | +10.0 | +1.9 | +5.0 | +4.1 | 1 | 17.7 | 13.1 | 2, 13.1 | 107 | 10.5 | +82.7 / -26.1 / -53.0 / -142.5 |
| lhs15 | box | 1.8, 27 | -5.6 | -15.2 | +1.2 | -4.7 | -3.2 | 2 | 6.6 | 6.6 | 2, 6.6 | 111 | 6.3 | +118.1 / +8.7 / -18.3 / -108.4 |
| lhs16 | box | 1.8, 27 | +12.5 | -5.2 | -1.8 | -3.1 | -6.2 | 3 | 7.3 | 12.1 | 3, 7.3 | 134 | 6.4 | +169.2 / +57.8 / +30.3 / -61.3 |
| lhs17 | box | 1.8, 27 | +4.9 | +19.3 | -1.2 | +6.2 | -14.5 | 3 | 16.7 | 4.2 | 2, 4.2 | 121 | 5.0 | +153.3 / +40.1 / +12.1 / -81.0 |
| lhs18 | box | 1.8, 27 | +12.9 | -11.0 | -1.7 | -5.1 | +6.4 | 3 | 9.6 | 19.7 | 3, 9.6 | 147 | 5.9 | +159.3 / +49.9 / +22.9 / -67.1 |
| lhs19 | box | 1.8, 27 | +18.5 | +23.2 | -3.4 | +6.1 | -6.5 | 3 | 8.3 | 18.2 | 3, 8.3 | 145 | 7.0 | +182.8 / +69.9 / +42.1 / -50.8 |
| lhs20 | box | 1.8, 27 | -1.6 | +5.1 | +0.1 | +1.9 | +9.0 | 2 | 12.8 | 12.8 | 3, 7.7 | 130 | 7.0 | +114.3 / +5.6 / -21.3 / -110.8 |
| lhs21 | box | 1.8, 27 | -10.2 | -2.9 | +1.6 | +0.0 | +0.1 | 1 | 15.8 | 9.7 | 2, 9.7 | 109 | 7.5 | +99.6 / -9.6 / -36.5 / -126.3 |
| lhs22 | box | 1.8, 27 | -8.4 | -10.5 | +1.5 | -2.8 | +12.2 | 1 | 23.9 | 9.6 | 2, 9.6 | 119 | 8.0 | +95.2 / -12.1 / -38.6 / -127.0 |
| lhs23 | box | 1.8, 27 | -15.5 | -9.3 | +2.6 | -1.6 | +13.6 | 1 | 20.8 | 12.4 | 2, 12.4 | 108 | 11.7 | +74.0 / -32.8 / -59.1 / -147.0 |
| lhs24 | box | 1.8, 27 | +4.9 | +15.2 | -1.1 | +4.7 | -1.4 | 3 | 6.0 | 11.4 | 3, 6.0 | 133 | 4.3 | +141.0 / +30.0 / +2.6 / -88.7 |
| nmob_slow | nmob | 1.8, 27 | +0.0 | +0.0 | -5.0 | +0.0 | +0.0 | 2 | 8.2 | 8.2 | 2, 8.2 | 125 | 5.4 | +127.5 / +17.6 / -9.5 / -99.9 |
| nmob_fast | nmob | 1.8, 27 | +0.0 | +0.0 | +5.0 | +0.0 | +0.0 | 2 | 8.2 | 8.2 | 2, 8.2 | 125 | 5.4 | +127.5 / +17.6 / -9.5 / -99.9 |
| pmob_fast | pmob | 1.8, 27 | +0.0 | +0.0 | +0.0 | +10.0 | +0.0 | 2 | 8.2 | 8.2 | 2, 8.2 | 125 | 5.4 | +127.5 / +17.6 / -9.5 / -99.9 |
| pmob_slow | pmob | 1.8, 27 | +0.0 | +0.0 | +0.0 | -10.0 | +0.0 | 2 | 8.2 | 8.2 | 2, 8.2 | 125 | 5.4 | +127.5 / +17.6 / -9.5 / -99.9 |
| tt | corner | 1.8, 27 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | 2 | 8.2 | 8.2 | 2, 8.2 | 125 | 5.4 | +127.5 / +17.6 / -9.5 / -99.9 |
| ss | corner | 1.5, -40 | +15.0 | -10.0 | -2.0 | -5.0 | +13.8 | 3 | 14.4 | 24.0 | 3, 14.4 | 146 | 9.4 | +172.4 / +56.6 / +27.9 / -67.4 |
| ff | corner | 1.95, 85 | -15.0 | +10.0 | +2.0 | +5.0 | -14.8 | 1 | 9.6 | 26.1 | 1, 9.6 | 87 | 7.6 | +97.8 / -9.9 / -36.5 / -125.1 |
| sf | corner | 1.5, 85 | -27.0 | -37.0 | +5.0 | -10.0 | +0.0 | 1 | 17.1 | 36.9 | 1, 17.1 | 65 | 8.8 | +52.9 / -47.5 / -72.3 / -155.0 |
| fs | corner | 1.95, -40 | +27.0 | +37.0 | -5.0 | +10.0 | +0.0 | 3 | 17.2 | 27.6 | 3, 17.2 | 162 | 8.9 | +208.4 / +85.0 / +54.4 / -47.2 |
| ss27 | corner27 | 1.8, 27 | +15.0 | -10.0 | -2.0 | -5.0 | +13.8 | 3 | 15.1 | 26.1 | 3, 15.1 | 156 | 6.6 | +158.6 / +50.0 / +23.1 / -66.3 |
| ff27 | corner27 | 1.8, 27 | -15.0 | +10.0 | +2.0 | +5.0 | -14.8 | 1 | 8.3 | 23.0 | 1, 8.3 | 89 | 8.0 | +99.4 / -12.2 / -39.8 / -131.6 |
| sf27 | corner27 | 1.8, 27 | -27.0 | -37.0 | +5.0 | -10.0 | +0.0 | 1 | 16.1 | 31.2 | 1, 16.1 | 77 | 12.0 | +61.4 / -45.4 / -71.8 / -159.6 |
| fs27 | corner27 | 1.8, 27 | +27.0 | +37.0 | -5.0 | +10.0 | +0.0 | 3 | 19.3 | 29.5 | 3, 19.3 | 164 | 8.7 | +202.0 / +89.1 / +61.2 / -31.8 |
| ss_rlow | crossing | 1.5, -40 | +15.0 | -10.0 | -2.0 | -5.0 | -14.8 | 3 | 20.6 | 15.1 | 2, 15.1 | 104 | 12.4 | +196.2 / +76.8 / +47.3 / -50.9 |
| ff_rhigh | crossing | 1.95, 85 | -15.0 | +10.0 | +2.0 | +5.0 | +13.8 | 1 | 21.5 | 14.0 | 2, 14.0 | 109 | 12.4 | +68.9 / -34.7 / -60.2 / -145.4 |
| sf_rhigh | crossing | 1.5, 85 | -27.0 | -37.0 | +5.0 | -10.0 | +13.8 | 1 | 12.5 | 26.3 | 1, 12.5 | 79 | 10.4 | +38.7 / -59.9 / -84.3 / -165.4 |
| fs_rlow | crossing | 1.95, -40 | +27.0 | +37.0 | -5.0 | +10.0 | -14.8 | 3 | 9.3 | 17.3 | 3, 9.3 | 144 | 9.6 | +220.4 / +95.0 / +64.1 / -39.1 |

## The mixer against the kit's corner files

The sign-off's drift bench at the five corners (`signoff sim signoff/chebbiref.toml drift --corner tt,ss,ff,sf,fs --samples 0 -j 3`, same tree, the corner's own header: its cap file, corners/CORNER.spice and rescap) against the set's corner point (the same process and passives mixed into tt's header, at the same supply and temperature):

| corner | code: kit, mixed | drift at that code: kit, mixed | code 2: kit, mixed | deciding margin (mV): kit, mixed |
|---|---|---|---|---|
| tt | 2, 2 | 8.21, 8.21 | 8.21, 8.21 | -9.51, -9.51 |
| ss | 3, 3 | 14.37, 14.37 | 23.95, 23.95 | +27.94, +27.94 |
| ff | 1, 1 | 9.61, 9.61 | 26.05, 26.05 | -9.91, -9.91 |
| sf | 1, 1 | 17.07, 17.07 | 36.89, 36.89 | -47.50, -47.50 |
| fs | 3, 3 | 17.21, 17.21 | 27.57, 27.57 | -47.19, -47.19 |

Full figures: `new.csv`, `new_sweep.csv`.
