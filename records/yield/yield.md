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
  - tt: unit (W=40 nf=2 L=4) 0.29, stack (W=10 nf=2 L=2) 0.92, MX (W=2 L=4) 1.36, MT (W=10 nf=2 L=4) 0.57; pfet unit 0.70 %/0.57 %/0.50 %; resistor 0.267 %
  - ss: unit (W=40 nf=2 L=4) 0.29, stack (W=10 nf=2 L=2) 0.92, MX (W=2 L=4) 1.36, MT (W=10 nf=2 L=4) 0.57; pfet unit 0.70 %/0.57 %/0.50 %; resistor 0.267 %
- sensor: VS mismatch sigma 3.54 mV (sensorsweep, 40 samples at ss); margins at 27 C interpolated over dVn through the five corners (sensorsweep's ss and ff rows carry res high/low)

## Results

- samples: 10000; the model solved 10000 (0 failed to solve: counted as misses)
- **yield** (code within one step of the corner's code and drift at most 250 ppm/C): 10000 of 10000 = 100.00 %
- codes more than one step from the corner's code: 0
- drift at the latched code, ppm/C: median 17.6, 90 % 41.1, 99 % 64.4, largest 120.7
- drift after calibration against the drift at code 2, over the 4969 samples that latch another code: ratio median 0.725, 10 % 0.344, 90 % 2.606; calibration better than code 2 in 2768 of them

| latched code | samples | drift at that code: median, 95 %, largest (ppm/C) | drift at code 2: median, 95 %, largest |
|---|---|---|---|
| 1 | 1780 | 19.6, 53.3, 120.7 | 19.9, 53.7, 99.4 |
| 2 | 5031 | 17.1, 48.9, 85.1 | 17.1, 48.9, 85.1 |
| 3 | 3189 | 17.2, 46.4, 86.9 | 19.4, 52.4, 95.6 |

- untrimmed output current at 25 C (reported, not bound), uA: mean 4.026, sigma 0.180 (4.47 %), 0.1 % 3.528, 99.9 % 4.642

## The model against the transistors at the corners

The model bench's figures in the same run (build/yield/blocks; transistors: the held whole circuit
with the extracted core at the code it latched):

| corner | code | err_pct | drift, model | drift, transistors | model - transistors (band) | share of the band | IOUT at 25 C, model | transistors (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 0.05 | 7.3 | 8.2 | -0.9 (+-5.0) | 0.19 | 4.021 | 4.022 |
| ss | 3 | 0.04 | 13.7 | 14.4 | -0.6 (+-5.0) | 0.13 | 3.607 | 3.609 |
| ff | 1 | 0.07 | 7.2 | 7.9 | -0.7 (+-5.0) | 0.14 | 4.635 | 4.637 |
| sf | 1 | 0.04 | 12.4 | 12.2 | +0.1 (+-5.0) | 0.02 | 3.919 | 3.920 |
| fs | 3 | 0.06 | 16.0 | 17.2 | -1.2 (+-5.2) | 0.24 | 4.127 | 4.129 |

Reading: the model holds the transistors' current within 0.07 % at every corner. Its drift lies within 5 ppm/C or 30 % (the larger) of the transistors' at tt, ss, ff, sf, fs and outside it at no corner; the largest difference is 0.24 of the band (fs). The drift figures above are the model's; they follow the transistors' to within that band. Its mismatch spread at ss is compared with the transistors' 40 samples in the last section.

## Code table over the nfet threshold shift (nominal sensor, 27 C margins)

| dVn (mV) | -40 | -36 | -32 | -28 | -24 | -20 | -16 | -12 | -8 | -4 | +0 | +4 | +8 | +12 | +16 | +20 | +24 | +28 | +32 | +36 | +40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 2 | 2 | 2 | 2 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 4 |

Code boundaries (first shift at each new code): 2 from -8 mV, 3 from +6 mV, 4 from +40 mV

## ss: the model's mismatch spread against the transistors

Model: 2000 samples of mismatch alone on ss's own parameter set (ss's block simulations, ss's mismatch sigmas), the sensor at ss's margins with a VS draw. Codes: 3: 2000. Nominal model drift at code 3: 13.7 ppm/C (transistors, extracted core, bench drift: 14.4).

| | min | 5 % | median | 95 % | max | standard deviation |
|---|---|---|---|---|---|---|
| model, 2000 samples | 3.9 | 8.8 | 19.3 | 47.5 | 79.2 | 12.2 |
| model, first 40 samples | 8.3 | | 23.3 | | 53.6 | 12.2 |
| transistors, 40 seeds (extracted core, bench drift at ss) | 8.1 | | 19.5 | | 62.2 | 12.3 |

![drift histograms](yield.png)
