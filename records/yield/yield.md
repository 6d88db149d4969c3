# Yield from the Python model

Made by `make yield` (records/yield/yield.py; its docstring says how). Every figure here comes from
the model (model/refmodel.py) with parameters fitted from the model bench's block simulations at the
five corners (`signoff sim signoff/chebbiref.toml model --corner tt,ss,ff,sf,fs --samples 0 -j 3 --out
build/yield/blocks`, this tree; the core's devices as kit devices, the ladder and output mirror as
their schematics), a mismatch block simulation (64 kit instances of each kind, the kit's mismatch on,
seed 1) and the sensor's margins from records/sensorsweep (schematic). Seed of the samples: 20261225.

## Inputs

- nfet threshold shift of each corner against tt, from the unit's fitted threshold at 27 C (mV): sf -26.4, ff -14.4, tt +0.0, ss +14.5, fs +26.1
- process draws: dVn sigma 8.79 mV (a third of fs's shift), resistor sheet sigma 4.02 % (a third of ss's res-high unit against tt's); on the tt parameter set
- mismatch sigmas from the block simulation (threshold, mV; pfet unit: ln I at -40/27/85 C; resistor unit: %):
  - tt: unit (W=40 nf=2 L=4) 0.29, stack (W=10 nf=2 L=2) 0.92, MX (W=2 L=4) 1.36, MT (W=10 nf=2 L=4) 0.53; pfet unit 1.36 %/1.11 %/0.97 %; resistor 0.283 %
  - ss: unit (W=40 nf=2 L=4) 0.29, stack (W=10 nf=2 L=2) 0.92, MX (W=2 L=4) 1.36, MT (W=10 nf=2 L=4) 0.53; pfet unit 1.36 %/1.11 %/0.97 %; resistor 0.283 %
- sensor: VS mismatch sigma 2.62 mV (sensorsweep, 40 samples at ss); margins at 27 C interpolated over dVn through the five corners (sensorsweep's ss and ff rows carry res high/low)

## Results

- samples: 10000; the model solved 10000 (0 failed to solve: counted as misses)
- **yield** (code within one step of the corner's code and drift at most 250 ppm/C): 10000 of 10000 = 100.00 %
- codes more than one step from the corner's code: 0
- drift at the latched code, ppm/C: median 26.8, 90 % 63.2, 99 % 100.8, largest 178.6
- drift after calibration against the drift at code 2, over the 4226 samples that latch another code: ratio median 1.123, 10 % 0.327, 90 % 2.870; calibration better than code 2 in 2052 of them

| latched code | samples | drift at that code: median, 95 %, largest (ppm/C) | drift at code 2: median, 95 %, largest |
|---|---|---|---|
| 0 | 146 | 44.9, 100.5, 173.2 | 31.3, 84.9, 116.8 |
| 1 | 2148 | 28.1, 76.6, 166.6 | 26.5, 78.0, 158.3 |
| 2 | 5774 | 26.1, 72.6, 145.0 | 26.1, 72.6, 145.0 |
| 3 | 1902 | 26.0, 76.2, 132.1 | 27.0, 76.4, 126.4 |
| 4 | 30 | 78.5, 137.2, 178.6 | 33.4, 70.3, 71.2 |

- untrimmed output current at 25 C (reported, not bound), uA: mean 4.042, sigma 0.183 (4.54 %), 0.1 % 3.529, 99.9 % 4.683

## The model against the transistors at the corners

The model bench's figures in the same run (build/yield/blocks; transistors: the held whole circuit
with the extracted core at the code it latched):

| corner | code | err_pct | drift, model | drift, transistors | model - transistors (band) | share of the band | IOUT at 25 C, model | transistors (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 0.06 | 8.3 | 9.3 | -1.0 (+-5.0) | 0.19 | 4.034 | 4.036 |
| ss | 3 | 0.06 | 9.7 | 11.2 | -1.5 (+-5.0) | 0.31 | 3.602 | 3.604 |
| ff | 1 | 0.09 | 9.2 | 10.4 | -1.2 (+-5.0) | 0.24 | 4.656 | 4.659 |
| sf | 0 | 0.05 | 26.6 | 26.9 | -0.3 (+-8.1) | 0.04 | 3.989 | 3.991 |
| fs | 4 | 0.05 | 80.0 | 85.0 | -5.0 (+-25.5) | 0.20 | 4.005 | 4.006 |

Reading: the model holds the transistors' current within 0.09 % at every corner. Its drift lies within 5 ppm/C or 30 % (the larger) of the transistors' at tt, ss, ff, sf, fs and outside it at no corner; the largest difference is 0.31 of the band (ss). The drift figures above are the model's; they follow the transistors' to within that band. Its mismatch spread at ss is compared with the transistors' 40 samples in the last section.

## Code table over the nfet threshold shift (nominal sensor, 27 C margins)

| dVn (mV) | -40 | -36 | -32 | -28 | -24 | -20 | -16 | -12 | -8 | -4 | +0 | +4 | +8 | +12 | +16 | +20 | +24 | +28 | +32 | +36 | +40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 2 | 2 | 2 | 3 | 3 | 3 | 3 | 4 | 4 | 4 | 4 | 4 |

Code boundaries (first shift at each new code): 1 from -18 mV, 2 from -6 mV, 3 from +8 mV, 4 from +24 mV

## ss: the model's mismatch spread against the transistors

Model: 2000 samples of mismatch alone on ss's own parameter set (ss's block simulations, ss's mismatch sigmas), the sensor at ss's margins with a VS draw. Codes: 3: 2000. Nominal model drift at code 3: 9.5 ppm/C (transistors, extracted core, bench drift: 11.2).

| | min | 5 % | median | 95 % | max | standard deviation |
|---|---|---|---|---|---|---|
| model, 2000 samples | 3.7 | 7.9 | 24.4 | 70.8 | 129.3 | 19.8 |
| model, first 40 samples | 5.5 | | 29.3 | | 97.2 | 23.8 |
| transistors, 40 seeds (extracted core, bench drift at ss) | 6.0 | | | | 64.9 | 16.3 |

![drift histograms](yield.png)
