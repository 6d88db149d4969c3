v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -1060 1480 -1060 {}
L 4 1480 -1060 1480 420 {}
L 4 1480 420 -420 420 {}
L 4 -420 420 -420 -1060 {}
T {ptat: the watch's PTAT taps, three stacked self-cascode stages of substrate nfets} -400 -1040 0 0 0.4 0.4 {}
T {Each stage k is a chain of nfets on one gate Gk (weak inversion): MDk saturated on its PG copy Ik, the chain below it
linear, carrying Ik and the currents of the stages above. With S = W/L and the bodies on VSS, each node lies UT times the log
of a ratio of S and of unit currents above the stage's foot (equal units, I1 = I2 = I3):
  V1  = UT ln(1 + 3 SD1 / SL1)                                   (SL1 = 1/20, SD1 = 80)
  WF1 = V1 + UT ln(1 + 2 SD2 (1/SC2 + 1/SL2)),  WR1 = WF1 - UT ln(1 + 2 SD2 / SC2)      (SC2 = 160, SL2 = 1/35)
  WF0 = WF1 + UT ln(1 + SD3 (1/SC3 + 1/SL3)),   WR0 = WF0 - UT ln(1 + SD3 / SC3)         (SC3 = 80, SL3 = 1/8)
Ideally 16.4, 17.1, 22.9 and 23.6 UT; the kit's models give about 20 % more (0.47 to 0.65 V at 0 C). Every tap is PTAT, free to
first order of the threshold, of the current level (so of the code and the supply) and of the common body; WF - WR = UT ln 2.
WR0, WF0 cross the ctat cell's VBE near 0 C and WR1, WF1 near 45 C. No device sits in the core's well (G6).} -400 -990 0 0 0.22 0.22 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground and substrate
PG      in   core mirror gate
WR0     out  cold tap for the rising trip (V3 - UT ln 2)
WF0     out  cold tap for the falling trip (V3)
WR1     out  hot tap for the rising trip
WF1     out  hot tap for the falling trip
             all gate loads only} 1060 -760 0 0 0.22 0.22 {}
N -300 -700 1000 -700 {lab=VDD}
N -300 360 1000 360 {lab=VSS}
N -160 -560 -60 -560 {lab=PG}
N -60 -600 -60 -520 {lab=PG}
N -60 -600 -20 -600 {lab=PG}
N -60 -520 -20 -520 {lab=PG}
N 20 -630 20 -700 {lab=VDD}
N 20 -570 20 -550 {lab=#net1}
N 20 -490 20 -430 {lab=G1}
N 20 -460 -40 -460 {lab=G1}
N -40 -460 -40 -300 {lab=G1}
N -40 -400 -20 -400 {lab=G1}
N -40 -300 -20 -300 {lab=G1}
N 20 -370 20 -330 {lab=V1}
N 20 -350 200 -350 {lab=V1}
N 200 -350 200 20 {lab=V1}
N 200 20 420 20 {lab=V1}
N 20 -270 20 360 {lab=VSS}
N 340 -600 340 -520 {lab=PG}
N 340 -600 380 -600 {lab=PG}
N 340 -520 380 -520 {lab=PG}
N 340 -560 -60 -560 {lab=PG}
N 420 -630 420 -700 {lab=VDD}
N 420 -570 420 -550 {lab=#net2}
N 420 -490 420 -430 {lab=G2}
N 420 -460 360 -460 {lab=G2}
N 360 -460 360 -100 {lab=G2}
N 360 -400 380 -400 {lab=G2}
N 360 -300 380 -300 {lab=G2}
N 360 -200 380 -200 {lab=G2}
N 360 -100 380 -100 {lab=G2}
N 420 -370 420 -330 {lab=WF1}
N 420 -270 420 -230 {lab=WR1}
N 420 -170 420 -130 {lab=#net3}
N 420 -70 420 20 {lab=V1}
N 420 -350 640 -350 {lab=WF1}
N 640 -350 640 -140 {lab=WF1}
N 640 -140 820 -140 {lab=WF1}
N 820 -170 820 -140 {lab=WF1}
N 420 -250 540 -250 {lab=WR1}
N 740 -600 740 -520 {lab=PG}
N 740 -600 780 -600 {lab=PG}
N 740 -520 780 -520 {lab=PG}
N 740 -560 340 -560 {lab=PG}
N 820 -630 820 -700 {lab=VDD}
N 820 -570 820 -550 {lab=#net4}
N 820 -490 820 -430 {lab=G3}
N 820 -460 760 -460 {lab=G3}
N 760 -460 760 -200 {lab=G3}
N 760 -400 780 -400 {lab=G3}
N 760 -300 780 -300 {lab=G3}
N 760 -200 780 -200 {lab=G3}
N 820 -370 820 -330 {lab=WF0}
N 820 -270 820 -230 {lab=WR0}
N 820 -350 1000 -350 {lab=WF0}
N 820 -250 1000 -250 {lab=WR0}
N 640 -350 680 -350 {lab=WF1}
C {iopin.sym} -300 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 360 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 -560 0 0 {name=p3 lab=PG}
C {opin.sym} 1000 -250 0 0 {name=p4 lab=WR0}
C {opin.sym} 1000 -350 0 0 {name=p5 lab=WF0}
C {opin.sym} 540 -250 0 0 {name=p6 lab=WR1}
C {opin.sym} 680 -350 0 0 {name=p7 lab=WF1}
C {lab_wire.sym} -40 -380 0 0 {name=l1 sig_type=std_logic lab=G1}
C {lab_wire.sym} 100 -350 0 0 {name=l2 sig_type=std_logic lab=V1}
C {lab_wire.sym} 360 -380 0 0 {name=l3 sig_type=std_logic lab=G2}
C {lab_wire.sym} 760 -380 0 0 {name=l4 sig_type=std_logic lab=G3}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -600 0 0 {name=MP1A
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
C {sky130_fd_pr/pfet3_01v8.sym} 0 -520 0 0 {name=MP1B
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
C {sky130_fd_pr/nfet3_01v8.sym} 0 -400 0 0 {name=MD1
L=1
W=80
body=VSS
nf=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 0 -300 0 0 {name=ML1
L=20
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 400 -600 0 0 {name=MP2A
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
C {sky130_fd_pr/pfet3_01v8.sym} 400 -520 0 0 {name=MP2B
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 -400 0 0 {name=MD2
L=1
W=80
body=VSS
nf=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 -300 0 0 {name=MC2
L=1
W=160
body=VSS
nf=8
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 -200 0 0 {name=ML2A
L=20
W=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 -100 0 0 {name=ML2B
L=15
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 800 -600 0 0 {name=MP3A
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
C {sky130_fd_pr/pfet3_01v8.sym} 800 -520 0 0 {name=MP3B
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
C {sky130_fd_pr/nfet3_01v8.sym} 800 -400 0 0 {name=MD3
L=1
W=80
body=VSS
nf=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 800 -300 0 0 {name=MC3
L=1
W=80
body=VSS
nf=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 800 -200 0 0 {name=ML3
L=8
W=1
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
T {MPkA, MPkB: two watch units (W=1 L=20) in series
per stage, about 14 nA: a narrow pfet carries far
more than W/L says, so whole units} -400 -680 0 0 0.2 0.2 {}
T {MD1: W=80 L=1 nf=4 (SD1 = 80),
saturated, deep in weak inversion} -400 -180 0 0 0.2 0.2 {}
T {ML1: W=1 L=20 (SL1 = 1/20) carries
all three stages' current} -400 -120 0 0 0.2 0.2 {}
T {MD2: as MD1; MC2: W=160 L=1 nf=8, so
WF1 - WR1 = UT ln 2 (it carries twice MD2's
current): about 5.5 C of hysteresis;
ML2A + ML2B: W=1, L=20 + 15 in series
(SL2 = 1/35, the kit's nfet stops at L=20):
sets the hot trip near 45 C} 440 40 0 0 0.2 0.2 {}
T {MD3: as MD1; MC3: W=80 L=1 nf=4 = SD3,
so WF0 - WR0 = UT ln 2: about 4.4 C;
ML3: W=1 L=8 (SL3 = 1/8): sets the
cold trip near 0 C} 840 -140 0 0 0.2 0.2 {}
