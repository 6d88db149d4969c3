# chebbiref: datasheet

Self-calibrating 4 uA current reference for SKY130 (sky130A), 1.5 to 1.95 V, -40 to 85 C.

At start-up chebbiref senses its process from the nfet_01v8 and pfet_01v8 thresholds and moves the common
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
seeds. These are the benches and rows that `signoff run` runs in CI; its run on a clean clone of
tree 58abffc gave the same figures, but for the supply current after calibration at tt: 12.14 uA
there (bench func, TEN high, the watch on) against 11.63 in this sheet, from an earlier run
(README, Commands). The corners:

| corner | process | supply | temperature at which it calibrates | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.5 V | -40 C | high |
| ff | ff | 1.95 V | 85 C | low |
| sf | sf (fast nfet, slow pfet) | 1.5 V | 85 C | typical |
| fs | fs (slow nfet, fast pfet) | 1.95 V | -40 C | typical |

## Features

- 4.02 uA into 0.9 V at typical (3.8 to 4.2 uA specified; bench func, sign-off run, extracted);
  1.5 to 1.95 V; -40 to 85 C.
- Drift after calibration 8.2 to 17.2 ppm/C over the five corners (box method, -40 to 85 C; bench
  drift, sign-off run, extracted core), against 250 ppm/C specified; within 25 ppm/C at all 41
  process points between and across the corners (records/processpoints, extracted core).
- One-shot calibration at start-up from a 1 MHz clock: the code latches on clock edge 110 from the
  start of a 10 us supply ramp (bench startup, sign-off run, extracted); afterwards the sensor and
  comparators are off, and the core, the ladder, the output mirror, the watch and (with TEN high)
  the timer draw current.
- 11.6 uA from the supply after calibration at typical, with the 4 uA delivered (17 uA specified;
  bench func, sign-off run, extracted).
- Timer output ITMR, about 250 nA into 0.2 to 1.2 V, on TEN (drift 37 to 81 ppm/C, 0.39 to 0.44 uA
  of supply with TEN high; bench timer, schematic timer, extracted core).
- Temperature watch, 0.12 to 0.19 uA: re-decides on a zone change (trips near 0 and 43 C, 4.4 and 5.4
  C of hysteresis) or on RECAL_N, on the held tap, the code moved only two or more steps away, the
  output held within 0.1 % (benches watch, recal, clkstop).
- Core drawn in 12251 um2 (one Magic Tcl script, `signoff run signoff/core.toml`); the sequencer is 25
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
| READY | out | high once the code is latched and the sensor is off; low during a re-decision |
| CODE[2:0] | out | the latched code 0..4 (2 in reset) |
| ITMR | out | the timer current, about IOUT / 16 (250 nA), sourced into a node at 0.2 to 1.2 V |
| TEN | in | high turns the timer output on; low: ITMR under 1 nA and the timer under 10 nA of supply |
| RECAL_N | in | asynchronous, active low: a fall asks for one full decision on the held tap if RECAL_N stays low over at least three rising CLK edges (four CLK periods low also cover a fall that races an edge); held low longer, still one decision. In run mode (the clock gated off) a shorter pulse, or one that ends while CLK is stopped before those edges, is lost: CLKREQ rises and falls again and no decision is made (while a sequence runs, one rising edge low is enough) |
| CLKREQ | out | high while the sequencer needs clock edges (after reset until the zone load; from a zone change or a fall of RECAL_N to the end of the re-decision); rises without a clock edge |

| net | from, to | what |
|---|---|---|
| EN | sequencer to sensor and comparators | high powers them (reset and sensing) |
| SEL[4:0] | sequencer to core | one-hot: SELk joins tap Tk to the core's body VBODY |
| CMP[3:0] | comparators to sequencer | thermometer word, CMP0 the lowest threshold, asynchronous to CLK |
| Z[1:0] | watch to sequencer | the zone: Z0 high above the cold trip, Z1 above the hot trip, asynchronous to CLK |
| HOLD | sequencer to gatehold | high during a re-decision: the output mirror's and timer's gate lines held on their own capacitance |

## Modes and start-up

| mode | when | SEL | EN | READY | what draws current |
|---|---|---|---|---|---|
| reset | RST_N low, or RST_N released but no clock edge yet | T2 (code 2) | 1 | 0 | all blocks; the output is the code-2 current |
| sensing | 96 clock cycles after the reset synchroniser releases | T2 | 1 | 0 | all blocks |
| latch | one clock edge: code = number of ones in the synchronised CMP word | one-hot(code) | 0 | 1 | |
| zone wait | 32 clock cycles after the latch; the last loads the watch's zone | held | 0 | 1 | core, ladder, output mirror, watch, timer (TEN high) |
| run | after the zone load | held | 0 | 1 | core, ladder, output mirror, watch, timer (TEN high); the sequencer gates its own clock (one latch-based clock gate; only TRIG's two-flop synchroniser runs on the free clock) |
| re-decision | a zone change or a fall of RECAL_N, through TRIG's synchroniser: the gate opens, the fifth edge starts it | held (moves at the latch only if the new decision lies two or more steps away; RECAL_N: always) | 1 from the sixth edge to the latch | 0 until the latch | all blocks; HOLD high from the start edge to the zone load (to the latch when the code moves) |

Timing: READY rises on the 98th rising CLK edge after RST_N rises (two edges release the reset
synchroniser, then 96 of settling, the last of which latches). With a 10 us ramp and RST_N released
at 12 us, READY rises on edge 110 from the start of the ramp at every corner, and the output current
stays within 0.056 % of its final operating point from cycle 200 on (row startup_settle, worst of
-40 and 85 C over the corners; limit 2 %). A part that never sees a clock edge stays at code 2 and
delivers the code-2 current (row noclock_iout: within 0.04 % of the held code-2 operating point).
A new low pulse on RST_N calibrates again; during it the output sits at the code-2 current.

Re-decision timing (rtl/chebbiref_seq.sv, header): a zone change or a fall of RECAL_N raises CLKREQ
at once, without a clock edge. With the clock running, edges e1 and e2 pass TRIG through its
synchroniser and the gate opens; e3 and e4 pass the zone (or RECAL_N) through its own synchroniser
behind the gate (RECAL_N must still be low at e3, or the fall is lost: Pins); e5 is the start edge
(READY falls, HOLD rises), e6 powers the sensor and comparators on the held tap; the latch is the
96th gated edge after e5 (the new decision is taken only if it lies two or more steps from the held
code, or always after RECAL_N), and the zone load the 32nd after the latch, where HOLD falls, the
gate closes and CLKREQ falls: 133 edges from the change to the load, 133 us at 1 MHz. A clock
stopped at any point moves nothing until it returns (bench clkstop); a RECAL_N pulse counts only the
edges it is low over. The zone register is loaded only at the end of a sequence, after the new SEL
has settled, so a zone read at T2 during a start-up never starts a second decision (G6).

## Calibration: codes and comparator margins

The part must take the tap nearest its own optimum b*, the forward bias of least drift. Over 33
process points mixed from the kit's corner deltas (benches/processpoint.py) and calibrated at 1.8 V
and 27 C, b* follows (`make processpoints TAG=old`, records/processpoints/law.md; whole held circuit,
extracted core, b* from a 48-node tap sweep, rms residual 1.2 mV):

    b* = 126 mV + 1.62 dVthn + 0.209 dVthp + 89.3 mV x dRs/Rs

with dVthn, dVthp the vth0 shifts of nfet_01v8 and pfet_01v8 in mV (a faster pfet is positive) and
dRs/Rs the res_high_po sheet's relative shift; on this design (`make processpoints TAG=new`, the
resized core) b* = 123 + 1.45 dVthn + 0.138 dVthp + 85.5 mV x dRs/Rs (rms 1.6 mV). The kit's mobility corner terms move nothing (the
model file applies them only in comments). Drift rises about 0.45 ppm/C per mV below b* and 0.65
above. The sensor's VS is compared with four thresholds TH1..TH4 of the ladder; the code is the
number of comparators whose VS lies above their threshold, so one wrong comparator moves the code at
most one step. Code k joins tap Tk to the body. Each threshold sits at the sensor's reading of the
boundary (T(k-1) + Tk)/2 between two taps, or 4 sigma of its mismatch clear of the corner beside it
(records/sensorsweep); the code table (model/code_table.csv) is each corner's nearest tap by the law.

| code | tap at 27 C, tt (forward bias) | corners that take it | VS - THk at 27 C, mV: TH1 / TH2 / TH3 / TH4 (the corner's own) |
|---|---|---|---|
| 0 | T0, 0 mV | none (by the law no corner's nearest tap is T0) | |
| 1 | T1, 89.9 mV | ff, sf | ff +97.8 / -9.9 / -36.5 / -125.1; sf +52.9 / -47.5 / -72.3 / -154.9 |
| 2 | T2, 115.2 mV | tt | +127.5 / +17.6 / -9.5 / -99.9 |
| 3 | T3, 134.7 mV | ss, fs | ss +172.4 / +56.6 / +27.9 / -67.4; fs +208.4 / +85.0 / +54.4 / -47.2 |
| 4 | T4, 287.2 mV | none | |

Source: `make processpoints TAG=new` (records/processpoints/new.md): the whole circuit, extracted
core, each corner at its own supply and calibration temperature; margins 1.5 us before the latch;
taps are the held circuit's at 27 C and tt (they move with the corner by I x R).
The comparators decide at a margin of about -2 to -7 mV (records/processpoints/law.md; a comparator
recovers slowly from the start-up overshoot, signoff/pending). The smallest deciding margins are
ff's 9.9 mV under TH2 and tt's 9.5 mV under TH3; the sensor sweep (records/sensorsweep, schematic)
gives their mismatch sigmas (2.5 and 2.8 mV at ss, 40 seeds): 3.9 and 3.4 sigma, under the 4 sigma
asked. At tt the neighbouring code 3 drifts 11.1 ppm/C, and at ff code 2 drifts 26.1, so ff's margin
is the one that matters. T2 and T3 were chosen by records/sensorsweep/taps.py against the law and
the sensor's own reading error over the process points (model figures), not on the corners'
optima; T1 was then raised from 81 to about 90 mV, since the parts that read as code 1 mostly lie
above it (records/processpoints).

The sensor follows the nfet threshold (+2.24 mV of margin per mV) and the pfet threshold (+0.30)
at the law's ratio, but the sheet with the wrong sign (-80 mV per unit dRs/Rs; records/sensorsweep):
parts whose sheet lies far from typical take a tap one code from their best (signoff/pending).

## Electrical characteristics

Output into 0.9 V through 1 kOhm and 2 pF. Columns: the five corners of the sign-off run; figures
extracted unless marked.

| parameter | tt | ss | ff | sf | fs | limit | run |
|---|---|---|---|---|---|---|---|
| latched code | 2 | 3 | 1 | 1 | 3 | table: 2 3 1 1 3 | drift |
| output current after calibration, uA (untrimmed, at the corner's supply and temperature, end of a 300 us start-up) | 4.022 | 3.605 | 4.634 | 3.921 | 4.127 | 3.8..4.2 at tt | func |
| output current at 25 C at the latched code, uA | 4.022 | 3.609 | 4.629 | 3.913 | 4.129 | reported | drift |
| drift after calibration, ppm/C (box, -40..85 C) | 8.21 | 14.37 | 9.61 | 17.07 | 17.21 | <= 250 | drift |
| drift with the code forced to 2, ppm/C | 8.21 | 23.95 | 26.06 | 36.89 | 27.57 | reported | drift |
| calibrated / code-2 drift | 1 | 0.600 | 0.369 | 0.463 | 0.624 | <= 0.7 at ss, ff (and at sf, fs: own row) | drift |
| line sensitivity, 1.5..1.95 V at 27 C, %/V | 0.33 | 0.31 | 0.38 | 0.45 | 0.25 | <= 8 | line |
| supply current after calibration (run), uA | 11.63 | 10.56 | 13.20 | 11.01 | 12.28 | <= 17 at tt | func |
| supply current while sensing (reset and sensing, EN high), uA | 13.13 | 12.17 | 14.54 | 12.10 | 14.16 | reported | func |
| output current change, IOUT 0.6..1.2 V, code 2, % | 0.002 | 0.027 | 0.002 | 0.193 | 0.002 | <= 1 | outmirror |
| output resistance, 0.6 V over the current's change between 0.6 and 1.2 V, GOhm | 6.1 | 0.60 | 6.0 | 0.080 | 7.7 | reported | outmirror |
| output noise 10 Hz..100 kHz, % rms of IOUT (.noise estimate) | 0.034 | 0.035 | 0.036 | 0.038 | 0.033 | <= 0.2 (stretch) | noise |
| latch, clock cycle from the start of the supply ramp | 110 | 110 | 110 | 110 | 110 | <= 200 | startup |
| settling from cycle 200, % of final | 0.053 | 0.044 | 0.060 | 0.077 | 0.035 | <= 2 | startup |
| body loop phase margin, codes 0..4, -40 and 85 C, deg (180: loop gain below unity) | 180 | 180 | 180 | 180 | 180 | >= 45 | loop |
| body loop gain margin, worst code and temperature, dB | 13.2 | 13.6 | 13.0 | 13.3 | 13.3 | reported | loop |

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
extracted core (the drift bench at the five corners, `signoff sim signoff/chebbiref.toml drift --corner tt,ss,ff,sf,fs --samples 0 --out build/processpoints/control`, as `make processpoints` runs it; `python3 docs/plot_drift.py build/processpoints/control/spec docs/iout_vs_temp.png`).*

What the body bias buys:

- At the corners (sign-off run, extracted): the calibrated drift is 0.60 (ss, 14.4 against 24.0
  ppm/C), 0.37 (ff, 9.6 against 26.1), 0.46 (sf, 17.1 against 36.9) and 0.62 (fs, 17.2 against 27.6)
  of the drift at code 2; at tt the latched code is code 2 (8.2).
- At 41 process points between and across the corners (`make processpoints TAG=new`, extracted,
  nominal): the calibrated drift is at most 25 ppm/C at all of them (66 % before this design), its
  median over code 2's is 0.53 where code 2 drifts over 15 ppm/C (1.01 before), the worst 23.9 ppm/C
  (96.3 before). At each point's best code the worst would be 19.3 ppm/C (fs27): the remaining loss is
  the sensor's wrong sign along the resistor sheet.
- Over the population (process and mismatch): see the yield estimate below. The core's own mismatch
  moves the optimum by more than a tap step, which no sensor sees: at ss and fs the 40 mismatch seeds
  drift 8.1 to 62.2 and 9.0 to 67.3 ppm/C at their latched code 3 (medians 19.5 and 22.4).

## Timer output (ITMR)

A second output for a low-power timer: about IOUT / 16 (250 nA) sourced into a node anywhere from
0.2 to 1.2 V, from series stacks of the output mirror's own devices on the core's gate lines PG, PX
and PT (cells/timer.sch: 16 PG, 6 PX and 4 PT devices in series, no width-scaled device), through its
own cascode with its own bias. TEN high turns it on; TEN low opens its bias branch, turns off its
cascode and parks its stacks' gates. Bench timer (start-up to the latched code at the corner, then
the held circuit with TEN high, ITMR into 0.6 V), `signoff sim signoff/chebbiref.toml timer --corner
tt,ss,ff,sf,fs --samples 0`, schematic timer, extracted core; the ratio's sigma from bench
timer_ratio with 40 fixed seeds at tt.

| parameter | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| ITMR, nA (into 0.6 V, 27 C at tt; the corner's temperature elsewhere) | 252.5 | | | | | reported |
| ITMR / IOUT | 0.06279 | 0.06230 | 0.06259 | 0.06299 | 0.06181 | reported |
| ITMR / IOUT, sigma / mean over 40 seeds, % | 0.73 | | | | | <= 1 |
| drift of ITMR, box -40..85 C at the calibrated code, ppm/C | 51.6 | 80.6 | 43.3 | 36.7 | 65.6 | <= 250 |
| drift of IOUT in the same sweep, ppm/C | 8.21 | 14.37 | 9.61 | 17.07 | 17.21 | reported |
| line, 1.5..1.95 V at 27 C, %/V | 0.268 | 0.245 | 0.300 | 0.336 | 0.230 | <= 8 |
| compliance: change of ITMR over 0.2..1.2 V (the corner's supply and 1.5 V, the worse), % | 0.022 | 0.019 | 0.032 | 0.034 | 0.015 | <= 1 |
| timer period: 10 pF from 0.2 to 1.0 V at the corner's temperature, us | 31.73 | 35.67 | 27.62 | 32.45 | 31.40 | 32 +- 10 % at tt |
| drift of the period over -40..85 C, ppm/C | 51.7 | 80.9 | 43.4 | 36.7 | 65.7 | <= 250 |
| supply with TEN high minus TEN low, uA | 0.390 | 0.350 | 0.440 | 0.366 | 0.419 | <= 0.5 |
| ITMR with TEN low, nA | 0.0068 | 0.0065 | 0.0069 | 0.0065 | 0.0070 | <= 1 |
| the timer's own supply with TEN low, nA | 0.022 | 0.019 | 0.024 | 0.025 | 0.021 | <= 10 |

The period's drift is taken from ITMR's own I(V) at each temperature of the sweep (the charge of 10
pF over 0.2 to 1.0 V); the bench checks it against a real 10 pF transient at the corner's
temperature (within 0.15 to 0.18 %). The period at ss and ff lies outside 32 us +- 10 %: ITMR, like
IOUT, is untrimmed, and its absolute value is bound at tt alone.

Departures: the stacks do not hold the output's weights (signoff/pending, design:timer-weights): in
the kit's pfet model a series stack of N devices does not carry 1/N of a unit, and its share rises
with temperature, so the counts were chosen for the least drift near 250 nA; ITMR drifts 37 to 81
ppm/C where IOUT drifts 8 to 17. Turning the timer on moves IOUT for about 90 us (design:timer-ten-step).

## Temperature watch

One code serves the whole range, so a second decision cannot improve a correct part; a temperature
change can reveal a wrong first decision or a state upset while the part ran. The watch runs whenever
the part is powered and tells the sequencer which of three zones the die is in: Z0 rises above the
cold trip (near 0 C), Z1 above the hot trip (near 45 C). Each trip is a comparator (cells/watchcomp.sch,
nfet_01v8_lvt input pair on a tail of tens of nA) between the VBE of a substrate pnp (cells/ctat.sch)
and a tap of a PTAT stack of substrate self-cascode stages (cells/ptat.sch); the comparator's output
switches its own reference between a rising tap WR and a falling tap WF, UT ln 2 apart, for the
hysteresis. Both sides sit outside the core's well and are free of the current level to first order,
so neither the code nor the supply moves the trips. Bench watch (the held circuit at codes 0 to 4,
the corner's supply and 1.5 V, temperature swept from 85 down to -40 C; each trip confirmed by
comparators with their state held at 0.25 C either side, the bistability by a transient) and bench
watchwell (the spread over the codes), `signoff sim signoff/chebbiref.toml watch,watchwell --corner
tt,ss,ff,sf,fs --samples 0`, schematic watch, extracted core:

| parameter (worst over codes 0..4 and both supplies) | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| cold trip, rising, C (lowest .. highest) | -0.60 .. -0.26 | -2.57 .. -2.28 | 1.00 .. 1.38 | 2.64 .. 2.93 | -4.18 .. -3.80 | -15 .. 15 |
| hot trip, rising, C | 43.21 .. 43.42 | 41.80 .. 41.97 | 44.24 .. 44.49 | 45.32 .. 45.48 | 40.77 .. 41.01 | 30 .. 60 |
| cold hysteresis, C | 4.43 .. 4.44 | 4.39 .. 4.40 | 4.47 .. 4.48 | 4.42 .. 4.43 | 4.45 .. 4.45 | 2 .. 10 |
| hot hysteresis, C | 5.40 .. 5.41 | 5.37 .. 5.38 | 5.43 .. 5.44 | 5.39 .. 5.40 | 5.41 .. 5.42 | 2 .. 10 |
| spread of the cold / hot trip over codes 0..4 at the corner's supply, C | 0.33 / 0.19 | 0.29 / 0.17 | 0.36 / 0.23 | 0.29 / 0.17 | 0.35 / 0.22 | <= 2 each |
| the watch's supply current (PTAT stack, VBE, both comparators), largest over the sweeps, uA | 0.135 | 0.119 | 0.193 | 0.121 | 0.163 | <= 0.3 |
| devices of the watch's nodes on the core's well | 0 | 0 | 0 | 0 | 0 | reported |

The planted fault tests/faults/watch_node_in_well.patch (the foot device of the PTAT stack with its
body on the core's well VBODY) spreads the trips over the codes by 13.5 to 15.4 C and fails rows
watch_cold_spread and watch_hot_spread at every corner (a run of watchwell on a patched copy).
Departure: the architecture compares a CTAT node with fractions of the ladder; every ladder voltage
is a copy of the part's current times res_high_po and moves with the code (6.9 % over codes 0..4),
the supply and the corner, which spread the trips by 15 to 19 C over the codes (first attempt,
docs/design-notes.md, Temperature watch); the trips are now taken between a VBE and PTAT taps.

## Absolute current: untrimmed spread (reported, not bound)

Over the corners (each at its own supply and calibration temperature, sign-off run, extracted):
3.605 uA (ss) to 4.634 uA (ff) against 4.022 uA at tt, -10.4 % to +15.2 % (func, end of the start-up run).
Over mismatch at ss, 1.5 V and at fs, 1.95 V (40 fixed-seed samples each, drift bench, current at 25 C,
extracted): ss 3.536 to 3.690 uA (standard deviation 0.037 uA, 1.0 %), fs 4.047 to 4.221 uA
(0.042 uA, 1.0 %); every sample at code 3.
From the model over process and mismatch (`make yield`, model; records/yield/yield.md): the earlier
record (tree 928e7b6, the single PG unit) gave a mean of 4.042 uA and a standard deviation of 4.54 %;
it was not rerun on this design.

## Yield estimate

From the calibration law (`make yield TAG=new`, records/yield/law_new.md; model figures): 20,000
samples with the process drawn independently, each sigma a third of the kit's largest corner delta
(nfet vth0 9.0 mV, pfet vth0 12.3 mV, the res_high_po sheet 4.6 %; the mobility draws move nothing
in this kit's models), and the mismatch drawn from the whole circuit's own samples (records/processpoints/
new_mismatch.csv: 20 fixed seeds at tt, ss27 and fs27, each sample's b* from its own tap sweep, the
extracted core): b* moves with a sigma of 26.4 mV (the single PG unit: 47.4 mV), VS with 1.7 mV.
Each sample latches the code that the sensor's law gives it and drifts by the law's V at its tap.

| figure | this design | landed design (law_old.md) | budget |
|---|---|---|---|
| calibrated drift: median, 90 %, 99 % (ppm/C) | 18.9, 36.9, 55.9 | 27.5, 61.2, 110.7 | median <= 15, 90 % <= 30 (missed) |
| the same draws without mismatch: median, 90 % | 11.4, 18.1 | 14.6, 27.7 | |
| the best code for each sample: median, 90 % | 11.7, 23.5 | 13.8, 24.7 | |
| median calibrated over code 2 (samples where code 2 > 15 ppm/C) | 1.00 | 1.00 | <= 0.7 (missed) |

With mismatch the calibrated code beats code 2 at most by the process's share: the core's own
mismatch moves b* by more than half a tap step, and neither the sensor nor a second decision sees
it. The transistors agree at the two corners run with 40 seeds (drift bench, extracted core): at ss
median 19.5 and 90 % 35.9 ppm/C, at fs 22.4 and 37.2 (the law's model at ss27 and fs27: 18.5 and
22.5 over 20 seeds). The earlier model yield over nfet-threshold and sheet draws (records/yield/
yield.md, model/refmodel.py) is kept beside it (see that record for its tree).

## The sequencer

`chebbiref_seq` (rtl/chebbiref_seq.sv) through the kit's stock OpenROAD flow with sky130_fd_sc_hd
(flow/, bench flow of the CI run on tree 6e6ef0a; flow figures, the routed design with the flow's extracted
parasitics):

| figure | value |
|---|---|
| cells | the flops of the start-up, the re-decision and the zone register, and one integrated clock gate (sky130_fd_sc_hd__dlclkp_1), 2250 um2 of placed cells (fill not counted) in a 5991 um2 core, die 6913 um2 |
| routing | 0 DRC violations and unrouted nets after detailed routing |
| worst setup slack, 1 MHz clock, 5 % derate | 2.83 ns at ss -40 C 1.44 V (a port-to-port path from the zone input to CLKREQ; clocked paths have about 985 ns) |
| worst hold slack, 5 % derate | 0.084 ns at ff -40 C 1.95 V |
| routed netlist in the sequencer's Icarus bench (kit functional cell models) | 0 failures, 16 of 16 codes, the no-clock reset included (the SETTLE = 3 instance and checks of inner flops by name run on the RTL only) |
| current while sensing (whole, from the gate-level run's activity) | 1.48 uA at ff -40 C 1.95 V, 0.86 uA at ss -40 C 1.44 V |
| current in run mode, clock gated off (whole, from the gate-level run's activity) | 0.064 uA at ff -40 C 1.95 V, 0.037 uA at ss -40 C 1.44 V (TRIG's synchroniser on the free clock) |

The slow Liberty corner (ss, 1.44 V, -40 C) lies below the part's 1.5 V supply; the kit has no
hot Liberty view for this library in the flow, so 85 C leakage is not covered. The run-mode figure
counts the clock gate's own clock pin and leakage; the clock port's net is driven from outside.

## Area

| block | area | source |
|---|---|---|
| core (with its five body switches) | 12251 um2 (115.85 x 105.75 um; 8727 um2 with the single PG unit) | layout/core.tcl, `make layout` (drawn) |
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
the left; on the right the pfet mirror, each PG unit two W=40 L=4 gates in series; the deep n-well with the isolated p-well (VBODY) holding M1,
the eight M2 units, M4, MT and MX common-centroid with dummies, and the start-up and body switches at
the bottom. DRC clean (kit KLayout deck and Magic), LVS match (95 devices, 16 ports):
`signoff run signoff/core.toml` in CI on the same tree (README, Commands).

## Where the design departs from the specification's wording

- **The corner sensor (F1, and the calibration law).** The specification describes a sensor "built on
  the subthreshold threshold difference between nfet_01v8_lvt and nfet_01v8". In this kit the two
  thresholds shift almost together at every corner (+15/+19 mV at ss, -15/-19 at ff, -27/-27 at sf,
  +27/+27 at fs), so their difference carries 0.5 to 8 mV of corner signal, under its own mismatch.
  The sensor takes the nfet threshold's shift itself as the signal, and the pfet's at the weight
  that the calibration law gives it: VS = I Rs + VGS(MD1) + VGS(MD2) - V(MPF || Q1), two
  nfet_01v8_lvt diodes (whose shift follows nfet_01v8's), and a pfet_01v8 diode MPF (W=36 L=0.5)
  beside a kit npn diode Q1 sharing the drop that cancels the diodes' temperature slope, so that VS
  follows the pfet threshold by MPF's share (0.30 mV per mV against 2.24 for the nfet; the law wants
  0.13 of the nfet's, the sensor gives 0.133). The stack carries 1 of 1.25 PG copies and MPF the
  quarter. The process-stable side is the ladder's thresholds, I x R of the same current, so that VS
  and the thresholds follow the same resistor and current (F2). No term follows the res_high_po sheet
  with the law's sign (three recorded attempts; signoff/pending).
- **Thresholds and code table.** The thresholds are not centred between the corners' VS: each sits at
  the sensor's reading of the boundary between two taps' optima, or 4 sigma clear of the corner beside
  it; TH1 and TH4 lie at 0.05 and 0.95 of R4, beyond every corner. The code table follows from the
  law's nearest tap at each corner (tt 2, ss 3, ff 1, sf 1, fs 3), not from the corners' order: no
  corner takes the end taps T0 and T4, which serve parts beyond the corners.
- **The core.** Beside the cross-coupled pair M1/M2 with R1/R2, the core carries an exponential
  share (MX in the same well, gate on I x R3) and a CTAT trim (MT): with res_high_po's tc2 the plain
  pair's drift was 90 % curvature, which a threshold shift, and so the body, could not move
  (docs/review.md, R1). The share's size follows the well's threshold, so the body tap sets it. Each
  PG-unit pfet is two W=40 L=4 in series (the mismatch of the PG units moves the optimum; C6).
- **Taps.** The taps between the ends are not evenly spaced: about 0, 81, 115, 135 mV and the 0.29 to
  0.3 V end at 27 C (tt), chosen against the calibration law and the sensor's reading error
  (records/sensorsweep/taps.py).
- **The watch (after the specification).** The architecture compares a CTAT node with two fractions
  of the ladder; every ladder voltage is a copy of the part's current times res_high_po, so the trips
  followed the code (6.9 % of current over codes 0..4), the supply and the corner, 15 to 19 C over
  the codes. The watch compares the VBE of a substrate pnp with PTAT taps of substrate self-cascode
  stages, both free of the current level to first order (docs/design-notes.md, Temperature watch).
- **The re-decision's timing.** CLKREQ stays high until the zone load, 32 cycles after READY, not
  only until READY: the zone register must be loaded on a clock edge after the new SEL has settled.
  The sensor is powered one edge after a re-decision's start edge, so that HOLD has opened the
  output's gate lines before the sensor and comparators load PG; the output hold (cells/gatehold.sch)
  is a block the architecture does not name.
- **The timer's weights.** ITMR is built from series stacks of the output's own devices, but not at
  the output's weights (16 PG, 6 PX, 4 PT devices in series): a series stack of N does not carry 1/N
  of a unit in the kit's pfet model, and its share rises with temperature (signoff/pending).
- **Not drawn:** only the core is laid out, as the specification asks; the ladder, sensor,
  comparators and output mirror are simulated from their schematics with estimated wire loads.

## Open items

signoff/pending lists what is not met, each with its reason and figure. Every row of the
specification is met. Open:

- the sensor follows the res_high_po sheet with the wrong sign, so parts with a sheet far from
  typical, and the passives crossings, take a tap one code from their best (all 41 process points
  still within 25 ppm/C; worst 23.9 ppm/C);
- the population budget (median 15, 90 % 30 ppm/C) is missed: the core's own mismatch moves the
  optimum by more than a tap step (40 seeds at ss: median 19.5, 90 % 35.9 ppm/C; at fs 22.4 and
  37.2);
- b* follows the supply, which the sensor does not read (about 10 to 20 mV lower at 1.5 V);
- the margins' movement over temperature, against the narrowest tap step (T2 to T3), reaches 0.37
  of it (fs, TH3);
- a comparator driven high by the start-up overshoot of VS recovers slowly (measured on the npn
  sensor; not rerun).
- the timer's stacks do not hold the output's weights, so ITMR drifts 37 to 81 ppm/C where IOUT
  drifts 8 to 17 (every timer row met), and turning the timer on moves IOUT for about 90 us (+21 %
  at first, a hand run at tt; no row yet);
- the watch's mismatch is not simulated (its input pair's offset estimated at about 1.4 C sigma);
  the trips move about 7 C (cold) and 5 C (hot) over the corners;
- the IP's views for its users (an xschem symbol, a behavioural model) and the layout of the blocks
  other than the core are not made.
