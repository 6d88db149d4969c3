v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sensor: process-corner signal VS = I*Rs + VGS(MD1) + VGS(MD2) - VBE(Q1).} -400 -300 0 0 0.3 0.3 {}
T {The two lvt nfet diodes carry the nfet threshold shift (both add); the npn VBE cancels their} -400 -280 0 0 0.3 0.3 {}
T {temperature slope and magnitude without a process shift, so VS - THk keeps the nfet corner and} -400 -260 0 0 0.3 0.3 {}
T {follows the ladder's I*R over temperature. I from PG (same copy as the ladder's). EN low: no current.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=PG}
C {opin.sym} -400 -20 0 0 {name=p5 lab=VS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=8
W=10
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=PS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MP1: PG copy, about 0.22 uA; same W/L as the ladder's reference copies so VS and THk share one current (F2); 80 um2 for F4} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MS1
L=0.15
W=8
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
C {lab_pin.sym} 20 -180 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -120 0 0 {name=l7 sig_type=std_logic lab=PS}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {MS1: EN switch on the source side, W/L 53: under 0.2 mV drop at 0.22 uA, so MP1 still copies PG; leaves no charge on A while off} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 300 0 0 {name=R1
W=0.35
L=450
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 330 0 0 {name=l10 sig_type=std_logic lab=N2}
C {lab_pin.sym} 0 300 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {R1: Rs about 0.42 MOhm: lifts VS by I*Rs (about 90 mV) so the emitter sink MNE stays saturated at sf; same res_high_po width as the ladder} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MD2
L=1.4
W=20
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
C {lab_pin.sym} 20 420 0 0 {name=l12 sig_type=std_logic lab=N2}
C {lab_pin.sym} -20 450 0 0 {name=l13 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 480 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {MD2: sensing diode, W/L 14.3 at about 0.23 uA sets its temperature slope so that two VGS cancel one VBE and follow the thresholds' I x R (F2; W=16 before the W=20 L=4 mirror unit changed the copies' temperature slope); 28 um2 for F4} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MD1
L=1.4
W=20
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
C {lab_pin.sym} 20 570 0 0 {name=l16 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 600 0 0 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 630 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {MD1: sensing diode, as MD2; also the mirror input of MNE} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 400 0 0 0 {name=Q1
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l22 sig_type=std_logic lab=VS}
C {lab_pin.sym} 420 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {Q1: emitter follower: subtracts VBE, a CTAT with almost no process shift} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 300 0 0 {name=MNE
L=1.4
W=20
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
C {lab_pin.sym} 400 270 0 0 {name=l24 sig_type=std_logic lab=VS}
C {lab_pin.sym} 360 300 0 0 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} 400 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {MNE: emitter sink, copy of MD1: VBE taken at the same 0.22 uA} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 450 0 0 {name=MOA
L=0.5
W=0.42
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
C {lab_pin.sym} 400 420 0 0 {name=l28 sig_type=std_logic lab=A}
C {lab_pin.sym} 360 450 0 0 {name=l29 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 480 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 450 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {MOA: EN low: holds A at VSS so Q1 is off} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 600 0 0 {name=MOV
L=0.5
W=0.42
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
C {lab_pin.sym} 400 570 0 0 {name=l32 sig_type=std_logic lab=VS}
C {lab_pin.sym} 360 600 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 630 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 600 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {MOV: EN low: parks VS at VSS} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MIP
L=1
W=0.42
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
C {lab_pin.sym} 820 -30 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 0 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {MIP: EN inverter, small: logic only} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MIN
L=1
W=0.42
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
C {lab_pin.sym} 820 120 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 150 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 180 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {MIN: EN inverter, small: logic only} 860 140 0 0 0.2 0.2 {}
