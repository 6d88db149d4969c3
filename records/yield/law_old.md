# Yield of the calibration from the calibration law, design old

Made by records/yield/lawyield.py --tag old --samples 20000 --mismatch ss-record (`make yield TAG=old`) on tree 63bf0fc: every figure here comes from the law (model/law_old.json, fitted by `make processpoints TAG=old` from the whole circuit with the extracted core) and from the mismatch draws below. Seed of the samples 20261226.

## Inputs

- process sigmas (a third of the largest corner delta): nfet vth0 9.0 mV, pfet vth0 12.3 mV, nfet u0 1.67 %, pfet u0 3.33 %, sheet 4.6 %; drawn independently
- mismatch (ss-record): b* shift sigma 38.9 mV (the 20 seeds' b*, 99 to 256 mV, each fitted to its drifts at codes 3 and 4 through the law's V), VS error sigma 2.19 mV (VS - TH4), correlation -0.18: records/mismatch (schematic, ss, seeds 1..20)
- V: slopes 0.452 and 0.647 ppm/C per mV below and above b*

## Results

- samples: 20000
- calibrated drift (ppm/C): median 23.9, 90 % 50.3, 99 % 95.6
- code 2's drift: median 22.3, 90 % 44.2
- the best code's drift: median 13.4, 90 % 22.8
- calibrated over code 2, over the 14694 samples where code 2 drifts more than 15 ppm/C: median 1.00, 90 % 1.81
- calibrated over code 2, over all samples: median 1.00, 90 % 2.38
- process alone (the same draws, no mismatch): calibrated drift median 14.6, 90 % 27.7; code 2's median 13.7; the best code's median 12.3, 90 % 16.5
- codes latched: 0: 3.3 %, 1: 21.3 %, 2: 49.8 %, 3: 23.8 %, 4: 1.8 %
- the latched code is the best code in 37.5 % of the samples

## Budgets (reported, not gated)

| figure | value | budget | verdict |
|---|---|---|---|
| median calibrated drift | 23.91 ppm/C | at most 15 ppm/C | miss |
| 90 % calibrated drift | 50.28 ppm/C | at most 30 ppm/C | miss |
| median calibrated over code 2 (code 2 > 15 ppm/C) | 1.00 | at most 0.7 | miss |
