# chebbiref: datasheet

Self-calibrating 4 uA current reference for SKY130 (sky130A), 1.5 to 1.95 V, -40 to 85 C.

At start-up chebbiref senses its process corner from the nfet_01v8 threshold and moves the common
body of its core nfets (one isolated p-well in deep n-well) to one of five forward-bias taps, so that
the output current's temperature drift stays below 250 ppm/C at every corner. Calibration is the
only trim: there is no fuse, register or tester step. The technique follows "A Current Reference
Utilizing Body Bias to Improve Temperature Characteristic" (Zhang, Chen and Chen, Journal of
Chongqing Technology and Business University, Natural Science Edition, 2020; title in translation),
moved from a 130 nm SOI process to bulk SKY130.

**Where the figures come from.** Every figure names its run and its source: *extracted* (the core
simulated from the netlist extracted from its layout, the other analog blocks from their schematics,
all as kit transistors, the sequencer co-simulated as RTL behind kit standard cells), *schematic*
(every block from its schematic), *model* (the Python model in model/) or *flow* (the sequencer
through OpenROAD). "Sign-off run" means the benches of signoff/chebbiref.toml at its five corners on
the tree that carries this sheet: `signoff sim signoff/chebbiref.toml BENCH --corner tt,ss,ff,sf,fs
--samples 0` of each bench, and for the mismatch figures the drift bench at ss with its 40 fixed
seeds. These are the benches and rows that `signoff run` runs in CI; its run on a clean clone of the
same tree gave the same figures (README, Commands). The corners:

| corner | process | supply | temperature at which it calibrates | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.5 V | -40 C | high |
| ff | ff | 1.95 V | 85 C | low |
| sf | sf (fast nfet, slow pfet) | 1.5 V | 85 C | typical |
| fs | fs (slow nfet, fast pfet) | 1.95 V | -40 C | typical |

## Features

- 4.04 uA into 0.9 V at typical (3.8 to 4.2 uA specified; bench func, sign-off run, extracted);
  1.5 to 1.95 V; -40 to 85 C.
- Drift after calibration 9.3 to 85.0 ppm/C over the five corners (box method, -40 to 85 C; bench
  drift, sign-off run, extracted core), against 250 ppm/C specified.
- One-shot calibration at start-up from a 1 MHz clock: the code latches on clock edge 110 from the
  start of a 10 us supply ramp (bench startup, sign-off run, extracted); afterwards only the core, the ladder and the output mirror draw
  current.
- 11.7 uA from the supply after calibration at typical, with the 4 uA delivered (17 uA specified;
  bench func, sign-off run, extracted).
- Core drawn in 8727 um2 (one Magic Tcl script, `signoff run signoff/core.toml`); the sequencer is 25
  flops and a clock gate, 1245 um2 of sky130_fd_sc_hd cells (bench flow, routed).

## Pins

The IP is two parts joined on chip: the analog top `chebbiref_ana` (spice/chebbiref_ana.spice, its
leaf cells in cells/) and the sequencer `chebbiref_seq` (rtl/chebbiref_seq.sv, placed and routed with
sky130_fd_sc_hd). The user sees the pins in the first table; the second lists the nets between the
two parts.

| pin | dir | what |
|---|---|---|
| VDD | supply | 1.5 to 1.95 V; the deep n-well of the core sits on it |
| VSS | ground | |
| IOUT | out | the reference current, sourced into a node at 0.6 to 1.2 V (0.9 V nominal) |
| CLK | in | 1 MHz clock for the calibration; the sequencer gates it off inside after READY, and it may stop |
| RST_N | in | asynchronous, active low; **held low until VDD has reached 1.5 V**; each release calibrates once |
| READY | out | high once the code is latched and the sensor is off |
| CODE[2:0] | out | the latched code 0..4 (2 in reset) |

| net | from, to | what |
|---|---|---|
| EN | sequencer to sensor and comparators | high powers them (reset and sensing) |
| SEL[4:0] | sequencer to core | one-hot: SELk joins tap Tk to the core's body VBODY |
| CMP[3:0] | comparators to sequencer | thermometer word, CMP0 the lowest threshold, asynchronous to CLK |

## Modes and start-up

| mode | when | SEL | EN | READY | what draws current |
|---|---|---|---|---|---|
| reset | RST_N low, or RST_N released but no clock edge yet | T2 (code 2) | 1 | 0 | all blocks; the output is the code-2 current |
| sensing | 96 clock cycles after the reset synchroniser releases | T2 | 1 | 0 | all blocks |
| latch | one clock edge: code = number of ones in the synchronised CMP word | one-hot(code) | 0 | 1 | |
| run | after READY | held | 0 | 1 | core, ladder, output mirror; the sequencer stops its own clock (one latch-based clock gate, all 25 flops behind it) |

Timing: READY rises on the 98th rising CLK edge after RST_N rises (two edges release the reset
synchroniser, then 96 of settling, the last of which latches). With a 10 us ramp and RST_N released
at 12 us, READY rises on edge 110 from the start of the ramp at every corner, and the output current
stays within 0.056 % of its final operating point from cycle 200 on (row startup_settle, worst of
-40 and 85 C over the corners; limit 2 %). A part that never sees a clock edge stays at code 2 and
delivers the code-2 current (row noclock_iout: within 0.04 % of the held code-2 operating point).
A new low pulse on RST_N calibrates again; during it the output sits at the code-2 current.

## Calibration: codes and comparator margins

The corner signal is the nfet_01v8 threshold at the core pair's geometry and current density
(see Departures). The sensor's VS is compared with four thresholds TH1..TH4 of the ladder; the code
is the number of comparators whose VS lies above their threshold, so one wrong comparator moves the
code at most one step. Code k joins tap Tk to the body.

| code | tap at 27 C (forward bias) | corner that selects it | VS - THk at 27 C, mV: TH1 / TH2 / TH3 / TH4 | deciding margins, mV (steps) |
|---|---|---|---|---|
| 0 | T0, 0 mV | sf | -16.6 / -45.2 / -78.0 / -112.1 | 16.6 below TH1 (0.52) |
| 1 | T1, 77.5 mV | ff | +11.6 / -18.6 / -53.2 / -89.3 | 11.6 above TH1 (0.34), 18.6 below TH2 (0.55) |
| 2 | T2, 115.3 mV | tt | +45.6 / +15.8 / -18.3 / -53.8 | 15.8 above TH2 (0.48), 18.3 below TH3 (0.55) |
| 3 | T3, 152.5 mV | ss | +80.1 / +51.0 / +17.6 / -17.2 | 17.6 above TH3 (0.54), 17.2 below TH4 (0.53) |
| 4 | T4, 295.1 mV | fs | +107.8 / +77.2 / +42.0 / +5.4 | 5.4 above TH4 (0.16) |

Source: `make sensorsweep` (records/sensorsweep/sensorsweep.md), schematic, each corner at its own
supply, 27 C; one step is the mean threshold spacing at that corner (31 to 36 mV). The smallest
margin is fs against TH4: 3.8 mV at -40 C. From -40 to 85 C the deciding margins move at most 0.19
step. At ss with 40 fixed-seed mismatch samples the margins' sigma is 2.36 to 2.62 mV and all 40
samples decide code 3 (same record). The sign-off run's drift bench prints the margin nearest a
decision at each corner's own calibration temperature in the whole circuit (vs_margin_mv, extracted):
tt +15.9, ss -15.4 (under TH4), ff +13.5, sf -17.7, fs +3.7 mV (above TH4).
The taps were placed by `make tapsweep` (records/tapsweep/tapsweep.md, schematic) on the optima of
ff, tt and ss; T0 and T4 are the ends that the specification names (0 and 0.3 V).

![Drift against the body tap at each corner](../records/tapsweep/tapsweep.png)

*Tap sweep: drift against a continuous body tap at each corner, with the taps T0..T4 marked
(`make tapsweep`, schematic, whole held circuit).*

## Electrical characteristics

Output into 0.9 V through 1 kOhm and 2 pF. Columns: the five corners of the sign-off run; figures
extracted unless marked.

| parameter | tt | ss | ff | sf | fs | limit | run |
|---|---|---|---|---|---|---|---|
| latched code | 2 | 3 | 1 | 0 | 4 | table: 2 3 1 0 4 | drift |
| output current after calibration, uA (untrimmed, at the corner's supply and temperature, end of a 300 us start-up) | 4.036 | 3.598 | 4.662 | 3.984 | 3.979 | 3.8..4.2 at tt | func |
| output current at 25 C at the latched code, uA | 4.036 | 3.604 | 4.659 | 3.991 | 4.006 | reported | drift |
| drift after calibration, ppm/C (box, -40..85 C) | 9.29 | 11.22 | 10.40 | 26.91 | 84.98 | <= 250 | drift |
| drift with the code forced to 2, ppm/C | 9.29 | 19.98 | 23.17 | 42.67 | 28.08 | reported | drift |
| calibrated / code-2 drift | 1 | 0.562 | 0.449 | 0.631 | 3.03 | <= 0.7 at ss, ff | drift |
| line sensitivity, 1.5..1.95 V at 27 C, %/V | 0.59 | 0.55 | 0.67 | 0.89 | 0.25 | <= 8 | line |
| supply current after calibration (run), uA | 11.74 | 10.56 | 13.39 | 11.33 | 11.82 | <= 17 at tt | func |
| supply current while sensing (reset and sensing, EN high), uA | 13.36 | 12.33 | 14.89 | 12.32 | 14.49 | reported | func |
| output current change, IOUT 0.6..1.2 V, code 2, % | 0.004 | 0.045 | 0.004 | 0.307 | 0.003 | <= 1 | outmirror |
| output resistance, 0.6 V over the current's change between 0.6 and 1.2 V, GOhm | 3.6 | 0.37 | 3.7 | 0.050 | 4.4 | reported | outmirror |
| output noise 10 Hz..100 kHz, % rms of IOUT (.noise estimate) | 0.036 | 0.037 | 0.037 | 0.038 | 0.037 | <= 0.2 (stretch) | noise |
| latch, clock cycle from the start of the supply ramp | 110 | 110 | 110 | 110 | 110 | <= 200 | startup |
| settling from cycle 200, % of final | 0.054 | 0.052 | 0.056 | 0.046 | 0.005 | <= 2 | startup |
| body loop phase margin, codes 0..4, -40 and 85 C, deg (180: loop gain below unity) | 180 | 180 | 180 | 180 | 180 | >= 45 | loop |
| body loop gain margin, worst code and temperature, dB | 13.2 | 13.6 | 13.0 | 13.2 | 13.4 | reported | loop |

Supply current: the func bench's supply includes the analog top and the kit buffer cells at the
sequencer's boundary, not the sequencer's flops, which run as RTL. The sequencer's own dynamic
current (below, from the gate-level run's activity) adds 0.94 uA at most while sensing and 0.015 uA
in run mode, where its clock is gated off.

Noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is the small-signal .noise of the held circuit at its calibrated operating
point (EN low, SEL at the corner's code), integrated from 10 Hz to 100 kHz.

![Output current against temperature at each corner](iout_vs_temp.png)

*Output current against temperature, calibrated (solid) and with the code forced to 2 (dashed), and
each curve about its own mean: the drift bench's .dc sweeps of the held circuit, sign-off run,
extracted core (`python3 docs/plot_drift.py build/signoff/chebbiref/spec docs/iout_vs_temp.png`).*

What the body bias buys: at ss and ff the calibrated drift is 0.56 (ss, 11.2 against 20.0 ppm/C) and 0.45 (ff, 10.4 against 23.2 ppm/C) of the drift at code 2. At sf
the latched code 0 drifts 26.9 ppm/C against 42.7 at code 2 (0.63). At fs the latched code 4 (the 0.3 V end tap that the
specification names) drifts more than code 2 would (85.0 against 28.1 ppm/C); the tap sweep puts fs's optimum
near 185 mV, between T3 and T4, and the code table gives fs the end tap; the drift row (250 ppm/C)
holds there, and no row bounds the ratio at fs.

## Absolute current: untrimmed spread (reported, not bound)

Over the corners (each at its own supply and calibration temperature, sign-off run, extracted):
3.598 uA (ss) to 4.662 uA (ff) against 4.036 uA at tt, -10.9 % to +15.5 % (func, end of the start-up run).
Over mismatch at ss, 1.5 V (the mismatch row's 40 fixed-seed samples, drift bench, current at 25 C,
extracted): 3.512 to 3.690 uA over the 40 samples, mean 3.603 uA, standard deviation 0.042 uA (1.2 %); all 40 latch code 3 and drift 6.0 to 64.9 ppm/C (standard deviation 16.3).
From the model over process and mismatch (`make yield`, model): mean 4.042 uA, standard deviation 4.54 %, 3.529 to 4.683 uA between the 0.1 % and 99.9 % points, over 10,000 samples (records/yield/yield.md).

## Yield estimate

From the model (`make yield`, records/yield/yield.md; model figures): 10,000 samples of process
(nfet threshold shift, sigma 8.8 mV, a third of fs's shift; resistor sheet, sigma 4.0 %, a third of
ss's) and mismatch (sigmas from the model bench's mismatch block simulation of the kit's devices),
the sensor's margins from the sensor sweep with its 2.62 mV mismatch sigma.

| figure | value |
|---|---|
| share within one step of the corner's code and at most 250 ppm/C | 10,000 of 10,000 (100 %) |
| codes more than one step from the corner's code | 0 |
| drift at the latched code: median, 90 %, 99 %, largest (ppm/C) | 26.8, 63.2, 100.8, 178.6 |
| code table over the nfet threshold shift against tt | code 0 below -18 mV, 1 from -18, 2 from -6, 3 from +8, 4 from +24 mV |

How far the model can be trusted here: at the five corners its output current lies within 0.09 %
of the transistors' over -40 to 85 C (row model), and its drift within 5 ppm/C or 30 % of theirs
(model / transistors: tt 8.3 / 9.3, ss 9.7 / 11.2, ff 9.2 / 10.4, sf 26.6 / 26.9, fs 80.0 / 85.0
ppm/C). At ss its mismatch spread (2000 samples: standard deviation 19.8 ppm/C, median 24.4) is a
little wider than the transistors' 40 seeds (16.3, median 24.7, largest 64.9). Its process draws move
only the nfet threshold and the resistor sheet, on tt's parameter set; the drift after calibration
against code 2 over such draws (median ratio 1.12 over the samples that latch another code) is
therefore not the corners' figure, which the transistors give in the table above.

![Yield: drift histograms](../records/yield/yield.png)

*Drift at the latched code over the 10,000 samples (left) and over 2000 mismatch samples at ss
(right): model (`make yield`).*

## The sequencer

`chebbiref_seq` (rtl/chebbiref_seq.sv) through the kit's stock OpenROAD flow with sky130_fd_sc_hd
(flow/, bench flow of the sign-off run; flow figures, the routed design with the flow's extracted
parasitics):

| figure | value |
|---|---|
| cells | 25 flops and one integrated clock gate (sky130_fd_sc_hd__dlclkp_1), 1245 um2 of placed cells (fill not counted) in a 3103 um2 core, die 3810 um2 |
| routing | 0 DRC violations and unrouted nets after detailed routing |
| worst setup slack, 1 MHz clock, 5 % derate | 4.99 ns at ss -40 C 1.44 V (the 20 ns bound from RST_N to READY; clocked paths have about 985 ns) |
| worst hold slack, 5 % derate | 0.155 ns at ff -40 C 1.95 V (the reset synchroniser's flop-to-flop path) |
| routed netlist in the sequencer's Icarus bench (kit functional cell models) | 0 failures, 16 of 16 codes, the no-clock reset included (the SETTLE = 3 instance and checks of inner flops by name run on the RTL only) |
| current while sensing (whole, from the gate-level run's activity) | 0.94 uA at ff -40 C 1.95 V, 0.55 uA at ss -40 C 1.44 V |
| current in run mode, clock gated off (whole, from the gate-level run's activity) | 0.015 uA at ff -40 C 1.95 V, 0.011 uA at ss -40 C 1.44 V |

The slow Liberty corner (ss, 1.44 V, -40 C) lies below the part's 1.5 V supply; the kit has no
hot Liberty view for this library in the flow, so 85 C leakage is not covered. The run-mode figure
counts the clock gate's own clock pin and leakage; the clock port's net is driven from outside.

## Area

| block | area | source |
|---|---|---|
| core (with its five body switches) | 8727 um2 (101.77 x 85.75 um) | layout/core.tcl, `make layout` (drawn) |
| sequencer | 1245 um2 of cells; die 3810 um2 (61.7 um square at 30 % target utilisation) | bench flow (routed) |
| ladder, sensor, four comparators, output mirror | not drawn | their schematics only |

## Schematics

Each leaf cell as drawn in xschem (`make schematic-png`; the netlists that every run simulates are
written from these files).

![core](schematics/core.png)
![ladder](schematics/ladder.png)
![sensor](schematics/sensor.png)
![comp](schematics/comp.png)
![outmirror](schematics/outmirror.png)

## Layout of the core

![The core's layout](core_layout.png)

`make layout-png` from build/layout/core.gds (`make layout`): resistors R1, R2, R3 interdigitated on
the left; on the right the pfet mirror, the deep n-well with the isolated p-well (VBODY) holding M1,
the eight M2 units, M4, MT and MX common-centroid with dummies, and the start-up and body switches at
the bottom. DRC clean (kit KLayout deck and Magic), LVS match (89 devices, 16 ports):
`signoff run signoff/core.toml` in CI on the same tree (README, Commands).

## Where the design departs from the specification's wording

- **The corner sensor (F1).** The specification describes a sensor "built on the subthreshold
  threshold difference between nfet_01v8_lvt and nfet_01v8". In this kit the two thresholds shift
  almost together at every corner (+15/+19 mV at ss, -15/-19 at ff, -27/-27 at sf, +27/+27 at fs), so
  their difference carries 0.5 to 8 mV of corner signal, under its own mismatch. The sensor takes the
  nfet threshold's shift itself as the signal: VS = I Rs + VGS(MD1) + VGS(MD2) - VBE(Q1), two
  nfet_01v8_lvt diodes (whose shift follows nfet_01v8's, both adding) and a kit npn whose VBE cancels
  their temperature slope, on a copy of the core's current. The process-stable side is the ladder's
  thresholds, I x R of the same current, so that VS and the thresholds follow the same resistor and
  current (F2). Neighbouring corners lie 19 to 34 mV apart at the deciding
  comparator, at their worst temperature (records/sensorsweep, schematic).
- **The core.** Beside the cross-coupled pair M1/M2 with R1/R2, the core carries an exponential
  share (MX in the same well, gate on I x R3) and a CTAT trim (MT): with res_high_po's tc2 the plain
  pair's drift was 90 % curvature, which a threshold shift, and so the body, could not move
  (docs/review.md, R1). The share's size follows the well's threshold, so the body tap sets it.
- **Taps.** The taps between the ends are not evenly spaced: 0, 77.5, 115.3, 152.5 and 295.1 mV at
  27 C, placed on the corners' optima (F3).
- **Not drawn:** only the core is laid out, as the specification asks; the ladder, sensor,
  comparators and output mirror are simulated from their schematics with estimated wire loads.

## Open items

signoff/pending lists what is not met, each with its reason. Every row of the specification is met;
three design misses of the project's own stay listed there:

- at the passives crossings (ss with low resistors, ff with high ones; `make crossings`, schematic)
  the calibration picks a tap one to two codes from the best one; the drift row still holds (at most
  72.0 ppm/C over the crossings);
- the sensor's margins move up to 0.27 step from -40 to 85 C over all four thresholds (0.19 over the
  deciding ones), against a quarter step asked by the design review (F2);
- a comparator driven high by the start-up overshoot of VS recovers slowly (about 7 mV/us at 2 mV of
  overdrive at ss, -40 C), so at ss it decides as if its threshold were about 4 mV lower.
