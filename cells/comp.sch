v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -820 -840 1600 -840 {}
L 4 1600 -840 1600 600 {}
L 4 1600 600 -820 600 {}
L 4 -820 600 -820 -840 {}
T {comp: threshold comparator (four in the analog top)} -700 -800 0 0 0.5 0.5 {}
T {OUT = 1 when INP > INN; trips where the OTA balances: VGS(M5) = Y = VGS(M4) at I(M5) = I(M4) = I(MT)/2} -700 -740 0 0 0.3 0.3 {}
T {PMOS-input five-transistor OTA (M1..M4, tail MT from PG), then a common-source stage M5, a copy of the
load M4 biased by MCL at half the tail current: it trips exactly where the OTA balances (F5), at any supply
and temperature. The inverter MOP/MON gives OUT. EN low: the tail switch MTS opens, MXL and MYL pull
X and Y low and MPK pulls Z high, so OUT is parked low and the cell draws no current.} -700 -700 0 0 0.25 0.25 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
EN      in   enable, high while the sequencer senses the corner
PG      in   core mirror gate
INP     in   sensor signal VS
INN     in   ladder threshold THk
OUT     out  1 when INP > INN; 0 while EN is low} 700 -700 0 0 0.25 0.25 {}
N -700 -400 1440 -400 {lab=VDD}
N -700 550 1440 550 {lab=VSS}
N -580 -130 -580 -400 {lab=VDD}
N -620 -100 -620 20 {lab=EN}
N -620 20 -620 150 {lab=EN}
N -700 20 -620 20 {lab=EN}
N -580 -70 -580 20 {lab=ENB}
N -580 20 -580 120 {lab=ENB}
N -580 180 -580 550 {lab=VSS}
N -580 20 -500 20 {lab=ENB}
N -500 20 -500 -130 {lab=ENB}
N -500 -130 180 -130 {lab=ENB}
N 100 -240 180 -240 {lab=PG}
N 220 -270 220 -400 {lab=VDD}
N 220 -210 220 -160 {lab=TS}
N 220 -100 220 -60 {lab=CS}
N 20 -60 220 -60 {lab=CS}
N 220 -60 420 -60 {lab=CS}
N 20 -60 20 -30 {lab=CS}
N 420 -60 420 -30 {lab=CS}
N -200 0 -20 0 {lab=INP}
N 320 0 380 0 {lab=INN}
N 20 30 20 80 {lab=X}
N 20 80 20 120 {lab=X}
N -100 80 20 80 {lab=X}
N 20 80 60 80 {lab=X}
N 60 80 60 150 {lab=X}
N 60 150 380 150 {lab=X}
N -100 80 -100 230 {lab=X}
N 20 180 20 550 {lab=VSS}
N -100 290 -100 550 {lab=VSS}
N 420 30 420 80 {lab=Y}
N 420 80 420 120 {lab=Y}
N 420 80 600 80 {lab=Y}
N 600 80 600 150 {lab=Y}
N 600 150 600 280 {lab=Y}
N 600 280 600 370 {lab=Y}
N 420 180 420 550 {lab=VSS}
N 520 310 520 280 {lab=Y}
N 520 280 600 280 {lab=Y}
N 520 370 520 550 {lab=VSS}
N 600 370 660 370 {lab=Y}
N 700 340 730 340 {lab=VSS}
N 730 340 730 400 {lab=VSS}
N 730 400 700 400 {lab=VSS}
N 700 400 700 550 {lab=VSS}
N 600 150 880 150 {lab=Y}
N 920 180 920 550 {lab=VSS}
N 920 -130 920 -400 {lab=VDD}
N 920 -70 920 -40 {lab=Z}
N 920 -40 920 20 {lab=Z}
N 920 20 920 120 {lab=Z}
N 920 -40 1060 -40 {lab=Z}
N 1060 -40 1060 -70 {lab=Z}
N 1060 -130 1060 -400 {lab=VDD}
N 920 20 1280 20 {lab=Z}
N 1280 -100 1280 20 {lab=Z}
N 1280 20 1280 150 {lab=Z}
N 1320 -130 1320 -400 {lab=VDD}
N 1320 -70 1320 20 {lab=OUT}
N 1320 20 1320 120 {lab=OUT}
N 1320 20 1420 20 {lab=OUT}
N 1320 180 1320 550 {lab=VSS}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 550 0 1 {name=p2 lab=VSS}
C {ipin.sym} -700 20 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 -240 0 0 {name=p4 lab=PG}
C {ipin.sym} -200 0 0 0 {name=p5 lab=INP}
C {ipin.sym} 320 0 0 0 {name=p6 lab=INN}
C {opin.sym} 1420 20 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -240 0 0 {name=MT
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
C {sky130_fd_pr/pfet3_01v8.sym} 200 -130 0 0 {name=MTS
L=0.5
W=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=M1
L=5
W=24
body=CS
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
C {sky130_fd_pr/pfet3_01v8.sym} 400 0 0 0 {name=M2
L=5
W=24
body=CS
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
C {sky130_fd_pr/nfet3_01v8.sym} 40 150 0 1 {name=M3
L=8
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 150 0 0 {name=M4
L=8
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
C {sky130_fd_pr/nfet3_01v8.sym} 900 150 0 0 {name=M5
L=8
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
C {sky130_fd_pr/nfet3_01v8.sym} 680 370 0 0 {name=MCY
L=8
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
C {sky130_fd_pr/nfet3_01v8.sym} -120 260 0 0 {name=MXL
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
C {sky130_fd_pr/pfet3_01v8.sym} 900 -100 0 0 {name=MCL
L=8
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
C {sky130_fd_pr/pfet3_01v8.sym} 1040 -100 0 0 {name=MPK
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 340 0 0 {name=MYL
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
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -100 0 0 {name=MOP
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
C {sky130_fd_pr/nfet3_01v8.sym} 1300 150 0 0 {name=MON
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
C {sky130_fd_pr/pfet3_01v8.sym} -600 -100 0 0 {name=MIP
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
C {sky130_fd_pr/nfet3_01v8.sym} -600 150 0 0 {name=MIN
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
N -140 260 -180 260 {lab=ENB}
N 480 340 440 340 {lab=ENB}
N 880 -100 840 -100 {lab=PG}
N 1020 -100 1020 -160 {lab=EN}
C {lab_pin.sym} -180 260 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 340 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 840 -100 0 0 {name=l3 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -160 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_wire.sym} -300 -130 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 220 -185 0 0 {name=l6 sig_type=std_logic lab=TS}
C {lab_wire.sym} 320 -60 0 0 {name=l7 sig_type=std_logic lab=CS}
C {lab_wire.sym} -40 80 0 0 {name=l8 sig_type=std_logic lab=X}
C {lab_wire.sym} 520 80 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_wire.sym} 1100 20 0 0 {name=l10 sig_type=std_logic lab=Z}
T {MT: tail W=10 L=8, PG copy
about 0.22 uA: decides in a few us,
within the 0.5 uA budget} 300 -290 0 0 0.2 0.2 {}
T {MTS: W=2 L=0.5, EN switch in the
tail's drain path, so its drop does
not move the tail current} 300 -170 0 0 0.2 0.2 {}
T {M1: input pair W=24 L=5, 120 um2 each:
random offset sigma under 1 mV (F4);
body on its source for headroom at 1.5 V} -330 -90 0 0 0.2 0.2 {}
T {M2: input pair,
matched to M1} 480 -20 0 0 0.2 0.2 {}
T {M3: diode load W=10 L=8, 80 um2: its
mismatch counts almost fully in weak
inversion (F4)} -330 110 0 0 0.2 0.2 {}
T {M4: mirror load, matched
to M3; long L for output
resistance (gain)} 250 200 0 0 0.2 0.2 {}
T {M5: W=10 L=8, copy of M4 at M4's
current: trips at the OTA's balance
level, Y = VGS(M4) (F5); long L} 980 170 0 0 0.2 0.2 {}
T {MCY: gate load W=10 L=8 on Y, equal to M3,
so Y and X charge alike when EN rises:
no false high while the OTA starts} 740 440 0 0 0.2 0.2 {}
T {MXL: W=0.42 L=0.5, EN low:
X low like Y, so both
start from VSS} -300 300 0 0 0.2 0.2 {}
T {MYL: W=0.42 L=0.5, EN low:
pulls Y low so M5 is off
and draws nothing} 440 200 0 0 0.2 0.2 {}
T {MCL: W=5 L=8, PG copy, half of MT's W:
M5's current equals M4's at balance (F5)} 680 -260 0 0 0.2 0.2 {}
T {MPK: W=0.42 L=0.5, EN low:
parks Z high, so OUT is low} 1100 -170 0 0 0.2 0.2 {}
T {MOP, MON: output inverter W=0.42 L=1:
Z swings rail to rail, so its
threshold does not matter} 1100 240 0 0 0.2 0.2 {}
T {MIP, MIN: EN inverter
W=0.42 L=1, small:
logic only} -560 200 0 0 0.2 0.2 {}
