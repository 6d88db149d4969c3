v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sensor: process-corner signal (nfet and pfet thresholds)} -700 -780 0 0 0.5 0.5 {}
T {VS = I Rs + VGS(MD1) + VGS(MD2) - V(MPF || Q1)} -700 -720 0 0 0.3 0.3 {}
T {The two lvt nfet diodes carry the nfet threshold shift (both add). From A down to VS the pfet_01v8 diode MPF
and the npn diode Q1 share one drop: the two junctions in parallel carry MNE's current between them, so the
drop follows the pfet threshold by the pfet's share of the conductance (about a quarter), the calibration
law's weight (0.13 of the nfet's), with the law's sign (a faster pfet wants more bias). The shared drop's
CTAT slope cancels the diodes'; VS / R4 then stays flat (F2), and I Rs sets the level. MP1, MP2 (1.25 PG copies,
0.28 uA) feed A; MNE, a quarter copy of MD1, sinks the follower share: the stack 0.22 uA, MPF and Q1 0.055 uA,
so the MNE/MD1 mismatch moves the stack's current, and I Rs, a quarter as much as with equal shares (F4).
EN low: MS1 opens, MOA holds A and MOV holds VS at VSS, and the cell draws no current.} -700 -680 0 0 0.25 0.25 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
EN      in   enable, high while the sequencer senses the corner
PG      in   core mirror gate
VS      out  corner signal, compared with TH1..TH4 of the ladder} 500 -680 0 0 0.25 0.25 {}
L 4 -820 -820 960 -820 {}
L 4 960 -820 960 560 {}
L 4 960 560 -820 560 {}
L 4 -820 560 -820 -820 {}
N -700 -400 900 -400 {lab=VDD}
N -700 500 900 500 {lab=VSS}
N -580 -280 -580 -400 {lab=VDD}
N -620 -250 -620 -175 {lab=EN}
N -620 -175 -620 -100 {lab=EN}
N -700 -175 -620 -175 {lab=EN}
N -580 -220 -580 -175 {lab=ENB}
N -580 -175 -580 -130 {lab=ENB}
N -580 -70 -580 500 {lab=VSS}
N -580 -175 -200 -175 {lab=ENB}
N -200 -175 -200 -300 {lab=ENB}
N -200 -300 -20 -300 {lab=ENB}
N 20 -330 20 -400 {lab=VDD}
N 20 -270 20 -250 {lab=PS}
N 20 -250 20 -230 {lab=PS}
N 20 -250 160 -250 {lab=PS}
N 160 -250 160 -230 {lab=PS}
N 160 -170 160 -140 {lab=A}
N 120 -200 100 -200 {lab=PG}
N -100 -200 -20 -200 {lab=PG}
N 20 -170 20 -140 {lab=A}
N 20 -140 20 -100 {lab=A}
N 20 -140 300 -140 {lab=A}
N 300 -140 300 -190 {lab=A}
N 300 -190 400 -190 {lab=A}
N 400 -190 400 -170 {lab=A}
N 360 -140 340 -140 {lab=VS}
N 340 -140 340 -80 {lab=VS}
N 340 -80 400 -80 {lab=VS}
N 20 -40 20 0 {lab=N2}
N 20 0 20 20 {lab=N2}
N -20 50 -20 0 {lab=N2}
N -20 0 20 0 {lab=N2}
N 20 80 20 110 {lab=N1}
N 20 110 20 150 {lab=N1}
N -20 180 -20 110 {lab=N1}
N -20 110 340 110 {lab=N1}
N 340 110 340 200 {lab=N1}
N 340 200 360 200 {lab=N1}
N 20 210 20 500 {lab=VSS}
N 400 -110 400 -80 {lab=VS}
N 400 -190 600 -190 {lab=A}
N 600 -190 600 -170 {lab=A}
N 560 -140 560 -190 {lab=A}
N 600 -110 600 -80 {lab=VS}
N 400 -80 600 -80 {lab=VS}
N 600 -140 640 -140 {lab=VSS}
N 400 -80 400 0 {lab=VS}
N 400 0 400 170 {lab=VS}
N 400 230 400 500 {lab=VSS}
N 400 0 850 0 {lab=VS}
N 220 -140 220 170 {lab=A}
N 220 230 220 500 {lab=VSS}
N 720 0 720 170 {lab=VS}
N 720 230 720 500 {lab=VSS}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 500 0 1 {name=p2 lab=VSS}
C {ipin.sym} -700 -175 0 0 {name=p3 lab=EN}
C {ipin.sym} -100 -200 0 0 {name=p4 lab=PG}
C {opin.sym} 850 0 0 0 {name=p5 lab=VS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -200 0 0 {name=MP1
L=16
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
C {sky130_fd_pr/pfet3_01v8.sym} 0 -300 0 0 {name=MS1
L=0.15
W=8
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
C {sky130_fd_pr/pfet3_01v8.sym} 140 -200 0 0 {name=MP2
L=16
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
C {lab_pin.sym} 100 -200 0 0 {name=l10 sig_type=std_logic lab=PG}
C {sky130_fd_pr/res_high_po.sym} 20 -70 0 0 {name=R1
W=0.35
L=470
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 50 0 0 {name=MD2
L=1.4
W=70
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 180 0 0 {name=MD1
L=1.4
W=70
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -140 0 0 {name=MPF
L=0.5
W=36
body=A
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
C {sky130_fd_pr/npn_05v5.sym} 580 -140 0 0 {name=Q1
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 -140 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 380 200 0 0 {name=MNE
L=2.8
W=8.75
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 200 200 0 0 {name=MOA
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 200 0 0 {name=MOV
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
C {sky130_fd_pr/pfet3_01v8.sym} -600 -250 0 0 {name=MIP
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
C {sky130_fd_pr/nfet3_01v8.sym} -600 -100 0 0 {name=MIN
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
N 0 -70 -40 -70 {lab=VSS}
N 180 200 140 200 {lab=ENB}
N 680 200 640 200 {lab=ENB}
C {lab_pin.sym} -40 -70 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 200 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 200 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_wire.sym} -300 -175 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 20 -250 0 0 {name=l6 sig_type=std_logic lab=PS}
C {lab_wire.sym} 150 -140 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_wire.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=N2}
C {lab_wire.sym} 150 110 0 0 {name=l9 sig_type=std_logic lab=N1}
T {MS1: EN switch on the source side, W/L 53:
under 0.2 mV drop at 0.22 uA, so MP1 still
copies PG; leaves no charge on A while off} 110 -340 0 0 0.2 0.2 {}
T {MP1: PG copy W=20 L=16, about 0.22 uA
(the W=10 L=8 density), four times the unit's
area for the current's mismatch (F4), which
I Rs of about 0.1 V carries; MP2: W=5 L=16,
a quarter copy for MPF's and Q1's share} 200 -300 0 0 0.2 0.2 {}
T {R1: Rs W=0.35 L=470, about 0.47 MOhm:
I Rs (about 0.1 V) sets VS's level, tt at
0.57 of R4 between sf 0.34 and fs 0.82; as a
fraction of R4 it does not move with
temperature; the ladder's width} -420 -100 0 0 0.2 0.2 {}
T {MD2: sensing diode nfet_01v8_lvt W=70 L=1.4
at about 0.22 uA, deep in weak inversion: the
nfet threshold shift at about 1.1 mV/mV; W sets
the CTAT slope against the shared drop's (W=40
rises, W=160 falls over temperature at tt;
W=70 splits sf's fall and fs's rise); 98 um2} -420 20 0 0 0.2 0.2 {}
T {MD1: sensing diode, as MD2;
also the mirror input of MNE} -420 170 0 0 0.2 0.2 {}
T {MPF: pfet_01v8 diode W=36 L=0.5, body
on its source A, beside Q1: W sets its share
of the drop (W=10: 0.01 mV/mV, 40: 0.30,
100: 0.55, 400: 0.98 of margin per mV of
the pfet shift); at W=36 +0.30 (0.13 of the
nfet's); 18 um2. Q1: npn_05v5 W1 L1 as a
diode (collector and base on A): the rest} 520 -280 0 0 0.2 0.2 {}
T {MNE: sink W=8.75 L=2.8, a quarter
copy of MD1 (the same ratio to it as
before), 25 um2: MPF and Q1 carry 0.055 uA} 420 260 0 0 0.2 0.2 {}
T {MOA: W=0.42 L=0.5, EN low:
holds A at VSS, MPF and Q1 off} 235 260 0 0 0.2 0.2 {}
T {MOV: W=0.42 L=0.5,
EN low: parks VS at VSS} 740 240 0 0 0.2 0.2 {}
T {MIP, MIN: EN inverter,
W=0.42 L=1, small: logic only} -540 -40 0 0 0.2 0.2 {}
