# chebbiref

chebbiref is a self-calibrating 4 uA current reference IP on SKY130 (sky130A), for an always-on
wake-up receiver and low-power timer. It runs from 1.5 to 1.95 V over -40 to 85 C and drives its
output into a 0.9 V node. At start-up it senses its process (the nfet and pfet thresholds) and
moves the common body of its core nfet pair M1/M2 (one isolated p-well in deep n-well) to one of five
forward-bias taps, the one nearest the part's own optimum by a calibration law measured over process
points between and across the corners, so that the output current's temperature drift (box method,
-40 to 85 C) stays below 250 ppm/C at every corner. Calibration is the only trim.

The technique follows "A Current Reference Utilizing Body Bias to Improve Temperature
Characteristic" (Zhang, Chen and Chen, Journal of Chongqing Technology and Business University,
Natural Science Edition, 2020; title in translation), moved from a 130 nm SOI process to bulk
SKY130, where the body is an isolated p-well and its junctions to the n+ diffusions are real
diodes.

## Block diagram

```
 VDD ──┬──────────────────┬─────────────────────────────────────────────────┐
   ┌───┴────────┐   PG    │  ┌─────────────┐  PG PX PT  ┌──────────┐ PGH PXH PTH ┌────────────┐
   │ core       │─────────┼─▶│ ladder      │  ────────▶ │ gatehold │ ──────────▶ │ outmirror  │──▶ IOUT 4 uA
   │ M1/M2 in   │         │  │ res_high_po │            │ 3 nfet   │     │       └────────────┘
   │ DNW p-well │◀─T0..T4─┼──│ 5 taps      │            │ switches │     │       ┌────────────┐
   │ R1 R2, PMOS│         │  │ 4 thresholds│            └────▲─────┘     └─────▶ │ timer      │──▶ ITMR 250 nA
   │ mirror,    │         │  └──────┬──────┘ TH1..TH4        │ HOLD            │ 1/16 stacks│◀── TEN
   │ start-up,  │         ├─▶┌──────┴─────┐  ┌─────────────┐ │                 └────────────┘
   │ 5 body TGs │    PG   │  │ sensor     │VS│ comp x4     │─┼──── CMP[3:0] (thermometer) ───┐
   └────▲───────┘         │  │ nfet, pfet │─▶│ 5T PMOS OTA │ │                               │
        │                 │  └─────▲──────┘  └──────▲──────┘ │                               ▼
        │                 │        │ EN             │ EN     │          ┌───────────────┐◀ CLK 1 MHz
        │                 │  ┌──────────┐ ┌────────┐ ┌──────────────┐   │               │◀ RST_N
        │                 └─▶│ ptat     │ │ ctat   │ │ watchcomp x2 │──▶│ chebbiref_seq │◀ RECAL_N
        │                    │ WR/WF    │▶│ VBE    │▶│ hysteresis   │Z  │               │─▶ CODE[2:0], READY
        │                    └──────────┘ └────────┘ └──────────────┘   │               │─▶ CLKREQ
        └─────────────────────────────── SEL[4:0], EN, HOLD ────────────└───────────────┘
```

| block | file | what it is |
|---|---|---|
| core | cells/core.sch, layout/core.tcl | beta-multiplier PTAT part (M1 against eight M2 units, R2) plus a CTAT part (R1 across a two-VGS stack into M1, copied into the PG branch by M4), nfet cascodes under PG gated from a tap of R1; an exponential share (MX, weak inversion in the well, gate on VG = I R3) into its pfet diode PX and a CTAT trim (MT) into PT; pfet_01v8 mirror (gate PG; each unit two W=40 L=4 pfets in series, sized for mismatch: records/mismatch; the PX diode and its copies one W=20 L=4); start-up; five body transmission gates (the p-well/DNW kit diode sits beside the core in the analog top). Drawn: one Magic Tcl script (below, Layout of the core) |
| ladder | cells/ladder.sch | two PG copies into a res_high_po threshold string (TH1..TH4 at the sensor's reading of the boundaries between neighbouring taps, placed by the sensor sweep, and a 0.3 V top R4), four nfet followers (their gate node held by a 5 pF MOS capacitor) copying R4 onto the tap string T0..T4 (about 0, 90, 115, 135 and 287 mV in the held circuit at tt, 27 C; T2, T3 chosen against the calibration law by records/sensorsweep/taps.py, T1 raised over its choice where the process points read as code 1 lie) |
| sensor | cells/sensor.sch | VS = I Rs + VGS(MD1) + VGS(MD2) - V(MPF \|\| Q1): two nfet_01v8_lvt diodes give the nfet threshold's corner signal, a pfet_01v8 diode beside an npn diode shares the drop that cancels their temperature slope, so VS follows the pfet threshold too, at the calibration law's weight; on a copy of the core's current |
| comp (x4) | cells/comp.sch | PMOS-input five-transistor OTA, a trip stage biased at the OTA's balance level, an inverter; EN low parks OUT low |
| outmirror | cells/outmirror.sch | four PG units and one PT unit (each two W=40 L=4 pfets in series) and two PX units (one W=20 L=4 each) summed into a wide-swing cascode with its own 0.5 uA bias |
| timer | cells/timer.sch | the timer output ITMR, about IOUT / 16 (250 nA into 0.2 to 1.2 V): series stacks of the output mirror's own devices on the core's lines (16 PG, 6 PX, 4 PT devices in series, no width-scaled device), its own cascode and bias; TEN low opens its bias, turns off its cascode and parks its stacks' gates |
| ptat | cells/ptat.sch | the watch's PTAT side: three stacked self-cascode stages of substrate nfets (outside the core's well), each on its own PG copy of about 14 nA; taps WR0/WF0 (cold trip, rising/falling) and WR1/WF1 (hot trip), each pair UT ln 2 apart for the hysteresis |
| ctat | cells/ctat.sch | the watch's CTAT side: the VBE of a substrate pnp (pnp_05v5) on a PG copy of about 14 nA, free of the current level to first order (0.26 mV per % of current) |
| watchcomp (x2) | cells/watchcomp.sch | the watch's comparator: nfet_01v8_lvt input pair on a tail of tens of nA from a PG copy, its output switching its own reference between the WR and WF taps (transmission gates) for hysteresis; rail-to-rail output Z0 (cold trip) or Z1 (hot trip) |
| gatehold | cells/gatehold.sch | three switches between the core's lines PG, PX, PT and the output mirror's and timer's gates (PGH, PXH, PTH), closed except while HOLD is high: during a re-decision that keeps the code the output's gates hold their charge while the sensor and comparators load PG |
| chebbiref_ana | spice/chebbiref_ana.spice | the analog top, hand-written: one of each cell, four comparators and two watch comparators written out, estimated wire loads |
| chebbiref_seq | rtl/chebbiref_seq.sv, flow/ | the sequencer: reset at the typical code, 96-cycle settle, two-flop synchroniser, ones-count decode, latch, one-hot SEL, EN low, READY; 32 cycles later the zone register loads the watch's zone and its clock is gated off. A zone change or a fall of RECAL_N (each through a synchroniser on the free clock) opens the clock gate only: a re-decision on the held tap with the output's gates held (HOLD), the code moved only when the new decision lies two or more steps away (RECAL_N: always); CLKREQ asks for the clock until the sequence ends. Placed and routed with sky130_fd_sc_hd by the kit's stock OpenROAD flow (flow/, bench flow) |
| chebbiref_seq_ams | spice/seq_cosim.spice | the sequencer run as RTL in Icarus through ngspice's d_cosim, behind kit sky130_fd_sc_hd cells as transistors |

The leaf schematics are drawn in xschem (cells/NAME.sch, written by hand, no script types any part
of them): supply at the top, devices by branch in signal-flow order, wires between neighbours, the
reason for each size beside the device, and a note with the cell's equation and signal table.
`make schematic-png` draws docs/schematics/NAME.png from them.

## Using it

The datasheet (docs/datasheet.md) gives the pins, modes, code table, characteristics at each corner,
curves, schematics and layout.


- Supply 1.5 to 1.95 V; IOUT into a node at about 0.9 V (0.6 to 1.2 V keeps the current within 1 %).
- **RST_N is asynchronous, active low, and must stay low until VDD has reached 1.5 V**: flops cannot
  be relied on to reset at a low supply. After RST_N rises the sequencer waits 96 cycles of CLK with
  the typical tap, then latches: READY rises on the 98th rising CLK edge after RST_N rises. With a
  1 MHz clock, a 10 us supply ramp and RST_N released at 12 us, READY rises on edge 110 from the
  start of the ramp.
- Until READY, and in a part that never sees a clock, the output sits at the typical-code current:
  with RST_N held low, or released with no clock edge after it, SEL selects T2 and EN is high
  (the flops reset on the level of RST_N, and each output is gated by it).
- After READY the sensor and comparators are off; 32 cycles later the sequencer loads the watch's
  zone into its zone register and stops its own clock at a clock gate. Then the core, ladder, output
  mirror, watch and (with TEN high) timer draw current. A new RST_N pulse calibrates again from T2.
- **Pins.** IOUT (4 uA out), ITMR (about 250 nA out into 0.2 to 1.2 V, for a timer capacitor), TEN
  (in: high turns the timer on; low: ITMR under 1 nA and the timer under 10 nA of supply), CLK,
  RST_N, RECAL_N (in: asynchronous, active low, a full re-decision on the held tap if it stays low
  over at least three rising CLK edges; in run mode a shorter pulse is lost), READY, CODE[2:0],
  CLKREQ (out: high while the sequencer needs clock edges). Between the two parts: EN, SEL[4:0],
  CMP[3:0], Z[1:0] (the watch's zone bits), HOLD.
- **Modes.** Reset and start-up as above. Run: the code held, the clock gated. Re-decision: a change
  of the watch's zone (trips near 0 C and 45 C, each with about 5 C of hysteresis), or a fall of
  RECAL_N, raises CLKREQ at once, without a clock edge; once the SoC gives the clock, the fifth edge
  starts the re-decision. A fall of RECAL_N asks for it only if RECAL_N stays low over at least
  three rising CLK edges (four CLK periods low also cover a fall that races an edge); a shorter
  pulse, or one that ends while CLK is stopped before those edges, is lost: CLKREQ rises and falls
  again and no decision is made. On the start edge READY falls and HOLD opens the output's gate
  lines, the next edge powers the sensor and comparators, SEL stays on the held tap, 96 cycles later
  the latch takes the new decision only if it lies two or more steps from the held code (RECAL_N:
  always), READY rises, and 32 cycles later the zone loads, HOLD closes and CLKREQ falls. With the
  clock stopped mid-way nothing moves until it returns. The datasheet gives the exact edges.

## Results

The core is drawn: every whole-circuit figure below simulates the netlist extracted from its layout
(Magic, capacitance only) with the other blocks' schematics; only the model rows compare the Python
model (model/) with them, and the flow rows come from the sequencer's routed design. Source of the
table: `signoff sim signoff/chebbiref.toml BENCH --corner tt,ss,ff,sf,fs --samples 0` of every bench
on this tree, each corner once (the mismatch rows: bench drift at ss and at fs with 40 seeds each;
the points rows: bench points at tt), and `signoff sim signoff/core.toml coredrift` for the core
alone; the same benches and rows that `signoff run` runs in CI, whose verdict is recorded below
under Commands. The landed design before the calibration work (tree 928e7b6) stands in brackets
where it differs.

| row (limit) | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|
| code latched at start-up (table: model/code_table.csv, each corner's nearest tap by the calibration law) | 2 | 3 | 1 | 1 (0) | 3 (4) | met (code_table row: 0 steps everywhere) |
| drift, box -40..85 C, latched code (<= 250 ppm/C) | 8.21 (9.29) | 14.37 (11.22) | 9.61 (10.40) | 17.07 (26.91) | 17.21 (84.98) | met, extracted core |
| drift with the code forced to 2 (ppm/C) | 8.21 | 23.95 | 26.06 | 36.89 | 27.57 | reported |
| drift_ratio, calibrated / code 2 (<= 0.7 at ss, ff; own row drift_ratio_skewed <= 0.7 at sf, fs) | - | 0.600 (0.562) | 0.369 (0.449) | 0.463 (0.631) | 0.624 (3.03) | met, extracted core |
| mismatch: 40 fixed seeds at ss, share within one step and <= 250 ppm/C (>= 0.9) | | 1.00 (40/40 at code 3; drift 8.1 to 62.2 ppm/C, median 19.5, standard deviation 12.3; worst seed 39) | | | | met, extracted core |
| mismatch_fs (own row): 40 fixed seeds at fs, the same figure (>= 0.9) | | | | | 1.00 (40/40 at code 3; drift 9.0 to 67.3 ppm/C, median 22.4, standard deviation 13.1; worst seed 39) | met, extracted core |
| points (own rows): 8 process points mixed from the kit's corner deltas, each calibrated at its supply and temperature: share within 25 ppm/C (>= 0.9); median of calibrated / code 2 where code 2 > 15 ppm/C (<= 0.7) | 1.00 (0.5); 0.62 (2.38) | | | | | met (worst point ff with res high, 21.5 ppm/C) |
| line, 1.5..1.95 V at 27 C (<= 8 %/V) | 0.33 | 0.31 | 0.38 | 0.45 | 0.25 | met |
| start-up, 10 us ramp to 1.5 V, -40 and 85 C: latch cycle (<= 200; own row <= 115) | 110 | 110 | 110 | 110 | 110 | met |
| start-up: settle from cycle 200 against the final operating point, worst of -40 and 85 C (<= 2 %) | 0.053 | 0.044 | 0.060 | 0.077 | 0.035 | met |
| start-up: code step against 27 C (<= 1) | 0 | 0 | 0 | 0 | 0 | met |
| function from a supply ramp (= 1) | 1 | 1 | 1 | 1 | 1 | met |
| output current into 0.9 V after calibration, uA (tt: 3.8..4.2; others reported, not bound) | 4.022 | 3.605 | 4.634 | 3.921 | 4.127 | met at tt |
| supply current after calibration, 4 uA delivered, uA (<= 17) | 11.63 | 10.56 | 13.20 | 11.01 | 12.28 | met |
| supply current while sensing (reset and sensing, EN high), uA (calibration budget: at most 3 uA over run mode) | 13.13 | 12.17 | 14.54 | 12.10 | 14.16 | reported (1.1 to 1.9 uA over run mode) |
| output noise 10 Hz..100 kHz, .noise estimate, % (stretch <= 0.2) | 0.034 | 0.035 | 0.036 | 0.038 | 0.033 | met (stretch) |
| drift stretch (<= 120 ppm/C) | 8.21 | 14.37 | 9.61 | 17.07 | 17.21 | met (stretch) |
| comparator systematic trip error at 1.5/1.95 V, -40/85 C, mV (own row <= 1) | 0.0785 | 0.0805 | 0.0765 | 0.0865 | 0.0765 | met |
| comparator trip resolution, mV (own row <= 0.01) | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | met |
| no clock edge ever, RST_N held low then released: output against the code-2 operating point, % (own row <= 0.5) | 0.006 | 0.041 | 0.000 | 0.000 | 0.035 | met |
| no clock edge ever: SEL2 and EN high, other SEL and READY low (own row = 1) | 1 | 1 | 1 | 1 | 1 | met |
| body loop, codes 0..4 at -40 and 85 C: phase margin, deg (own row >= 45; 180: the loop gain never reaches unity) | 180 | 180 | 180 | 180 | 180 | met |
| body loop: gain margin, worst case (code 4, -40 C), dB | 13.2 | 13.6 | 13.0 | 13.3 | 13.3 | reported |
| T4 sag at 85 C from the body's own current at code 4, mV (own row <= 1, F7) | 0.49 | 0.45 | 0.51 | 0.38 | 0.60 | met |
| output current change, IOUT 0.6..1.2 V, code 2, % (own row <= 1) | 0.002 | 0.027 | 0.002 | 0.193 | 0.002 | met |
| core alone (signoff/core.toml): drift at code 2, T2 at its 27 C value through the ladder's 44 kOhm, selects through kit buffers, the output mirror's own units as copies, ppm/C (own row <= 250) | 34.9 | 55.4 | 17.1 | 18.5 | 56.5 | met, extracted core |
| sequencer bench in Icarus: failures (0), codes checked (16) | 0, 16 | | | | | met |
| model: largest distance of the Python model's output current from the transistors', -40..85 C, at the latched code, % (<= 3) | 0.0513 | 0.0448 | 0.0830 | 0.0488 | 0.0583 | met, model against extracted core |
| model's drift against the transistors' (ppm/C, model / transistors; reported, not bound) | 7.3 / 8.2 | 13.7 / 14.4 | 10.6 / 9.6 | 18.4 / 17.1 | 16.0 / 17.2 | within 1.4 ppm/C at every corner (model) |
| sequencer through OpenROAD (bench flow, no analog corner): routing violations and unrouted nets (0), worst setup and hold slack at ss -40 C 1.44 V and ff -40 C 1.95 V with a 5 % derate (>= 0) | 0; setup 4.99 ns, hold 0.155 ns | | | | | met (flow) |
| the routed netlist in the sequencer's Icarus bench with the kit's cell models: failures (own row 0), codes checked (own row 16) | 0, 16 | | | | | met (flow) |
| sequencer: cell area; current while sensing and in run mode (clock gated off), from the gate-level run's activity at ff -40 C 1.95 V | 1245 um2; 0.94 uA, 0.015 uA | | | | | reported (flow) |
| timer: ITMR drift, box -40..85 C at the calibrated code (own row <= 250 ppm/C) | 51.6 | 80.6 | 43.3 | 36.7 | 65.6 | met |
| timer: line, 1.5..1.95 V at 27 C (own row <= 8 %/V) | 0.268 | 0.245 | 0.300 | 0.336 | 0.230 | met |
| timer: compliance, ITMR change over 0.2..1.2 V (own row <= 1 %) | 0.021 | 0.019 | 0.032 | 0.034 | 0.015 | met |
| timer: period, 10 pF 0.2 to 1.0 V, us (own row 28.8..35.2 at tt) | 31.73 |  |  |  |  | met |
| timer: period drift over -40..85 C (own row <= 250 ppm/C) | 51.7 | 80.9 | 43.4 | 36.7 | 65.7 | met |
| timer: ITMR / IOUT sigma / mean over 40 seeds (own row <= 0.01) | 0.0066 |  |  |  |  | met |
| timer: supply with TEN high minus low, uA (own row <= 0.5) | 0.390 | 0.350 | 0.440 | 0.366 | 0.419 | met |
| timer: ITMR with TEN low, nA (own row <= 1) | 0.0068 | 0.0065 | 0.0069 | 0.0065 | 0.0069 | met |
| timer: its supply with TEN low, nA (own row <= 10) | 0.022 | 0.019 | 0.024 | 0.025 | 0.021 | met |
| watch: cold trip, rising, lowest / highest over codes 0..4 and both supplies, C (own rows -15..15) | -0.60 / -0.26 | -2.57 / -2.27 | 1.00 / 1.38 | 2.64 / 2.93 | -4.18 / -3.80 | met |
| watch: hot trip, rising, lowest / highest, C (own rows 30..60) | 43.20 / 43.41 | 41.80 / 41.97 | 44.24 / 44.49 | 45.32 / 45.48 | 40.77 / 41.01 | met |
| watch: cold hysteresis, smallest, C (own rows 2..10) | 4.43 | 4.39 | 4.47 | 4.42 | 4.45 | met |
| watch: hot hysteresis, smallest, C (own rows 2..10) | 5.40 | 5.37 | 5.43 | 5.39 | 5.41 | met |
| watch: spread of the cold / hot trip over codes 0..4, C (own rows <= 2) | 0.33 / 0.19 | 0.29 / 0.17 | 0.36 / 0.23 | 0.29 / 0.17 | 0.35 / 0.22 | met |
| watch: supply current, settled points, uA (own row <= 0.3) | 0.135 | 0.119 | 0.193 | 0.121 | 0.163 | met |
| re-decision: READY rises after a zone change, fewest / most (own rows 1, 1) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | met |
| re-decision: output's move from its level before the zone change, code kept, % (own row <= 0.1) | 0.065 | 0.089 | 0.068 | 0.097 | 0.081 | met |
| re-decision: piecewise drift, worst starting zone, ppm/C (own row <= 25) | 8.21 | 14.38 | 9.61 | 17.07 | 17.21 | met |
| clock stopped 1 ms in a re-decision: lines moved (own row 0) |  | 0 | 0 |  |  | met |
| clock stopped: output's deviation, % (own row <= 0.1) |  | 0.0320 | 0.0325 |  |  | met |
| clock stopped: READY rises after the clock returns (own row 1) |  | 1 | 1 |  |  | met |

### Calibration between the corners

`make processpoints TAG=new` (records/processpoints/new.md beside old.md; whole circuit, extracted
core, no mismatch): 41 process points mixed from the kit's corner deltas (24 of a fixed-seed Latin
hypercube inside the box of the five corners and the sheet's high and low, four that move a
mobility alone, the five corners, their processes again at 1.8 V and 27 C, and the four passives
crossings), each calibrated by the whole circuit, its drift at every code, b* from a 48-node tap
sweep. The law that b* follows (model/law.py, records/processpoints/law.md):
b* = 126 + 1.62 dVthn + 0.209 dVthp + 89.3 mV x dRs/Rs on the landed design, 123 + 1.45 dVthn +
0.138 dVthp + 85.5 mV x dRs/Rs on this one (the resized core).

| over the 41 points | landed design (tree 7dc91d2) | this design |
|---|---|---|
| calibrated drift at most 25 ppm/C | 66 % | 100 % |
| median of calibrated / code 2, where code 2 > 15 ppm/C | 1.01 | 0.53 |
| worst calibrated drift | 96.3 ppm/C (fs with res low, code 4) | 23.9 ppm/C (lhs22, code 1 where code 2 gives 9.6) |

The sensor follows the nfet and pfet thresholds with the law's signs and ratio; it follows the sheet
with the wrong sign, which keeps the parts whose sheet lies far from typical, and the passives
crossings, a code from their best tap (signoff/pending). Over mismatch the core's own spread
dominates (records/yield; signoff/pending, design:population).

### Layout of the core

![The core's layout](docs/core_layout.png)

`layout/core.tcl`, one Magic Tcl script (`make layout` writes build/layout/core.gds; `make
layout-png` draws docs/core_layout.png with KLayout). Left: R1 (19 units), R2 (2) and R3 (12) of one
res_high_po unit (0.69 x 78 um) interdigitated over 33 bars, each resistor's centroid on the centre
bar, a dummy bar at each end, in a p+ ring at VSS. Right, from the top: the VDD rail; the pfet
mirror in its n-well, symmetric about MR3 (MPX, MP1A, MP2A, MR3, MP2B, MP1B, MPT, a dummy at each
end; each unit two W=40 L=4 gates in series, the C and PG pairs common-centroid about MR3, MPX one gate,
n+ tap columns in the gaps between the diffusions); the deep n-well whose one isolated p-well (VBODY, p+ ring and two tap rows) holds two rows of
M2 units with M1 (upper row) and M4 (lower row) at the centre and nfet dummies on VBODY at the ends,
and between them the stack, the cascodes, MX and MT (at the centre); at the bottom the start-up and
the five body switches with their inverters over the VSS rail. PG, PX and PT leave on metal3 at the
top, T0..T4, SEL0..SEL4 and VBODY on metal2 at the bottom.

| figure (`signoff run signoff/core.toml` on this tree, unless the row names another run) | value |
|---|---|
| DRC: kit KLayout deck (one thread) and Magic's full rules | 0 errors in each |
| LVS (Magic extraction, Netgen) | match: 95 devices, 16 ports |
| cell size, area | 115.85 x 105.75 um, 12251 um2 (8727 um2 before the PG unit's resizing; the plan's budget of 10000 um2 is exceeded, area is reported, not bound, where it buys the mismatch spread) |
| wiring capacitance, extracted (capacitance only) | 1705 fF in all; VBODY 477 fF, PG 120 fF within the cell (the run's extracted netlist, its capacitors summed by each net they touch) |
| isolated p-well (VBODY) | 56.35 x 55.68 um: 3137.6 um2, perimeter 224.06 um, as `make layout` prints them (build/layout/core.log); the well junction's model beside the core in spice/chebbiref_ana.spice takes them |
| n+ at VSS inside the well (forward-biased when the body is raised) | 14.4 um2, on inner diffusions but MX's source: the drain and source areas on VSS of the nfets whose body is VBODY in `signoff extract signoff/core.toml core` |
| planted layout fault (the deep n-well left out) | caught by LVS: VBODY and VSS shorted |

The whole-circuit figures (function, drift, line, start-up, no clock, loop) run every analog block
as transistors with the sequencer co-simulated as RTL (Icarus through d_cosim) behind kit
sky130_fd_sc_hd cells as transistors. The mismatch samples draw the kit's device mismatch with fixed
seeds 1 to 40.

Design records (each from its make target): `make processpoints TAG=new` (above; extracted core);
`make sensorsweep` (schematic, this tree) sizes the sensor against the law, chooses the taps T1..T3
(records/sensorsweep/taps.py, model figures over the process points) and places the thresholds: the
margin follows dVthn, dVthp and dRs/Rs at +2.24, +0.30 and -80 mV (the law's b*: +1.62, +0.209,
+89.3), the deciding margins keep 4 sigma of their 40 mismatch samples at ss (2.1 to 3.5 mV), and
they move at most 0.234 of the mean threshold spacing from -40 to 85 C (records/sensorsweep/
sensorsweep.md); records/mismatch/mismatch.md holds the study that sized the PG unit (two W=40 L=4
in series) for the drift's mismatch spread; `make crossings` (schematic, this tree) runs each
block's shortest bench at six crossings of process, passives, supply and temperature
(records/crossings/crossings.md: every block works at every crossing and the drift row holds, at
most 23.1 ppm/C; at the two passives crossings the calibration is one code from the best tap,
drift_ratio 1.31 and 1.25, listed in signoff/pending); `make tapsweep` (records/tapsweep, run on the
previous taps and PG unit) sets the first core and the exponential-share core side by side.

## Commands

- `make sim`: the whole circuit at typical: supply ramp, calibration with the sequencer
  co-simulated, 300 us (`signoff sim signoff/chebbiref.toml func --corner tt`).
- `make test`: the tests (pytest), then `signoff run` on each configuration in signoff/, then the
  list of open items (signoff/pending). CI (`.ci/run`) runs both commands, `make sim` first, from a
  fresh clone.

The project needs `signoff`, the machine's sign-off command, with ngspice 45, xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and OpenSTA with ORFS in `$FLOW_HOME` (default
/opt/orfs/flow), and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

Other targets: `make netlists` (xschem netlists of the leaf cells into build/cells), `make layout`
(the core's layout into build/layout), `make layout-png` (its picture, docs/core_layout.png), `make rtl`
(the sequencer compiled for d_cosim), `make seqtest` (the sequencer's Icarus bench),
`make tapsweep` and `make sensorsweep` (the two design records, outside CI; their results are
committed under records/; they install matplotlib for their plots), `make crossings` (each block's
shortest bench once at the crossings of process, passives, supply and temperature, through
`signoff sim` with records/crossings/crossings.toml, outside CI; results in records/crossings/),
`make mismatch` (the mismatch study at ss and fs, records/mismatch), `make processpoints TAG=NAME`
(the calibration at 41 process points mixed from the kit's corner deltas, its mismatch samples and
the law's fit, through `signoff sim` with records/processpoints/processpoints.toml, about an hour on
three cores, outside CI; results under records/processpoints/ with every tag side by side), `make
yield [TAG=NAME]` (the Python model over 10,000 samples of process and mismatch, and the
calibration law's yield over independent nfet, pfet and sheet draws with mismatch, records/yield,
outside CI), `make piecewise` (the piecewise drift of a part that re-decides in each zone, at six
process points nearest the thresholds, through `signoff sim` with records/piecewise/piecewise.toml,
about 15 minutes on one core, outside CI; records/piecewise/piecewise.md), `make flow` (bench flow alone: the
sequencer through ORFS into build/flow, its timing, gate-level run and power), `make schematic-png`
(docs/schematics/, needs ImageMagick's convert) and `python3 docs/plot_drift.py SPEC docs/iout_vs_temp.png`
(the datasheet's curves from a run's drift folders). Hand runs outside sign-off:
`python3 benches/comp_hand.py CORNER [SEED]` (the comparator bench with the kit's corner models) and
benches/seq_cosim_check.spice (the sequencer harness alone, with a fixed comparator word; the
command is in its header).

CI on this tree run in full (`.ci/run` on a clean clone of tree 58abffc with an empty HOME and
CI=true, 8 cores): 4534 s, over the 25 minutes asked (signoff/pending, design:ci-time). `make sim`
passed (tt: code 2, 4.022 uA, ok 1); pytest 213 passed; signoff/core.toml SIGNOFF PASS;
signoff/chebbiref.toml SIGNOFF OPEN: lock compared PASS, all 58 spec items met (the mismatch rows
1.0 at ss and at fs, 40 samples each), 3 of 4 planted faults caught; ladder_mcc_on_vss is not caught
by loop_pm (listed in signoff/pending). Its drift, line, timer, watch and re-decision figures are
the Results table's; its supply current after calibration at tt read 12.14 uA (bench func, TEN
high, the watch on), where the table's row, from an earlier run, reads 11.63. The run before
it, on tree 6e6ef0a, failed four items, each mended since: 12 of 40 ss mismatch samples gave no
figure (the held sweeps' Newton limits raised, the drift bench's held sweep run from 85 down to
-40 C), row watch_current read 3.10 uA at tt from a .dc point on a comparator's switching point
(such points left out), the fault watch_node_in_well's patch no longer applied (rebased), and
ladder_mcc_on_vss (listed).

## Layout of the project

| folder | what |
|---|---|
| cells/ | leaf cells (xschem schematics, drawn by hand) |
| spice/ | hand-written SPICE above the leaf cells: the analog top and the sequencer harness |
| rtl/ | the sequencer (SystemVerilog) |
| flow/ | the sequencer's ORFS configuration, SDC and hook scripts (bench flow) |
| benches/ | ngspice decks and command benches that signoff runs |
| layout/ | the core's layout (one Magic Tcl script) and the script that draws its picture |
| signoff/ | the sign-off configurations (the whole part; the drawn core alone), the locked limits (an equal copy) and the open items |
| model/ | the Python model of the core (refmodel.py, its fits in fitparams.py), the box-method drift calculation and the code table |
| records/ | the design records (tap sweep, sensor sweep, crossings, mismatch study, yield from the model) with their scripts |
| tests/ | pytest tests, their cases (tests/cases) and the sequencer's Icarus bench (tests/rtl) |
| docs/ | the datasheet, the review table, the design notes, the schematics' and layout's pictures |
