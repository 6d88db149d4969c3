v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -1800 2300 -1800 {}
L 4 2300 -1800 2300 520 {}
L 4 2300 520 -400 520 {}
L 4 -400 520 -400 -1800 {}
T {timer: the timer output ITMR, about IOUT / 16 from series stacks of the output's units} -300 -1760 0 0 0.5 0.5 {}
T {ITMR = I(MG1..MG16) + I(MX1..MX6) + I(MT1..MT4), about 250 nA into 0.2 to 1.2 V, while TEN is high} -300 -1700 0 0 0.3 0.3 {}
T {Three series stacks of the output mirror's own devices (pfet_01v8 W=40 L=4 on PG and PT, W=20 L=4 on PX), gates on the core's PG, PX and PT, sum into X;
the cascode MC passes the sum to ITMR. A stack of N devices in series is not 1/N of the output's two-device unit in this kit's models: the one saturated
device at the bottom of a PG stack counts for less than one more gate length, and less when cold, so a PG stack's share of a unit rises about 3.7 % from
-40 to 85 C where the unit's own sum is flat (docs/design-notes.md, Timer output). The counts are chosen from the output's currents over temperature for
the least drift near 250 nA: 16 on PG (0.143 of a PG unit), 6 on PX (0.229 of a PX unit), 4 on PT (0.561 of the PT unit): a larger CTAT share than the
output's takes back the PG stack's rise. About 253 nA at tt, 27 C, 1.8 V.
Cascode bias: MS (about 70 nA off PG) into the nfet mirror MN1/MN2, which pulls the same current through the starved diode MB, so VCB sits one MB
gate-source voltage below VDD and X about 0.25 V under VDD: at 1.5 V the stacks and MC share the 0.3 V left above a 1.2 V node, both in saturation.
TEN low: MSW opens the bias branch, MNOFF holds N1 low (MN2 off), MPU pulls VCB to VDD, so MC is off; the cell then draws only leakage.
TEN low also opens MXN/MXP between PX and the PX stack's gates (PXT, held at VDD by MXU), so the core's weak PX node carries none of the timer's gates.} -300 -1660 0 0 0.25 0.25 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
PG      in   core mirror gate
PX      in   core PX diode gate (MX's exponential share)
PT      in   core PT diode gate (CTAT trim)
TEN     in   timer enable, high: ITMR on
ITMR    out  timer current, about 250 nA} 1600 -1660 0 0 0.25 0.25 {}
N -300 -1300 1900 -1300 {lab=VDD}
N -300 250 1900 250 {lab=VSS}
N 20 -1270 20 -1300 {lab=VDD}
N 320 -1270 320 -1300 {lab=VDD}
N 620 -1270 620 -1300 {lab=VDD}
N -300 -820 -20 -820 {lab=PG}
N -20 -1240 -20 -1180 {lab=PG}
N -20 -1180 -20 -1120 {lab=PG}
N -20 -1120 -20 -1060 {lab=PG}
N -20 -1060 -20 -1000 {lab=PG}
N -20 -1000 -20 -940 {lab=PG}
N -20 -940 -20 -880 {lab=PG}
N -20 -880 -20 -820 {lab=PG}
N -20 -820 -20 -760 {lab=PG}
N -20 -760 -20 -700 {lab=PG}
N -20 -700 -20 -640 {lab=PG}
N -20 -640 -20 -580 {lab=PG}
N -20 -580 -20 -520 {lab=PG}
N -20 -520 -20 -460 {lab=PG}
N -20 -460 -20 -400 {lab=PG}
N -20 -400 -20 -340 {lab=PG}
N 280 -1240 280 -1180 {lab=PXT}
N 280 -1180 280 -1120 {lab=PXT}
N 280 -1120 280 -1060 {lab=PXT}
N 280 -1060 280 -1000 {lab=PXT}
N 280 -1000 280 -940 {lab=PXT}
N 280 -940 280 -760 {lab=PXT}
N 280 -760 160 -760 {lab=PXT}
N 160 -760 160 -730 {lab=PXT}
N 240 -760 240 -730 {lab=PXT}
N 220 -850 280 -850 {lab=PXT}
N 160 -670 160 -640 {lab=PX}
N 240 -670 240 -640 {lab=PX}
N 120 -640 240 -640 {lab=PX}
N 420 -1180 580 -1180 {lab=PT}
N 580 -1240 580 -1180 {lab=PT}
N 580 -1180 580 -1120 {lab=PT}
N 580 -1120 580 -1060 {lab=PT}
N 20 -310 20 -100 {lab=X}
N 320 -910 320 -100 {lab=X}
N 620 -1030 620 -100 {lab=X}
N 20 -100 320 -100 {lab=X}
N 320 -100 620 -100 {lab=X}
N 620 -100 620 -70 {lab=X}
N 620 -10 620 60 {lab=ITMR}
N 620 60 720 60 {lab=ITMR}
N 660 -40 1420 -40 {lab=VCB}
N 1020 -1270 1020 -1300 {lab=VDD}
N 1020 -1150 1020 100 {lab=N1}
N 980 130 980 70 {lab=N1}
N 980 70 1020 70 {lab=N1}
N 1020 70 1220 70 {lab=N1}
N 1220 70 1380 70 {lab=N1}
N 1380 70 1380 130 {lab=N1}
N 1220 100 1220 70 {lab=N1}
N 1020 160 1020 250 {lab=VSS}
N 1220 160 1220 250 {lab=VSS}
N 1420 160 1420 250 {lab=VSS}
N 1420 -1210 1420 -1300 {lab=VDD}
N 1380 -1180 1380 -1120 {lab=VCB}
N 1380 -1120 1420 -1120 {lab=VCB}
N 1420 -1150 1420 100 {lab=VCB}
N 1620 -1210 1620 -1300 {lab=VDD}
N 1620 -1150 1620 -1120 {lab=VCB}
N 1620 -1120 1420 -1120 {lab=VCB}
N 1780 -1210 1780 -1300 {lab=VDD}
N 1780 -1150 1780 100 {lab=TENB}
N 1780 160 1780 250 {lab=VSS}
N 1820 -1180 1820 130 {lab=TEN}
N 1820 -300 2000 -300 {lab=TEN}
C {iopin.sym} -300 -1300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 250 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -820 0 0 {name=p3 lab=PG}
C {ipin.sym} 120 -640 0 0 {name=p4 lab=PX}
C {ipin.sym} 420 -1180 0 0 {name=p5 lab=PT}
C {ipin.sym} 2000 -300 0 1 {name=p6 lab=TEN}
C {opin.sym} 720 60 0 0 {name=p7 lab=ITMR}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -1240 0 0 {name=MG1 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -1180 0 0 {name=MG2 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -1120 0 0 {name=MG3 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -1060 0 0 {name=MG4 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -1000 0 0 {name=MG5 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -940 0 0 {name=MG6 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -880 0 0 {name=MG7 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -820 0 0 {name=MG8 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -760 0 0 {name=MG9 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -700 0 0 {name=MG10 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -640 0 0 {name=MG11 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -580 0 0 {name=MG12 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -520 0 0 {name=MG13 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -460 0 0 {name=MG14 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MG15 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -340 0 0 {name=MG16 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -1240 0 0 {name=MX1 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -1180 0 0 {name=MX2 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -1120 0 0 {name=MX3 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -1060 0 0 {name=MX4 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -1000 0 0 {name=MX5 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -940 0 0 {name=MX6 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -1240 0 0 {name=MT1 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -1180 0 0 {name=MT2 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -1120 0 0 {name=MT3 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -1060 0 0 {name=MT4 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -40 0 1 {name=MC L=1 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -1240 0 0 {name=MSW L=1 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -1180 0 0 {name=MS L=8 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 130 0 0 {name=MN1 L=8 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 130 0 0 {name=MNOFF L=1 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 130 0 0 {name=MN2 L=8 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -1180 0 0 {name=MB L=20 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -1180 0 0 {name=MPU L=1 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 -1180 0 1 {name=MIP L=1 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 130 0 1 {name=MIN L=1 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 470 -100 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_wire.sym} 280 -800 0 0 {name=l9 sig_type=std_logic lab=PXT}
C {lab_pin.sym} 120 -700 0 0 {name=l10 sig_type=std_logic lab=TEN}
C {lab_pin.sym} 280 -700 0 1 {name=l11 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 180 -880 0 0 {name=l12 sig_type=std_logic lab=TEN}
C {lab_pin.sym} 220 -910 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 140 -700 0 0 {name=MXN L=0.5 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 -700 0 1 {name=MXP L=0.5 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -880 0 0 {name=MXU L=1 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1100 -40 0 0 {name=l2 sig_type=std_logic lab=VCB}
C {lab_wire.sym} 1120 70 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_wire.sym} 1780 -300 0 0 {name=l4 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 980 -1240 0 0 {name=l5 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 980 -1180 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 130 0 0 {name=l7 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 1580 -1180 0 0 {name=l8 sig_type=std_logic lab=TEN}
T {MG1..MG16: sixteen PG devices in series,
each the output's PG-unit device W=40 L=4
(a unit is two): 0.143 of a unit at tt,
27 C (1/8 for 16; a stack of 8 gave
0.277, not 1/4), 2560 um2} -380 -260 0 0 0.2 0.2 {}
T {MX1..MX6: six PX devices in
series, each the output's PX unit
W=20 L=4: 0.229 of a unit (1/6
for 6; 8 gave 0.175, not 1/8)} 340 -880 0 0 0.2 0.2 {}
T {MXN, MXP: W=0.42 L=0.5 switch
joining the PX stack's gates (PXT)
to PX while TEN is high; MXU: W=0.42
L=1 holds PXT at VDD while TEN is low.
The stack's 4 pF on the weak PX node
(12 nA at 27 C) slowed the output's
power-up 0.6 %. Parked at VSS, PXT
pulled PX down at TEN's rise and IOUT
spiked 6x; at VDD IOUT moves +21 %
/ -2.5 % and is back within 0.1 % in
about 80 us (hand run, tt)} -380 -600 0 0 0.2 0.2 {}
T {MT1..MT4: four PT devices in series,
W=40 L=4 as the output's PT unit: 0.561
of it, about 115 nA: the larger CTAT
share takes back the PG stack's rise
with temperature} 420 -1000 0 0 0.2 0.2 {}
T {MC: cascode W=20 L=1, deep weak inversion
at 250 nA: saturated within about 0.1 V, so a
1.2 V node at 1.5 V leaves the stacks 0.2 V} 700 -10 0 0 0.2 0.2 {}
T {MSW: W=1 L=1, opens the
bias branch when TEN is low} 1110 -1260 0 0 0.2 0.2 {}
T {MS: W=1 L=8, off PG: about 70 nA
(narrow: 2.8x its W/L share of a unit; with
L=20 and MB W=0.42, X rose to 93 mV under
VDD at fs and the stacks left saturation)} 1060 -1100 0 0 0.2 0.2 {}
T {MN1, MN2: W=1 L=8 nfet mirror,
long L: a copy of MS's current} 960 300 0 0 0.2 0.2 {}
T {MNOFF: W=0.42 L=1,
holds N1 low (TEN low)} 1160 190 0 0 0.2 0.2 {}
T {MB: W=1 L=20, starved diode at
about 40x MC's current density: VCB
about 0.25 V below MC's gate-source
drop, so X about 0.25 V under VDD} 1440 -1090 0 0 0.2 0.2 {}
T {MPU: W=0.42 L=1, pulls
VCB to VDD (TEN low)} 1640 -1280 0 0 0.2 0.2 {}
T {MIP, MIN: W=0.42 L=1
inverter, TENB} 1850 -1090 0 0 0.2 0.2 {}
