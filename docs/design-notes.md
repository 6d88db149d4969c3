# chebbiref: design notes

Each design failure met while building chebbiref, with its cause and fix. Tool traps that cost a
run are here too, since the next bench would meet them again. Figures come from the schematic, from
the benches and records named beside them, unless a note says the extracted core (the section on the
core's layout); where no run is named, from trial runs of the block alone that are not kept in the
project.

## Sequencer and co-simulation

- **The compiled RTL was not found, and nothing said so.** Cause: ngspice lower-cases d_cosim's
  sim_args and does not expand a variable in it; a wrong path gives only the warning "mismatched
  XSPICE/co-simulator input counts" and every output stays 0. Fix: the harness names the file as
  `$ROOT/build/rtl/chebbiref_seq.vvp`; signoff (and benches/wholecircuit.py for the command
  benches) replaces `$ROOT` and links the file into the run folder under a lower-case name; every
  bench fails a log that says "mismatched".
- **Icarus took the wrong top module.** Cause: the plug-in takes the first top module it finds.
  Fix: `iverilog -s chebbiref_seq` (Makefile target rtl).
- **The reset test passed outputs that were unknown.** Cause: Icarus 13's `$isunknown` returns 1
  for any concatenation of wires, so the first form of the check could not tell known from
  unknown. Fix: the bench tests `(^v) === 1'bx` on each output.
- **Icarus 13 rejected parts of the first RTL.** Cause: no unpacked-array parameters and no
  `automatic` declarations inside an unnamed block. Fix: the code table is a `case` function and
  the settle counter a module variable.
- **A code read back from the CODE lines compared unequal to 3.** Cause: a sum of conditional
  terms in ngspice's `.meas` came out 4.4e-16 off the integer. Fix: round with `floor(x + 0.5)`
  before comparing.
- **A part that never saw a clock floated its body (IOUT 3.67 uA against 3.94 uA at code 2,
  tt).** Cause: in the co-simulation every input of the RTL is 0 from the start (ngspice's Icarus
  plug-in puts 0 on each input port at the start of simulation, before any always procedure waits
  on it, and then passes on only changes), so with RST_N low from time zero `negedge rst_n` never
  came and every flop stayed unknown in Icarus. d_cosim reports an output only when its value
  changes, so an output unknown from time zero reached the dac_bridge as 0 V (SEL, EN and READY
  all low, the body on no tap), and one that turned unknown later (after RST_N rose) as half the
  supply. Real flops reset on the level. Fix (rtl/chebbiref_seq.sv): rst_n reaches the flops
  through an always_comb buffer, which runs once at time zero after every always procedure has
  started, so a low level is seen as an edge and the flops clear; every flop resets to 0, and each
  output is one flop through one gate with rst_n (NAND for SEL2, EN and CODE1, AND for the rest),
  so the level of rst_n alone sets the reset values. Bench noclock: the output within 0.0001 % of
  the code-2 operating point at every corner, held and released with no clock edge (the RTL
  before the fix: 7.25 % and SEL all low at tt); tests/rtl has both cases.
- **The check deck could not tell a latch from no latch.** Cause: its first comparator word
  (0011) decodes to code 2, the reset code, so SEL never moved. Fix: the word is 0111 (code 3).

## Reference core (cells/core.sch)

- **The body current came out at 5 uA and depended on the solver.** Cause: the kit's p-well/DNW
  diode model carries a tiny default series resistance (981e-12 Ohm), which made the operating
  point unreliable behind a tap resistance (VBODY 0.19 V with the default solver, 0.62 V with KLU,
  and one hung run). Fix: the well diode is instantiated with `rs_int=0`, as the kit's own ESD
  wrappers do; the body current at 85 C and 0.3 V is now 100 to 103 nA in both solvers
  (records/tapsweep).
- **A false operating point at ss, -40 C (0.13 uA).** Cause: the start-up injector's source sat on
  node C, which the false state held low. Fix: the start-up device MS3 pulls PG to VSS instead.
- **The start-up branch drew 200 nA.** Cause: its pull-up had its gate at VSS. Fix: gate on C; now
  under 4 nA once started.
- **The start-up branch turned back on when hot.** Cause: a weak pull-down re-engaged at 85 C with
  body bias. Fix: a stronger MS2 with its source at VSS.
- **Drift floor near 160 ppm/C.** Cause: with M1's current alone set by R1 the curvature of the
  CTAT part dominated. Fix: M4 copies M1's current into the PG branch, so the CTAT current adds to
  the PTAT current directly: 51 to 87 ppm/C at 1.8/1.95 V in the tap sweep.
- **Line sensitivity 7.9 to 9.6 %/V (row: 8 %/V) and drift 192/229 ppm/C at ss/sf.** Cause: the
  drains of M2 and M4 sat on PG, which at 1.5 V, -40 C, ss is only 0.32 V above ground (the pfet
  VSG is about 1.18 V), so their drain voltage moved with the supply; the same corner at 1.95 V
  gave 84 instead of 206 ppm/C in a trial run. A first nfet cascode gated from the stack's middle
  node fell into degenerate states (M2's drain near 0 V). Fix: nfet cascodes MC1, MC4 and eight
  MC2 above M1, M4 and the M2 units, gated from a tap of R1 (CG = A + 0.32 (C - A)); CG follows
  temperature and body bias with the cascodes' own VGS, so the drains stay at about 0.15 V at any
  supply. Then 0.30 to 1.34 %/V and 63 to 89 ppm/C over the corners (benches line and drift, on that
  core, before the exponential share).
- **Drift climbed past 200 ppm/C at the 300 mV tap.** Cause: at 85 C the forward-biased n+
  sources of the M2 units (node S) leak into R2 (38 nA). Fix: M1, M4 and M2 units as nf=2 with the
  source on the inner, half-area diffusion: 12 nA.
- **Resistors overlapped labels and shorted R1N13 to PG.** Cause: when R1 grew to 25 units its
  symbols landed on the MC2 label pins; xschem exited with status 10 but left the netlist, and a
  second `make` saw it as up to date. Fix: R1 moved clear of the cascodes; the Makefile now removes
  the netlist before xschem runs and on any failure (`.DELETE_ON_ERROR`).
- **Body bias moved the drift by only 14 to 31 ppm/C (drift_ratio 0.98 at ss, 1.01 at ff, limit
  0.7, attempts 1 and 2).** Cause: forward bias lowers the thresholds of M1, M2, M3 and M4 together,
  so the PTAT part (a threshold difference) does not move and the CTAT part moves little; 90 % of
  each corner's drift was curvature, 80 to 95 % of it res_high_po's tc2, and a corner's threshold
  shift, a temperature-independent offset, changed the slope only through tc1. Fix (attempt 3): an
  exponential share whose size the well's threshold sets. MX, a weak-inversion nfet_01v8 in the
  well, sits on VG = I R3 (R3 fed by a PG copy: a resistor ratio, not a threshold) and drains through
  its own cascode into the pfet diode PX; its current, exp((VG - VTH)/nVT), grows about 100 times
  from -40 to 85 C and bends the output up at the hot end against tc2. It also adds slope: at the
  share that cancels the curvature (about 0.3 % of the output on average) about +120 ppm/C, which
  a CTAT trim cancels, MT (a quarter of M1, into the pfet diode PT), with R1 shortened from 25 to
  19 units. The output mirror sums 4 PG units, 2 PX units and 1 PT unit. A corner's threshold shift
  now moves the share by a factor of 1.5 to 2 and the body bias moves it back: the least drift falls
  in the threshold order (sf 12, ff 50, tt 111, ss 168, fs 183 mV of bias, records/tapsweep) and
  drift_ratio was 0.37 at ss and 0.34 at ff (bench drift, schematic, on that tree; the figures of this
  tree follow under "Taps and thresholds placed in the wrong simulator mode").
- **Fed from the PG current, VG first tracked the threshold.** Cause: the core current holds the
  CTAT part (VGS3a + VGS3b - VGS1)/R1, so VG = I R3 rises with the nfet threshold and cancels part
  of MX's own shift: in a study of the core alone (an ideal tap behind 20 kOhm, four PG units) sf and
  ff wanted the same bias, and ss and fs too. Fix: the trim carries the slope instead of a shorter
  R1, so the core's CTAT share, and with it VG's tracking, stays small; a copy of the stack's PTAT
  current feeding R3 spread the corners a little more but needs two more mirrors in VG's path and
  no trim, and was not taken.
- **The kit's p-well/DNW diode would not converge.** Cause: the card
  sky130_fd_pr__model__parasitic__diode_pw2dn fixes its series resistance at 900e-12 Ohm, which at
  the well's area is about 1e-13 Ohm: ngspice's convergence test on the current through it never
  passes, and an operating point with the diode in it fails (gmin and source stepping both fail, or
  the run hangs), even for the diode alone, reverse-biased behind 20 kOhm. Fix: `make models`
  (spice/well_diode.py) derives well_pw2dn from the kit's card where it lies with the series
  resistance set to zero, every other parameter the kit's; the junction sits beside the core in the
  analog top (it is no drawn device), replacing the n+ diffusion diode diode_pw2nd_05v5 that stood
  in the core before (about 190 times the saturation current and 3.5 times the capacitance per area).
- **The output drooped 0.1 % at the cold end at ss, 1.5 V, and pulled ss's best bias down to tt's.**
  Cause: the output cascode (W=10 L=1) needed a VSG of 1.25 V at 4 uA at ss, -40 C, leaving the
  mirror units 0.19 V with the cascode's gate bias already at 0.05 V; at 1.8 V the same corner wanted
  three tap nodes more bias. Fix: the cascode W=40 L=1: the units keep about 0.25 V, the droop is
  gone, and ss's best bias moved from 120 to 168 mV, 57 mV above tt's (records/tapsweep).
- **The drift's spread over the 40 mismatch samples at ss was 8.8 to 227.7 ppm/C (sigma 44.5),
  against 7.8 ppm/C nominal.** Cause: the output is a balance of parts with large opposite slopes
  (probed at ss, code 3: the PG part about 100 ppm/C of box drift, MX's share 170, the trim 79; their
  sum 8), and the pfet units that copy the core current (W=10 L=2, 20 um2, threshold sigma 1.3 mV)
  run near weak inversion, where a threshold error gives a copy error that changes with temperature
  (gm/I goes as 1/T): through MR3 it moves VG and MX's share exponentially, through the output PG
  units the weight of the PG part. Study (records/mismatch, ss, seeds 1..20, each group at twice
  its area with its operating point kept, `mult` on the kit's mismatch term):

  | group (before: PG unit W=10 L=2) | area factor | drift at code 3, min..max (sd), ppm/C | at code 4 |
  |---|---|---|---|
  | none | 1 | 10.9..113.4 (26.0) | 13.4..159.4 (46.2) |
  | output PG units MO1..MO4 | 2 | 10.3..94.8 (22.3) | 13.0..140.8 (40.2) |
  | R3 feed MR3 | 2 | 9.0..105.6 (24.0) | 12.1..149.7 (43.0) |
  | PT diode and copy | 2 | 11.1..109.7 (25.2) | 13.2..155.8 (46.0) |
  | share MX, core mirror MP1/MP2, PX diode and copies | 2 | 25.7 to 25.8 sd | 45.8 to 46.0 sd |
  | ratio M1/M2/M4, trim MT, stack, cascodes, R1/R2/R3, sensor, ladder | 2 | 25.9 to 26.2 sd | 45.9 to 46.4 sd |
  | all PG-unit pfets (core and output mirror) | 4 | 7.6..62.4 (14.7) | 12.2..106.5 (27.8) |
  | all PG-unit pfets | 8 | 6.5..47.6 (12.5) | 12.7..93.2 (22.5) |
  | all PG-unit pfets | 16 | 6.5..39.2 (11.0) | 14.4..87.1 (19.1) |

  With the PG-unit pfets at 4 times their area no other group at 4 times its own moved the spread by
  more than 1 ppm/C. Fix: the PG unit is W=20 L=4 (W/L 5 kept, 80 um2) in the core (MP1A/B, MP2A/B,
  MR3, MPX, MPT) and the output mirror (MO1..MO4, MX1/MX2, MT1); the core's devices now cover
  4164 um2 (2388 in MOS, 1776 in res_high_po), under the 0.01 mm2 budget. The 40 samples of the drift bench
  at ss (`signoff sim signoff/chebbiref.toml drift --corner ss`, schematic) then gave 6.0 to 100.1
  ppm/C (sigma 20.0), all at code 3; the worst is seed 31 (code 3, 100.1 ppm/C).
  On the present tree (the same command): 5.4 to 96.2 ppm/C (sigma 18.2), all at code 3, worst seed 31
  (96.2 ppm/C).
- **The output settles more slowly at -40 C with the larger unit (start-up settle 0.04 to 0.063 %
  at -40 C, 0.002 to 0.005 % at 85 C; no-clock deviation 0.045 % at ss and 0.039 % at fs, both at
  -40 C; benches startup and noclock, each corner).** Cause: at -40 C MX carries about 1 nA into PX,
  whose gates (MPX and two output units, 3 x 80 um2) now hold four times the charge; its share, 0.05 %
  of the output there, is still settling. Within the rows (2 % and 0.5 %); kept as a note.
- **A PG unit of W=40 L=8 (16 times the area) broke the core's balance: drift 171 to 310 ppm/C at
  tt over codes 0..4, least at code 0.** Cause: the core's own current changed slope (the PG part
  rose 1.1 % from -40 to 85 C where it had fallen 1.2 %): the balance of the PTAT and CTAT parts
  relies on the pfet mirror at its unequal drain voltages (MP1 at about 0.65 V, the diode MP2 at
  1.07 V), and the mirror's error changes with its length. Not adopted; a unit longer than L = 4 needs
  the core's resistor ratios re-balanced first. W=20 L=4 moved the balance only enough for the tap
  sweep to follow it.
- **The quarter copies of PG (W=10 L=8 in the ladder, sensor and comparators) changed their
  temperature slope with the unit.** Cause: a copy of another length sits in another model bin: from
  the W=10 L=2 unit the copies fell 3.5 % from -40 to 85 C, from W=20 L=4 they fall 11.8 % (-1.0 %
  from W=40 L=8, 0.2 % for a copy of the unit itself). So the taps, I x R, now fall 6 to 7 % over
  temperature where they rose 3 %; the drift optima moved up (sf 12 to 76 mV, ff 50 to 107 mV, tt
  112 to 156 mV, ss 169 to 200 mV, fs 184 to 212 mV; records/tapsweep), and the sensor's margins moved
  up to 0.43 step over temperature (ff, TH4). Fix: taps re-placed by the tap sweep (T1..T3 at 8/24,
  12/24, 16/24 of T4); the sensor's lvt diodes W=16 to W=20 and the thresholds re-placed (below).
- **Taps and thresholds placed in the wrong simulator mode (see Integration) sat off their optima.**
  Fix: both records rerun in the kit's mode, on the core with the stack and trim at nf=2 (F7,
  below). The tap sweep (`make tapsweep`, whole held circuit, schematic) now finds the least drift at
  38, 80, 130, 151 and 185 mV of bias at sf, ff, tt, ss and fs (8.2, 8.8, 7.0, 9.9 and 7.3 ppm/C).
  T1 and T3 sit on ff's and ss's optima (6/24 and 12/24 of T4); T2 sits one node (12.5 mV) under
  tt's, at 9/24: there tt drifts 9.7 against 7.0 ppm/C, but ss at code 2 lies further from its own
  optimum, so ss's calibrated drift is 0.45 of its code-2 drift, where T2 on tt's optimum would give
  about 0.59 (stage 1: 9.9 ppm/C at node 12 against 16.7 at node 10), near the 0.7 row. drift_ratio (drift bench): 0.450 at
  ss, 0.342 at ff. fs, whose optimum lies between T3 and T4, drifts 78.4 ppm/C at its code 4 and
  13.8 at code 3.
- **The output current rang at fs, -40 C, code 4 (0.55 to 27 uA).** Cause: a loop body -> core
  current -> PG -> ladder current -> follower gate RT -> T4 -> body, with the followers' low output
  resistance and no dominant pole, rang after the switch to T4. Fix: three MOS capacitors (about
  5 pF) on RT in the ladder make that node the loop's dominant pole; fs, -40 C now settles to
  0.004 % (bench startup).
  Bench loop (double injection at the followers' gates, held circuit, codes 0 to 4, -40 and
  85 C) now measures it: with the capacitors the loop gain stays below unity everywhere (at most
  -14.5 to -15.7 dB, near 100 kHz at code 4, where its phase reaches 180 degrees: a gain margin of
  14.5 to 15.7 dB), so the phase margin row reads 180; with their gates on VSS (the planted fault
  tests/faults/ladder_mcc_on_vss.patch) it peaks at +1.8 to +2.8 dB past 180 degrees at -40 C,
  code 4, and the closed loop is unstable at every corner (phase margin -25 to -35 degrees).

## Ladder, sensor and comparators

- **Every comparator's trip read 0.070 mV at every corner.** Cause: one .dc sweep in 20 uV steps;
  the output swings rail to rail inside one step, so the measure's interpolation put each trip at
  the middle of a step (between 60 and 80 uV). Fix (benches/comp.spice): a coarse sweep in 50 uV
  steps finds the step, a fine one in 1 uV steps over 55 uV either side of it gives the trip;
  the bench prints trip_resolution_mv (0.001), held by a row at a hundredth of comp_trip's limit.
  Now 0.075 to 0.078 mV worst over the corners.

- **A comparator went high falsely when EN rose.** Cause: node Y carries half the gate load of X,
  so Y overshot. Fix: a dummy gate MCY on Y and a pull-down MXL on X; the glitch is gone, decisions
  are slower (4.9 to 8.0 us at 5 mV overdrive).
- **Offset sigma 1.07 mV (budget 1 mV).** Cause: input pair and loads too small (80 / 64 um2).
  Fix: 120 / 80 um2, 0.91 mV (30 seeds x 4 comparators, tt).
- **VS jumps to about 0.9 V when EN rises, and comparator 4 toggles at ss until 16.8 us.** Cause:
  the input pairs' common source rises when the tails switch on and couples through the gates onto
  VS, whose only pull-down is the 0.22 uA sink. Not fixed: it settles inside the 96-cycle wait.
  Options: a stronger sink (sensor retuned), or comparators enabled a few microseconds after the
  sensor.
- **The margin to TH4 at ss moves 0.27 step over temperature (budget 0.25, F2).** Cause: at code 2
  and ss the core current drifts +5.1 % over -40..85 C against +3.6 % at tt, and about 0.12 V of
  VS is flat (an npn VBE) and does not follow it. Fix to come: a smaller flat part in VS.
- **The thresholds first left ss 1 mV from TH4.** Cause: first placement of the threshold string.
  Fix: the string was re-proportioned with the sensor sweep run on the core.
- **At ss 10 of 40 mismatch samples latched code 4 with a nominal margin of -6.5 mV to TH4, and
  code 4 (0.29 V) is ss's worst tap (51 ppm/C nominal, up to 228 with mismatch; `signoff sim` of the
  drift bench at ss on the tree before this change, schematic).** Cause: the
  thresholds were placed for the previous core, and the comparator recovers slowly from the start-up:
  VS rises to about 0.68 V while the ladder's thresholds are still coming up (RT charges 5 pF), every
  comparator's OTA output Y rails to about 1.27 V, and at a small overdrive it falls back at only
  about 7 mV/us (ss, -40 C, seed 3: Y still at 0.71 V at cycle 108 with VS - TH4 = -1.7 mV). So at ss
  the comparators decide as if TH4 were about 4 mV lower: in that run the samples that latched 4 had
  margins of -4.6 to +3.6 mV, those that latched 3 of -3.7 mV and below. Fix: the sensor sweep now proposes the reference string by rule
  (records/sensorsweep: TH1..TH3 centred between the corners beside them over -40/27/85 C, TH4 as far
  above ss as fs allows with fs keeping 4 mV at each temperature, R4 at 0.3 V at tt, 27 C), and the
  string is RA1..RA5 = 299.7, 64.6, 74.6, 78.4, 143.0 um. ss now sits 15.2 mV under TH4 at -40 C, 4.7
  sigma of its samples (3.23 mV), and all 40 samples of the drift bench latch 3. The comparator's
  recovery is not changed (open: the comp bench, a DC sweep, cannot see it).
- **ss and fs lie only 13 to 19 mV apart at TH4, against 23 to 35 mV at the lower thresholds.**
  Cause: the thresholds are I x R of the ladder's copy, which is 9 % higher at fs than at ss, so at
  TH4 (about 0.25 V) the thresholds move 20 to 25 mV with the corner and eat most of the VS
  difference. The gap is (change of the flat part 2 VGS - VBE) less 9 % of that part: more lvt
  diodes add to both, and wider ones make VS fall with temperature (F2). Fix: lvt diodes MD1, MD2
  and MNE at W=20 (from 16), which also brings the margins' movement back from 0.43 to 0.28 step:
  the gap at TH4 is 19.3 mV (worst temperatures), and ss gets 15.3 mV of it. F2 on the margins that
  decide each corner's code (its two neighbouring thresholds) is at most 0.20 step; on all four
  margins 0.28 (ss against TH1 and ff against TH4, both 80 mV or more from their decision): the
  spread across the four comes from the copies' slope (I x R falls 6 % over temperature).
- **fs sat only 2.1 mV above TH4 at -40 C** (`make sensorsweep` in the kit's mode, with the string
  placed before it). Cause: the string had been placed by the sweep in the other mode (see
  Integration); in the kit's mode, and with the stack and trim at nf=2, VS came out about 2.7 mV
  higher at every corner and R4 at 305 mV at tt, 27 C, not 300. Fix: the string that the sweep's rule proposes in the kit's mode, RA1..RA5 =
  300, 63.9, 73.3, 76.4, 135.1 um: R4 300.2 mV, ss 15.3 mV under TH4 at -40 C (5.9 sigma of its 40
  samples, 2.62 mV), fs 3.8 mV above it at -40 C (5.4 at 27 C, 8.1 at 85 C). TH4 leans towards fs on
  purpose: an ss part that latches code 4 drifts 87.4 ppm/C against 10.0 at code 3, while an fs part
  that latches code 3 drifts 13.8 against 78.4 at its own code 4 (records/tapsweep, stage 2).
- **At the passives crossings the calibration picks the wrong tap (drift_ratio 1.71 with ss
  transistors and low resistors, 3.75 with ff transistors and high resistors; `make crossings`,
  schematic).** Cause, as far as the runs show: the resistor corner moves the best tap one to two
  codes (ss: from code 3 to code 1 at low resistors; ff: from code 1 to code 2 at high resistors), and
  the sensor moves the other way, since its thresholds and I Rs hardly move with the resistor corner
  (I x R, with I nearly as 1/R) while 2 VGS - VBE follows ln I. Not fixed, listed
  (signoff/pending, crossings-passives): the drift row holds at both (31.3 and 66.4 ppm/C), and a
  sensor term that follows the resistor corner with the right sign would be a new block. The
  analysis is in records/crossings/crossings.md; neither side was tested apart.
- **No MOS-only sensor kept the corner signal while cancelling its temperature slope.** Cause: the
  nfet_01v8 and nfet_01v8_lvt diodes fall at about the same rate with temperature, and their
  difference has no corner signal (F1). Fix: VS = I Rs + VGS(lvt) + VGS(lvt) - VBE(npn): the npn's
  VBE cancels the slope without a process shift; the npn (sky130_fd_pr__npn_05v5) needs deep
  n-well in the layout.

- **The ladder settles slowly from power-up, and comparators switching meanwhile kick the output.**
  Cause: the follower gate RT carries 5 pF (the body loop's dominant pole) and is charged by the
  0.44 uA of the two PG copies, then approaches its value with a time constant of about 5 us (RT
  sees MRD's 1/gm plus the 0.7 MOhm reference string); the thresholds and taps follow it, and a
  comparator whose threshold crosses VS switches, kicking PG and the output by about 1 % for half
  a microsecond (last at about 52 us from the ramp's start at sf). Not a fault while sensing (the
  latch comes at cycle 110); bench noclock judges the output from 80 us after the ramp.
- **T4 sagged 1.0 mV (F7 budget 1 mV) under the current that the body draws at code 4, 85 C.**
  Cause: T4's output resistance is the followers' 1/gm, about 30 kOhm at the 1.32 uA of three
  followers, and the body draws 30 to 39 nA there (its n+ junctions at their own nets' potentials;
  bench f7). Fix: four followers at the replica's density and a tap string of three quarters the
  resistance (1.76 uA, +0.44 uA of supply): 22 kOhm and 0.80 mV at tt (bench f7). The bench also
  prints a bound that loads T4 with every n+ diffusion of the well as one n+/p-well diode at 0 V
  (18 mV at tt): it counts the cascodes' drains at PG, A and C (0.4 to 1.1 V, reverse-biased) as
  forward-biased at 0.3 V, about 25 times the body's current, so it is reported and not bound.
- **T4 sagged 1.08 mV at fs, 85 C once the mirror unit grew to W=20 L=4 (F7 budget 1 mV; tt 0.90,
  ss 0.84, ff 0.90, sf 0.71 mV; bench f7 at each corner, schematic).** Cause: the body drew 50.5 nA
  from T4 at code 4 through T4's 21.4 kOhm (it was 30 to 39 nA before the unit changed; the cause of
  the rise was not isolated), and the two-VGS stack (M3A, M3B) and the trim MT were single-finger
  devices whose n+ at VSS, forward-biased by the body, had its full edge and area. Fix: M3A, M3B and MT as nf=2, with M3B's and MT's VSS on the inner
  (half-area) diffusion, as M1, M4 and the M2 units already were. Bench f7 on the tree with the
  thresholds re-placed (below; `signoff sim` at each corner, 85 C, schematic): the body draws 24.0 to
  38.0 nA and T4 sags 0.55 (sf) to 0.82 mV (fs).

## Tolerances of the drift sweeps

- **With ngspice's default tolerance a drift sweep can jump between neighbouring points.** Cause:
  reltol 1e-3 leaves hundreds of ppm of numerical noise in the current of a .dc temperature sweep
  (seen on the previous core's tap sweep, 1 to 4 ppm/C of drift). Fix: the drift and line sweeps
  (benches/wholecircuit.py SWEEP_OPTIONS) and the tap sweep run at reltol 1e-5. A tighter vntol
  or abstol (1e-9, 1e-15) makes the whole circuit's operating point fail into a transient one, so
  they stay at their defaults. Shown once, on an earlier tree (before the records ran in the kit's
  mode, see Integration), on the tap sweep's check decks (whole held circuit, each
  corner at its own code; ppm/C):

  | corner, code | reltol 1e-3 | 1e-4 | 1e-5 | 1e-6 |
  |---|---|---|---|---|
  | sf, 0 | 9.0055 | 9.0055 | 9.0384 | operating point failed |
  | ff, 1 | 8.8626 | 8.8578 | 8.8578 | 8.8578 |
  | tt, 2 | 8.5269 | 8.5269 | 8.5269 | 8.5269 |
  | ss, 3 | 7.3535 | 7.3535 | 7.3816 | 7.3816 |
  | fs, 4 | 43.2239 | 43.2239 | 43.2238 | 43.2238 |

  Ten times tighter than 1e-5 moves the drift by under 0.001 ppm/C where the operating point
  converges (at sf, code 0 it fails at 1e-6, which the sweeps' log checks catch).

## Core layout (layout/core.tcl)

The core and its five body switches are drawn by one Magic Tcl script (`make layout`), signed off
alone by signoff/core.toml (DRC with the kit's KLayout deck and Magic's full rules, LVS, one row).

- **Latch-up rule LU.2.1 failed in the isolated p-well.** Cause: n+ diffusion in a deep n-well's
  p-well must lie within 15 um of a p-well tap; with taps only on the well's ring, the middle of the
  20 um tall main rows was further away. Fix: two VBODY tap rows across the well, between the main
  rows and the middle row, so every n+ lies within about 11 um of a tap (20 um tall rows with taps
  along both long sides); both DRC decks are then clean.
- **Small nfets' poly contacts and a tap row sat too close to p+ and n+.** Cause: the spacings had
  been counted from the poly rules only; licon.9 asks 0.235 um from a poly contact to any p+
  diffusion (taps included) and diff/tap.3 0.27 um from a tap to n+. Fix: the rows moved by 0.03 to
  0.05 um; both DRC decks clean.
- **The cell's area came out larger than its drawing.** Cause: the kit's resistor generator leaves
  a FIXED_BBOX property on the cell it draws into, and Magic wrote it to the GDS as a boundary at
  negative coordinates. Fix: the script clears the property before writing.
- **Saving the .mag renamed the top cell.** Cause: saving under a path named the cell
  `build/layout/core`. Fix: the script changes into the output folder and saves by name.
- **Where the layout departs from the plan.** The cascodes stand in one middle row between their
  units' drain tracks, not each beside its own unit: the eight M2 cascodes share one source node D2
  and one drain PG and act as one device, and a cascode's mismatch hardly moves its current. M1
  and M4 stand on the array's centre line, 16.6 um above and below the M2 group's centroid: one
  nf=2 unit cannot be split about a point. MT stands at the centre, so its centroid is the array's.
- **The extracted core moves the drift a little, and the drawn well does not.** On the extracted
  core (`signoff sim signoff/chebbiref.toml drift --corner tt,ss,ff,sf,fs --samples 0`, this tree)
  the calibrated drift is 9.3, 11.2, 10.4, 26.9 and 85.0 ppm/C at tt, ss, ff, sf, fs against 9.7,
  10.0, 8.9, 22.5 and 78.4 on the schematic, and at code 2 20.0 (ss) and 23.2 (ff) against 22.3 and
  26.0, so drift_ratio rises from 0.450 to 0.562 at ss and from 0.342 to 0.449 at ff (limit 0.7).
  The same bench with `--schematic` and the drawn well's area and perimeter (3137.6 um2, 224.06 um
  against the estimated 4500 um2, 270 um) gives the schematic's figures to the last digit, so the
  change comes from the drawn devices themselves (their diffusion areas, and each nf=2 device
  extracted finger by finger); which device carries most of it was not traced.
- **The first core-alone bench fed the core from ideal sources.** Cause: bench coredrift drove the
  taps and the selects straight from voltage sources, where the part drives them from the ladder
  (about 42 kOhm at T2) and from logic cells. Fix: each tap through 42 kOhm and each select through
  a kit sky130_fd_sc_hd__buf_2, as the held whole-circuit decks drive them; the drift moved by under
  0.003 ppm/C at every corner (`signoff sim signoff/core.toml coredrift`, extracted core, before and
  after), since the body draws only nA at code 2.

## Integration

- **The tap sweep and the drift bench gave different drifts for the same circuit and code.** Cause:
  signoff's start-up file for the sky130 kit sets `ngbehavior=hsa`, as the kit's own ngspice start-up
  file does ("BSIM compatibility mode with nf vs. W"); records/tapsweep, records/sensorsweep and
  benches/comp_hand.py wrote their own start-up file without it, so every device with nf=2 (M1, M4,
  the M2 units, the stack, the trim) was modelled otherwise than in the sign-off benches, and the taps
  were placed for that other circuit (the figures of those runs were not kept). Fix:
  records/kitcorner.py holds one start-up text (one thread, hsa, no model check) that every record
  and hand bench writes. Rerun in that mode, the tap sweep's stage 2 and the drift bench agree at
  every corner within 0.04 ppm/C (tt 9.7 / 9.664, ss 10.0 / 10.028, ff 8.9 / 8.875, sf 22.5 / 22.53,
  fs 78.4 / 78.437 ppm/C: `make tapsweep`, and `signoff sim signoff/chebbiref.toml drift` at each
  corner, same tree, schematic).
- **The first whole-circuit transient would not finish (20 us of start-up in over 5 minutes).**
  Cause: it ran on netlists taken while the leaf cells were still being changed; the same deck on
  the finished cells runs the 300 us function bench in about a minute. Kept as a note: whenever a
  whole-circuit transient slows down, first rebuild the netlists (`make netlists`) before looking
  for a numerical cause. Checked on the way: the time step was about 0.1 ns throughout, and
  neither XSPICE's trtol (set xtrtol=7) nor the bridges' thresholds changed it.
- **Two runs of one bench at two corners at once lost their results.** Cause: each `signoff sim`
  empties the bench's folder build/signoff/NAME.sim.BENCH first, so two runs of the same bench
  started together delete each other's files. Run one bench's corners one after another (other
  benches may run beside it).
- **The planted fault tests/faults/ladder_mcc_on_vss.patch no longer applied.** Cause: the ladder
  grew from two followers to four, which renumbered the schematic's labels (the capacitors' gate
  labels became l30, l34, l38 at other lines), and the patch still named l26, l30, l34. Fix: the
  patch rewritten for the labels as typed out now, same header; `patch -p1 --dry-run` on a copy
  applies it and the netlist of the patched copy has MCC1..MCC3 with their gates on VSS.
- **The sensor sweep instanced the core with its old port list.** Cause: the core gained PX and PT
  and the well junction moved beside it. Fix: records/sensorsweep/sensorsweep.py instances the core
  as the analog top does (with XDPW and the well model) and stops if the core's ports differ.

## Sequencer flow

The sequencer (rtl/chebbiref_seq.sv, SETTLE = 96) through the kit's stock OpenROAD flow on sky130hd:
flow/config.mk, flow/constraint.sdc, flow/post_cts.tcl, flow/padding.tcl, flow/unrouted.tcl, and
OpenSTA alone at one Liberty corner a session (flow/sta.tcl, with flow/load.tcl, which
flow/power.tcl shares). Bench flow (benches/flow.py, `make
flow`) runs it from scratch into build/flow, about 70 s on two threads. Figures of
`signoff sim signoff/chebbiref.toml flow --corner tt --samples 0 -j 1 --out build/sim_cg_flow_1`
on the RTL with its clock gate (the routed design, the flow's extracted parasitics at one nominal
RC corner): violations 0 (routing DRC violations after the last of two router iterations, plus
unrouted nets); worst setup slack 4.989 ns at ss -40 C 1.44 V (the 20 ns bound from rst_n to the
output ready), worst hold slack 0.155 ns at ff -40 C 1.95 V (cmp_m[3] to cmp_s[3], the comparator
synchroniser's direct flop-to-flop path), both with 5 % derates; gate-level
bench 0 failures, 16 of 16 codes; 25 flops and one clock gate, 1245 um2 of placed cells (fill not
counted) in a 3103 um2 core, die 3810 um2. Current of the sequencer from the activity of the
gate-level run (section "Sequencer clock gate"): run mode 0.015 uA at ff -40 C 1.95 V and 0.011 uA
at ss -40 C 1.44 V, sensing 0.94 uA and 0.55 uA. The flow's own report_power with OpenSTA's default
activity (the 1 MHz clock, other inputs 0.1 transitions a period, no mode) gives 0.93 uA and
0.57 uA, about the sensing figure. The earlier form, with a clock enable in place of the gate,
gave in the same bench: setup 5.043 ns, hold 0.165 ns, 1469 um2 of cells in a 3744 um2 core, and
1.01 uA and 0.62 uA of default-activity current, with 25 clock pins toggling in run mode.

The gate-level run (tests/rtl/tb_chebbiref_seq.sv with GATE_LEVEL, on the routed netlist 6_final.v,
the kit's cell models with FUNCTIONAL and UNIT_DELAY = #0.1) covers the product's SETTLE = 96 in
the timed instance and in the no-clock one (rst_n low from time zero with no edge, then released
with no clock edge): all 16 words, the latch edge, the synchroniser's latency, a new reset pulse,
the reset values, and no unknown output at any clock edge. It does not cover the SETTLE = 3
instance (a netlist has one SETTLE) nor the checks of inner flops by name (run-mode stillness, no
unknown flop in the no-clock instance), which stay in the RTL run; the gated clock's checks read
the clock gate cell's output (instance cg). 6_final.v rather than the
synthesis netlist: it holds what was routed (clock tree, repair and hold buffers, port buffers,
resized cells).

- **The gate-level bench failed 20 checks with the kit's customary UNIT_DELAY of #1.** Cause: the
  kit's models put UNIT_DELAY on the flops alone, so an output moved exactly 1 ns after the clock
  edge, the instant at which the bench samples it (`#1` after each edge): a race, not a fault. Fix:
  UNIT_DELAY = #0.1, a 100 ps clock-to-Q that orders every flop's output after the zero-delay clock
  tree and before the bench's sample; the run passes (149 of 149 checks). A zero delay passed too,
  but leaves a flop's output and the next flop's clock in the same instant.
- **The reset synchroniser drove 22 reset pins from one dfrtp_1 with a 2.4 ns transition at the slow
  corner.** Cause: the kit's Liberty allows 5 ns there, so the flow had nothing to repair. Fix:
  set_max_transition 1.5 in the SDC; the flow buffers the net (a buf_4, and a delay gate that the
  hold repair adds). Worst hold at ss went from 0.164 ns (removal at the far reset pins) to 1.03 ns.
- **The flow prints no count of unrouted nets**: its route step only stops with "Design has
  unrouted nets". Fix: flow/unrouted.tcl, run after the final report, counts the signal nets of two
  or more pins with no routed wire, writes 6_unrouted.rpt and stops if OpenROAD's design_is_routed
  disagrees; on the globally routed design (before detailed routing) it counts 122 of 122 nets,
  the case tests/cases/flow_unrouted_122.rpt.
- **The router leaves an empty DRC report after a clean route**, so an empty report alone cannot
  tell clean from broken. Fix: bench flow reads the router's last "Number of violations" from its
  log, which must say "Complete detail routing", and requires the DRC report to list as many.
- **The bench named inner flops and instanced a second SETTLE.** Cause: written for the RTL. Fix:
  a GATE_LEVEL define leaves those checks out at gate level; the RTL run is unchanged (167 checks).
- Seen, not changed: the flow's port buffers are sky130_fd_sc_hd__clkdlybuf4s50_1 delay cells
  (2.2 ns at the slow corner), of no weight at 1 MHz; the tie cell conb_1 (rsync's constant 1) gets
  one site of room either side before every legalisation (flow/padding.tcl, the kit's npc.2 trap).

- **The planted logic fault gave no figure under sign-off.** Cause: bench seq ran `make -s seqtest`,
  whose Icarus bench stops with a non-zero status when a check fails; signoff reads a command that
  exits non-zero as a run that gave no value, and a crash is no catch (the clean-clone CI run on
  af09cdf: "no item of spec:seq_bench went from pass to fail", the patched bench having printed
  failures = 34). Fix: benches/seq.py runs the same target, prints failures and codes_checked
  whenever the bench reached its summary, and fails only a run that stopped before it or whose exit
  status disagrees with it (tests/test_seq_bench.py); with the patch it prints failures = 34 and
  codes_checked = 5. `make seqtest` by hand still stops on a failed check.

## Model (model/refmodel.py, model/fitparams.py, benches/model.py)

The model solves the core's equations with device parameters fitted from the bench's own block
simulations at the corner (benches/model_blocks.py). Figures below: the model bench at tt (extracted
core, `signoff sim signoff/chebbiref.toml model --corner tt`), its first form and its second.

- **One slope factor could not follow the body bias.** Cause: the unit nfet's subthreshold slope,
  fitted at each body bias alone, goes from 1.36 at 0.6 V of reverse bias to 1.57 at 0.3 V forward
  (in the kit model n - 1 is not the threshold's body slope: gamma 0.46 gives eta 0.25 at VSB = 0,
  n - 1 is 0.46). With one n the unit's fit left 3.9 mV rms of VGS error. Fix: n(VSB) = 1 + (n0 - 1)
  sqrt(phi / (phi + VSB)), the depletion capacitance's law: 1.1 mV rms.
- **A temperature law per device bent the model's curve (0.56 % from the transistors at tt, drift
  57 ppm/C against their 9.3).** Cause: one threshold slope and one I_spec (T/T0)^x per geometry
  over -40..85 C left VGS errors of 1 to 4 mV that change with temperature: the stack's C came out
  3.1 mV low at -40 C, 2.0 mV high at 10 C and 3.7 mV low at 85 C; a quadratic term in VTH and a
  temperature slope in n did not help (0.68 %, 68 ppm/C). Fix: the nfet parameters are fitted at
  each block temperature, the drift sweep's 5 C points (model/refmodel.py NfetTable), and each fit
  uses the currents and body biases its devices work at: C within 0.3 mV, A within 0.5 mV, 0.35 %
  at tt and 0.24 to 0.88 % at the five corners, model drift 17.4 ppm/C at tt.
- **The output mirror alone copied nothing from PX or PT.** Cause: its cascode bias is a copy of PG.
  Fix: its block simulation keeps PG on; PX's and PT's gains are the difference their current makes.
- **The output mirror's block simulation had no operating point at ss and sf (1.5 V).** Cause: an
  input diode with no current at all; ngspice fell back to a transient op, which the bench rejects.
  Fix: an input that is off carries 1 pA.
- **A body-loop root search found no sign change with a mismatched M4.** Cause: where PG's copy into
  C cannot feed both R1 and the stack, the residual returned a fixed positive number. Fix: it
  returns -I1 there (I1 too large), so the bracket holds (tests/test_model.py).
- **The model's drift followed the transistors' only roughly.** Model against transistors (the
  held whole circuit, extracted core), ppm/C, first form: tt 17.4 / 9.3, ss 20.2 / 11.2, ff 6.0 /
  10.4, sf 7.9 / 26.9, fs 28.1 / 85.0 (err_pct 0.35 / 0.24 / 0.40 / 0.35 / 0.88 %; `signoff sim
  signoff/chebbiref.toml model --corner ...`, the previous records/yield). A diagnostic deck of the
  held circuit outside the bench (node voltages and device currents over -40..85 C, each fitted
  device evaluated at the circuit's own node voltages; no figure of it enters the model) found
  three causes, all in the block data or the fits:
  - *The S junction was 50 % too large and its law bent.* The junction block took the body current
    of a whole unit, whose outer diffusions carry field-edge sidewall, per um2; S is the units' inner
    diffusion, gate-edged only: at fs, 85 C the block's density gave 14.6 nA into S where the circuit
    has 9.7 nA. The law was also fitted through points where the simulator's minimum conductance
    (gmin), not the diode, carries the current (all of -40 C): rms 0.70 in ln J. Fix: the block reads
    the drain (the inner diffusion) of a W=40 nf=2 unit alone, and the fit keeps J above 1e-12 A/um2
    (fitparams.J_FLOOR): rms 0.007 in ln J.
  - *One unit law over every code and both roles was 1 to 2 % off at the operating points, and the
    error changed with temperature:* at fs (code 4) M1 read -1.4 % at -40 C and +2.3 % at 85 C, the M2
    units +0.3 to +0.7 %; at sf the M2 units -2.8 to -0.4 %. I2 follows M1's error against M2's with
    about a third of it. Fix: each role gets its own fit around its own current and the code's tap
    (fitparams.nfet_windows: M1 and M4; the M2 units; stack; MX; MT): unit 0.05 to 0.13 mV rms.
  - *The blocks' W=40 nf=2 cards are not the drawn fingers.* The kit's fs and sf cards shift a W=40
    nf=2 instance differently from the two W=20 devices that the layout draws and Magic extracts:
    0.3 to 0.5 % in current at the same bias (none at tt), -3.8 % in MT at sf (W=10 nf=2 against two
    W=5). Fix: the blocks simulate each device's fingers as nf=1 devices.

  With the three fixes (run build/yield/blocks, `make yield`): err_pct 0.18 / 0.21 / 0.27 / 0.23 /
  0.28 %, drift model / transistors tt 21.8 / 9.3, ss 12.8 / 11.2, ff 21.6 / 10.4, sf 41.9 / 26.9,
  fs 58.6 / 85.0 ppm/C. Within 5 ppm/C or 30 %: ss only (fs is 0.9 ppm/C short of the band). The
  current is closer at every corner; the drift is not yet. The planted fault core_mt_short is still
  caught at every corner (err_pct 3.93 / 3.54 / 4.26 / 4.15 / 3.65 %, the patch on a scratch copy,
  `make layout`, the model bench at the five corners).
- Seen after the first fixes: what the model still left out, measured with the same diagnostic at
  tt, where the model's current falls 0.21 % more than the transistors' from -40 to 85 C (I_PG
  0.12 %, I_X 0.07 %, I_T 0.04 % of it):
  - *the pfet copies' drain voltages:* MP1A/B copy PG into C with VDD - C against the diode's
    VDD - PG, -0.63 % of PG's current at -40 C and -0.21 % at 85 C (sf -1.37 to -0.62 %); the model's
    stack then carries 1.4 % too much at -40 C and I1 reads +0.17 % (+0.08 % at 85 C). MR3 copies
    +0.14 to +0.27 % (fs +0.27 to +0.39 %) into R3, so the model's VG is 0.6 to 2 mV low and its I_X
    3 % low at 85 C;
  - *the cascodes' drain voltages:* D1, D2 - S and D4 fall from 0.16 V at -40 C to 0.13 V at 85 C
    (fs 0.15 to 0.12 V) against the fits' 0.15 V: about -0.7 % (fs -1 %) in M1, M4 and the M2 units
    at 85 C, nearly common to all three; with each device at its own drain voltage in the EKV drain
    term, M1's and the M2 units' errors at tt drop to within 0.25 %. MT's drain sits at 0.19 to 0.20 V,
    where the drain's own slope (absent from the law) leaves MT 0.6 % low.
  Attempts 2 and 3 below take them in.
- **Attempt 2: the drain voltages that the first cut held fixed.** The nfet law takes the channel's
  reverse half and the drain's lowering of the threshold, I = I_spec [F(x_f) - F(x_r)] with x_r =
  x_f - VDS / (2 VT) and VTH - sigma VDS, fitted at each temperature over three drain voltages a
  geometry (unit 0.10 / 0.15 / 0.20 V, MT 0.15 / 0.20 / 0.30 V, MX 0.2 / 0.3 / 0.4 V). A block of the
  W=10 L=1 cascode (VDS 0.3 / 0.6 / 0.9 V) gives each cascode's source, D = CG - VGS_casc(I, VSB =
  D - Vb, VDS = X - D), with CG = A + 6 R I1 (R1's tap) and X its own drain (A, PG, PX, PT). A copy
  block (PG's diode of two units at 1.9 uA, a third unit's drain swept 0.1 to 1.6 V) gives the
  pfet copies' gain against VSD, MP1A/B at VDD - C and MR3 at VDD - VG; a diode block gives PG's,
  PX's and PT's VSG. The drains, the copy gains and the body tap are iterated together until none
  moves by 0.1 uV (model/refmodel.py Bias). The first form of the copy term was a compact pfet law
  with one drain slope, fitted over 1 nA to 3 uA: it left 3.1 mV rms and the wrong sign, MP1A/B
  +0.68 % where the transistors copy -0.63 % (tt, -40 C). Cause: the unit's output characteristic
  bends over the whole range (tt, -40 C, against the diode's 1.19 V: -0.68 % at VSD 0.5 V, -0.24 %
  at 0.9 V, +0.14 % at 1.4 V), which no one slope follows. Fix: the copy gain is the block's table,
  interpolated in VSD (25 mV steps) and temperature. Figures (model bench, extracted core, runs
  build/sim_m3_2tt, _2ss, _2ff, _2sf, _2fs): err_pct 0.027 / 0.034 / 0.047 / 0.018 / 0.110 %
  (tt ss ff sf fs), drift model / transistors tt 8.6 / 9.3, ss 8.9 / 11.2, ff 9.9 / 10.4, sf 26.9 /
  26.9, fs 78.4 / 85.0 ppm/C: within the band (5 ppm/C or 30 %) at every corner, the largest
  difference 0.47 of the band (ss). The throwaway diagnostic at tt put the model's copy gains at
  the circuit's own C and VG within 0.001 % of the transistors' and D1, D2, DT within 0.3 mV.
- **Attempt 2 left the unit's fit 0.3 to 0.55 % high at its own drain voltage, and C off at fs.**
  Cause: the kit's drain slope falls with VDS (tt, 85 C: the threshold falls 0.96 mV from 0.10 to
  0.15 V and 0.40 mV from 0.15 to 0.20 V; -40 C: 0.39 and 0.32 mV), so one slope through the three
  drain voltages passes above the middle one, where M1, M4 and the M2 units work (M1 at the
  circuit's node voltages: +0.29 % at -40 C, +0.56 % at 85 C, tt). And one stack fit over both
  body biases (M3B at VSB = -Vb, M3A at MID - Vb) left 0.69 mV rms: C 0.58 mV high at fs, -40 C,
  0.15 mV low at 85 C, which is most of fs's 6.6 ppm/C.
- **Attempt 3: a bent drain term and M3A's own fit.** The threshold falls by sigma VDS + sigma2
  VDS^2 (three drain voltages fix both at each temperature); M3A is fitted around its own body
  bias (stack_a), M3B around its own (stack), both over 0.3 to 3 uA. Fit residuals at tt: unit
  0.13 mV, M2 units 0.06 mV, M3B 0.14 mV, M3A 0.13 mV (0.16 / 0.19 / 0.69 mV before). Figures
  (run build/sim_m3_final, the five corners at -j 3): err_pct 0.055 / 0.057 / 0.093 / 0.046 /
  0.046 %, drift model / transistors tt 8.3 / 9.3, ss 9.7 / 11.2, ff 9.2 / 10.4, sf 26.6 / 26.9,
  fs 80.0 / 85.0 ppm/C: within the band at every corner, the largest difference 0.31 of the band
  (ss). Each change alone, the bench's fits re-evaluated on attempt 2's block tables by the
  throwaway diagnostic (no bench run): the bent drain term alone gave tt 10.0, ss 8.9, ff 11.4, sf
  28.8, fs 75.7 (0.47 of the band at ss); M3A's own fit alone gave tt 7.0, ss 9.4, ff 9.7, sf 24.9,
  fs 82.8 (0.47 at tt). Both together are kept. The current moved slightly away (err_pct 0.02 to
  0.11 % before, 0.05 to 0.09 % now): the errors that attempt 2's biased unit fit had cancelled.
- Still different after attempt 3 (the same diagnostic at tt): M1 and M4 read +0.2 to +0.3 % at the
  circuit's node voltages, common to both, and the M2 units +0.04 to +0.12 %; MX -1.2 % at -40 C to
  +1.6 % at 55 C (I_X is 0.03 to 1.2 % of IOUT); PG's node 2 mV off, from the pfet diode law (3.1 mV
  rms over 1 nA to 3 uA), which enters only the cascodes' drain-source voltages. The model's fs
  drift is 5 ppm/C under the transistors'.
- records/yield renewed on attempt 3 (`make yield`, 12 min; its block run repeats build/sim_m3_final's
  figures): yield 100.00 % of 10000 samples, drift at the latched code median 26.8, 99 % 100.8,
  largest 178.6 ppm/C (the model's, now within the band of the transistors' at every corner); at
  ss the model's mismatch spread has a standard deviation of 19.8 ppm/C over 2000 samples against
  the transistors' 16.3 over 40.
- The bench now takes 48 to 53 s a corner (about 25 s before): the blocks simulate three drain
  voltages a geometry and the cascode, copy and pfet blocks. The planted fault core_mt_short is
  still caught at every corner: err_pct 3.81 / 3.59 / 4.12 / 4.27 / 3.42 % (the patch on a scratch
  copy, `make layout`, the model bench at the five corners, run build/sim_m3_fault there).

## Sequencer clock gate

The sequencer gates its own clock in run mode (the architecture, "Modes", 4. Run): every flop runs
on the output of one latch-based clock gate whose enable, ~ready_q, is latched while clk is low and
ANDed with clk. Synthesis places the kit's integrated clock gate sky130_fd_sc_hd__dlclkp_1 (ORFS's
slang front end defines SYNTHESIS); Icarus and the co-simulation run the same latch and AND
written out in rtl/chebbiref_seq.sv. ready_q rises on the latch edge, the latch takes the closed
enable in the low phase after it, and no later edge reaches a flop; rst_n clears ready_q
asynchronously, which opens the gate in the next low phase, before the first rising edge after
rst_n's release. Modes, the 98th-edge timing, outputs and reset values are unchanged.

Checks. tests/rtl/tb_chebbiref_seq.sv counts the rising edges of the gated clock in the 20
run-mode cycles after each of the 16 latches (0 each), and checks that every pulse of the gated
clock over the whole run is one whole high phase of clk; at gate level both read the gate cell's
output (instance cg). A gate stuck open fails 16 checks at gate level; a plain AND without the
latch fails the pulse check in the RTL (a pulse of 0 ns at the latch edge and one of 250 ns when
rst_n clears ready_q mid-phase). Timing: the kit's Liberty view makes cg a clock gating check,
which OpenSTA times without a generated clock (flow/constraint.sdc): at ss -40 C 1.44 V the
enable has 996 ns of setup slack and 2.86 ns of hold (the enable is launched behind the gate, so
after the gate's own clock). Runs: `make seqtest` (184 checks), `signoff sim
signoff/chebbiref.toml seq --corner tt --samples 0 -j 1 --out build/sim_cg_seq` (0 failures, 16
codes), the flow run above (gate level 166 checks, 0 failed), `signoff sim ... func` into
build/sim_cg_func (ok 1, code 2, ready at 109.5 us, IOUT 4.036 uA, supply 11.74 uA, the
schematic at tt) and `signoff sim ... noclock` into build/sim_cg_noclock (0 % deviation, SEL
right). The planted fault seq_priority_decode still applies (one hunk, moved by the header) and
fails 34 checks of `make -s seqtest`.

Current from real activity. Bench flow runs the gate-level bench twice more with an activity window
(+power=run, +power=sense): 50 clock periods with cmp held still, dumped as a VCD of every signal
under the sequencer; OpenSTA (flow/power.tcl) reads it onto the routed netlist with the flow's
parasitics, one Liberty corner a session, and fails unless every pin (326) is annotated from the
VCD. Whole current of the sequencer (internal, switching and leakage power over the supply), from
the flow run above, against the same two windows on the earlier form with a clock enable (its
flow and gate-level run repeated outside the project tree with this bench and power script, the
routed design of that form):

| mode | corner | clock enable | clock gate |
|---|---|---|---|
| run | ff -40 C 1.95 V | 0.954 uA | 0.015 uA |
| run | ss -40 C 1.44 V | 0.558 uA | 0.011 uA |
| sensing | ff -40 C 1.95 V | 1.024 uA | 0.945 uA |
| sensing | ss -40 C 1.44 V | 0.608 uA | 0.554 uA |

In run mode what is left is the gate cell's own clock pin (29 nW of internal power at ff) and
leakage; the clock port's net is driven from outside the block (in the co-simulation by a kit
buffer) and its switching power is not counted. The activity is the functional models' (zero-delay
gates, 100 ps on the flops): glitches are not counted. No hot corner: the flow has the kit's
-40 C Liberty views only, so the leakage figure (0.8 nW at ff) says nothing about 85 C.

- **The reset synchroniser on the ungated clock kept 0.37 uA of run-mode current (ff -40 C
  1.95 V).** Cause: with rsync on clk and every other flop behind the gate, the clock tree builder
  balanced rsync's clock against the gate's delay with three delay buffers and a second tree of
  clkbuf_4 cells (nine clock buffers in all) that never stop; with its two flops they drew
  0.72 uW. Fix: rsync runs behind the gate too. The reset opens the gate by itself (rsync clears on
  the level of rst_n and clears ready_q), so the synchroniser never waits on a closed gate; the
  clock port now drives the gate cell alone, and the run-mode current fell to 0.015 uA.
- Seen, not changed: synthesis merges ready_q and en_q (equal registers), so the gate's enable
  comes from the flop named en_q in the netlist. The counter no longer holds at SETTLE - 1: it
  counts on to SETTLE on the latch edge, where the closed gate holds it; the clock enable of the
  first form is gone with it (1245 um2 of cells against 1469).

## Process points and the calibration law (benches/points.py, records/processpoints, model/law.py)

The point set (benches/processpoint.py, point_set; the record and the CI bench share it): 24 box points
from a fixed-seed Latin hypercube over the diamond |a| + |b| <= 1 (a on the ss-ff axis, b on the fs-sf
axis, mapped from a square so that every stratum holds one point) and a sheet weight in [-1, 1]; four
points that move the nfet or pfet mobility alone (u0 and vsat at fs's and sf's deltas); the lock's five
corners at their own supply and temperature; the four corners' processes again at 1.8 V and 27 C
(ss27, ff27, sf27, fs27); and the four passives crossings (ss with res low, ff with res high, sf with
res high, fs with res low) at the transistor corner's supply and temperature. 41 points. The CI set is
fs, ss_rlow, ff_rhigh and the box points lhs09 (towards sf, res high), lhs19 (fs, res low), lhs18 (ss,
res high), lhs14 (ff, res high) and lhs17 (between ff and fs, res low): `signoff sim
records/processpoints/processpoints.toml points --corner tt --samples 0` took 3 min 27 s on one core.

Figures below: `make processpoints TAG=old` on tree 7dc91d2 (records/processpoints/old.md, law.md), the
whole circuit with the core extracted from its layout, no mismatch; 25 min 45 s on three cores.

- **The mixer reproduces the kit's corners.** The five corner points (each corner's process and
  passives mixed into tt's header, whose cap file, corners/tt.spice and rescap stay tt's) give the
  sign-off drift bench's code, drift at that code, code 2's drift and deciding margin to the printed
  digit (0.01 ppm/C, 0.01 mV) at every corner: those files do not move the held circuit's drift or
  the sensor here.
- **The mobility points gave tt's figures to every digit.** Cause: the kit's continuous
  models_fet.spice carries the lines that would apply sw_u0 and sw_vsat (mulu0, mulvsat) as
  comments, so its corners move thresholds, oxide, critical dimensions and junctions, not mobility.
  Fix: the law is written without mobility terms (the fit with them returns zero); the yield's u0
  draws move nothing, and the record says so.
- **Two points latched a code that their sampled margins did not give** (lhs11: VS - TH4 = -0.5 mV,
  latched 4; lhs14: VS - TH1 = -1.5 mV, latched 1). Cause: the margins are sampled 1.5 us before the
  latch and the comparators decide a little below zero. Fix: the law's code uses the trip that the
  record gives, midway between the largest margin that decided below (-2.38 mV, ss_rlow) and the
  least that decided above (-1.50 mV): -1.73 mV. With it the law gets every code of the
  calibration set right.
- **b* is a 1.8 V law: at 1.5 V it lies lower.** The corners at their own supply against the law
  fitted at 1.8 V, 27 C: ss (1.5 V) 142 against 160 mV, sf (1.5 V) 53 against 74, ff (1.95 V) 86
  against 90, fs (1.95 V) 171 against 177; ss with res low at 1.5 V 81 against 135, where the least
  drift also rises to 16.6 ppm/C (7 to 10 elsewhere). Not fixed here: the sensor sees no supply, so
  the thresholds must leave room for it, or the core's b* must stop following the supply.
- **Under mismatch the fine tap string moved the other cells' draws.** Cause: each kit device takes
  its mismatch draw (AGAUSS, one seed) in the order of expansion, and res_high_po has one: the fine
  string's 48 segments in place of 4 shifted the draws of every cell expanded after the ladder
  (sensor, comparators, output mirror), so a sample's fine sweep and its code sweeps would have held
  two different output mirrors. Fix: every held deck of benches/points.py inlines the analog top with
  the ladder instance moved to its end; without mismatch the figures are unchanged (tt: code 2 and
  fine node 20 equal to 1e-6 before and after), and under mismatch the code sweep lands on the fine
  sweep's curve (tt, sample 1: 8.5 ppm/C at code 2, 115.3 mV, between the fine nodes' 7.2 at 111.4
  and 9.0 at 117.7 mV).
- **signoff sim exits 1 when a row is missed**, so the record first took the landed design's missed
  budget rows for a failed run. Fix: records/processpoints/processpoints.py accepts exit status 1 only
  when every row line reads met or missed, one is missed, and no line reports an error or a failure.

The law fitted over the 33 points calibrated at 1.8 V and 27 C (mV, dRs relative):

    b*       = 126 + 1.62 dVthn + 0.209 dVthp + 89.3 dRs          rms 1.2 mV, worst 2.8 (fs27)
    VS - TH2 = 15.9 + 2.77 dVthn - 0.366 dVthp - 73.3 dRs         rms 0.06 mV (TH1, TH3, TH4 alike)
    D(b)     = Dmin + 0.452 (b* - b) below b*, Dmin + 0.647 (b - b*) above (ppm/C per mV, within 100 mV)

Quadratic terms halve b*'s residual (0.6 mV), a sixtieth of a tap step: the linear law stands. The
corners' rough law (1.5, 0.9, 160 mV) overstated the pfet and sheet terms: the box gives 0.21 and 89.
The sensor follows the nfet threshold 1.7 times as fast as b* does, the pfet at -1.75 times (wrong
sign) and the sheet at -0.82 times (wrong sign). Over the 41 points: calibrated drift at most 25 ppm/C
at 66 % of them, median of calibrated over code 2 (19 points where code 2 exceeds 15 ppm/C) 1.01, worst
96.3 ppm/C at fs_rlow (code 4 where code 3 gives 9.3); at each point's best code the median is 9.9 and
the worst 17.9 ppm/C, and the tap nearest b* is the best code at 39 of 41 points.

The core's mismatch (records/processpoints/old_mismatch.csv: `signoff sim
records/processpoints/processpoints.toml points_mismatch --corner tt --samples 20 -j 3`, 34 min on
three cores; each sample's own fine tap sweep at tt, ss27 and fs27, the extracted core) moves b* by
a sigma of 46 to 50 mV, more than a tap step (T2 to T3 is 37 mV), the three points together (the same
draws), with a mean of -18 mV; it moves VS - TH2 by 2.9 mV. At tt every sample still latches code 2,
and drifts 7.2 to 51.1 ppm/C there.

Yield from the law (records/yield/law_old.md, `records/yield/lawyield.py --tag old --samples 20000`,
the mismatch draw from those samples): median calibrated drift 27.5 ppm/C, 90 % 61.2, median of
calibrated over code 2 (code 2 above 15 ppm/C) 1.00: all three budgets missed. Process alone (the
same draws without mismatch) gives 14.6 and 27.7 ppm/C, and the best code would give a median of
13.8 and 90 % of 24.7 with the mismatch: the rest is the core's own b* spread, which the sensor
cannot see, and the sensor's wrong pfet and sheet directions. With the mismatch draw fitted instead
from the mismatch record's 20 seeds at ss (schematic, `--mismatch ss-record`: b* sigma 38.9 mV) the
figures are 23.9 and 50.3 ppm/C and 1.00.

## Sensor and thresholds against the calibration law

Figures from `make sensorsweep` (records/sensorsweep, schematic of core, ladder, sensor and comp)
unless a run is named. The sensor was sized against the first estimate of the law, b* = 130 + 1.5
dVthn + 0.9 dVthp + 160 mV x dRs/Rs - 19 mV at a full corner (architecture, "The calibration law");
the thresholds and the code table were then placed by the law as the process-point record fits it
(whole held circuit, extracted core, 1.8 V, 27 C): b* = 126 + 1.62 dVthn + 0.209 dVthp + 89.3 mV x
dRs/Rs.

- **VS followed the nfet threshold alone: gradient of VS - TH2 at tt, 27 C (+2.27, +0.00, -73)
  against the law's (+1.5, +0.9, +160) per mV of dVthn, per mV of dVthp, per unit of dRs/Rs;
  cosine 0.40; at 14 process points 25 of 42 point-temperatures off the law's nearest tap.**
  Cause: nothing in VS sees the pfet; the npn's VBE carries no threshold, and the lvt diodes'
  2 nVT ln I follows the sheet with the wrong sign. Fix (the pfet direction): a pfet_01v8
  follower MPF from A down to VS in place of the npn, body on its own source: VS = I Rs + 2
  VGS(lvt) - VSG(MPF). Gradient now (+2.33, +1.20, -33), ratio p/n 0.51 against the law's 0.60,
  cosine 0.65. MPF at L=0.5 (the kit scales the pfet shift by 0.023 x 8/L + 0.977, 1.35 at
  L=0.5); pfet_01v8_lvt and _hvt were not used: their corner shifts are not proportional to
  pfet_01v8's (lvt 9 times at ss and ff, 4 times at sf and fs).
- **The first MPF sensor moved its margins 1.3 steps from -40 to 85 C (F2 asks under 0.25).**
  Cause: MPF's VSG (about -2.1 mV/C) cancels more than the two lvt diodes' slope (-0.94 mV/C
  each), so VS rose about 25 mV while the thresholds (I x R) fell about 15 mV. Fix: lvt diodes
  wider (W=40, then 160: lower density, steeper CTAT) and a longer Rs (L=1300, then 1100), whose
  I Rs falls with temperature as I R does. Deciding thresholds now move at most 0.18 step, all
  four at most 0.23.
- **Mismatch sigma at the comparator inputs rose from 2.4 to 6.5 mV (ss, 40 seeds) with the
  first MPF sensor.** Cause (20 seeds, node by node): I Rs carried 5.9 mV of it. The sink MNE
  copies MD1, so the stack takes I(MP)/(1 + k), k = MNE/MD1; with k = 1 a 4 % error of k (two
  W=40 L=1.4 lvt devices, 0.73 mV each at about 26 mV per e-fold) moves the stack's current 2 %,
  and I Rs with it. Fix: MPF takes a quarter of the stack's current (MNE W=20 L=2.8 against MD1
  W=160 L=1.4, MP2 a W=5 copy beside MP1 W=20 L=16): 3.7 to 4.4 mV. Left: MPF itself (5 um2,
  about 2.6 mV); a larger MPF at the same current density changes its short-channel threshold
  and was not tried to the end (two trials at W=20 failed to converge at sf).
- **No sheet term with the right sign was built (three attempts).** The margin still moves -33 mV
  per unit of dRs/Rs, against +160 x (2.33 / 1.5) for the law's direction. (1) A p-well
  resistor (res_iso_pw), whose sheet moves +27/-27 % against res_high_po's +14/-15 %, fed by the
  PG copy: in ngspice the kit's model gave false operating points (16 V across 432 kOhm at 1 nA
  for L=300; a string of 24 units of L=40 read 12 mV at 0.22 uA), while units of L=3 and L=30
  read their resistance. (2) An nfet in triode in the follower path (VS = A - VSG - I R_mos,
  R_mos not res_high_po): its gate-source is MPF's VSG less an nfet threshold, about 0.2 to
  0.35 V, so R_mos moved about three times over -40..85 C (threshold and mobility) and A lacked
  the headroom at 1.5 V, ss, -40 C. (3) A square-law nfet current against the PG copy (gate at
  I R plus an nfet diode's VGS): 20.6, 10.6 and 6.8 nA at -40, 27 and 85 C (tt), and still
  -12 % at res high. Every other resistor of the kit moves with the sheet in its corner files
  (diffusion +10 %, poly +15 %), so a PG copy into another resistor gives under a quarter of the
  needed term. Kept: the MPF sensor; the passives crossings stay off their nearest tap (the
  process-point table of the record).
- **tt sat 0.1 mV under TH3 at 27 C with the thresholds at the law's boundaries (drift bench at
  tt: code 3, table_step 1).** Cause: by the law tt's optimum lies 3.9 mV of b* under the T2/T3
  boundary (130 against 133.9), about 5 mV of VS, while tt's reading wanders 11 mV over
  temperature and 3.2 mV over supply. Fix: each threshold keeps 4 sigma of the ss samples from
  the readings of the corners beside it at their start-up temperatures where the window allows,
  else the middle of the window: TH3 and TH2 sit in the middle (tt 9.5 mV under TH3, ss 9.3 above,
  2.5 sigma), TH1 is raised to keep sf 4 sigma under it. tt and ss are thus on a boundary: tt's
  code 3 drifts 20.9 ppm/C, ss's code 2 20.0 (records/tapsweep, stage 2).
- **fs took code 4 (85 ppm/C) where code 3 gives 13.8.** Fix: TH4 at 0.95 of R4, since the
  T3/T4 boundary (223.8 mV) lies above every corner's optimum (fs 185): fs 26.5 mV (7 sigma)
  under TH4 at -40 C, and the code table (from the law) gives fs code 3.
- Seen, not fixed: the margins move about 3.2 to 3.8 mV between 1.5 and 1.95 V at tt (the
  sensor's PG copies see VDD - A of 0.3 to 0.75 V, the ladder's 1.2 to 1.7 V); no code moves
  at tt, but a part within that of a threshold can.
- **Against the fitted law the pfet term is four times too strong.** The fitted law's pfet
  coefficient is 0.209 mV/mV (ratio p/n 0.13), not the first estimate's 0.9 (0.60) that MPF was
  sized for: the margin's gradient (+2.33, +1.20, -33) has ratio p/n 0.51, so between the corners a
  pfet shift of 37 mV reads as about 23 mV of b* too much (the npn sensor's reading erred by about
  8 mV the other way). The cosine against the fitted law is 0.76 (npn sensor 0.68, the same
  points); 16 of 42 point-temperatures latch off the fitted law's nearest tap. The corners are
  placed from their own readings and latch their table codes. Next step, not tried: MPF's VSG
  weighted by about a quarter (the npn follower back for the CTAT, MPF's VSG across a divider).
- **By the fitted law sf's nearest tap is T1, not T0** (law 74.5 mV; the process-point record
  measures 53 mV at sf's own supply and temperature, also nearest T1). Fix: the code table gives sf
  code 1; TH1 no longer sits between two corners and goes to 0.05 of R4 (15 mV), where no corner
  comes near it (sf 30 mV above it at 85 C, 6 sigma).
- Seen, not fixed: with TH1 at 0.05 and TH4 at 0.95 of R4 the record's step, (TH4 - TH1)/3, is
  about 90 mV, so F2's quarter step (about 23 mV) is loose beside the corners' own gaps: the
  deciding margins move 9 to 17 mV from -40 to 85 C (at most 0.19 step), while tt and ss lie only
  18.6 mV apart at their start-up temperatures (TH3 in the middle, 2.5 sigma each side).
- **The MPF sensor weighted the pfet four times the fitted law (gradient of VS - TH2 at tt, 27 C:
  +2.33, +1.20, -33 per mV dVthn, per mV dVthp, per unit dRs/Rs; ratio p/n 0.51 against the
  law's 0.13).** Cause: a pfet diode's VSG follows the pfet threshold one to one (1.35 at L=0.5 by
  the kit's 8/L term), and neither its current density nor its length moves that weight by the
  factor of four needed. Fix: the npn diode Q1 (npn_05v5 W1 L1, collector and base on A) beside
  MPF, both from A down to VS, carrying MNE's current between them. Two junctions in parallel set
  one drop, which follows the pfet threshold by the pfet's share of the conductance; MPF's width
  sets the share (sensor sweep trials, W at L=0.5: 10 gives +0.01, 40 +0.30, 100 +0.55, 400 +0.98
  mV of margin per mV of dVthp). MPF W=36: gradient +2.24, +0.30, -80, ratio p/n 0.133.
  Q1 alone set a drop about 110 mV under MPF's, so Rs went from 1100 to 470 um to bring tt back to
  0.61 of R4; the lvt diodes from W=160 to 70, since the shared drop's slope is smaller than MPF's
  (W=160: u falls 0.08 at tt from -40 to 85 C; W=40 rises 0.06; W=80 left sf falling 0.27 step on
  its deciding margin; W=70 splits sf's fall, 0.23 step, and fs's rise, 0.22). Mismatch at the
  comparator inputs (ss, 40 seeds) fell from 3.7..4.7 to 2.1..3.5 mV: MPF is 18 um2 against 5.
  The sheet term got worse (-33 to -80 mV per unit dRs/Rs): the lvt diodes' 2 n VT ln I, with I
  about 1/R, is now offset by a drop whose slope factor is the npn's 1.0, not the pfet's 1.3.
  Cosine against the law 0.667 (0.758 before, the sheet direction).
- **tt and ss sat 2.5 sigma either side of TH3 (tt's code 3 drifts 20.9, ss's code 2 20.0 ppm/C).**
  Cause: the MPF sensor read tt and ss only 18.6 mV apart at their start-up temperatures. With the
  shared drop they read 31 mV apart (u 0.605 against 0.730), ff and tt 27 mV (0.514, 0.605).
  Fix: the taps and thresholds chosen together (records/sensorsweep/taps.py, the law's V from the
  process-point record, each point's reading u from this sensor's gradient, the corners' own
  readings at their supply and temperature): T1, T2, T3 84, 119, 139 mV at 27 C (string RT1..RT4
  49.46, 20.5, 11.55, 101.48 um) in place of 77.8, 116, 153. Worst model drift over the box and
  the corners 27.2 ppm/C against 29.2 with the old taps (mean 14.9 against 16.7); the passives
  crossings are left out of that choice (with them 54 against 63: ss with res low reads as ss).
  Each corner now holds 4.0 sigma of its own margin's ss samples (2.1 to 3.5 mV) to its deciding
  thresholds (TH2 4 sigma over ff, TH3 4 sigma over tt: the placement's clamp), the closest
  tt 10.2 mV under TH3 and ff 9.4 mV under TH2. The clamp now takes each threshold's own sigma,
  not the largest of the four (TH4's 3.5 mV is the ladder's top segment, no other threshold's).
- Seen, not fixed: the box points that set the worst drift (lhs22, lhs01: b* 120 to 123 mV, read
  as code 1; lhs03, lhs17: b* 123 to 125, read as code 3) are the sensor's own error against the law
  (16.8 mV of b* rms over the sweep's points), not the taps; so T3 sits at 139, under ss's and fs's
  optima, and fs's drift rose from 9.9 to 16.7 ppm/C, sf's from 16.8 to 20.7 with T1 at 84.
  Whole circuit, schematic sensor and ladder, extracted core (`signoff sim signoff/chebbiref.toml
  drift --corner C --samples 0`, one corner a run): tt code 2, 8.10 ppm/C; ss code 3, 10.32, ratio
  0.55; ff code 1, 8.55, ratio 0.34; sf code 1, 20.70, ratio 0.46; fs code 3, 16.68, ratio 0.63;
  table_step 0 at all five (before: 9.32, 11.21, 10.42, 16.77, 9.94). ss's 40 mismatch seeds of
  the sensor sweep all latch code 3.
- Seen, not fixed: at 1.5 V b* lies about 20 mV under the 1.8 V law (process-point record; 54 mV
  at ss with res low); the sensor has no supply term (tt moves at most 3.0 mV from 1.5 to 1.95 V).

## Mismatch sizing of the PG unit (cells/core.sch, cells/outmirror.sch, layout/core.tcl)

The core's own mismatch moves the drift's optimum by about a tap step, which the sensor cannot see.
Held at code 3 over seeds 1..40 (records/mismatch, schematic), the single W=20 L=4 unit drifted 5.4
to 96.2 ppm/C at ss (median 23.7, 90 % 49.1, sd 18.2) and 4.8 to 78.1 at fs (27.4, 47.0, 15.5). The
area model (mult on the kit's mismatch term, operating points kept) ranks the groups as before: all
PG-unit pfets at 4 times their area give median 17.6 and 90 % 35.6 at ss; the ratio pair M1/M2/M4
at 4 times on top gives 16.1 and 27.3; every core group at 4 times 14.9 and 26.4. So area on the PG
unit first, and the ratio pair next.

- **W and L scaled together (one W=40 L=8 pfet, four times the area) broke the balance again: 168
  to 397 ppm/C at every corner and code** (records/mismatch/nominal_try_l8.csv). Cause: as noted
  under the core, the balance rests on the L = 4 device (its copy error at unequal drain voltages
  and its temperature slope against the W=10 L=8 quarter copies of the ladder, sensor and
  comparators). Not adopted.
- **Two W=20 L=4 units in parallel (W/L doubled) moved the optima up by more than a step: ss least
  at code 4 (15.9 ppm/C), code 3 31.8** (nominal_try_2p.csv). Cause: the unit's inversion level
  sets the core's slope too. Not adopted.
- **Two W=40 L=4 pfets in series (W/L kept, four times the area, the L = 4 device kept) shrank the
  spread to sd 8.6 at ss but moved every optimum up by about 35 mV: tt least at code 3, ss 16.8
  ppm/C at code 3, fs 21.1** (nominal_try_2s.csv, try_2s_ss.csv). Cause: the pair's output
  conductance is that of a longer device, so the copy errors at unequal drain voltages shrink and
  the core's slope moves. Fix: the CTAT trim MT from W=10 to W=9 (nf=2, 0.225 of M1), which takes
  the optima back at four corners: ff 9.1 ppm/C at code 1 (8.9 before), tt 9.7 at code 2 (9.7), ss
  9.9 at code 3 (10.0) with code 2 at 27.5 (22.3), fs 13.6 at code 3 (13.8) and 92.9 at code 4
  (78.4) (nominal_after.csv against nominal_before.csv). sf's optimum moved up by about 20 mV,
  towards T1: 36.3 at code 0 (22.5) and 13.3 at code 1 (22.6). Open: sf latches code 0 today; the
  thresholds, which are being re-placed by the calibration law, must take sf's new optimum. This is the committed unit: MP1A/B, MP2A/B, MR3, MPT and MO1..MO4, MT1,
  each NAME_0 (source on VDD) over NAME_1 (drain side), 320 um2 a unit (the PX mirror: below). Held at code
  3 over the 40 seeds, with the PX mirror a pair too, it drifts 9.2 to 44.9 ppm/C at ss (median
  18.4, 90 % 32.5, sd 9.3) and 7.0 to 39.8 at fs (19.0, 31.9, 8.3) (try_2s_mt9_*.csv); as committed
  (the PX mirror one W=20 L=4, below) 9.9 to 49.5 at ss (17.6, 35.9, 9.7) and 7.9 to 43.7 at fs
  (17.8, 29.4, 8.5) (after_ss.csv, after_fs.csv). The budget (median 15, 90 % 30) is not met by this
  step alone; the area model puts the ratio pair at 4 times its area next (about 8 ppm/C off the
  90 % point at ss).
- **MT at W=8 took the optima a little too far down and widened the spread: ss 5.1 to 55.1 ppm/C
  (sd 12.6, 90 % 41.4), and in the extracted drift bench the ratio to code 2 rose to 0.77 at ss
  (over the 0.7 row).** Cause: the V is steeper above its optimum (about 0.7 ppm/C per mV) than
  below (0.2 to 0.5): with the optimum on T3 half the seeds fall on the steep side of code 3, and
  code 2 came within 6 ppm/C of code 3. Fix: W=9, above (W=12 moved the optima the other way,
  nominal_try_2s_mt12.csv).
- **With the PX diode and its copies as series pairs too, the output stood 0.61 % under its
  operating point at tt 90 to 100 us after the supply ramp (bench noclock, over its 0.5 % row) and
  was still rising at 140 us.** Cause: PX carries only MX's share (nA), which charges the gates of
  MPX, MX1 and MX2; at four times the unit's gate PX was still at 1.29 V at 90 us and 1.00 V at 140
  us. Fix: the PX mirror keeps the single W=20 L=4 pfet (its mismatch does not move the drift:
  group "PX diode and copies"); noclock then 0.00 % at tt, 0.04 % at ss, 0.034 % at fs, and the
  nominal drift moved under 0.4 ppm/C.
- **The 40 um tall pfet row failed LU.3 (p+ more than 15 um from an n tap) at 11 places.** Fix: the
  gaps between the row's five diffusions widened from 0.27 to 1.0 um, each holding an n+ tap column
  on VDD led up into the rail by metal1.
- **Bench coredrift (signoff/core.toml) sums plain W=20 L=4 copies on the core's PG, PX and PT: on
  the series-pair diodes it reads 415 to 482 ppm/C.** Cause: its copy is the old unit; the copies must
  be the unit itself (two W=40 L=4 in series), as the output mirror has them. Open: the bench and
  the model's pfet block (benches/model_blocks.py, the unit and MT's W=10) follow the cells.

- **The next group, the ratio pair M1/M2/M4, cannot simply be lengthened either: at twice W and L
  (W=80 nf=2 L=8, MT W=18 L=8) the optima move up by about a step (tt least at code 3, ss between 3
  and 4) and the minima rise (ff 17.7, tt 15.3 ppm/C at their best codes); MT at W=14 L=8 takes the
  optima back down but leaves ff at 25.5 and tt at 18.0** (records/mismatch,
  nominal_try_ratio_l8*.csv). Open: with the series-pair unit the group study at twice each group's
  area (after_groups_ss.csv, 40 seeds at ss) ranks the ratio pair first (sd 9.3 to 8.0, worst 44.9
  to 36.4 ppm/C) and every PG-unit group within 0.5 ppm/C of sd, so the population budget needs a
  form of the ratio pair that keeps the core's balance, which is not drawn here.

Confirmed in the drift bench at ss (`signoff sim signoff/chebbiref.toml drift --corner ss -j 2`,
40 samples, start-up calibration, the core extracted from its layout; records/mismatch,
bench_ss_*.csv): before 6.0 to 64.9 ppm/C (median 24.7, 90 % 54.4, sd 16.5, worst seed 10), after
6.7 to 47.5 (16.0, 39.4, 11.1, worst seed 39), every sample at code 3; the nominal ss part 11.2 before
and 9.5 ppm/C after, 0.56 and 0.38 of its code-2 drift.

The drift bench at the five corners, no mismatch (`signoff sim signoff/chebbiref.toml drift --corner
tt,ss,ff,sf,fs --samples 0 -j 2`, extracted core, latched code; before: the README's figures of tree
ff9ffba), drift in ppm/C:

| corner (code) | tt (2) | ss (3) | ff (1) | sf (0) | fs (4) |
|---|---|---|---|---|---|
| before | 9.29 | 11.22 | 10.40 | 26.91 | 84.98 |
| after | 9.56 | 9.51 | 10.84 | 41.54 | 99.30 |
| after, code forced to 2 | 9.56 | 25.33 | 23.69 | 34.60 | 29.07 |

drift_ratio 0.376 at ss and 0.458 at ff (0.562 and 0.449 before). sf is the cost: its optimum moved
towards T1 (held, schematic: 13.0 ppm/C at code 1), so at its code 0 it drifts 41.5 against 26.9.

Layout: the pfet row is now 40 um tall and 69.45 um wide (two gates a unit, the middle strip between
them, the C and PG pairs common-centroid about MR3, MPX one 20 um tall gate, a dummy gate at each
end, n+ tap columns in the 1 um gaps), wider than the p-well: it starts over the channel's end and
runs 14.7 um past the array's right side; the cell grew from 101.77 x 85.75 to 115.85 x 105.75 um
(12251 um2, over the plan's 10000 um2: area is reported, not bound, here). The isolated p-well is
unchanged (3137.6 um2, 224.06 um), so the well junction's model is too.

## The model and the core-alone bench on the series-pair unit (benches/model_blocks.py, benches/coredrift.py)

- **Row model missed at every corner after the PG unit became a series pair: err_pct 5.61 (tt),
  5.67 (ss), 5.54 (ff), 5.76 (sf), 5.46 % (fs), the model 3.8 to 4.3 % above the transistors at
  25 C and drifting 349 to 364 ppm/C against their 8 to 17.** Cause: the model's block simulations still
  built the old devices: every pfet diode and copy as one W=20 L=4, and MT as W=10. The output
  mirror block fed the mirror's pair copies from single-unit diodes, so its PG gain read 1.026
  where the part's is 0.995 (tt), and PT carried MT's old 0.25 of M1. Fix: the blocks build each
  unit as cells/core.sch and cells/outmirror.sch draw it (pfet_unit: the PG unit two W=40 L=4 in
  series, its upper pfet's source and both bodies on VDD; the PX unit one W=20 L=4), with a diode
  block of each (pfet_pair, pfet_single), the copy, ladder and output mirror blocks on pair-unit
  diodes (PX's on the single unit), and MT at W=9 (two W=4.5 fingers). The model takes PG's and
  PT's diode voltages from the pair's law and PX's from the single unit's (CoreParams.pfet,
  pfet_x). The pair's diode law fits within 0.63 mV rms (fs), against 3.2 mV for the old single
  unit over both units' currents; the single unit, fitted over PX's own 0.3 to 100 nA, within 1.7
  mV (it sets only MCX's drain). After (`signoff sim signoff/chebbiref.toml model --corner C
  --samples 0`, extracted core, latched code):

  | corner (code) | tt (2) | ss (3) | ff (1) | sf (1) | fs (3) |
  |---|---|---|---|---|---|
  | err_pct before | 5.6137 | 5.6665 | 5.5351 | 5.7552 | 5.4557 |
  | err_pct after | 0.0513 | 0.0448 | 0.0693 | 0.0399 | 0.0583 |
  | drift, model / transistors (ppm/C) | 7.27 / 8.21 | 13.74 / 14.37 | 7.25 / 7.93 | 12.35 / 12.23 | 15.96 / 17.21 |

  The planted fault core_mt_short (MT drawn at L = 1 um) is still caught, on a copy of the tree
  with its patch applied (the same command): err_pct 3.61 (tt), 3.36 (ss), 3.92 (ff), 4.00 (sf),
  3.27 % (fs).
- **Row core_drift (signoff/core.toml) read 393 to 475 ppm/C on the series-pair core.** Cause: its
  output sum was plain W=20 L=4 copies on diodes that are now pairs, and its taps the old ladder's.
  Fix: the sum is the output mirror's own units (four PG pairs, two PX single units, one PT pair,
  the mirror's cascode left out), the taps the new ladder's tt, 27 C values with the core on T2
  (records/sensorsweep: 0, 83.3, 118.7, 139.4, 308.5 mV), and the Thevenin resistance at T2 44
  kOhm (the tap string RT1..RT4 now 49.46, 20.5, 11.55, 101.48 um: 67 kOhm below T2 against 108 +
  22 kOhm above). `signoff run signoff/core.toml`: SIGNOFF PASS, core_drift 34.9 (tt), 55.4 (ss),
  17.1 (ff), 18.5 (sf), 56.5 ppm/C (fs) at code 2 (extracted core), DRC and LVS clean, the fault
  core_no_dnwell caught by LVS (VSS and VBODY shorted); its patch was rebased on the redrawn
  layout script and applies without fuzz.

## Integration of the calibration work (the merged sensor, taps and core)

Figures: `make processpoints TAG=new` (records/processpoints/new.md) and the sign-off benches at the
five corners on the merged tree (extracted core), unless named.

- **Merged, ss and fs drift more than either part alone gave: ss 14.4 ppm/C at code 3 (9.5 with the
  resized core on the old taps, 10.3 with the new taps on the old core), fs 17.2 at code 3 (13.6 held at code 3 on the resized core with the old taps, 16.7 with the new
  taps on the old core).**
  Cause: the taps were chosen against the old core's law, and the resized core's optima sit a little
  higher (ss 146 mV at its own 1.5 V, -40 C), while T3 at ss is 130.4 mV: ss and fs sit 16 to 22 mV
  under their optima, on the V's gentle side. Not changed: both stay within 25 ppm/C and 0.7 of code
  2 (0.60 and 0.62), and tt improved (8.2 ppm/C; ff and sf in the next note).
- **Row points_share (own) read 0.875: ff with res high drifted 26.4 ppm/C at code 1, where code 2
  gives 14.0.** Cause: its b* (109.5 mV) lies past the T1/T2 boundary, but the sensor, which follows
  the sheet with the wrong sign, reads it below ff itself, and ff must keep code 1 (26.1 ppm/C at code
  2 would break the locked drift_ratio row); the box points read as code 1 (lhs13, lhs14, lhs21,
  lhs22, lhs23, b* 107 to 119 mV) lie above T1 too. Fix: T1 raised from 81.4 to about 90 mV (RT1
  54.79 um, RT2 15.17 um; T2, T3 and the thresholds unchanged), which puts those parts nearer their
  optima on the V's gentle side (about 0.5 ppm/C per mV) at the cost of sf and ff, whose optima lie
  under T1 (the V's steep side). Bench points (`signoff sim signoff/chebbiref.toml points --corner
  tt`): share 1.0, ff with res high 21.5 ppm/C, median ratio 0.62; the corners (drift bench): ff 9.6
  (was 7.9), sf 17.1 (was 12.2) ppm/C, ratios 0.37 and 0.46.

## Re-decision (rtl/chebbiref_seq.sv, tests/rtl/tb_chebbiref_seq.sv, flow/)

The sequencer gains the architecture's temperature-triggered re-decision ("Temperature-triggered
recalibration"; the review's G7 and G8): inputs zone[1:0] and recal_n, output clkreq. After every
latch the gate stays open WAIT = 32 cycles and the WAIT-th edge loads the zone register from the
zone's synchroniser. In run mode TRIG (the zone input or a stage of its synchroniser against the
register, recal_n likewise, or a waiting request) passes a two-flop synchroniser on the free clock
and only opens the gate; the zone and recal_n synchronisers sit behind it, and the load edge clears
TRIG's synchroniser, so the gate closes right after that edge. A re-decision senses on
the held tap and keeps the held code unless the new one lies two or more steps away; a fall of
RECAL_N makes it a full decision. The reset sequence and READY's edge are as before (the 98th edge
after RST_N rises). The header gives every edge count and when CLKREQ falls.

Runs on the final RTL: `make seqtest` (729 checks, 0 failed; 16 codes); `signoff sim
signoff/chebbiref.toml seq` gave failures 0, codes_checked 16;
`signoff sim signoff/chebbiref.toml flow`: violations 0, setup slack 1.845 ns at ss -40 C 1.44 V
(zone[0] to clkreq, port to port, against the 20 ns bound less the 10 ns output budget), hold slack
0.172 ns at ff -40 C 1.95 V (cmp_m[2] to cmp_s[2]), gate level 637 checks passed, 0 failed, 16
codes; 39 flops and one clock gate, 2068 um2 of cells in a 5540 um2 core (die 6391 um2); current
from the gate-level activity windows, run mode 0.064 uA at ff -40 C 1.95 V and 0.037 uA at ss
-40 C 1.44 V, sensing 1.396 uA and 0.808 uA; OpenSTA's default activity 1.466 uA and 0.890 uA.
These replace the figures of the section "Sequencer flow" for the present RTL. The whole circuit
at tt with the zone inputs held low and RECAL_N high (schematic, `signoff sim
signoff/chebbiref.toml startup --corner tt --samples 0`, and the same for func and noclock): latch
cycle 110 at -40 and 85 C, settle 0.053 % and 0.0016 %, code 2; func READY at 109.5 us, IOUT
4.0221 uA, supply 11.626 uA; noclock 0.0064 %, SEL right: as before the re-decision.
The planted fault seq_priority_decode (rebased onto the new RTL, one hunk) applied to a copy of the
tree fails the seq bench with failures 34, codes_checked 5.

WAIT from the output's settling after a code change. Trial runs, not kept in the project: the held
circuit of bench startup's final operating point (tt, -40 C, 1.5 V, schematic) with the inputs of
the SEL buffers stepped at 20 us, a 100 us transient, and the final value from an operating point
at the new code. Code 2 to 4 (-4.3 %): 0.013 % from the final value 20 us after the step, 0.0034 %
after 30 us. Code 2 to 0 (+2.6 %): 0.012 % and 0.0083 %, with a slow tail (0.003 % after 60 us,
the exponential share at -40 C). The load edge takes the zone as sampled two edges before it, 30 us
after SEL moved, so WAIT = 32.

- **The zone and recal_n synchronisers on the free clock held 0.73 uA of run-mode current (ff
  -40 C 1.95 V; 0.015 uA before the re-decision).** Cause: the first form ran their six flops on
  clk and compared their outputs with the registers; the stock clock tree then gave clk a tree of
  its own with three clkbuf_8 delay buffers balancing those flops against the gate's delay, and
  dummy loads, all toggling every cycle. Fix in three steps, each a full flow run: the tree built
  without insertion-delay balancing or dummy loads, from clkbuf_2 (0.275 uA); only TRIG's two flops
  on clk, the input synchronisers behind the gate, and TRIG covering every stage of them so that
  the gate stays open until they agree with the registers (0.153 uA); no tree on clk at all, only
  on gclk (flow/config.mk, CTS_ARGS; 0.064 uA, of which the two flops 95 nW and the gate 29 nW of
  the 125 nW).
- **With TRIG's synchroniser on the free clock the gate stayed open two edges after the load.**
  Cause: TRIG is high through the whole sequence of a zone change (the register holds the old zone
  until the load), so t_m and t_s still held 1 at the load edge and kept the gate open while they
  fell; CLKREQ then fell two edges after the load. Fix: the load edge clears t_m and t_s (a change
  that the load did not take keeps TRIG high, is sampled again and starts its re-decision on the
  third edge after the load); the bench counts exactly WAIT gated edges after every latch, and
  either flop without the clear fails 131 checks.
- **A RECAL_N pulse during the zone wait was lost.** Cause: in the first form the recal register
  followed its synchroniser only while idle or sensing, so a pulse that ended before the load left
  both equal when the wait ended. Fix: req_q holds a request until a latch serves it, and the
  register follows on every gated edge. Caught by the bench's "RECAL_N in the zone wait" check.
- **The bench could not tell a zone register loaded from the first synchroniser stage.** Cause:
  its late zone change came one edge too late for both stages. Fix: the change lands one edge before
  the load edge, where the first stage has it and the second not; that load then fails one check.
  Mutants of the RTL run on copies outside the tree against the final bench: two-step rule at one
  step (17 failed checks), RECAL_N not forcing (13), gate always open (120), gate enable from t_m
  (60), load one edge early (145), zone from the first stage (1), request never cleared (21), clkreq
  without TRIG (28). Not caught: TRIG without the first zone stage's term; that term matters only
  when a zone edge at one clock edge resolves differently in zs_m and t_m, which zero-delay
  simulation cannot make. It stays for that case.
- Seen, not changed: the sensing current rose from 0.945 to 1.396 uA at ff (14 more flops behind the
  gate: the input synchronisers, the zone, recal, request, idle and keep registers, a wider
  counter); it flows only for the 96 cycles of a decision. clkreq is combinational from the
  asynchronous inputs (it must rise with no clock) and can glitch while an input moves, which only
  asks for the clock early.
- benches/seq_cosim_check.spice (a hand-run deck) still instances chebbiref_seq_ams with the old
  ports and was not run.
- **A short RECAL_N pulse in run mode is lost; the documents promised a decision for every fall.**
  Cause: recal_n is sampled only behind the clock gate. A fall raises TRIG and CLKREQ at once, but
  only the third rising edge (after t_m and t_s open the gate) clocks the recal synchroniser; if
  recal_n is high again before it, TRIG and CLKREQ clear and nothing is stored. The sequencer
  benches hold RECAL_N low for several cycles; zone changes are levels and unaffected. Fix: the
  datasheet, the README and the header state the minimum low time (three rising edges); the logic
  is unchanged. Checked on the RTL in Icarus (a trial testbench, not kept): up to two edges low, no
  decision; three or more, one; a 100 ns pulse with CLK stopped, none.

## Temperature watch (cells/ptat.sch, cells/ctat.sch, cells/watchcomp.sch, benches/watch.py, benches/watchwell.py)

The first attempt (a PTAT node against ladder taps) is recorded in the first six notes; the second
attempt (PTAT taps against a VBE), which the analog top now carries, in the notes after them.

- **A CTAT node compared with ladder taps could not hold its trips inside +-15 C.** Cause: every
  ladder voltage is a PG copy times res_high_po, and it moves with the code and the corner: TH4 at
  tt, 27 C, held circuit, is 283.7 mV at code 0 and 264.7 mV at code 4 (6.9 %), and at 0 C the
  corners move it by -2.7 % (sf) to +2.7 % (fs). A trip sits where V(T) = k I R; an error of x % in
  I R moves it by about x % of V / (dV/dT), about 5 C per % for a VBE (0.73 V, -2 mV/C, against a
  ladder that itself falls about 1000 ppm/C) and about 4 C per % for a substrate nfet VGS; so the
  code alone spreads the trips by 20 to 39 C. The nfet VGS also carries its threshold: nfet_01v8_lvt
  at W=40 L=1 on a 22 nA PG copy moved -32 / +32 mV at sf / fs at 0 C (26 C of trip at its 1.2 mV/C).
  A VBE (pnp, 0.73 V) is also far above a PMOS pair's input range at 1.5 V and -40 C.
  (Exploration decks on the held circuit at the five corners, schematic; not committed.)
  Fix: the watch's node is PTAT, VX = UT ln(1 + S2/S1) of a substrate self-cascode pair on a PG
  copy (cells/ptat.sch): first-order free of the threshold, of the current (so of the code) and of
  the body, about 0.2 V, so inside the PMOS pair's range; its error against I R is then about 2 C
  per % (V/(dV/dT) is T itself, helped by the ladder falling with temperature). Its residual
  threshold leak is +-5.6 mV at sf / fs (the bottom device sits near moderate inversion), in the
  same direction as the ladder's move there.
- **Adding taps moves the string above them.** Cause: each res_high_po instance carries a head
  (345.8 Ohm um / (weff + 0.156), about 0.72 kOhm at W=0.35) and 0.247 um of extra body; splitting
  one resistor into five adds four of each. Fix: the pieces RA4A..RA4E total 202.1 um less four
  times 0.966 um (21.70 + 8.52 + 77.07 + 8.79 + 82.16). The head's temperature coefficient differs
  from the body's, so TH4 and R4 move by tens of ppm over temperature: checked on the locked rows
  (see the README's watch rows and the report of bench drift, func, comp, loop at tt).
- **In a .dc sweep ngspice did not carry the closed loop's state from point to point.** Seen on the
  watch comparator alone (taps 2.45 mV apart as fixed sources, PG from a pfet diode): sweeping VX
  up and down in 0.5 mV steps (or the temperature in 0.5 C steps) switched at the same point in
  both directions (between 0.1835 and 0.184 V, near the upper tap), so the sweep showed no
  hysteresis; in the whole held circuit the outputs even toggled from point to point inside the
  band, with gmin-stepping fallbacks. Two operating points from opposite nodesets at VX inside
  the band held opposite states on the comparator alone, so the loop is bistable and the sweep
  loses it. Fix (bench watch): the trips are taken where VX crosses each tap, each confirmed by a
  comparator with both tap inputs on that tap (its loop's state held) at operating points 0.25 C
  either side; the bistability is shown by a transient in which closed-loop copies, their input
  held halfway between their taps, keep the state a 20 mV push left them in. In the whole circuit,
  nodesets did not survive the operating point's gmin stepping (both copies came out low), so the
  transient replaced them.
- **Comparators with a held state in every sweep made the sweeps slow and one fall to a transient
  operating point at 1.5 V** (3 min at tt for one run). Cause: four more high-gain outputs switching
  within 5 C steps; Newton from the previous point failed and gmin stepping followed. Fix: the
  held comparators sit only in the check deck at code 2; the sweeps read the smooth nodes.
- **The watch drew 0.371 uA at tt against its 0.3 uA budget.** Cause: narrow pfets carry far more
  than W/L says: on PG at tt, 85 C, a W=1 L=8 copy carried 67 nA and a W=2 L=8 tail 74 nA, not the
  22 and 44 nA that a tenth and a fifth of the ladder's W=10 L=8 unit (216 nA) would give; W=1 L=20
  carried 27 nA (30 nA at -40 C). Fix: one unit, W=1 L=20, for every PG copy of the watch: the PTAT
  node's copy is one unit, each comparator's tail two in parallel and its second-stage load two in
  series (half the tail, as the balance of M5 against M4 needs). Bench watch: 0.15 to 0.25 uA.
  The lower current moved VX down by 18 mV (nearer ideal weak inversion), so S2 went from 40 to 80
  (M2 W=80 nf=4) to bring VX back inside TH3..TH4, and the taps were re-placed.
- **The trips leave their windows at ss and ff (open).** `signoff sim signoff/chebbiref.toml watch
  --corner tt,ss,ff,sf,fs --samples 0` (schematic cells, extracted core): rising cold trip -15.68 C
  (ss, 1.5 V, code 4) to +19.35 C (ff, 1.95 V, code 0) against -15..+15; rising hot trip 27.05 C
  (ss, code 4) to 67.44 C (ff, code 0) against 30..60; at tt -9.70..9.89 and 34.15..56.18, at sf
  -9.52..5.68 and 32.80..50.07, at fs -10.03..11.94 and 35.34..59.94. Hysteresis 4.63 to 5.33 C
  everywhere; watch current at most 0.254 uA (ff). Cause: the reference is I R of a PG copy, and
  the PTAT node turns 1 % of I R into about 2.1 C (cold) and 2.4 C (hot) of trip. Over the codes
  the trips spread 14.5 to 19.3 C (code 4 alone lies 8.6 to 9.6 C below code 3: the 2.9 % step);
  the supply moves them 4 to 6 C between 1.5 and 1.95 V (the ladder's PG copies, L=8, see their
  drain move by 0.45 V; the PTAT node itself moves 0.8 mV over codes 0..4); the corners add -6.5
  (ss) to +7 C (ff). Moving both windows' trips together cannot help: the spans (35 and 40 C) are
  wider than the windows (30 C). What would: a reference that does not follow the part's current
  (the PTAT node against a fraction of a VBE on its own PG copy: both free of the code to first
  order), a cascoded ladder copy for the supply part, or rows bound at the latched code and its
  neighbours instead of every code.
- **The planted fault (watch node in the well) hardly moves the node.** With both bodies of the
  self-cascode pair on VBODY, VX moved +1.8 mV from code 0 to code 4 at tt (bench watchwell on the
  patched copy), against -0.8 mV outside the well: the pair's VX does not depend on a body that
  both devices share. With only M1's body on VBODY (a first, partial patch) VX moved -59 mV. The row
  that catches the fault therefore counts the node's devices whose body reaches VBODY (bench
  watchwell, node_in_well, limit 0, from G6's rule that the node sits outside the well); the fault
  gives 2 at every corner.
- **Second attempt: the reference no longer follows the part's current (cells/ptat.sch, cells/ctat.sch,
  cells/watchcomp.sch).** Cause of the first attempt's miss: its taps were I R. Fix: the trips are
  taken between two nodes that are both free of the current level to first order. The CTAT node is
  the VBE of a substrate pnp (pnp_05v5, 3.4 x 3.4 um) on a PG copy of about 14 nA (two watch units in
  series): x % of current moves it UT x / 100 (0.26 mV per %). The PTAT side is a stack of three
  self-cascode stages of substrate nfets, each on its own 14 nA copy, each stage adding UT times the
  log of a ratio of W/L and of unit currents, so that its taps reach VBE's level (0.47 to 0.65 V at
  0 C, about 20 % above the ideal 16.4 to 23.6 UT) where one stage (0.2 V) could not; the hysteresis taps come from one more wide device in the
  chain of stages 2 and 3 (WF - WR = UT ln 2), so the stack has four taps and no more branches. Both
  sides close at about 4 mV/C (3.8 mV/C at 45 C), so a 6.9 % code step would move a trip 0.45 C.
  Exploration on the held circuit with the cells as SPICE (not committed): the trips at tt, 1.8 V,
  codes 0..4 moved 0.27 C; VBE moved within 4 mV over the five corners at 0 C, the top tap 13 mV.
  The first placement (all long devices W=1 L=20) gave rising trips -5.1..+1.6 C and 48.6..52.8 C;
  the hot long device went to L=35 (two in series, L=20 + 15: the kit's nfet_01v8 has no model
  beyond L=20, "could not find a valid modelname" at L=35) and the cold one to L=8, which moved the
  hot trips 7.6 C down and the cold ones 1.1 C up.
- **The taps (0.41 to 0.83 V) and VBE (0.43 to 0.72 V) lie above a PMOS pair's range at 1.5 V and -40 C.** Fix: the watch
  comparator's pair is nfet_01v8_lvt (W=10 L=2) on an nfet tail from a PG copy, with a pfet mirror
  and a pfet second stage against half the tail; the tap switches are transmission gates (at
  0.41 to 0.83 V neither an nfet nor a pfet alone passes at 1.5 V). Bench watch: the tail node sits
  at 0.24 V or more at both trips, at 53 mV or more at -40 C (fs, 2.6 UT: the weak-inversion tail
  keeps about 90 % of its current), and every sweep reads both outputs low at -40 C and high at 85 C.
- **A sweep fell back to a transient operating point, which left the 14 nA nodes uncharged**
  (VBE 5 mV, the stack's top gate 0.27 V instead of 1.1 V). Seen upwards at -40 C at 1.5 V, code 4,
  and at tt, 1.8 V, at one point in mid-sweep. Cause: Newton's default iteration limits on a circuit
  with five weak-inversion branches; the transient operating point ramps the supply too fast for
  nodes charged by nA. Fix (benches watch and watchwell): `.options itl1=500 itl2=500` and the
  sweeps run 85 down to -40 C; no run since has fallen back.
- **The check deck's operating points found a wrong state of the whole circuit inside a band** (VBE
  11 mV low, the top gate 5 mV high, at -0.5 C, then a transient operating point at -0.25 C). Cause:
  the closed-loop comparators have two states there and Newton's start lands between them; without
  the sweeps' reltol the same deck accepted a wrong point. Fix: the operating points run on a derived
  top whose two watch comparators read their rising tap on both inputs (and two more copies the
  falling taps), so no loop with two states is left, with the sweeps' options; the bistability
  transient starts its copies pushed out of the band and releases them at 20 us.
- **The second attempt meets every watch row at every corner.** `signoff sim signoff/chebbiref.toml
  watch --corner tt,ss,ff,sf,fs --samples 0 -j 2` (schematic cells, extracted core; codes 0..4, the
  corner's supply and 1.5 V): rising cold trip -4.18 C (fs) to +2.93 C (sf) against -15..15, rising
  hot trip 40.77 C (fs) to 45.48 C (sf) against 30..60; hysteresis 4.39 to 4.48 C (cold) and 5.37
  to 5.44 C (hot) against 2..10; watch current at most 0.193 uA (ff, 1.95 V) against 0.3. Over the
  codes at one corner and supply the trips spread 0.29 to 0.36 C (cold) and 0.17 to 0.23 C (hot);
  WR0 - VBE moves -1.1 to -1.4 mV from code 0 to code 4 at 27 C (VBE's 0.26 mV per %); the supply
  moves the trips under 0.05 C. The held comparators agreed with their inputs' crossings within
  0.25 C and both closed loops held both states at every corner. The remaining spread over the
  corners (7 C cold, 5 C hot) is the stack's residual threshold leak (its long devices sit near
  moderate inversion) and VBE's own corner; mismatch was not run.
  Locked rows at tt on this tree (`signoff sim signoff/chebbiref.toml BENCH --corner tt --samples 0
  -j 1`): drift 8.182 ppm/C and its code 2 (as on the first attempt's tree), func: supply current
  11.745 uA (11.780 with the first attempt's watch), output 4.022 uA, function 1; comp: trip error
  0.0785 mV, resolution 0.001 mV; loop: phase margin 180 deg, gain margin 13.3 dB.
- **The planted fault is now caught by behaviour: the trips' spread over the codes.** Rows
  watch_cold_spread and watch_hot_spread (bench watchwell: the held circuit at the corner's supply,
  codes 0..4, one sweep each) bound the spread of each rising trip over the codes by 2 C, the
  smallest hysteresis the rows allow: a code change alone then cannot carry a part across a band,
  so the re-decision that a zone change starts cannot start another (G6 saw about 5 C a tap step
  inside the well). The fault puts the body of ML1, the foot of the stack, on VBODY: with both bodies
  of a self-cascode pair there the first attempt's node hardly moved (1.8 mV), since the pair's VX
  does not depend on a body both devices share; one device in the well moves every tap above it.
  `signoff sim signoff/chebbiref.toml watchwell --corner tt,ss,ff,sf,fs --samples 0 -j 2`: spread
  0.29 to 0.36 C (cold) and 0.17 to 0.23 C (hot); on a copy of the tree with
  tests/faults/watch_node_in_well.patch applied, the same command gave 13.5 to 15.1 C (cold) and
  13.9 to 15.4 C (hot): both rows fail at every corner.
  The netlist count of the stack's devices on VBODY stays as a reported figure
  (watch_node_outside_well, stretch).
- **The first attempt's ladder taps were left on the ladder's ports, unloaded.** Fix: the ladder
  is back to its drawing before the watch (RA4 one piece of 202.1 um, no watch taps), and the block
  benches and the sensor sweep instantiate it as before; the split's head resistances no longer move
  R4 and the taps over temperature (the drift at tt returns to the figure before the watch).

## Timer output

Figures: trial runs of the held circuit with the timer as a hand-written subcircuit (tt, fs; not
kept in the project) and `signoff sim signoff/chebbiref.toml timer --corner tt --samples 0` on this
tree (schematic of the timer, extracted core), unless named.

- **A stack of N output devices in series is not 1/N of the output's unit: the first timer
  (8 PG devices, 8 PX, 32 PT, the counts that 1/16 asks) gave 281 nA, 1.117 x IOUT / 16 at tt, 27 C,
  and its ratio to IOUT rose 4 % from -40 to 85 C (ITMR 310 ppm/C of box drift where IOUT gives
  8.2).** Cause: in the kit's pfet_01v8 model the one saturated device at the bottom of a series
  stack counts for less than one more gate length, and less when cold: against the output's
  two-device unit, a stack of 8 carried 0.269 (-40 C) to 0.279 (85 C) of the unit's current where
  0.25 was wanted, with the unit's current held at 0.95 uA, and every mix of series and parallel
  devices tried (9 and 10 in series, 7 or 6 with a parallel pair at the bottom, a parallel pair on
  top, two strings of 16) rose by the same 3.6 to 3.8 % over the range; the PX (8 against one
  device, 0.175) and PT (32 against two, 0.081) stacks, in weak inversion, stayed within 1 to 2 %.
  The body tied to each device's source made it worse (0.294). Fix: the counts are chosen from the
  output's own currents over temperature (candidate stacks beside the real ones, on a node held at
  the real summing node's voltage: 8 to 20 on PG, 4 to 16 on PX, 3 to 32 on PT, at tt, fs and ss)
  for the least box drift near 250 nA. A first choice, 10 on PG, 12 on PX, 12 on PT, kept the
  output's weights closer (PG 0.9, PT 3.3 times IOUT / 16's) and drifted 158 to 178 ppm/C at the
  five corners (bench timer), ratio sigma/mean 0.39 % over 40 samples at tt; the cell holds 16 on
  PG, 6 on PX, 4 on PT: PG 0.57 and PT 9 times IOUT / 16's shares, the larger CTAT share taking
  back the PG stack's rise (trial: 53.8, 69.6 and 74.2 ppm/C at tt, fs and ss; bench timer on this
  tree: 51.6, 80.6, 43.3, 36.7 and 65.6 ppm/C at tt, ss, ff, sf and fs), at the price of a larger
  ratio sigma (0.73 % over 40 samples at tt, bench timer_ratio: the PT stack's share of ITMR, about
  45 %, no longer follows the output's 5 %, so the core's own PT mismatch moves the ratio). The copy keeps whole-unit matching
  (no width-scaled device) but its weights are not the output's. Open: a copy whose saturated
  device sees the unit's own conditions (a current divider after a full unit costs about 1 uA
  against the 0.5 uA budget).
- **With the cascode bias cut to a third (MS W=1 L=20, MB W=0.42 L=20, for TEN's supply step) the
  timer drifted 152 to 823 ppm/C and its compliance reached 0.80 % at ss.** Cause: MB's smaller
  current density lowered its gate-source voltage more than MS's current fell, so VCB rose and X
  sat only 93 mV under VDD at fs, -40 C, 1.5 V: the stacks left saturation. L=40 for MB is past
  the kit model's bins ("could not find a valid modelname"). Fix: back to MS W=1 L=8 and MB W=1
  L=20 (MS carries about 70 nA, 2.8 times its W/L share of a unit: narrow-width), TEN's step 0.31
  to 0.44 uA against 0.5. Open: a second MB in series would halve the bias branches' current.
- **With the timer's gates on the core's PX node the no-clock row moved from 0.006 % to 0.62 %
  (tt; its limit 0.5 %), TEN low.** Cause: PX is the weakest node of the core (MX's 12 nA at 27 C
  into the PX diode) and the PX stack added six W=20 L=4 gates, about 4 pF, to its 2 pF, so 80 us
  after the supply ramp the output's PX share (about 0.6 % of IOUT) had not arrived. Fewer PX
  devices trade it against the drift (bench noclock at tt: five 0.51 %, four 0.29 %, three 0.063 %;
  study at tt: three PX devices drift 274 ppm/C, the row's limit 250). Fix: the PX stack's gates
  (PXT) join PX through a switch (MXN, MXP) closed only while TEN is high, and MXU holds PXT at VDD
  while TEN is low, so with TEN low the PX node carries none of the timer's gates (no-clock 0.028 %
  at tt, the others as before: the PG and PT stacks' gates remain).
- **With PXT parked at VSS, TEN's rise made IOUT spike to 29.5 uA (+633 %) and dip to 0.81 uA
  (-80 %) at tt, 27 C (a hand run of the held circuit at code 2, TEN stepped at 10 us through its
  kit buffer, not kept).** Cause: the stack's 4 pF at 0 V shared its charge with PX, pulling it
  some 0.7 V down, so every PX device, the output's included, conducted hard, and the core's loop
  was kicked. Fix: PXT parked at VDD (MXU, a pfet, gate TEN): the same run gives +21 % and -2.5 %,
  back within 0.1 % of its value 87 us after TEN's rise. Open: that step is no row yet, and it is
  still a step of IOUT when the timer is switched on; a bench that times it at every corner and a
  switch that precharges PXT to PX's level would close it.
- **The first timer netlist failed in xschem with exit code 10 and no message under -q.** Cause:
  the TEN pin's wire ran across the TENB wire where TENB's label sat, which xschem reports as
  "Net shorted: TEN - TENB" (seen with -l LOGFILE). Fix: the inverter is drawn mirrored, gates
  towards the TEN pin, so no wire crosses TENB.
- **The period's nested sweep (ITMR's node 0.2 to 1.0 V in 50 mV steps inside the -40..85 C
  sweep, 442 points) took about 4.5 minutes at one corner.** Cause: each of the 17 node points
  costs a full temperature sweep at the drift sweeps' tolerance. Fix: three node points (0.2, 0.6,
  1.0 V); ITMR moves under 0.1 % over the ramp, so trapezoids on three points differ from the
  full integral by far less than the period's drift, and bench timer prints the integral's
  distance from a real 10 pF transient at the corner's temperature (period_check_pct).


## Output hold during a re-decision (cells/gatehold.sch, rtl/chebbiref_seq.sv hold, spice/chebbiref_ana.spice)

- **A re-decision that kept the code moved the output by up to 13.6 %** (bench recal at tt on tree
  615ab94, iout_dev_pct; G7 asks at most 0.1 %). Cause: the sensor's and the four comparators'
  PG-gated devices (sensor MP1 W=20 L=16 and MP2, each comparator's tail MT W=10 L=8) go from off to
  conducting when EN rises and take about 1 pC from PG, which the core's PG diode (about 1 uA) must
  supply; every mirror on PG, the output mirror too, follows the kick; EN's fall gives it back with
  a tail of about 30 us. The DC effect of EN is nil. The specification powers the sensor down after
  the latch, so it cannot stay on. Fix: the output mirror takes its three gate lines through
  cells/gatehold.sch (PGH, PXH, PTH), whose switches open while the sequencer's hold output is high;
  the output mirror's own gate capacitance holds them. hold rises on the start edge of a
  re-decision (or RECAL_N full decision) and en_sense now rises one edge later (it rose on the start
  edge before: the sensor is powered SETTLE - 1 cycles before the unchanged latch edge); hold falls
  on the load edge when the code was kept (WAIT = 32 edges after EN fell, so PG has settled), on the
  latch edge when the latch moved the code. In reset, during a start-up and with no clock hold is
  0 and the switches are closed (PGH = PG, no DC current through them). Trial decks, not committed:
  the held circuit at tt, 27 C, 1.8 V with EN pulsed for 96 us: -11.7 % with HOLD held low.
- **Switches with their body on VSS drifted 0.055 % in 96 us of hold at tt, 27 C** (trial deck).
  Cause: each reverse junction on a held line carries ngspice's gmin (1e-12 S) times its voltage, 1
  to 2 pA a line with a switch and a dummy (the output mirror's gates carry none); over the clkstop
  bench's 1.1 ms that is about 0.6 %. A real junction at 85 C leaks the same order. Fix: each
  switch and its dummy sit in an isolated p-well whose body is the core's line, so the held side's
  junction sees V(held) - V(line), about zero; the switch then has no body effect either (on at PX
  up to 1.22 V with VDD = 1.5 V, about 30 kOhm at worst for W=0.84). Trial: the held current stayed
  flat within 0.001 % over the hold. The three p-well/DNW junctions sit beside the cell in the
  analog top (well_pw2dn, 16 um2 each, an estimate: the cell is not drawn).
- **A dummy as large as the switch, on a slow control edge, left -0.30 % on the held output**
  (trial at tt; bench recal at tt on that first cell: iout_dev_pct 0.352, one READY rise, code kept,
  `signoff sim signoff/chebbiref.toml recal --corner tt --samples 0 -j 1`). Cause: with a slow edge
  most of the switch's channel charge leaves into the low-impedance core side, so a full-size dummy
  takes back about twice what the held side got; trial dummies of W = 0, 0.42, 0.6, 0.84 beside a
  W=0.42 switch gave +0.093, -0.103, -0.189 and -0.301 %. Fix: switch W=0.84 with a W=0.42 dummy
  (the kit's smallest width is 0.42), dummy gates on HOLDD, a slow inverter of its own driven in
  the opposite sense (through the fast inverter MI0), so both ramps run at the same time: -0.010 %
  held at tt, 27 C.
- **Slow inverters at L=20 failed the operating point at ss** (held circuit, -40, 27 and 85 C, 1.5 and
  1.95 V: gmin and source stepping both failed; outmirror bench at ss likewise). Cause not isolated
  (the circuit already needs dynamic gmin stepping there; a plain resistor in place of each switch
  converged, the switches with their gates tied to the rails but the L=20 inverters present did
  not). Fix: L=10 with 1.6 pF MOS capacitors (MCB, MCD, W=L=14): operating points converge at ss,
  tt, ff, sf, fs, 1.5 and 1.95 V, -40, 27 and 85 C; bench outmirror runs at all five corners.
- **Open: the hold's own edges move the output by about 0.13 %** (bench recal on the final cell,
  `signoff sim signoff/chebbiref.toml recal --corner C --samples 0 -j 1`: iout_dev_pct at tt 0.1335
  (-30 C; 0.1063 at 22 C, 0.0810 at 75 C), at ss 0.1302 (0.1093, 0.0997), at ff 0.1346 (0.1050,
  0.0813); from 13.6 % at tt; one READY rise and the code kept in each run). In the run at -30 C
  the held output stays within -0.004 % of the held operating point through sensing and the zone
  wait; the worst points are +0.133 % during the hold's rise (0.4 us after the start edge) and
  +0.133 % during its fall at the load edge, and the core's own tail after the release is +0.017 %.
  Cause: while HOLDB ramps the switch is still on, and its gate-to-channel charge (about 1 fC for
  W=0.84) moves the core's line and the held line together (trial at tt, 27 C: PXH -620 uV, PTH
  -235 uV, PGH -48 uV at the worst of the ramp; at the held operating point, tt, 27 C, 1.8 V, 100 uV
  down on PGH moves IOUT by +0.142 %, on PTH by +0.0085 %, on PXH by +0.0012 %, so PG's share
  dominates); a slower ramp did not help (the lines, about 40 pF
  on PG, see the charge, not the current), and fast edges (L=0.15 inverters, no capacitors) gave 1 ns
  glitches of +0.29 / -0.12 % before the dummy caught up. What would: less charge on the lines at
  the edge (a switch of W=0.42 with a dummy of matched charge, which the kit's minimum width does
  not allow at L=0.15, or a complementary pfet where the line sits high enough for it to conduct),
  or more capacitance on the held lines, or dummy gates that ramp early enough for the dummy's
  channel to form while the switch's shrinks (a timing that moves with the corner).
- Runs on the final tree (schematic cells, extracted core; `signoff sim signoff/chebbiref.toml BENCH
  --corner tt --samples 0 -j 1`, against the same on tree 615ab94 in brackets): func IOUT 4.0221 uA,
  supply 11.780 uA, sensing 13.292 uA, code 2, READY at 109.5 us (4.0221, 11.780, 13.293, the same); startup latch cycle 110 at -40 and 85 C, settle
  0.0019 % and 0.0016 % (0.053 % and 0.0016 %; the -40 C settle moved, its cause not studied);
  noclock 0.0016 % (0.0073 %), SEL right; drift 8.182 ppm/C, IOUT 4.0222 uA (the same); outmirror
  swing 0.00246 % (0.00249 %), at all five corners 0.0019 to 0.193 %; loop phase margin 180 deg, gain
  margin 13.43 dB (13.42 dB). `signoff sim signoff/chebbiref.toml seq`: failures 0, codes 16
  (`make seqtest`: 845 passed); the bench checks hold at every edge of a start-up, each of the 25
  re-decisions, the RECAL_N decisions and the stopped clock; RTL mutants on copies outside the tree
  fail it: en_sense rising on the start edge (28 failed checks), hold falling on every latch (28),
  never on a latch (28), never on the load (29). The planted fault seq_priority_decode (rebased,
  one hunk) fails the seq bench with 34 failures. `signoff sim signoff/chebbiref.toml flow`:
  violations 0, setup slack 2.829 ns, hold slack 0.084 ns, gate level 753 checks passed, 0 failed,
  16 codes; 2249.7 um2 of cells; run mode 0.064 uA, sensing 1.481 uA at ff -40 C 1.95 V.
- Bench clkstop on the final cell (`signoff sim signoff/chebbiref.toml clkstop --corner ff` and
  `--corner ss`, `--samples 0 -j 1`): the clock stopped for 1 ms inside the re-decision, with the
  hold open: lines_moved 0, iout_dev_pct 0.0099 at ff (85 C, 1.95 V) and 0.0348 at ss (-40 C,
  1.5 V), one READY rise after the clock returns, 50.3 cycles to it, code kept (1 at ff, 3 at ss).
- **MOS capacitors on the held lines made the output track the core too slowly at ss.** With the
  timer's stacks moved onto the held lines (their gates add to the lines' own), bench recal on the
  merged tree gave 0.044 to 0.097 % of re-decision move against the output's level before the zone
  change (0.051 to 0.145 % against the held circuit's operating point; five corners, runs in a
  snapshot of tree e4ffc9b). A trial with pfet MOS capacitors on PGH (W=80 L=20), PXH (W=20 L=20)
  and PTH (W=40 L=20), about doubling each line's capacitance, halved the move at tt (0.043 %, -30 C)
  but at ss, 22 C the output sat 0.28 % from its operating point before any re-decision and moved
  0.29 % after: at 1.5 V and ss the nfet switches (gate at VDD, body on the line) conduct weakly and
  the larger capacitance tracks PG with a time constant of tens of microseconds. Fix: no capacitors;
  the lines keep the output mirror's and the timer's gates alone.
- **Bench recal first judged the output against the held circuit's operating point, which the
  transient did not reach before any re-decision.** At -30 C (tt) and -40 C (ss, fs) the start-up
  transient's output sits 0.05 to 0.08 % from the .op of the same circuit at the same code 50 us
  after the latch, before the zone change, and drifts on slowly: a settling of the start-up (or a
  difference between the transient's and the operating point's solution) that no re-decision
  causes. Fix: the row judges the re-decision's own move, against the output's mean over the 10 us
  before the zone change; the bench prints the operating-point figure and the offset beside it.


## Integration of the timer, the watch and the re-decision

- **Bench watch's current row read 5.65 uA at fs after the output hold was merged.** Cause: one .dc
  point (1.5 V, code 4, 40 C) landed on the hot comparator's switching point, its output at 0.18 V
  with the output inverter conducting through; the watch itself drew 0.16 uA at every other point.
  A comparator with hysteresis snaps through that point and does not rest there. Fix: the row takes
  the largest current over the sweeps' settled points (both zone outputs within a tenth of the
  supply of a rail) and the bench counts the points it leaves out (iwatch_points_left_out).
- **The first watch's ladder taps stayed on the ladder's ports, unloaded, after the second attempt.**
  Fix: the ladder is back to its drawing before the watch; the locked rows' figures at tt return to
  theirs (drift 8.208 ppm/C at tt on tree e4ffc9b, against 8.182 with the split resistor).
- **The timer's stacks sat on the core's lines while the output mirror's were held.** A re-decision
  would have moved ITMR as it moved IOUT before the hold. Fix: the timer takes PGH, PXH and PTH too;
  its gates add to the held lines' capacitance, and bench recal's figure against the held circuit's
  operating point at tt fell from 0.134 % (the output mirror alone on the held lines) to 0.079 %.
- **Under mismatch at ss, 12 of 40 drift samples gave no figure in the CI run of tree 6e6ef0a.**
  Cause: the held temperature sweep's operating point at -40 C (its first point) failed gmin and
  source stepping and fell back to a transient operating point, which the bench refuses; the watch's
  comparators, the timer's stacks and the hold joined the top since the last full run. Fix: Newton
  limits raised for the held sweeps (itl1=500, itl2=500, as bench watch's): 11 of the 12 converged
  (`signoff sim signoff/chebbiref.toml drift --corner ss --samples 40`, tree 00a6138); the last
  (sample 31) still failed at -40 C with larger limits or more gmin and source steps, and converged
  when its sweep ran from 85 down to -40 C. The drift bench's held sweep now runs downwards and
  returns its points in rising temperature: the 40 samples at ss then all gave a figure, the
  mismatch row met at 1.0, drift 14.377 ppm/C nominal as before (`signoff sim signoff/chebbiref.toml
  drift --corner ss --samples 40`, tree 84e6347; fs's 40 samples were not rerun).
