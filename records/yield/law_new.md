# Yield of the calibration from the calibration law, design new

Made by records/yield/lawyield.py --tag new --samples 20000 --mismatch samples (`make yield TAG=new`) on tree 80d4b4d: every figure here comes from the law (model/law_new.json, fitted by `make processpoints TAG=new` from the whole circuit with the extracted core) and from the mismatch draws below. Seed of the samples 20261226.

## Inputs

- process sigmas (a third of the largest corner delta): nfet vth0 9.0 mV, pfet vth0 12.3 mV, nfet u0 1.67 %, pfet u0 3.33 %, sheet 4.6 %; drawn independently
- mismatch (samples): b* shift mean -1.4 mV, sigma 26.4 mV (-77 to +52 mV), VS error (the four margins' mean) mean +0.43 mV, sigma 1.72 mV, correlation +0.10: 60 samples (records/processpoints/new_mismatch.csv: fs27, ss27, tt at 1.8 V, 27 C, signoff's seeds 1..20, the kit's mismatch, whole circuit with the extracted core; each sample's b* from its own fine tap sweep) against each point's nominal
- V: slopes 0.530 and 0.739 ppm/C per mV below and above b*

## Results

- samples: 20000
- calibrated drift (ppm/C): median 18.9, 90 % 36.9, 99 % 55.9
- code 2's drift: median 19.3, 90 % 37.3
- the best code's drift: median 11.7, 90 % 23.5
- calibrated over code 2, over the 13298 samples where code 2 drifts more than 15 ppm/C: median 1.00, 90 % 1.55
- calibrated over code 2, over all samples: median 1.00, 90 % 2.03
- process alone (the same draws, no mismatch): calibrated drift median 11.4, 90 % 18.1; code 2's median 13.3; the best code's median 10.3, 90 % 13.7
- codes latched: 0: 0.0 %, 1: 14.6 %, 2: 36.8 %, 3: 48.5 %, 4: 0.0 %
- the latched code is the best code in 46.0 % of the samples

## Budgets (reported, not gated)

| figure | value | budget | verdict |
|---|---|---|---|
| median calibrated drift | 18.86 ppm/C | at most 15 ppm/C | miss |
| 90 % calibrated drift | 36.93 ppm/C | at most 30 ppm/C | miss |
| median calibrated over code 2 (code 2 > 15 ppm/C) | 1.00 | at most 0.7 | miss |
