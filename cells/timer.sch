v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -1400 2300 -1400 {}
L 4 2300 -1400 2300 520 {}
L 4 2300 520 -400 520 {}
L 4 -400 520 -400 -1400 {}
T {timer: the timer output ITMR, a copy of the output sum at about 1/16} -300 -1360 0 0 0.5 0.5 {}
T {ITMR = I(MG1..MG10) + I(MX1..MX12) + I(MT1..MT12), about IOUT / 16 = 250 nA into 0.2 to 1.2 V, while TEN is high} -300 -1300 0 0 0.3 0.3 {}
T {Three series stacks of the output mirror's own devices (pfet_01v8 W=40 L=4 on PG and PT, W=20 L=4 on PX), gates on the core's PG, PX and PT, sum into X;
the cascode MC passes the sum to ITMR. A stack of N devices in series is not 1/N of the output's two-device unit in this kit's models: the one saturated
device at the bottom of each stack counts as about 1.2 to 1.3 gate lengths, and more when cold (docs/design-notes.md, Timer output). So the counts are
chosen from the output's currents: 10 on PG (0.223 of a PG unit against 1/4), 12 on PX, 12 on PT, about 256 nA at tt, 27 C, 1.8 V.
Cascode bias: MS (about 25 nA off PG) into the nfet mirror MN1/MN2, which pulls the same current through the starved diode MB, so VCB sits one MB
gate-source voltage below VDD and X about 0.25 V under VDD: at 1.5 V the stacks and MC share the 0.3 V left above a 1.2 V node, both in saturation.
TEN low: MSW opens the bias branch, MNOFF holds N1 low (MN2 off), MPU pulls VCB to VDD, so MC is off; the cell then draws only leakage.} -300 -1260 0 0 0.25 0.25 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
PG      in   core mirror gate
PX      in   core PX diode gate (MX's exponential share)
PT      in   core PT diode gate (CTAT trim)
TEN     in   timer enable, high: ITMR on
ITMR    out  timer current, about 250 nA} 1500 -1260 0 0 0.25 0.25 {}
N -300 -900 1900 -900 {lab=VDD}
N -300 250 1900 250 {lab=VSS}
N 20 -870 20 -900 {lab=VDD}
N 320 -870 320 -900 {lab=VDD}
N 620 -870 620 -900 {lab=VDD}
N -300 -600 -20 -600 {lab=PG}
N -20 -840 -20 -780 {lab=PG}
N -20 -780 -20 -720 {lab=PG}
N -20 -720 -20 -660 {lab=PG}
N -20 -660 -20 -600 {lab=PG}
N -20 -600 -20 -540 {lab=PG}
N -20 -540 -20 -480 {lab=PG}
N -20 -480 -20 -420 {lab=PG}
N -20 -420 -20 -360 {lab=PG}
N -20 -360 -20 -300 {lab=PG}
N 120 -540 280 -540 {lab=PX}
N 280 -840 280 -780 {lab=PX}
N 280 -780 280 -720 {lab=PX}
N 280 -720 280 -660 {lab=PX}
N 280 -660 280 -600 {lab=PX}
N 280 -600 280 -540 {lab=PX}
N 280 -540 280 -480 {lab=PX}
N 280 -480 280 -420 {lab=PX}
N 280 -420 280 -360 {lab=PX}
N 280 -360 280 -300 {lab=PX}
N 280 -300 280 -240 {lab=PX}
N 280 -240 280 -180 {lab=PX}
N 420 -540 580 -540 {lab=PT}
N 580 -840 580 -780 {lab=PT}
N 580 -780 580 -720 {lab=PT}
N 580 -720 580 -660 {lab=PT}
N 580 -660 580 -600 {lab=PT}
N 580 -600 580 -540 {lab=PT}
N 580 -540 580 -480 {lab=PT}
N 580 -480 580 -420 {lab=PT}
N 580 -420 580 -360 {lab=PT}
N 580 -360 580 -300 {lab=PT}
N 580 -300 580 -240 {lab=PT}
N 580 -240 580 -180 {lab=PT}
N 20 -270 20 -100 {lab=X}
N 320 -150 320 -100 {lab=X}
N 620 -150 620 -100 {lab=X}
N 20 -100 320 -100 {lab=X}
N 320 -100 620 -100 {lab=X}
N 620 -100 620 -70 {lab=X}
N 620 -10 620 60 {lab=ITMR}
N 620 60 720 60 {lab=ITMR}
N 660 -40 1420 -40 {lab=VCB}
N 1020 -870 1020 -900 {lab=VDD}
N 1020 -750 1020 100 {lab=N1}
N 980 130 980 70 {lab=N1}
N 980 70 1020 70 {lab=N1}
N 1020 70 1220 70 {lab=N1}
N 1220 70 1380 70 {lab=N1}
N 1380 70 1380 130 {lab=N1}
N 1220 100 1220 70 {lab=N1}
N 1020 160 1020 250 {lab=VSS}
N 1220 160 1220 250 {lab=VSS}
N 1420 160 1420 250 {lab=VSS}
N 1420 -810 1420 -900 {lab=VDD}
N 1380 -780 1380 -720 {lab=VCB}
N 1380 -720 1420 -720 {lab=VCB}
N 1420 -750 1420 100 {lab=VCB}
N 1620 -810 1620 -900 {lab=VDD}
N 1620 -750 1620 -720 {lab=VCB}
N 1620 -720 1420 -720 {lab=VCB}
N 1780 -810 1780 -900 {lab=VDD}
N 1780 -750 1780 100 {lab=TENB}
N 1780 160 1780 250 {lab=VSS}
N 1820 -780 1820 130 {lab=TEN}
N 1820 -300 2000 -300 {lab=TEN}
C {iopin.sym} -300 -900 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 250 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -600 0 0 {name=p3 lab=PG}
C {ipin.sym} 120 -540 0 0 {name=p4 lab=PX}
C {ipin.sym} 420 -540 0 0 {name=p5 lab=PT}
C {ipin.sym} 2000 -300 0 1 {name=p6 lab=TEN}
C {opin.sym} 720 60 0 0 {name=p7 lab=ITMR}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -840 0 0 {name=MG1 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -780 0 0 {name=MG2 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -720 0 0 {name=MG3 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -660 0 0 {name=MG4 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -600 0 0 {name=MG5 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -540 0 0 {name=MG6 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -480 0 0 {name=MG7 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -420 0 0 {name=MG8 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -360 0 0 {name=MG9 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -300 0 0 {name=MG10 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -840 0 0 {name=MX1 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -780 0 0 {name=MX2 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -720 0 0 {name=MX3 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -660 0 0 {name=MX4 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -600 0 0 {name=MX5 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -540 0 0 {name=MX6 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -480 0 0 {name=MX7 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -420 0 0 {name=MX8 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -360 0 0 {name=MX9 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -300 0 0 {name=MX10 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -240 0 0 {name=MX11 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -180 0 0 {name=MX12 L=4 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -840 0 0 {name=MT1 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -780 0 0 {name=MT2 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -720 0 0 {name=MT3 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -660 0 0 {name=MT4 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -600 0 0 {name=MT5 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -540 0 0 {name=MT6 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -480 0 0 {name=MT7 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -420 0 0 {name=MT8 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -360 0 0 {name=MT9 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -300 0 0 {name=MT10 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -240 0 0 {name=MT11 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -180 0 0 {name=MT12 L=4 W=40 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -40 0 1 {name=MC L=1 W=20 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -840 0 0 {name=MSW L=1 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -780 0 0 {name=MS L=8 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 130 0 0 {name=MN1 L=8 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 130 0 0 {name=MNOFF L=1 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 130 0 0 {name=MN2 L=8 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -780 0 0 {name=MB L=20 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -780 0 0 {name=MPU L=1 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 -780 0 1 {name=MIP L=1 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 130 0 1 {name=MIN L=1 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 470 -100 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_wire.sym} 1100 -40 0 0 {name=l2 sig_type=std_logic lab=VCB}
C {lab_wire.sym} 1120 70 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_wire.sym} 1780 -300 0 0 {name=l4 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 980 -840 0 0 {name=l5 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 980 -780 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 130 0 0 {name=l7 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 1580 -780 0 0 {name=l8 sig_type=std_logic lab=TEN}
T {MG1..MG10: ten PG devices in series, each
the output's PG-unit device W=40 L=4 (a unit
is two): 0.223 of a unit (1/4 wanted; a
stack of 8 gave 0.277), 1600 um2} -380 -240 0 0 0.2 0.2 {}
T {MX1..MX12: twelve PX devices in
series, each the output's PX unit
W=20 L=4: 0.14 of a unit (1/8
wanted; 8 gave 0.175)} 100 -60 0 0 0.2 0.2 {}
T {MT1..MT12: twelve PT devices in series,
W=40 L=4 as the output's PT unit: 0.21 of
it (1/16 wanted): the larger CTAT share
takes back the PG stack's rise with
temperature (0.270 to 0.279 over -40..85 C
for a stack of 8)} 420 160 0 0 0.2 0.2 {}
T {MC: cascode W=20 L=1, deep weak inversion
at 250 nA: saturated within about 0.1 V, so a
1.2 V node at 1.5 V leaves the stacks 0.2 V} 700 -10 0 0 0.2 0.2 {}
T {MSW: W=1 L=1, opens the
bias branch when TEN is low} 1110 -860 0 0 0.2 0.2 {}
T {MS: W=1 L=8, 1/40 of a PG
unit's W/L: about 25 nA} 1060 -700 0 0 0.2 0.2 {}
T {MN1, MN2: W=1 L=8 nfet mirror,
long L: a copy of MS's current} 960 300 0 0 0.2 0.2 {}
T {MNOFF: W=0.42 L=1,
holds N1 low (TEN low)} 1160 190 0 0 0.2 0.2 {}
T {MB: W=1 L=20, starved diode
at about 40x MC's current
density: VCB about 0.25 V below
MC's gate-source drop} 1440 -690 0 0 0.2 0.2 {}
T {MPU: W=0.42 L=1, pulls
VCB to VDD (TEN low)} 1640 -880 0 0 0.2 0.2 {}
T {MIP, MIN: W=0.42 L=1
inverter, TENB} 1850 -690 0 0 0.2 0.2 {}
