v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -960 2180 -960 {}
L 4 2180 -960 2180 420 {}
L 4 2180 420 -420 420 {}
L 4 -420 420 -420 -960 {}
T {gatehold: the output mirror's three gate lines held on their own capacitance during a re-decision} -400 -940 0 0 0.4 0.4 {}
T {HOLD low: each switch MSk joins a core gate line to the output mirror's copy of it (PGH = PG, PXH = PX, PTH = PT; no DC current
flows, so the copy is exact). HOLD high: the switches open and the output mirror's own gate capacitance (W L Cox: about 10.8 pF on
PGH, 1.3 pF on PXH, 2.7 pF on PTH, less in weak inversion) holds its lines while the sensor and comparators load PG.
Error on a held line = (charge the switch leaves on it - charge its dummy takes) / C + leakage x time / C.
Each switch and its dummy sit in an isolated p-well (deep n-well at VDD) whose body is the core's line: the held side's junction then
sees V(held) - V(line), about zero, so it leaks nothing over a 1 ms hold (a body at VSS would leak the line's full voltage across a
reverse junction), and the switch has no body effect (it conducts at PX up to 1.22 V with VDD = 1.5 V).
HOLDB (switch gates) and HOLDD (dummy gates) are two equal slow inverters (MIB, MID, L = 10, into MCB, MCD) driven in opposite
senses (MID through the fast inverter MI0): complementary ramps at the same time (10 to 90 %, tt, 27 C, 1.8 V: falls in 0.42 us,
rises in 0.82 us), so the switch's overlap current into a line is partly met by its dummy's, and the held lines are open before the
sensor is powered, one clock cycle later.
The p-well / deep n-well junctions are no device of this cell: they sit beside it in the analog top (spice/chebbiref_ana.spice).} -400 -900 0 0 0.22 0.22 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
HOLD    in   1: hold (the sequencer's hold output), 0: track
PG      in   core mirror gate (0.28 to 1.01 V)
PX      in   core PX diode gate (0.57 to 1.22 V)
PT      in   core PT diode gate (0.35 to 1.12 V)
PGH     out  output mirror's PG line
PXH     out  output mirror's PX line
PTH     out  output mirror's PT line} 1250 -680 0 0 0.22 0.22 {}
T {MI0P, MI0N: W=0.84 / 0.42,
L=0.15: HOLDN, HOLD inverted
at once, for MID} -220 -500 0 0 0.2 0.2 {}
T {MIBP, MIBN: W=1.26 / 0.42, L=10:
a slow inverter into MCB: HOLDB
falls in 0.42 us, rises in 0.82 us
(tt, 27 C); the pfet three times wider
(L=20 failed the operating point at ss)} 220 -560 0 0 0.2 0.2 {}
T {MIDP, MIDN: as MIB, into MCD:
HOLDD, the complement of HOLDB
with the same edges} 560 -500 0 0 0.2 0.2 {}
T {MCB, MCD: nfet W=14 L=14,
about 1.6 pF each, set the
edge times} 420 200 0 0 0.2 0.2 {}
T {MSG, MSX, MST: W=0.84 L=0.15 nfet;
body on the core's line, so no body
effect: on, about 30 kOhm or less
at the lines' worst points} 940 -560 0 0 0.2 0.2 {}
T {MDG, MDX, MDT: W=0.42 L=0.15 dummies (half the
switch), drain and source on the held line, gate
on HOLDD: take back the switch's share of charge} 940 150 0 0 0.2 0.2 {}
N -300 -400 1900 -400 {lab=VDD}
N -300 300 1900 300 {lab=VSS}
N 20 -280 20 -400 {lab=VDD}
N 20 -100 20 300 {lab=VSS}
N 20 -220 20 -190 {lab=HOLDN}
N 20 -190 20 -160 {lab=HOLDN}
N -20 -250 -20 -190 {lab=HOLD}
N -20 -190 -20 -130 {lab=HOLD}
N 320 -280 320 -400 {lab=VDD}
N 320 -100 320 300 {lab=VSS}
N 320 -220 320 -190 {lab=HOLDB}
N 320 -190 320 -160 {lab=HOLDB}
N 280 -250 280 -190 {lab=HOLD}
N 280 -190 280 -130 {lab=HOLD}
N 620 -280 620 -400 {lab=VDD}
N 620 -100 620 300 {lab=VSS}
N 620 -220 620 -190 {lab=HOLDD}
N 620 -190 620 -160 {lab=HOLDD}
N 580 -250 580 -190 {lab=HOLDN}
N 580 -190 580 -130 {lab=HOLDN}
N -200 -190 -120 -190 {lab=HOLD}
N -120 -190 -20 -190 {lab=HOLD}
N -120 -190 -120 -330 {lab=HOLD}
N -120 -330 200 -330 {lab=HOLD}
N 200 -330 200 -190 {lab=HOLD}
N 200 -190 280 -190 {lab=HOLD}
N 20 -190 100 -190 {lab=HOLDN}
N 100 -190 100 -20 {lab=HOLDN}
N 100 -20 560 -20 {lab=HOLDN}
N 560 -20 560 -190 {lab=HOLDN}
N 560 -190 580 -190 {lab=HOLDN}
N 320 -190 440 -190 {lab=HOLDB}
N 440 -190 440 100 {lab=HOLDB}
N 620 -190 740 -190 {lab=HOLDD}
N 740 -190 740 100 {lab=HOLDD}
N 480 70 520 70 {lab=VSS}
N 520 70 520 130 {lab=VSS}
N 480 130 520 130 {lab=VSS}
N 480 130 480 300 {lab=VSS}
N 780 70 820 70 {lab=VSS}
N 820 70 820 130 {lab=VSS}
N 780 130 820 130 {lab=VSS}
N 780 130 780 300 {lab=VSS}
N 920 -320 1020 -320 {lab=PG}
N 1020 -320 1020 -130 {lab=PG}
N 1020 -70 1020 0 {lab=PGH}
N 1020 0 1120 0 {lab=PGH}
N 1120 0 1160 0 {lab=PGH}
N 1120 60 1160 60 {lab=PGH}
N 1160 60 1160 0 {lab=PGH}
N 1160 0 1220 0 {lab=PGH}
N 1220 -320 1320 -320 {lab=PX}
N 1320 -320 1320 -130 {lab=PX}
N 1320 -70 1320 0 {lab=PXH}
N 1320 0 1420 0 {lab=PXH}
N 1420 0 1460 0 {lab=PXH}
N 1420 60 1460 60 {lab=PXH}
N 1460 60 1460 0 {lab=PXH}
N 1460 0 1520 0 {lab=PXH}
N 1520 -320 1620 -320 {lab=PT}
N 1620 -320 1620 -130 {lab=PT}
N 1620 -70 1620 0 {lab=PTH}
N 1620 0 1720 0 {lab=PTH}
N 1720 0 1760 0 {lab=PTH}
N 1720 60 1760 60 {lab=PTH}
N 1760 60 1760 0 {lab=PTH}
N 1760 0 1820 0 {lab=PTH}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -190 0 0 {name=p3 lab=HOLD}
C {ipin.sym} 920 -320 0 0 {name=p4 lab=PG}
C {ipin.sym} 1220 -320 0 0 {name=p5 lab=PX}
C {ipin.sym} 1520 -320 0 0 {name=p6 lab=PT}
C {opin.sym} 1220 0 0 0 {name=p7 lab=PGH}
C {opin.sym} 1520 0 0 0 {name=p8 lab=PXH}
C {opin.sym} 1820 0 0 0 {name=p9 lab=PTH}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -250 0 0 {name=MI0P
L=0.15
W=0.84
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -130 0 0 {name=MI0N
L=0.15
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -250 0 0 {name=MIBP
L=10
W=1.26
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -130 0 0 {name=MIBN
L=10
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -250 0 0 {name=MIDP
L=10
W=1.26
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -130 0 0 {name=MIDN
L=10
W=0.42
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 460 100 0 0 {name=MCB
L=14
W=14
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 760 100 0 0 {name=MCD
L=14
W=14
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 400 -190 0 0 {name=lw1 sig_type=std_logic lab=HOLDB}
C {lab_wire.sym} 700 -190 0 0 {name=lw2 sig_type=std_logic lab=HOLDD}
C {lab_wire.sym} 60 -190 0 0 {name=lw3 sig_type=std_logic lab=HOLDN}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -100 0 0 {name=MSG
L=0.15
W=0.84
body=PG
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 -100 0 0 {name=lb0 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 30 0 0 {name=MDG
L=0.15
W=0.42
body=PG
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 30 0 0 {name=ld0 sig_type=std_logic lab=HOLDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -100 0 0 {name=MSX
L=0.15
W=0.84
body=PX
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -100 0 0 {name=lb1 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 30 0 0 {name=MDX
L=0.15
W=0.42
body=PX
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 30 0 0 {name=ld1 sig_type=std_logic lab=HOLDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -100 0 0 {name=MST
L=0.15
W=0.84
body=PT
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -100 0 0 {name=lb2 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 30 0 0 {name=MDT
L=0.15
W=0.42
body=PT
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 30 0 0 {name=ld2 sig_type=std_logic lab=HOLDD}
