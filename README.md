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
| core | cells/core.sch | beta-multiplier PTAT part (M1 against eight M2 units, R2) plus a CTAT part (R1 across a two-VGS stack into M1, copied into the PG branch by M4), nfet cascodes under PG gated from a tap of R1; pfet_01v8 mirror (gate PG, W=10 L=2 units); start-up; five body transmission gates; p-well/DNW kit diode |
| ladder | cells/ladder.sch | two PG copies into a res_high_po threshold string (TH1..TH4, and a 0.3 V top), nfet followers (their gate node held by a 5 pF MOS capacitor) copying it onto the tap string T0..T4 (0, 25, 50, 75, 300 mV, placed by the tap sweep) |
| sensor | cells/sensor.sch | VS = I Rs + 2 VGS(nfet_01v8_lvt) - VBE(npn): the nfet threshold's corner signal, with the temperature slope cancelled, on the ladder's current |
| comp (x4) | cells/comp.sch | PMOS-input five-transistor OTA, a trip stage biased at the OTA's balance level, an inverter; EN low parks OUT low |
| outmirror | cells/outmirror.sch | four PG units, a wide-swing cascode with its own 0.5 uA bias |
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
- Until READY, and in a part that never sees a clock, the output sits at the typical-code current.
- After READY only the core, ladder and output mirror draw current; a new RST_N pulse calibrates
  again.

## Results

RESULTS_TABLE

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
committed under records/).

CI_TIME

## Layout of the project

| folder | what |
|---|---|
| cells/ | leaf cells (xschem) and the scripts that type out the regular ones |
| spice/ | hand-written SPICE above the leaf cells: the analog top and the sequencer harness |
| rtl/ | the sequencer (SystemVerilog) |
| benches/ | ngspice decks and command benches that signoff runs |
| signoff/ | the sign-off configuration, the locked limits (an equal copy) and the open items |
| model/ | the box-method drift calculation and the code table |
| records/ | the design records (tap sweep, sensor sweep) with their scripts |
| tests/ | pytest tests, their cases (tests/cases) and the sequencer's Icarus bench (tests/rtl) |
| docs/ | the review table and the design notes |
