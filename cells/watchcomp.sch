v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -760 1560 -760 {}
L 4 1560 -760 1560 480 {}
L 4 1560 480 -300 480 {}
L 4 -300 480 -300 -760 {}
T {watchcomp: the temperature watch's comparator (two in the analog top), hysteresis by switching its reference tap} -280 -740 0 0 0.4 0.4 {}
T {OUT = 1 when INP > INN. INN is RHI while OUT is low and RLO while OUT is high (RLO < RHI), so a rising INP
trips at RHI and a falling one at RLO: the hysteresis is RHI - RLO at the input.
PMOS-input five-transistor OTA (M1..M4, tail MT from PG, tens of nA) for inputs near 0.2 V at 1.5 V and -40 C;
a common-source stage M5, a copy of M4 biased by MCL at half the tail, trips where the OTA balances;
three inverters: ZI (OUT's polarity), ZN (its complement) drive the tap switches, the last one buffers OUT.
The cell runs whenever the part is powered (no enable): about 45 nA at tt.} -280 -700 0 0 0.22 0.22 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
PG      in   core mirror gate
INP     in   the watch's PTAT node VX
RHI     in   upper ladder tap (rising trip)
RLO     in   lower ladder tap (falling trip)
OUT     out  1 when INP > INN, rail to rail} 1100 -700 0 0 0.22 0.22 {}
N -200 -400 1460 -400 {lab=VDD}
N -200 400 1460 400 {lab=VSS}
N 100 -300 180 -300 {lab=PG}
N 220 -330 220 -400 {lab=VDD}
N 220 -270 220 -230 {lab=CS}
N 220 -230 220 -200 {lab=CS}
N 220 -230 320 -230 {lab=CS}
N 320 -270 320 -230 {lab=CS}
N 320 -330 320 -400 {lab=VDD}
N 20 -200 220 -200 {lab=CS}
N 220 -200 380 -200 {lab=CS}
N 20 -200 20 -180 {lab=CS}
N 380 -200 380 -180 {lab=CS}
N -120 -150 -20 -150 {lab=INP}
N 420 -150 520 -150 {lab=INN}
N 520 -150 640 -150 {lab=INN}
N 520 -150 520 -80 {lab=INN}
N 640 -150 640 -80 {lab=INN}
N 520 -20 520 40 {lab=RHI}
N 640 -20 640 40 {lab=RLO}
N 20 -120 20 0 {lab=X}
N 20 0 20 20 {lab=X}
N 20 0 60 0 {lab=X}
N 60 0 60 50 {lab=X}
N 60 50 340 50 {lab=X}
N 20 80 20 400 {lab=VSS}
N 380 -120 380 0 {lab=Y}
N 380 0 380 20 {lab=Y}
N 380 0 440 0 {lab=Y}
N 440 0 440 150 {lab=Y}
N 440 150 680 150 {lab=Y}
N 380 80 380 400 {lab=VSS}
N 720 -380 720 -400 {lab=VDD}
N 720 -320 720 -310 {lab=MCM}
N 720 -250 720 -50 {lab=Z}
N 720 -50 720 120 {lab=Z}
N 720 180 720 400 {lab=VSS}
N 720 -50 860 -50 {lab=Z}
N 860 -200 860 -50 {lab=Z}
N 860 -50 860 100 {lab=Z}
N 860 -200 880 -200 {lab=Z}
N 860 100 880 100 {lab=Z}
N 920 -230 920 -400 {lab=VDD}
N 920 -170 920 -50 {lab=ZI}
N 920 -50 920 70 {lab=ZI}
N 920 130 920 400 {lab=VSS}
N 920 -50 1060 -50 {lab=ZI}
N 1060 -200 1060 -50 {lab=ZI}
N 1060 -50 1060 100 {lab=ZI}
N 1060 -200 1080 -200 {lab=ZI}
N 1060 100 1080 100 {lab=ZI}
N 1120 -230 1120 -400 {lab=VDD}
N 1120 -170 1120 -50 {lab=ZN}
N 1120 -50 1120 70 {lab=ZN}
N 1120 130 1120 400 {lab=VSS}
N 1120 -50 1260 -50 {lab=ZN}
N 1260 -200 1260 -50 {lab=ZN}
N 1260 -50 1260 100 {lab=ZN}
N 1260 -200 1280 -200 {lab=ZN}
N 1260 100 1280 100 {lab=ZN}
N 1320 -230 1320 -400 {lab=VDD}
N 1320 -170 1320 -50 {lab=OUT}
N 1320 -50 1320 70 {lab=OUT}
N 1320 130 1320 400 {lab=VSS}
N 1320 -50 1420 -50 {lab=OUT}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 -300 0 0 {name=p3 lab=PG}
C {ipin.sym} -120 -150 0 0 {name=p4 lab=INP}
C {ipin.sym} 520 40 3 0 {name=p5 lab=RHI}
C {ipin.sym} 640 40 3 0 {name=p6 lab=RLO}
C {opin.sym} 1420 -50 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -300 0 0 {name=MT
L=20
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 0 -150 0 0 {name=M1
L=4
W=10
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
C {sky130_fd_pr/pfet3_01v8.sym} 400 -150 0 1 {name=M2
L=4
W=10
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
C {sky130_fd_pr/nfet3_01v8.sym} 40 50 0 1 {name=M3
L=8
W=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 360 50 0 0 {name=M4
L=8
W=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 -50 0 0 {name=MSH
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 620 -50 0 0 {name=MSL
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 700 -350 0 0 {name=MCL1
L=20
W=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 150 0 0 {name=M5
L=8
W=4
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
C {sky130_fd_pr/pfet3_01v8.sym} 900 -200 0 0 {name=MP1
L=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 900 100 0 0 {name=MN1
L=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -200 0 0 {name=MP2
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
C {sky130_fd_pr/nfet3_01v8.sym} 1100 100 0 0 {name=MN2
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
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -200 0 0 {name=MP3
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
C {sky130_fd_pr/nfet3_01v8.sym} 1300 100 0 0 {name=MN3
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
C {sky130_fd_pr/pfet3_01v8.sym} 340 -300 0 1 {name=MT2
L=20
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 700 -280 0 0 {name=MCL2
L=20
W=1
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
C {lab_pin.sym} 680 -350 0 0 {name=l1 sig_type=std_logic lab=PG}
C {lab_pin.sym} 680 -280 0 0 {name=l11 sig_type=std_logic lab=PG}
C {lab_pin.sym} 360 -300 0 1 {name=l12 sig_type=std_logic lab=PG}
C {lab_pin.sym} 480 -50 0 0 {name=l2 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 600 -50 0 0 {name=l3 sig_type=std_logic lab=ZI}
C {lab_wire.sym} 120 -200 0 0 {name=l4 sig_type=std_logic lab=CS}
C {lab_wire.sym} 200 50 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_wire.sym} 560 150 0 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_wire.sym} 800 -50 0 0 {name=l7 sig_type=std_logic lab=Z}
C {lab_wire.sym} 1000 -50 0 0 {name=l8 sig_type=std_logic lab=ZI}
C {lab_wire.sym} 1200 -50 0 0 {name=l9 sig_type=std_logic lab=ZN}
C {lab_wire.sym} 580 -150 0 0 {name=l10 sig_type=std_logic lab=INN}
T {MT, MT2: tail, two PG-copy units in parallel
(unit W=1 L=20, about 30 nA at tt: narrow pfets
carry far more than W/L says, so whole units)} 400 -380 0 0 0.2 0.2 {}
T {M1, M2: input pair W=10 L=4, 40 um2
each: about 1 mV of offset sigma,
1.4 C at the node's 0.7 mV/C;
pfets, so inputs near 0.2 V fit
at 1.5 V, ss, -40 C} -260 -100 0 0 0.2 0.2 {}
T {M3: diode load W=4 L=8, 32 um2} -260 100 0 0 0.2 0.2 {}
T {M4: mirror load, matched to M3} 240 100 0 0 0.2 0.2 {}
T {MSH, MSL: tap switches W=0.42 L=0.5;
the taps sit near 0.2 V, so nfets
pass them and the inputs are gates} 470 40 0 0 0.2 0.2 {}
T {MCL1, MCL2: two units in series,
half the tail} 760 -320 0 0 0.2 0.2 {}
T {M5: W=4 L=8, copy of M4 at M4's
current: trips where the OTA balances} 560 220 0 0 0.2 0.2 {}
T {MP1, MN1: W=0.42 L=1, long so that
a slow Z draws little through them} 850 200 0 0 0.2 0.2 {}
T {MP2..MN3: W=0.84/0.42 L=0.15:
drive the switches and a kit buf_1} 1080 200 0 0 0.2 0.2 {}
