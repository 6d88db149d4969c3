"""Types out cells/core.sch, the xschem schematic of the reference core.

The core repeats a few unit devices many times (the M2 units, the R1 segments, five body switches
with their inverters), so this script writes the schematic from the list below; each device carries
the comment that gives the reason for its size. Run it from the repository root:

    python3 cells/core_sch.py        # writes cells/core.sch

The schematic places every device on its own and joins pins by net labels (lab_pin) placed on the
pin ends of the sky130 symbols: nfet/pfet G (-20,0), B (+20,0), top (+20,-30) (nfet D, pfet S),
bottom (+20,+30) (nfet S, pfet D); res_high_po P (0,-30), M (0,+30), B (-20,0); diode d1 (0,-30),
d0 (0,+30).
"""
from pathlib import Path

OUT = Path(__file__).with_name("core.sch")
PORTS_IO = ["VDD", "VSS", "PG", "PX", "PT", "VBODY", "T0", "T1", "T2", "T3", "T4"]
PORTS_IN = ["SEL0", "SEL1", "SEL2", "SEL3", "SEL4"]

MOS_TEMPLATE = """name={name}
L={L}
W={W}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
"""

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
_lab = [0]


def label(x, y, net):
    _lab[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{_lab[0]} sig_type=std_logic lab={net}}}")


def text(x, y, s, size=0.2):
    lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(kind, name, x, y, top, g, bot, b, W, L, why, nf=1):
    """kind nfet_01v8 / pfet_01v8 / nfet_01v8_lvt; top is the nfet drain or the pfet source."""
    body = MOS_TEMPLATE.format(name=name, L=L, W=W, nf=nf, model=kind)
    lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{{body}}}")
    label(x + 20, y - 30, top)
    label(x - 20, y, g)
    label(x + 20, y + 30, bot)
    label(x + 20, y, b)
    if why:
        text(x + 60, y - 20, f"{name}: {why}", 0.15)


def res(name, x, y, p, m, b, W, L, why):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\n"
                 f"model=res_high_po\nspiceprefix=X\nmult=1}}")
    label(x, y - 30, p)
    label(x, y + 30, m)
    label(x - 20, y, b)
    if why:
        text(x + 40, y - 20, f"{name}: {why}", 0.15)


# ---- header and ports -------------------------------------------------------------------------
text(-600, -960, "core: cross-coupled subthreshold current reference with a movable body (VBODY)", 0.4)
text(-600, -910, "I(PG unit) = I(M2) + I(M4): a PTAT part nVT ln(K I1/I2)/R2 through M2/R2 and a CTAT part "
     "copied by M4 from M1, whose current is (VGS3a + VGS3b - VGS1)/R1.", 0.2)
text(-600, -880, "PX carries MX's exponential share exp((VG - VTH)/nVT), VG = I R3; PT a CTAT trim copied from M1. "
     "The output mirror sums PG, PX and PT units: IOUT = 4 I(PG unit) + 2 I(MX) + I(MT).", 0.2)
text(-600, -850, "M1, M2, M4, MT, MX, M3a, M3b and the cascodes share one isolated p-well in deep n-well (body VBODY): "
     "forward bias lowers their thresholds, and MX's share with them, by far the most; the tap that suits the "
     "corner sets the share that cancels the curvature.", 0.2)
text(-600, -790, "Cascodes MC1, MC4, MC2, MCX, MCT (gate CG, a tap of R1) hold the drains of M1, M4, M2, MX and MT at one "
     "voltage near 0.15 V that the supply does not move: the core's line sensitivity.", 0.2)
text(-600, -820, "Five transmission gates join tap Tk to VBODY when SELk is high. Schematic typed out by "
     "cells/core_sch.py.", 0.2)
y = -700
for n in PORTS_IO:
    lines.append(f"C {{iopin.sym}} -560 {y} 0 0 {{name=p_{n} lab={n}}}")
    y += 20
for n in PORTS_IN:
    lines.append(f"C {{ipin.sym}} -560 {y} 0 0 {{name=p_{n} lab={n}}}")
    y += 20

# ---- pfet mirror: PG units (W=20 L=4) ----------------------------------------------------------
# One pfet unit for every copy of the core current (MP1A/B, MP2A/B, MR3, MPX, MPT here; MO, MX, MT in
# the output mirror). Its area is set by mismatch: the output is a balance of parts with slopes of
# 80 to 170 ppm/C (PG part, MX's share, the trim), and a unit's threshold mismatch (5.9 mV um /
# sqrt(W L)) gives a copy error near weak inversion that changes with temperature (gm/I goes as
# 1/T), so it moves the balance, most through the output units and MR3 (VG, then MX's share):
# records/mismatch, 4 times the area of the first unit (W=10 L=2) took the drift's spread over the
# ss samples from 26 to 15 ppm/C at code 3. W/L = 5 is kept: VSG at ss, -40 C is 1.20 V at 1.5 V,
# which leaves the cascodes their headroom. Longer units were tried and not kept: W=40 L=8 moved the
# core's own slope out of the body's reach (docs/design-notes.md). The quarter copies elsewhere
# (W=10 L=8) are of another length and fall 12 % against this unit from -40 to 85 C; the tap sweep
# and the sensor sweep place the taps and thresholds with that slope.
PW, PL = 20, 4
why_p = (f"PG unit W={PW} L={PL} (W/L 5, 80 um2 for mismatch: records/mismatch); two units a branch, "
         "about 1.9 uA at tt")
mos("pfet_01v8", "MP1A", 0, -600, "VDD", "PG", "C", "VDD", PW, PL, why_p)
mos("pfet_01v8", "MP1B", 0, -480, "VDD", "PG", "C", "VDD", PW, PL, "")
mos("pfet_01v8", "MP2A", 600, -600, "VDD", "PG", "PG", "VDD", PW, PL, "diode of the mirror: " + why_p)
mos("pfet_01v8", "MP2B", 600, -480, "VDD", "PG", "PG", "VDD", PW, PL, "")

# ---- branch A: CTAT voltage (stack) across R1 into M1 -------------------------------------------
mos("nfet_01v8", "M3A", 0, -300, "C", "C", "MID", "VBODY", 10, 2,
    "stack top, W=10 L=2 nf=2 (the same unit as M3B, so the two VGS match): with M3B sets C = 2 VGS; in the well so body bias moves the CTAT voltage",
    nf=2)
mos("nfet_01v8", "M3B", 0, -180, "VSS", "MID", "MID", "VBODY", 10, 2,
    "stack bottom, same unit as M3A; W/L=5 keeps C near 1.1 V for P1 headroom at 1.5 V; VSS on the "
    "inner diffusion (drain pin; the device is symmetric): half the n+ edge that the body, forward-biased "
    "at T4, drives at 85 C (F7)", nf=2)
# R1, R2 and R3 are one res_high_po unit (W=RW, a kit width, L=RUNIT), interdigitated in layout.
# R1 = 19 units sets the CTAT current, R2 = 2 units the PTAT current (R2/R1 sets the core's slope),
# R3 = 12 units the exponential share's gate voltage. RUNIT scales all three together: it trims the
# absolute current and leaves the share's gate voltage VG = I R3 unmoved (a resistor ratio).
RW = 0.69
RUNIT = 78
NR1, NR2, NR3, NCG = 19, 2, 12, 6
nodes = ["C"] + [f"R1N{i}" for i in range(1, NR1)] + ["A"]
nodes[NR1 - NCG] = "CG"
for i in range(NR1):
    res(f"R1_{i}", -300 + 90 * (i % 13), 700 + 150 * (i // 13), nodes[i], nodes[i + 1], "VSS", RW, RUNIT,
        f"R1: {NR1} units W={RW} L={RUNIT} (kit width; about 38 kOhm a unit): sets the CTAT current, about "
        f"0.9 uA at tt; CG, {NCG} units above A, biases the cascodes" if i == 0 else "")
mos("nfet_01v8", "M1", 0, 400, "VSS", "A", "D1", "VBODY", 40, 4,
    "ratio unit W=40 L=4 nf=2: weak inversion at 0.5 uA, long L for matching (F4); source VSS on the "
    "inner diffusion (drain pin; the device is symmetric), as in M2, whose source n+ is halved (F7)", nf=2)
why_c = ("cascode unit W=10 L=1 (W/L of the ratio unit), gate CG = A + 0.32 (C - A): holds its ratio "
         "device's drain near 0.15 V at every supply (line sensitivity) with 0.1 V left under PG at "
         "1.5 V, -40 C, ss; in the well, so body bias and temperature move it with M1/M2")
mos("nfet_01v8", "MC1", 300, 400, "A", "CG", "D1", "VBODY", 10, 1,
    "M1's cascode: M1, M4 and the M2 units all see the same drain voltage D1. " + why_c)

# ---- branch B: M2 (K=8 units) with R2, M4 copy of M1, each under its cascode ---------------------
for i in range(8):
    mos("nfet_01v8", f"M2_{i}", 600 + 160 * (i % 4), -300 + 140 * (i // 4), "S", "A", "D2", "VBODY", 40, 4,
        "8 ratio units (K=8) of the M1 unit: ln(8 I1/I2) sets the PTAT part; S on the inner "
        "diffusion (drain pin): half the n+ that forward body bias drives into R2 at 85 C (F7)" if i == 0 else "",
        nf=2)
    mos("nfet_01v8", f"MC2_{i}", 600 + 160 * (i % 4), 60 + 140 * (i // 4), "PG", "CG", "D2", "VBODY", 10, 1,
        "8 cascode units: 8 times MC1's width at M2's current, so VGS falls by I2 R2 and M2's "
        "drain-source voltage equals M1's (D2 = D1 + S)" if i == 0 else "")
mos("nfet_01v8", "M4", 600, 400, "VSS", "A", "D4", "VBODY", 40, 4,
    "one ratio unit (nf=2, source inner): copies M1's CTAT current into the PG branch (I = I2 + I1)", nf=2)
mos("nfet_01v8", "MC4", 900, 400, "PG", "CG", "D4", "VBODY", 10, 1,
    "M4's cascode, the MC1 unit: D4 = D1, so M4 copies M1 at equal drain voltage")
res("R2_0", 1300, -300, "S", "R2N1", "VSS", RW, RUNIT,
    f"R2: {NR2} units of the R1 unit: PTAT current nVT ln(8 I1/I2)/R2, S about 70 mV at tt")
res("R2_1", 1300, -180, "R2N1", "VSS", "VSS", RW, RUNIT, "")

# ---- exponential share: VG = I R3 on the gate of MX, a weak-inversion nfet in the well ------------
mos("pfet_01v8", "MR3", 1700, -600, "VDD", "PG", "VG", "VDD", PW, PL,
    f"PG unit W={PW} L={PL}: feeds R3 with the core current, so VG = I R3 is a resistor ratio, not a threshold; "
    "its copy error moves VG and MX's share exponentially (the largest single source of the drift's spread)")
r3 = ["VG"] + [f"R3N{i}" for i in range(1, NR3)] + ["VSS"]
for i in range(NR3):
    res(f"R3_{i}", 1700 + 90 * (i % 6), -400 + 150 * (i // 6), r3[i], r3[i + 1], "VSS", RW, RUNIT,
        f"R3: {NR3} units of the R1 unit, VG about 0.44 V at tt: sets MX's current, about 0.4 % of the "
        "output at 85 C at the typical tap" if i == 0 else "")
mos("nfet_01v8", "MX", 1700, 0, "DX", "VG", "VSS", "VBODY", 2, 4,
    "W=2 L=4, weak inversion (0.1 nA at -40 C, 15 nA at 85 C): current exp((VG - VTH)/nVT) bends the output "
    "up at the hot end against res_high_po's tc2; in the well, so the corner's threshold and the body bias set its size")
mos("nfet_01v8", "MCX", 1700, 140, "PX", "CG", "DX", "VBODY", 10, 1,
    "MX's cascode, the MC1 unit: MX's drain at D1's voltage, away from the PX diode")
mos("pfet_01v8", "MPX", 1700, 280, "VDD", "PX", "PX", "VDD", PW, PL,
    "PX diode, a PG unit: the output mirror copies MX's current with PX units")

# ---- CTAT trim: a clean copy of M1's current into its own pfet diode (PT) ---------------------------
mos("nfet_01v8", "MT", 2100, 0, "VSS", "A", "DT", "VBODY", 10, 4,
    "W=10 L=4 nf=2: a quarter of M1 (about 0.23 uA at tt), gate A: the CTAT trim that cancels the slope "
    "the exponential share adds; VSS on the inner diffusion, as in M1 (F7)", nf=2)
mos("nfet_01v8", "MCT", 2100, 140, "PT", "CG", "DT", "VBODY", 10, 1,
    "MT's cascode, the MC1 unit: MT copies M1 at M1's drain voltage")
mos("pfet_01v8", "MPT", 2100, 280, "VDD", "PT", "PT", "VDD", PW, PL,
    "PT diode, a PG unit: the output mirror adds the trim with one PT unit")

# ---- start-up ----------------------------------------------------------------------------------
mos("pfet_01v8", "MS1", 1300, 100, "VDD", "C", "X", "VDD", 0.5, 20,
    "weak pull-up W=0.5 L=20, gate on C: off (under 5 nA) once C is up, strong when C is at 0")
mos("nfet_01v8", "MS2", 1300, 220, "X", "C", "VSS", "VSS", 1, 1,
    "pulls X low once the stack carries current (C above about 0.5 V)")
mos("nfet_01v8", "MS3", 1300, 340, "PG", "X", "VSS", "VSS", 1, 1,
    "injector: while X is high it pulls PG down and turns the mirror on; off (VGS=0) when started")

# The p-well / deep n-well junction is not a drawn device: it sits beside the core instance in the
# analog top (spice/chebbiref_ana.spice) with the drawn well's area and perimeter.

# ---- body switches -----------------------------------------------------------------------------
for k in range(5):
    x = 2700 + 420 * k
    mos("nfet_01v8", f"MN{k}", x, -600, f"T{k}", f"SEL{k}", "VBODY", "VSS", 1, 0.5,
        "TG nfet W=1 L=0.5: about 10 kOhm at 0..0.3 V, L=0.5 for low leakage off" if k == 0 else "")
    mos("pfet_01v8", f"MP{k}", x, -420, f"T{k}", f"SELB{k}", "VBODY", "VDD", 1, 0.5,
        "TG pfet W=1 L=0.5: completes the gate (conducts little below 0.3 V)" if k == 0 else "")
    mos("pfet_01v8", f"MIP{k}", x, -240, "VDD", f"SEL{k}", f"SELB{k}", "VDD", 0.84, 0.5,
        "local inverter pfet W=0.84 L=0.5" if k == 0 else "")
    mos("nfet_01v8", f"MIN{k}", x, -120, f"SELB{k}", f"SEL{k}", "VSS", "VSS", 0.42, 0.5,
        "local inverter nfet W=0.42 L=0.5: L=0.5 limits leakage" if k == 0 else "")

OUT.write_text("\n".join(lines) + "\n")
print(f"wrote {OUT}")
