v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -920 1980 -920 {}
L 4 1980 -920 1980 420 {}
L 4 1980 420 -420 420 {}
L 4 -420 420 -420 -920 {}
T {gatehold: the output mirror's three gate lines held on their own capacitance during a re-decision} -400 -900 0 0 0.4 0.4 {}
T {HOLD low: each switch MSk joins a core gate line to the output mirror's copy of it (PGH = PG, PXH = PX, PTH = PT; no DC current
flows, so the copy is exact). HOLD high: the switches open and the output mirror's own gate capacitance (about 10.6 pF on PGH,
1.3 pF on PXH, 2.7 pF on PTH) holds its lines while the sensor and comparators load PG. Error on a held line =
(charge of the switch left on it - charge the dummy takes) / C + leakage x time / C.
Each switch and its dummy sit in an isolated p-well (deep n-well at VDD) whose body is the core's line: the held side's junction
then sees V(held) - V(line), about zero, so it leaks nothing over a 1 ms hold (a body at VSS would leak the line's full voltage
across a reverse junction), and the switch has no body effect (it conducts at PX up to 1.22 V with VDD = 1.5 V).
HOLDB swings in about 0.5 us (MI1 L = 20 into MC1): the switch turns off slowly, so its channel charge leaves mostly into the
low-impedance core side; HOLDD follows HOLDB inverted (MI2, MC2) so the dummy takes its charge only after the switch is off.
The p-well / deep n-well junctions are no device of this cell: they sit beside it in the analog top (spice/chebbiref_ana.spice).} -400 -860 0 0 0.22 0.22 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
HOLD    in   1: hold (the sequencer's hold output), 0: track
PG      in   core mirror gate (0.28 to 1.01 V)
PX      in   core PX diode gate (0.57 to 1.22 V)
PT      in   core PT diode gate (0.35 to 1.12 V)
PGH     out  output mirror's PG line
PXH     out  output mirror's PX line
PTH     out  output mirror's PT line} 1000 -680 0 0 0.22 0.22 {}
T {MI1P, MI1N: W=0.42 L=20, slow
inverter: about 2 uA into MC1,
HOLDB edges of about 0.5 us} -180 -360 0 0 0.2 0.2 {}
T {MC1, MC2: nfet W=10 L=10,
about 0.85 pF each, set the
edge times of HOLDB and HOLDD} 80 100 0 0 0.2 0.2 {}
T {MI2P, MI2N: W=0.42 L=4:
HOLDD a little faster than
HOLDB, still after it} 360 -360 0 0 0.2 0.2 {}
T {MSG, MSX, MST: W=0.42 L=0.15, the kit's
smallest nfet (least charge); body on the
core's line, so no body effect: at most
about 50 kOhm at the lines' worst points} 680 -560 0 0 0.2 0.2 {}
T {MDG, MDX, MDT: W=0.84 L=0.15 dummies,
drain and source on the held line, gate on
HOLDD: take back the switch's charge
(twice the switch: in the slow turn-off the
held side gets more than half of it)} 680 120 0 0 0.2 0.2 {}
N -200 -400 1700 -400 {lab=VDD}
N -200 300 1700 300 {lab=VSS}
N 20 -280 20 -400 {lab=VDD}
N 20 -100 20 300 {lab=VSS}
N 20 -220 20 -190 {lab=HOLDB}
N 20 -190 20 -160 {lab=HOLDB}
N -20 -250 -20 -190 {lab=HOLD}
N -20 -190 -20 -130 {lab=HOLD}
N 320 -280 320 -400 {lab=VDD}
N 320 -100 320 300 {lab=VSS}
N 320 -220 320 -190 {lab=HOLDD}
N 320 -190 320 -160 {lab=HOLDD}
N 280 -250 280 -190 {lab=HOLDB}
N 280 -190 280 -130 {lab=HOLDB}
N -100 -190 -20 -190 {lab=HOLD}
N 20 -190 140 -190 {lab=HOLDB}
N 140 -190 280 -190 {lab=HOLDB}
N 140 -190 140 0 {lab=HOLDB}
N 320 -190 440 -190 {lab=HOLDD}
N 440 -190 440 0 {lab=HOLDD}
N 180 -30 220 -30 {lab=VSS}
N 220 -30 220 30 {lab=VSS}
N 180 30 220 30 {lab=VSS}
N 180 30 180 300 {lab=VSS}
N 480 -30 520 -30 {lab=VSS}
N 520 -30 520 30 {lab=VSS}
N 480 30 520 30 {lab=VSS}
N 480 30 480 300 {lab=VSS}
N 670 -320 770 -320 {lab=PG}
N 770 -320 770 -130 {lab=PG}
N 770 -70 770 0 {lab=PGH}
N 770 0 870 0 {lab=PGH}
N 870 0 910 0 {lab=PGH}
N 870 60 910 60 {lab=PGH}
N 910 60 910 0 {lab=PGH}
N 910 0 970 0 {lab=PGH}
N 970 -320 1070 -320 {lab=PX}
N 1070 -320 1070 -130 {lab=PX}
N 1070 -70 1070 0 {lab=PXH}
N 1070 0 1170 0 {lab=PXH}
N 1170 0 1210 0 {lab=PXH}
N 1170 60 1210 60 {lab=PXH}
N 1210 60 1210 0 {lab=PXH}
N 1210 0 1270 0 {lab=PXH}
N 1270 -320 1370 -320 {lab=PT}
N 1370 -320 1370 -130 {lab=PT}
N 1370 -70 1370 0 {lab=PTH}
N 1370 0 1470 0 {lab=PTH}
N 1470 0 1510 0 {lab=PTH}
N 1470 60 1510 60 {lab=PTH}
N 1510 60 1510 0 {lab=PTH}
N 1510 0 1570 0 {lab=PTH}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -190 0 0 {name=p3 lab=HOLD}
C {ipin.sym} 670 -320 0 0 {name=p4 lab=PG}
C {ipin.sym} 970 -320 0 0 {name=p5 lab=PX}
C {ipin.sym} 1270 -320 0 0 {name=p6 lab=PT}
C {opin.sym} 970 0 0 0 {name=p7 lab=PGH}
C {opin.sym} 1270 0 0 0 {name=p8 lab=PXH}
C {opin.sym} 1570 0 0 0 {name=p9 lab=PTH}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -250 0 0 {name=MI1P
L=20
W=0.42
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
C {sky130_fd_pr/nfet3_01v8.sym} 0 -130 0 0 {name=MI1N
L=20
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
C {sky130_fd_pr/pfet3_01v8.sym} 300 -250 0 0 {name=MI2P
L=4
W=0.42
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
C {sky130_fd_pr/nfet3_01v8.sym} 300 -130 0 0 {name=MI2N
L=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 160 0 0 0 {name=MC1
L=10
W=10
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
C {sky130_fd_pr/nfet3_01v8.sym} 460 0 0 0 {name=MC2
L=10
W=10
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
C {sky130_fd_pr/nfet3_01v8.sym} 750 -100 0 0 {name=MSG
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
C {lab_pin.sym} 730 -100 0 0 {name=lb0 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/nfet3_01v8.sym} 850 30 0 0 {name=MDG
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
C {lab_pin.sym} 830 30 0 0 {name=ld0 sig_type=std_logic lab=HOLDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1050 -100 0 0 {name=MSX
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
C {lab_pin.sym} 1030 -100 0 0 {name=lb1 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/nfet3_01v8.sym} 1150 30 0 0 {name=MDX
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
C {lab_pin.sym} 1130 30 0 0 {name=ld1 sig_type=std_logic lab=HOLDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1350 -100 0 0 {name=MST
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
C {lab_pin.sym} 1330 -100 0 0 {name=lb2 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/nfet3_01v8.sym} 1450 30 0 0 {name=MDT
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
C {lab_pin.sym} 1430 30 0 0 {name=ld2 sig_type=std_logic lab=HOLDD}
C {lab_wire.sym} 80 -190 0 0 {name=lw1 sig_type=std_logic lab=HOLDB}
C {lab_wire.sym} 380 -190 0 0 {name=lw2 sig_type=std_logic lab=HOLDD}
