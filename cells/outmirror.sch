v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -330 -800 2220 -800 {}
L 4 2220 -800 2220 260 {}
L 4 2220 260 -330 260 {}
L 4 -330 260 -330 -800 {}
T {outmirror: wide-swing cascoded output mirror} -200 -760 0 0 0.5 0.5 {}
T {IOUT = 4 I(PG unit) + 2 I(MX) + I(MT), about 4 uA into 0.9 V (within 1 % from 0.6 to 1.2 V)} -200 -700 0 0 0.3 0.3 {}
T {Four PG units (two W=40 L=4 pfets in series each, the core's mirror unit: two units a core branch), two PX units (one W=20 L=4 pfet each, as the core's PX diode; the core's
exponential share) and one PT unit (its CTAT trim) sum into X; the cascode MC passes the sum to IOUT.
Cascode bias: MS1 (about 0.25 uA off PG) into the nfet mirror MN1/MN2, which pulls the same current
through the starved diode MB, so VC sits one MB gate-source voltage below VDD, 0.2 to 0.33 V under PG
over the corners: the mirror units keep 0.2 V or more across them at 1.5 V and -40 C.
Bias branches together about 0.5 uA (budget 1 uA).} -200 -660 0 0 0.25 0.25 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
PG      in   core mirror gate
PX      in   core PX diode gate (MX's exponential share)
PT      in   core PT diode gate (CTAT trim)
IOUT    out  reference current, about 4 uA} 900 -660 0 0 0.25 0.25 {}
N -200 -400 1920 -400 {lab=VDD}
N -200 200 1920 200 {lab=VSS}
N 20 -390 20 -400 {lab=VDD}
N 220 -390 220 -400 {lab=VDD}
N 420 -390 420 -400 {lab=VDD}
N 620 -390 620 -400 {lab=VDD}
N 820 -330 820 -400 {lab=VDD}
N 1020 -330 1020 -400 {lab=VDD}
N 1220 -390 1220 -400 {lab=VDD}
N -200 -240 580 -240 {lab=PG}
N -20 -300 -20 -240 {lab=PG}
N -20 -360 -20 -300 {lab=PG}
N 180 -300 180 -240 {lab=PG}
N 180 -360 180 -300 {lab=PG}
N 380 -300 380 -240 {lab=PG}
N 380 -360 380 -300 {lab=PG}
N 580 -300 580 -240 {lab=PG}
N 580 -360 580 -300 {lab=PG}
N 730 -240 980 -240 {lab=PX}
N 780 -300 780 -240 {lab=PX}
N 980 -300 980 -240 {lab=PX}
N 1130 -240 1180 -240 {lab=PT}
N 1180 -300 1180 -240 {lab=PT}
N 1180 -360 1180 -300 {lab=PT}
N 20 -270 20 -180 {lab=X}
N 220 -270 220 -180 {lab=X}
N 420 -270 420 -180 {lab=X}
N 620 -270 620 -180 {lab=X}
N 820 -270 820 -180 {lab=X}
N 1020 -270 1020 -180 {lab=X}
N 1220 -270 1220 -180 {lab=X}
N 20 -180 1220 -180 {lab=X}
N 620 -180 620 -90 {lab=X}
N 620 -30 620 40 {lab=IOUT}
N 620 40 680 40 {lab=IOUT}
N 660 -60 1920 -60 {lab=VC}
N 1520 -330 1520 -400 {lab=VDD}
N 1440 -300 1480 -300 {lab=PG}
N 1520 -270 1520 40 {lab=N1}
N 1520 40 1520 70 {lab=N1}
N 1480 100 1480 40 {lab=N1}
N 1480 40 1880 40 {lab=N1}
N 1880 40 1880 100 {lab=N1}
N 1520 130 1520 200 {lab=VSS}
N 1920 130 1920 200 {lab=VSS}
N 1920 -330 1920 -400 {lab=VDD}
N 1880 -300 1880 -240 {lab=VC}
N 1880 -240 1920 -240 {lab=VC}
N 1920 -270 1920 -240 {lab=VC}
N 1920 -240 1920 -60 {lab=VC}
N 1920 -60 1920 70 {lab=VC}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=PG}
C {ipin.sym} 730 -240 0 0 {name=p4 lab=PX}
C {ipin.sym} 1130 -240 0 0 {name=p5 lab=PT}
C {opin.sym} 680 40 0 0 {name=p6 lab=IOUT}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -360 0 0 {name=MO1_0
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 0 -300 0 0 {name=MO1_1
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 200 -360 0 0 {name=MO2_0
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 200 -300 0 0 {name=MO2_1
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 400 -360 0 0 {name=MO3_0
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 400 -300 0 0 {name=MO3_1
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 600 -360 0 0 {name=MO4_0
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 600 -300 0 0 {name=MO4_1
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 800 -300 0 0 {name=MX1
L=4
W=20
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
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -300 0 0 {name=MX2
L=4
W=20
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
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -360 0 0 {name=MT1_0
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -300 0 0 {name=MT1_1
L=4
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 640 -60 0 1 {name=MC
L=1
W=40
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
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -300 0 0 {name=MS1
L=4
W=5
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
C {sky130_fd_pr/nfet3_01v8.sym} 1500 100 0 0 {name=MN1
L=4
W=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 1900 100 0 0 {name=MN2
L=4
W=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -300 0 0 {name=MB
L=20
W=0.5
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
C {lab_wire.sym} 1100 -180 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_wire.sym} 1700 -60 0 0 {name=l2 sig_type=std_logic lab=VC}
C {lab_wire.sym} 1700 40 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1440 -300 0 0 {name=l4 sig_type=std_logic lab=PG}
T {MO1..MO4: PG units, each two W=40 L=4
in series (_0 on VDD), the core's mirror
unit; separate instances (no m=), 320 um2 each: their copy error moves the mix
of PG, PX and PT parts and so the drift
(records/mismatch)} -180 -160 0 0 0.2 0.2 {}
T {MX1, MX2: PX units W=20 L=4, the core's
PX diode: twice MX's current, the share
that the tap sweep sized} 760 -160 0 0 0.2 0.2 {}
T {MT1: PT unit (the PG unit), the core's
PT diode: adds the CTAT trim once} 1130 -160 0 0 0.2 0.2 {}
T {MC: cascode W=40 L=1. Wide, so that at ss,
-40 C, 1.5 V its VSG at 4 uA leaves the units
0.25 V (W=10 left 0.19 V and the output
drooped 0.1 % at the cold end)} 700 -30 0 0 0.2 0.2 {}
T {MS1: W=5 L=4, a quarter
of a unit: 0.25 uA of
cascode bias} 1560 -230 0 0 0.2 0.2 {}
T {MB: W=0.5 L=20, starved diode at
about 100x the unit's current density:
VC about 0.2 V below PG} 1990 -330 0 0 0.2 0.2 {}
T {MN1: W=2 L=4, bias mirror
diode; long L for output
resistance} 1560 120 0 0 0.2 0.2 {}
T {MN2: W=2 L=4, sinks MS1's
current through MB} 1960 90 0 0 0.2 0.2 {}
