# chebbiref: design notes

Each design failure met while building chebbiref, with its cause and fix. Tool traps that cost a
run are here too, since the next bench would meet them again. Figures come from the schematic, from
the benches and records named beside them; where none is named, from trial runs of the block alone
that are not kept in the project.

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
  supply. Now 0.30 to 1.34 %/V and 63 to 89 ppm/C over the corners (benches line and drift).
- **Drift climbed past 200 ppm/C at the 300 mV tap.** Cause: at 85 C the forward-biased n+
  sources of the M2 units (node S) leak into R2 (38 nA). Fix: M1, M4 and M2 units as nf=2 with the
  source on the inner, half-area diffusion: 12 nA.
- **Resistors overlapped labels and shorted R1N13 to PG.** Cause: when R1 grew to 25 units its
  symbols landed on the MC2 label pins; xschem exited with status 10 but left the netlist, and a
  second `make` saw it as up to date. Fix: R1 moved clear of the cascodes; the Makefile now removes
  the netlist before xschem runs and on any failure (`.DELETE_ON_ERROR`).
- **Body bias moves the drift by only 14 to 31 ppm/C (the technique's lever is weak in this
  core).** Cause: forward bias lowers the thresholds of M1, M2, M3 and M4 together, so the PTAT part
  (a threshold difference) does not move and the CTAT part moves little, against a curvature floor
  of 50 to 60 ppm/C; the corners' preferred biases do not follow the nfet threshold order. Open:
  the drift_ratio row at ss and ff (0.98 and 1.01, limit 0.7) is in signoff/pending; meeting it
  needs a body effect on the CTAT voltage several times stronger than this topology gives.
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
- **T4 sags 22 to 24 mV under the well's n+ junctions taken at 0 V (F7 budget 1 mV).** Cause: the
  nfets in the core's p-well hold 243.6 um2 and 1711 um of n+ diffusion; at 0.3 V of forward bias
  and 85 C, all at 0 V, they draw 0.88 to 1.14 uA, and T4's output resistance is the followers'
  1/gm at 1.32 uA, 26 to 32 kOhm (bench f7). The body's real current at code 4, its n+ at their
  own nets' potentials, is 30 to 39 nA, about 1 mV of sag. Open (signoff/pending): the bound needs
  about 1 kOhm at T4, a flipped-voltage-follower output or some 30 uA in plain followers.

## Integration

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
