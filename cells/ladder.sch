v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -860 1760 -860 {}
L 4 1760 -860 1760 680 {}
L 4 1760 680 -420 680 {}
L 4 -420 680 -420 -860 {}
T {ladder: threshold string and body-bias tap string} -300 -820 0 0 0.5 0.5 {}
T {THk = 2 I(PG copy) x RA(VSS..THk);  R4 = 0.3 V;  T4 = R4 + VGS(MRD) - VGS(MF);  Tk = T4 x RT(VSS..Tk) / RT(VSS..T4)} -300 -760 0 0 0.3 0.3 {}
T {Two PG copies (0.44 uA) into the reference res_high_po string RA1..RA5 give TH1..TH4 and R4 = 0.3 V.
The replica diode MRD on R4 and four matched followers MF1..MF4 (the same current density) copy R4
onto T4, which drives the tap string RT1..RT4 (1.76 uA): T4 is I R like the thresholds, and its output
resistance is the followers' 1/gm, about 22 kOhm (F7). T0 is VSS through a metal strap.} -300 -720 0 0 0.25 0.25 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
PG      in   core mirror gate
TH1..TH4 out thresholds for the comparators
T0..T4  out body-bias taps: 0, 90, 115, 135,
             287 mV at tt, 27 C (held circuit)} 1180 -720 0 0 0.25 0.25 {}
N -300 -400 1620 -400 {lab=VDD}
N -300 600 1620 600 {lab=VSS}
N 20 -330 20 -400 {lab=VDD}
N 220 -330 220 -400 {lab=VDD}
N -150 -240 180 -240 {lab=PG}
N -20 -300 -20 -240 {lab=PG}
N 180 -300 180 -240 {lab=PG}
N 20 -270 20 -200 {lab=RT}
N 220 -270 220 -200 {lab=RT}
N 20 -200 980 -200 {lab=RT}
N 220 -200 220 -160 {lab=RT}
N 220 -160 220 -130 {lab=RT}
N 180 -100 180 -160 {lab=RT}
N 180 -160 220 -160 {lab=RT}
N 220 -70 220 -30 {lab=R4}
N 220 30 220 50 {lab=TH4}
N 220 50 220 70 {lab=TH4}
N 220 50 340 50 {lab=TH4}
N 220 130 220 150 {lab=TH3}
N 220 150 220 170 {lab=TH3}
N 220 150 340 150 {lab=TH3}
N 220 230 220 250 {lab=TH2}
N 220 250 220 270 {lab=TH2}
N 220 250 340 250 {lab=TH2}
N 220 330 220 350 {lab=TH1}
N 220 350 220 370 {lab=TH1}
N 220 350 340 350 {lab=TH1}
N 220 430 220 600 {lab=VSS}
N 200 0 200 600 {lab=VSS}
N 480 -100 480 -200 {lab=RT}
N 630 -100 630 -200 {lab=RT}
N 780 -100 780 -200 {lab=RT}
N 930 -100 930 -200 {lab=RT}
N 520 -130 520 -400 {lab=VDD}
N 670 -130 670 -400 {lab=VDD}
N 820 -130 820 -400 {lab=VDD}
N 970 -130 970 -400 {lab=VDD}
N 520 -70 520 -40 {lab=T4}
N 670 -70 670 -40 {lab=T4}
N 820 -70 820 -40 {lab=T4}
N 970 -70 970 -40 {lab=T4}
N 520 -40 1100 -40 {lab=T4}
N 1100 -40 1260 -40 {lab=T4}
N 1100 20 1100 40 {lab=T3}
N 1100 40 1100 60 {lab=T3}
N 1100 40 1260 40 {lab=T3}
N 1100 120 1100 140 {lab=T2}
N 1100 140 1100 160 {lab=T2}
N 1100 140 1260 140 {lab=T2}
N 1100 220 1100 240 {lab=T1}
N 1100 240 1100 260 {lab=T1}
N 1100 240 1260 240 {lab=T1}
N 1100 320 1100 600 {lab=VSS}
N 1080 -10 1080 600 {lab=VSS}
N 1260 420 1300 420 {lab=T0}
N 1260 480 1260 600 {lab=VSS}
N 420 -200 420 200 {lab=RT}
N 420 200 780 200 {lab=RT}
N 480 250 480 200 {lab=RT}
N 630 250 630 200 {lab=RT}
N 780 250 780 200 {lab=RT}
N 520 280 520 600 {lab=VSS}
N 670 280 670 600 {lab=VSS}
N 820 280 820 600 {lab=VSS}
N 520 220 550 220 {lab=VSS}
N 550 220 550 280 {lab=VSS}
N 550 280 520 280 {lab=VSS}
N 670 220 700 220 {lab=VSS}
N 700 220 700 280 {lab=VSS}
N 700 280 670 280 {lab=VSS}
N 820 220 850 220 {lab=VSS}
N 850 220 850 280 {lab=VSS}
N 850 280 820 280 {lab=VSS}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 600 0 1 {name=p2 lab=VSS}
C {ipin.sym} -150 -240 0 0 {name=p3 lab=PG}
C {opin.sym} 340 350 0 0 {name=p4 lab=TH1}
C {opin.sym} 340 250 0 0 {name=p5 lab=TH2}
C {opin.sym} 340 150 0 0 {name=p6 lab=TH3}
C {opin.sym} 340 50 0 0 {name=p7 lab=TH4}
C {opin.sym} 1300 420 0 0 {name=p8 lab=T0}
C {opin.sym} 1260 240 0 0 {name=p9 lab=T1}
C {opin.sym} 1260 140 0 0 {name=p10 lab=T2}
C {opin.sym} 1260 40 0 0 {name=p11 lab=T3}
C {opin.sym} 1260 -40 0 0 {name=p12 lab=T4}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -300 0 0 {name=MR1
L=8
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
C {sky130_fd_pr/pfet3_01v8.sym} 200 -300 0 0 {name=MR2
L=8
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 -100 0 0 {name=MRD
L=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 -100 0 0 {name=MF1
L=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 650 -100 0 0 {name=MF2
L=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 800 -100 0 0 {name=MF3
L=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 950 -100 0 0 {name=MF4
L=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 250 0 0 {name=MCC1
L=20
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
C {sky130_fd_pr/nfet3_01v8.sym} 650 250 0 0 {name=MCC2
L=20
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
C {sky130_fd_pr/nfet3_01v8.sym} 800 250 0 0 {name=MCC3
L=20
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
C {sky130_fd_pr/res_high_po.sym} 220 400 0 0 {name=RA1
W=0.35
L=109.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 300 0 0 {name=RA2
W=0.35
L=245.8
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 200 0 0 {name=RA3
W=0.35
L=60.0
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=RA4
W=0.35
L=202.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 0 0 0 {name=RA5
W=0.35
L=31.7
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1100 290 0 0 {name=RT1
W=0.35
L=54.79
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1100 190 0 0 {name=RT2
W=0.35
L=15.17
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1100 90 0 0 {name=RT3
W=0.35
L=11.55
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1100 -10 0 0 {name=RT4
W=0.35
L=101.48
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_generic_m1.sym} 1260 450 0 0 {name=R0
W=1
L=1
model=res_generic_m1
mult=1}
C {lab_wire.sym} 100 -200 0 0 {name=l1 sig_type=std_logic lab=RT}
C {lab_wire.sym} 220 -50 0 0 {name=l2 sig_type=std_logic lab=R4}
T {MR1, MR2: PG copies W=10 L=8, about
0.22 uA each. The sensor's MP1 is the
same device, so THk and VS share one
current (F2); 80 um2 for F4. Two separate
instances halve the threshold current
mismatch (F4)} -300 -190 0 0 0.2 0.2 {}
T {MRD: replica diode W=4 L=1 on
R4 at 0.44 uA; MF1..MF4 are four
copies at the same density, so
T4 = R4} -300 -70 0 0 0.2 0.2 {}
T {RA1..RA5: reference string,
res_high_po W=0.35 (about 0.93 kOhm/um).
L in um sets the thresholds:
RA1 109.1 (VSS..TH1), RA2 245.8,
RA3 60.0, RA4 202.1, RA5 31.7
(TH4..R4): each threshold at the
sensor's reading of the boundary between
two taps' optima, or 4 sigma clear of the
corners beside it; TH4 at 0.95 R4, beyond
every corner
(records/sensorsweep proposes them)} -300 100 0 0 0.2 0.2 {}
T {MF1..MF4: followers W=4 L=1, four
copies of MRD: 1.76 uA in the tap
string, 1/gm about 22 kOhm at T4, so the
well's forward junctions (about 35 nA
at 85 C at code 4) move T4 under 1 mV (F7)} 540 10 0 0 0.2 0.2 {}
T {MCC1..MCC3: MOS capacitors
W=10 L=20, about 1.7 pF each,
gate on RT: the dominant pole
of the loop body, core current,
PG, RT, followers, T4, body,
which rang at fs, -40 C,
code 4 without them} 880 300 0 0 0.2 0.2 {}
T {RT1..RT4: tap string W=0.35, about 170 kOhm
in all: 1.76 uA at 0.3 V, four followers at
MRD's density. L in um: RT1 54.79 (VSS..T1),
RT2 15.17, RT3 11.55, RT4 101.48 (T3..T4):
T1, T2, T3 about 90, 115, 135 mV at 27 C in
the held circuit at tt. T2, T3 chosen against
the measured calibration law and the sensor's
own reading error (records/sensorsweep,
taps.py); T3 sits under ss's and fs's optima,
where the points that read as code 3 lie from
123 mV up. T1 then raised from 81 mV: the parts
read as code 1 mostly lie above it (the sensor
reads the sheet with the wrong sign), on the
V's gentle side (records/processpoints)} 1340 -60 0 0 0.2 0.2 {}
T {R0: metal-1 strap
(about 0.1 Ohm) joining
the T0 port to VSS:
zero forward bias} 1340 450 0 0 0.2 0.2 {}
