# Tap sweep of the core (schematic)

Made by `records/tapsweep/tapsweep.py` (`make tapsweep`) from the schematic: `build/cells/core.spice`, netlisted from `cells/core.sch`; ngspice, one thread a run, models and supplies of each corner from `records/kitcorner.py` (tt 1.8 V, ss 1.5 V res/cap high, ff 1.95 V res/cap low, sf 1.5 V, fs 1.95 V).

## How it was run

- The core alone, SEL2 tied to VDD and SEL0, SEL1, SEL3, SEL4 to VSS; its body is fed through its own switch T2 from a bench source behind 20 kOhm; T0, T1, T3, T4 at 0 V.
- Forward bias 0 to 300 mV at the bench source in 25 mV steps; for each, a `.dc temp -40 85 5` sweep and a `.dc temp 27 27 1` point.
- Drift: box method (`model/drift.py`, box_drift_ppm) of the current of one PG unit (pfet_01v8 W=10 L=2, source and bulk at VDD, gate PG) into 0.9 V.
- ibody85_na: current that the bench source delivers to the body net at 85 C (forward junctions in the well, the p-well/DNW diode, switch leakage).

## Best bias per corner

| corner | best fbb (mV) | drift there (ppm/C) | drift at 0 mV | drift at 300 mV | i27 at best (uA) | body current at 85 C, 300 mV (nA) |
|---|---|---|---|---|---|---|
| sf | 0 | 61 | 61 | 134 | 0.972 | 45.59 |
| ff | 50 | 45 | 46 | 90 | 1.154 | 43.70 |
| tt | 0 | 52 | 52 | 108 | 1.009 | 43.52 |
| ss | 0 | 53 | 53 | 124 | 0.898 | 43.28 |
| fs | 0 | 43 | 43 | 90 | 1.043 | 41.89 |

Ordered by the bias they want (ties in the expected order): sf, tt, ss, fs, ff. Expected (nfet threshold order, the sensor's): sf, ff, tt, ss, fs.

## Taps and codes

Tap voltages: T0 = 0 mV, **T1 = 25 mV, T2 = 50 mV, T3 = 75 mV**, T4 = 300 mV.

Chosen by an exhaustive search over T1 < T2 < T3 on the 25 mV grid and the codes of ss, ff, sf, fs (tt keeps code 2), minimising the largest drift at a corner's own code plus a fifth of the largest drift at a neighbouring code, plus 20 ppm/C for each corner whose code leaves the expected table (the sensor orders corners by nfet threshold).

| corner | code | expected | drift code-1 | drift own code | drift code+1 | own <= 150 | neighbours <= 250 |
|---|---|---|---|---|---|---|---|
| sf | 0 | 0 | - | 61 | 62 | yes | yes |
| ff | 1 | 1 | 46 | 47 | 45 | yes | yes |
| tt | 2 | 2 | 53 | 54 | 56 | yes | yes |
| ss | 3 | 3 | 56 | 58 | 124 | yes | yes |
| fs | 4 | 4 | 46 | 90 | - | yes | yes |

The code table is the expected one.

## Observations

- Forward bias from 0 to 250 mV moves the drift by 15 to 31 ppm/C at a corner; the rest of each corner's drift is the curvature of the core's current (PTAT part through R2 against the CTAT part through R1), which bias does not remove.
- At 300 mV the forward-biased n+ junctions in the well draw 42 to 46 nA at 85 C (column ibody85_na), mostly through the n+ at VSS (M1, M4, M3B). The part through the M2 sources (node S) adds to R2's current at the hot end only and raises every corner's drift at 300 mV (T4); the M2 units carry S on their inner diffusion (nf=2), half the n+ of the outer pair.
- Largest drift at the best bias: sf (61 ppm/C) and ss (53 ppm/C). The cascodes under PG (MC1, MC4, MC2) hold the ratio devices' drains off the supply, so the 1.5 V corners no longer lose current at the cold end; what remains is curvature, which the body bias barely moves.
- The well diode is instantiated with rs_int=0 (see cells/core_sch.py): with the kit's default series resistance the operating point behind a tap resistance was ill-conditioned and differed between ngspice's solvers.

## Junction areas used (from the netlist)

Every MOS has ad/as/pd/ps from W and nf (0.29 um diffusion length). Devices in the isolated p-well (body VBODY) and the well diode:

| device | drain/anode | source/cathode | W (um) | L (um) | ad (um2) | as (um2) |
|---|---|---|---|---|---|---|
| XM3A | C | MID | 10 | 2 | 2.90 | 2.90 |
| XM3B | MID | VSS | 10 | 2 | 2.90 | 2.90 |
| XM1 | VSS | D1 | 40 | 4 | 5.80 | 11.60 |
| XMC1 | A | D1 | 10 | 1 | 2.90 | 2.90 |
| XM2_0 | S | D2 | 40 | 4 | 5.80 | 11.60 |
| XMC2_0 | PG | D2 | 10 | 1 | 2.90 | 2.90 |
| XM2_1 | S | D2 | 40 | 4 | 5.80 | 11.60 |
| XMC2_1 | PG | D2 | 10 | 1 | 2.90 | 2.90 |
| XM2_2 | S | D2 | 40 | 4 | 5.80 | 11.60 |
| XMC2_2 | PG | D2 | 10 | 1 | 2.90 | 2.90 |
| XM2_3 | S | D2 | 40 | 4 | 5.80 | 11.60 |
| XMC2_3 | PG | D2 | 10 | 1 | 2.90 | 2.90 |
| XM2_4 | S | D2 | 40 | 4 | 5.80 | 11.60 |
| XMC2_4 | PG | D2 | 10 | 1 | 2.90 | 2.90 |
| XM2_5 | S | D2 | 40 | 4 | 5.80 | 11.60 |
| XMC2_5 | PG | D2 | 10 | 1 | 2.90 | 2.90 |
| XM2_6 | S | D2 | 40 | 4 | 5.80 | 11.60 |
| XMC2_6 | PG | D2 | 10 | 1 | 2.90 | 2.90 |
| XM2_7 | S | D2 | 40 | 4 | 5.80 | 11.60 |
| XMC2_7 | PG | D2 | 10 | 1 | 2.90 | 2.90 |
| XM4 | VSS | D4 | 40 | 4 | 5.80 | 11.60 |
| XMC4 | PG | D4 | 10 | 1 | 2.90 | 2.90 |
| XDPW (pw2nd_05v5, p-well/DNW) | VBODY | VDD | - | - | area 2500 | perim 200 um |

Figures: schematic, `records/tapsweep/tapsweep.py`, each at its corner as listed above; full table in `tapsweep.csv`, curves in `tapsweep.png`.
