v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -760 -900 1700 -900 {}
L 4 1700 -900 1700 520 {}
L 4 1700 520 -760 520 {}
L 4 -760 520 -760 -900 {}
T {watchcomp: the temperature watch's comparator (two in the analog top), hysteresis by switching its PTAT tap} -740 -880 0 0 0.4 0.4 {}
T {OUT = 1 when INP > VC. INP is the PTAT tap RR while OUT is low and RF while OUT is high (RF = RR + UT ln 2), so on warming
OUT rises where RR crosses VC and on cooling falls where RF does: the hysteresis is (RF - RR) / (d(RF - VC)/dT), 4 to 6 C.
NMOS-input five-transistor OTA (nfet_01v8_lvt pair M1, M2; pfet mirror M3, M4; tail MT from a PG copy through the diode MNB):
VC lies at 0.43 to 0.72 V and the taps at 0.41 to 0.83 V over -40..85 C, above a PMOS pair's range at 1.5 V and -40 C; the low-threshold pair
leaves the tail node at 0.24 V or more at the trips, and 53 mV or more at -40 C (fs), far from either trip, where the tail
(weak inversion, 2.6 UT) still carries about 90 % of its current and both outputs read cold (bench watch checks it). M5, a copy of M4 against half the tail (M6, M6B), trips where the OTA balances;
three inverters: ZI (OUT's polarity) and ZN drive the tap switches, the last one buffers OUT. No enable: about 35 nA at tt.} -740 -840 0 0 0.22 0.22 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
PG      in   core mirror gate
VC      in   the watch's CTAT node (VBE)
RR      in   PTAT tap of the rising trip
RF      in   PTAT tap of the falling trip
OUT     out  1 when the selected tap > VC,
             rail to rail} 1280 -700 0 0 0.22 0.22 {}
N -640 -500 1600 -500 {lab=VDD}
N -640 400 1600 400 {lab=VSS}
N -700 -360 -560 -360 {lab=PG}
N -560 -400 -560 -320 {lab=PG}
N -560 -400 -540 -400 {lab=PG}
N -560 -320 -540 -320 {lab=PG}
N -500 -430 -500 -500 {lab=VDD}
N -500 -370 -500 -350 {lab=#net1}
N -500 -290 -500 170 {lab=NB}
N -500 100 -560 100 {lab=NB}
N -560 100 -560 200 {lab=NB}
N -560 200 -540 200 {lab=NB}
N -500 230 -500 400 {lab=VSS}
N -280 -200 -280 -160 {lab=RR}
N -320 -160 -240 -160 {lab=RR}
N -320 -160 -320 -130 {lab=RR}
N -240 -160 -240 -130 {lab=RR}
N -320 -70 -320 -40 {lab=INP}
N -240 -70 -240 -40 {lab=INP}
N -320 -40 -240 -40 {lab=INP}
N -280 -40 -280 40 {lab=INP}
N -320 40 -240 40 {lab=INP}
N -320 40 -320 70 {lab=INP}
N -240 40 -240 70 {lab=INP}
N -320 130 -320 160 {lab=RF}
N -240 130 -240 160 {lab=RF}
N -320 160 -240 160 {lab=RF}
N -280 160 -280 200 {lab=RF}
N -280 0 80 0 {lab=INP}
N 120 -230 120 -500 {lab=VDD}
N 280 -230 280 -500 {lab=VDD}
N 160 -200 240 -200 {lab=X}
N 200 -200 200 -120 {lab=X}
N 120 -120 200 -120 {lab=X}
N 120 -170 120 -30 {lab=X}
N 280 -170 280 -30 {lab=Y}
N 420 0 320 0 {lab=VC}
N 120 30 120 80 {lab=CS}
N 280 30 280 80 {lab=CS}
N 120 80 280 80 {lab=CS}
N 200 80 200 120 {lab=CS}
N 200 180 200 400 {lab=VSS}
N 140 150 160 150 {lab=NB}
N 280 -100 520 -100 {lab=Y}
N 520 -100 520 -300 {lab=Y}
N 520 -300 560 -300 {lab=Y}
N 600 -330 600 -500 {lab=VDD}
N 600 -270 600 70 {lab=Z}
N 600 130 600 170 {lab=#net2}
N 600 230 600 400 {lab=VSS}
N 540 100 560 100 {lab=NB}
N 540 200 560 200 {lab=NB}
N 600 -50 740 -50 {lab=Z}
N 740 -200 740 100 {lab=Z}
N 740 -200 760 -200 {lab=Z}
N 740 100 760 100 {lab=Z}
N 800 -230 800 -500 {lab=VDD}
N 800 -170 800 70 {lab=ZI}
N 800 130 800 400 {lab=VSS}
N 800 -50 940 -50 {lab=ZI}
N 940 -200 940 100 {lab=ZI}
N 940 -200 960 -200 {lab=ZI}
N 940 100 960 100 {lab=ZI}
N 1000 -230 1000 -500 {lab=VDD}
N 1000 -170 1000 70 {lab=ZN}
N 1000 130 1000 400 {lab=VSS}
N 1000 -50 1140 -50 {lab=ZN}
N 1140 -200 1140 100 {lab=ZN}
N 1140 -200 1160 -200 {lab=ZN}
N 1140 100 1160 100 {lab=ZN}
N 1200 -230 1200 -500 {lab=VDD}
N 1200 -170 1200 70 {lab=OUT}
N 1200 130 1200 400 {lab=VSS}
N 1200 -50 1300 -50 {lab=OUT}
C {iopin.sym} -640 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -640 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -700 -360 0 0 {name=p3 lab=PG}
C {ipin.sym} 420 0 2 0 {name=p4 lab=VC}
C {ipin.sym} -280 -200 1 0 {name=p5 lab=RR}
C {ipin.sym} -280 200 3 0 {name=p6 lab=RF}
C {opin.sym} 1300 -50 0 0 {name=p7 lab=OUT}
C {lab_wire.sym} -500 -60 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_wire.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_wire.sym} 160 80 0 0 {name=l3 sig_type=std_logic lab=CS}
C {lab_wire.sym} 120 -80 0 0 {name=l4 sig_type=std_logic lab=X}
C {lab_wire.sym} 400 -100 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_wire.sym} 680 -50 0 0 {name=l6 sig_type=std_logic lab=Z}
C {lab_wire.sym} 880 -50 0 0 {name=l7 sig_type=std_logic lab=ZI}
C {lab_wire.sym} 1080 -50 0 0 {name=l8 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 140 150 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 100 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 200 0 0 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} -360 -100 0 0 {name=l12 sig_type=std_logic lab=ZN}
C {lab_pin.sym} -200 -100 0 1 {name=l13 sig_type=std_logic lab=ZI}
C {lab_pin.sym} -360 100 0 0 {name=l14 sig_type=std_logic lab=ZI}
C {lab_pin.sym} -200 100 0 1 {name=l15 sig_type=std_logic lab=ZN}
C {sky130_fd_pr/pfet3_01v8.sym} -520 -400 0 0 {name=MBA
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
C {sky130_fd_pr/pfet3_01v8.sym} -520 -320 0 0 {name=MBB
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
C {sky130_fd_pr/nfet3_01v8.sym} -520 200 0 0 {name=MNB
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
C {sky130_fd_pr/nfet3_01v8.sym} -340 -100 0 0 {name=MSRN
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
C {sky130_fd_pr/pfet3_01v8.sym} -220 -100 0 1 {name=MSRP
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} -340 100 0 0 {name=MSFN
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
C {sky130_fd_pr/pfet3_01v8.sym} -220 100 0 1 {name=MSFP
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 140 -200 0 1 {name=M3
L=8
W=4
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
C {sky130_fd_pr/pfet3_01v8.sym} 260 -200 0 0 {name=M4
L=8
W=4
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 100 0 0 0 {name=M1
L=2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 0 0 1 {name=M2
L=2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 180 150 0 0 {name=MT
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
C {sky130_fd_pr/pfet3_01v8.sym} 580 -300 0 0 {name=M5
L=8
W=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 580 100 0 0 {name=M6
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
C {sky130_fd_pr/nfet3_01v8.sym} 580 200 0 0 {name=M6B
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
C {sky130_fd_pr/pfet3_01v8.sym} 780 -200 0 0 {name=MP1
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
C {sky130_fd_pr/nfet3_01v8.sym} 780 100 0 0 {name=MN1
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
C {sky130_fd_pr/pfet3_01v8.sym} 980 -200 0 0 {name=MP2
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
C {sky130_fd_pr/nfet3_01v8.sym} 980 100 0 0 {name=MN2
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
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -200 0 0 {name=MP3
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
C {sky130_fd_pr/nfet3_01v8.sym} 1180 100 0 0 {name=MN3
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
T {MBA, MBB: two watch units (W=1 L=20) in
series, about 14 nA into MNB (W=4 L=8)} -740 -300 0 0 0.2 0.2 {}
T {MT: W=4 L=8, a copy of MNB:
a tail of about 14 nA} 220 220 0 0 0.2 0.2 {}
T {MSRN/MSRP, MSFN/MSFP: transmission
gates W=0.42 L=0.5: the taps lie at 0.41
to 0.83 V, where one nfet or one pfet
alone would not pass at 1.5 V} -740 240 0 0 0.2 0.2 {}
T {M1, M2: nfet_01v8_lvt W=10 L=2, 20 um2
each: about 1 mV of offset sigma, 0.3 C
at the taps' 4 mV/C against VC} 40 -420 0 0 0.2 0.2 {}
T {M3, M4: mirror W=4 L=8, 32 um2} 40 -460 0 0 0.2 0.2 {}
T {M5: W=4 L=8, a copy of M4;
M6 + M6B: two MT units in series,
half the tail: trips where the OTA
balances} 420 250 0 0 0.2 0.2 {}
T {MP1, MN1: W=0.42 L=1, long so that
a slow Z draws little through them} 760 180 0 0 0.2 0.2 {}
T {MP2..MN3: W=0.84/0.42 L=0.15:
drive the switches and a kit buf_1} 960 250 0 0 0.2 0.2 {}
