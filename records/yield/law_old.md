# Yield of the calibration from the calibration law, design old

Made by records/yield/lawyield.py --tag old --samples 20000 --mismatch samples (`make yield TAG=old`) on tree 51a3de3: every figure here comes from the law (model/law_old.json, fitted by `make processpoints TAG=old` from the whole circuit with the extracted core) and from the mismatch draws below. Seed of the samples 20261226.

## Inputs

- process sigmas (a third of the largest corner delta): nfet vth0 9.0 mV, pfet vth0 12.3 mV, nfet u0 1.67 %, pfet u0 3.33 %, sheet 4.6 %; drawn independently
- mismatch (samples): b* shift mean -18.2 mV, sigma 47.4 mV (-94 to +70 mV), VS error (the four margins' mean) mean +0.07 mV, sigma 2.90 mV, correlation -0.04: 60 samples (records/processpoints/old_mismatch.csv: fs27, ss27, tt at 1.8 V, 27 C, signoff's seeds 1..20, the kit's mismatch, whole circuit with the extracted core; each sample's b* from its own fine tap sweep) against each point's nominal
- V: slopes 0.452 and 0.647 ppm/C per mV below and above b*

## Results

- samples: 20000
- calibrated drift (ppm/C): median 27.5, 90 % 61.2, 99 % 110.7
- code 2's drift: median 25.8, 90 % 56.6
- the best code's drift: median 13.8, 90 % 24.7
- calibrated over code 2, over the 15419 samples where code 2 drifts more than 15 ppm/C: median 1.00, 90 % 1.78
- calibrated over code 2, over all samples: median 1.00, 90 % 2.31
- process alone (the same draws, no mismatch): calibrated drift median 14.6, 90 % 27.7; code 2's median 13.7; the best code's median 12.3, 90 % 16.5
- codes latched: 0: 3.3 %, 1: 21.2 %, 2: 49.7 %, 3: 23.9 %, 4: 1.9 %
- the latched code is the best code in 32.7 % of the samples

## Budgets (reported, not gated)

| figure | value | budget | verdict |
|---|---|---|---|
| median calibrated drift | 27.53 ppm/C | at most 15 ppm/C | miss |
| 90 % calibrated drift | 61.16 ppm/C | at most 30 ppm/C | miss |
| median calibrated over code 2 (code 2 > 15 ppm/C) | 1.00 | at most 0.7 | miss |
