# chebbiref

chebbiref is a self-calibrating 4 uA current reference IP on SKY130 (sky130A), for an always-on
wake-up receiver and low-power timer. It runs from 1.5 to 1.95 V over -40 to 85 C and drives its
output into a 0.9 V node. At start-up it senses its process corner and moves the common body of its
core nfet pair M1/M2 (one isolated p-well in deep n-well) to one of five forward-bias taps, so that
the output current's temperature drift (box method, -40 to 85 C) stays below 250 ppm/C at every
corner. Calibration is the only trim.

The technique follows "A Current Reference Utilizing Body Bias to Improve Temperature
Characteristic" (Zhang, Chen and Chen, Journal of Chongqing Technology and Business University,
Natural Science Edition, 2020; title in translation), moved from a 130 nm SOI process to bulk
SKY130, where the body is an isolated p-well and its junctions to the n+ diffusions are real
diodes.

## Block diagram

```
 VDD ──┬──────────────────┬───────────────────┬────────────────┐
   ┌───┴────────┐   PG    │  ┌─────────────┐  │ ┌────────────┐ │
   │ core       │─────────┼─▶│ ladder      │  └▶│ outmirror  │─┼──▶ IOUT 4 uA into 0.9 V
   │ M1/M2 in   │         │  │ res_high_po │    │ wide-swing │ │
   │ DNW p-well │◀─T0..T4─┼──│ 5 taps      │    │ cascode    │ │
   │ R1 R2, PMOS│         │  │ 4 thresholds│    └────────────┘ │
   │ mirror,    │         │  └──────┬──────┘ TH1..TH4         │
   │ start-up,  │         └─▶┌──────┴─────┐  ┌─────────────┐  │
   │ 5 body TGs │    PG      │ sensor     │VS│ comp x4     │──┘ CMP[3:0] (thermometer)
   └────▲───────┘            │ nfet corner│─▶│ 5T PMOS OTA │──────────┐
        │ SEL[4:0]           └─────▲──────┘  │ + inverter  │          ▼
        │                          │ EN      └──────▲──────┘   ┌───────────────┐◀ CLK 1 MHz
        └──────────────────────────┴────────────────┴──────────│ chebbiref_seq │◀ RST_N
                                                               └───────────────┘─▶ CODE[2:0], READY
```

| block | file | what it is |
|---|---|---|
| core | cells/core.sch | beta-multiplier PTAT part (M1 against eight M2 units, R2) plus a CTAT part (R1 across a two-VGS stack into M1, copied into the PG branch by M4), nfet cascodes under PG gated from a tap of R1; an exponential share (MX, weak inversion in the well, gate on VG = I R3) into its pfet diode PX and a CTAT trim (MT) into PT; pfet_01v8 mirror (gate PG, W=20 L=4 units, sized for mismatch: records/mismatch); start-up; five body transmission gates (the p-well/DNW kit diode sits beside the core in the analog top) |
| ladder | cells/ladder.sch | two PG copies into a res_high_po threshold string (TH1..TH4 placed by the sensor sweep, and a 0.3 V top R4), four nfet followers (their gate node held by a 5 pF MOS capacitor) copying R4 onto the tap string T0..T4 (0, 103, 153, 202, 297 mV at 27 C, T1..T3 placed by the tap sweep) |
| sensor | cells/sensor.sch | VS = I Rs + 2 VGS(nfet_01v8_lvt) - VBE(npn): the nfet threshold's corner signal, with the temperature slope cancelled, on the ladder's current |
| comp (x4) | cells/comp.sch | PMOS-input five-transistor OTA, a trip stage biased at the OTA's balance level, an inverter; EN low parks OUT low |
| outmirror | cells/outmirror.sch | four PG units, two PX units and one PT unit summed into a wide-swing cascode with its own 0.5 uA bias |
| chebbiref_ana | spice/chebbiref_ana.spice | the analog top, hand-written: one of each cell, four comparators written out, estimated wire loads |
| chebbiref_seq | rtl/chebbiref_seq.sv | the sequencer (reset at the typical code, 96-cycle settle, two-flop synchroniser, ones-count decode, latch, one-hot SEL, EN low, READY) |
| chebbiref_seq_ams | spice/seq_cosim.spice | the sequencer run as RTL in Icarus through ngspice's d_cosim, behind kit sky130_fd_sc_hd cells as transistors |

Schematics whose devices repeat are typed out by the script beside them (cells/NAME_sch.py, with
cells/schgen.py); `make schematics` writes them again.

## Using it

- Supply 1.5 to 1.95 V; IOUT into a node at about 0.9 V (0.6 to 1.2 V keeps the current within 1 %).
- **RST_N is asynchronous, active low, and must stay low until VDD has reached 1.5 V**: flops cannot
  be relied on to reset at a low supply. After RST_N rises the sequencer waits 96 cycles of CLK with
  the typical tap, then latches: READY rises on the 98th rising CLK edge after RST_N rises. With a
  1 MHz clock, a 10 us supply ramp and RST_N released at 12 us, READY rises on edge 110 from the
  start of the ramp.
- Until READY, and in a part that never sees a clock, the output sits at the typical-code current:
  with RST_N held low, or released with no clock edge after it, SEL selects T2 and EN is high
  (the flops reset on the level of RST_N, and each output is gated by it).
- After READY only the core, ladder and output mirror draw current; a new RST_N pulse calibrates
  again.

## Results

On this tree (schematic; `signoff sim` of each bench named, not a whole `signoff run`): drift at the
latched code tt 10.3, ss 7.7, ff 14.7, sf 43.2, fs 55.6 ppm/C (codes 2, 3, 1, 0, 4 as in the code
table); drift_ratio 0.343 at ss and 0.437 at ff; mismatch at ss 40 of 40 (code 3 in all, 6.0 to
100.1 ppm/C); at tt line 0.52 %/V, output 3.971 uA, supply 11.57 uA, noise 0.036 %, comparator trip
0.0735 mV, output swing 0.0041 %; body loop gain margin 13.1 to 13.7 dB at every corner (phase
margin row 180); T4 sag at 85 C 0.71 to 1.08 mV (fs misses the 1 mV row); start-up at -40 and 85 C:
latch at cycle 110, the same code as at 27 C, settled within 0.063 %; no clock edge: within 0.045 %
of the code-2 operating point. The table below is from the tree before the exponential share and
the present mirror unit.

All figures in the table come from the schematic (no block is drawn yet) in one run of
`signoff run signoff/chebbiref.toml` on that tree; the block records come from `make tapsweep` and
`make sensorsweep`. The rows of benches noclock, loop, f7 and comp come from `signoff sim` runs on
that tree, each corner once. The Python model is not built yet, so no figure here comes from a
model.

| row (limit) | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|
| code latched at start-up (table: model/code_table.csv) | 2 | 3 | 1 | 0 | 4 | met (code_table row: 0 steps everywhere) |
| drift, box -40..85 C, latched code (<= 250 ppm/C) | 65.0 | 88.3 | 63.5 | 89.3 | 80.1 | met |
| drift with the code forced to 2 (ppm/C) | 65.0 | 90.3 | 62.9 | 86.8 | 72.5 | reported |
| drift_ratio, calibrated / code 2 (<= 0.7 at ss, ff) | - | 0.978 | 1.008 | - | - | **missed**, pending |
| mismatch: 40 fixed seeds at ss, share within one step and <= 250 ppm/C (>= 0.9) | | 1.00 (40/40; drift 53 to 215, mean 102 ppm/C; 36 latch 3, 4 latch 4) | | | | met |
| line, 1.5..1.95 V at 27 C (<= 8 %/V) | 0.95 | 0.92 | 1.04 | 1.34 | 0.30 | met |
| start-up, 10 us ramp to 1.5 V, -40 and 85 C: latch cycle (<= 200; own row <= 115) | 110 | 110 | 110 | 110 | 110 | met |
| start-up: settle from cycle 200 against the final operating point (<= 2 %) | 0.0009 | 0.0014 | 0.0004 | 0.0007 | 0.0064 | met |
| start-up: code step against 27 C (<= 1) | 0 | 0 | 0 | 0 | 0 | met |
| function from a supply ramp (= 1) | 1 | 1 | 1 | 1 | 1 | met |
| output current into 0.9 V after calibration (tt: 3.8..4.2 uA; others reported, not bound) | 3.938 | 3.463 | 4.543 | 3.822 | 3.831 | met at tt |
| supply current after calibration, 4 uA delivered (<= 17 uA at tt) | 10.09 | 8.87 | 11.63 | 9.76 | 9.82 | met |
| output noise 10 Hz..100 kHz, .noise estimate (stretch <= 0.2 %) | 0.035 | 0.037 | 0.033 | 0.035 | 0.038 | met (stretch) |
| drift stretch (<= 120 ppm/C) | 65.0 | 88.3 | 63.5 | 89.3 | 80.1 | met (stretch) |
| comparator systematic trip error at 1.5/1.95 V, -40/85 C, resolved to 0.001 mV (own row <= 1 mV) | 0.0765 | 0.0785 | 0.0745 | 0.0757 | 0.0785 | met |
| no clock edge ever, RST_N held low then released: output against the code-2 operating point (own row <= 0.5 %) | 0.0000 | 0.0001 | 0.0000 | 0.0001 | 0.0000 | met |
| no clock edge ever: SEL2 and EN high, other SEL and READY low (own row = 1) | 1 | 1 | 1 | 1 | 1 | met |
| body loop, codes 0..4 at -40 and 85 C: phase margin (own row >= 45 deg; 180: the loop gain never reaches unity) | 180 | 180 | 180 | 180 | 180 | met |
| body loop: gain margin, worst case (code 4), dB (reported) | 14.9 | 15.1 | 14.8 | 14.5 | 15.4 | reported |
| T4 sag at 85 C under the well's n+ junctions, all n+ at 0 V (own row <= 1 mV) | 23.4 | 22.7 | 23.2 | 21.9 | 23.9 | **missed**, pending |
| T4 sag at 85 C from the body's own current at code 4, estimate (mV) | 1.02 | 0.98 | 1.00 | 0.94 | 1.04 | reported |
| output current change, IOUT 0.6..1.2 V, code 2 (own row <= 1 %) | 0.010 | 0.056 | 0.008 | 0.377 | 0.009 | met |
| sequencer bench in Icarus: failures (0), codes checked (16) | 0, 16 | | | | | met |
| model agreement; OpenROAD flow rows | | | | | | not built, pending |

The whole-circuit figures (function, drift, line, start-up) run every analog block as transistors
with the sequencer co-simulated as RTL (Icarus through d_cosim) behind kit sky130_fd_sc_hd cells as
transistors. The mismatch samples draw the kit's device mismatch with fixed seeds 1 to 40. The
drift at the calibrated code lies within 6 ppm/C of the drift at code 2 at ss and ff: the body bias
is a weak lever on drift in this core (docs/design-notes.md, signoff/pending).

Design records (schematic): `make tapsweep` placed the taps at 0, 103, 153, 202 and 297 mV of
forward bias at 27 C (records/tapsweep/tapsweep.md); `make sensorsweep` places the thresholds and
gives 19 to 34 mV between neighbouring corners at the deciding comparator's input, margins to the
deciding thresholds that move at most 0.20 step from -40 to 85 C (0.28 step over all four), ss 15.2
mV (4.7 sigma of its samples) under TH4, and 40 of 40 correct codes at ss with mismatch
(records/sensorsweep/sensorsweep.md); records/mismatch/mismatch.md holds the study that sized the
pfet mirror unit for the drift's mismatch spread.

## Commands

- `make sim`: the whole circuit at typical: supply ramp, calibration with the sequencer
  co-simulated, 300 us (`signoff sim signoff/chebbiref.toml func --corner tt`).
- `make test`: the tests (pytest), then `signoff run` on each configuration in signoff/, then the
  list of open items (signoff/pending). This is the command that CI (`.ci/run`) runs.

The project needs `signoff`, the machine's sign-off command, with ngspice 45, xschem, Icarus
Verilog and Yosys, and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

Other targets: `make netlists` (xschem netlists of the leaf cells into build/cells), `make rtl`
(the sequencer compiled for d_cosim), `make seqtest` (the sequencer's Icarus bench),
`make tapsweep` and `make sensorsweep` (the two design records, outside CI; their results are
committed under records/; they install matplotlib for their plots), `make crossings` (each block's
shortest bench once at the crossings of process, passives, supply and temperature, through
`signoff sim` with records/crossings/crossings.toml, outside CI; results in records/crossings/),
`make mismatch` (the mismatch study at ss, records/mismatch). Hand runs outside sign-off:
`python3 benches/comp_hand.py CORNER [SEED]` (the comparator bench with the kit's corner models) and
benches/seq_cosim_check.spice (the sequencer harness alone, with a fixed comparator word; the
command is in its header).

CI wall time: 329 to 357 s in three runs of the whole `.ci/run` (pytest, netlists, RTL build and
`signoff run`, of which the specification's benches take about 335 s) on clean clones of this tree
on 8 cores, with an empty HOME; every verdict was SIGNOFF OPEN, every failing item being on the
pending list.

## Layout of the project

| folder | what |
|---|---|
| cells/ | leaf cells (xschem) and the scripts that type out the regular ones |
| spice/ | hand-written SPICE above the leaf cells: the analog top and the sequencer harness |
| rtl/ | the sequencer (SystemVerilog) |
| benches/ | ngspice decks and command benches that signoff runs |
| signoff/ | the sign-off configuration, the locked limits (an equal copy) and the open items |
| model/ | the box-method drift calculation and the code table |
| records/ | the design records (tap sweep, sensor sweep, crossings) with their scripts |
| tests/ | pytest tests, their cases (tests/cases) and the sequencer's Icarus bench (tests/rtl) |
| docs/ | the review table and the design notes |
