v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: two PG copies (0.44 uA) into a reference res_high_po string give TH1..TH4 and R4 = 0.3 V;} -400 -300 0 0 0.3 0.3 {}
T {replica diode MRD on R4 and four matched followers MF1..MF4 copy R4 onto T4, which drives the tap string} -400 -280 0 0 0.3 0.3 {}
T {(1.76 uA): T4 is I*R like the thresholds, and its output resistance is the followers' 1/gm, about 22 kOhm (F7).} -400 -260 0 0 0.3 0.3 {}
T {T0 is VSS. Segment lengths set the tap and threshold voltages.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=PG}
C {opin.sym} -400 -40 0 0 {name=p4 lab=TH1}
C {opin.sym} -400 -20 0 0 {name=p5 lab=TH2}
C {opin.sym} -400 0 0 0 {name=p6 lab=TH3}
C {opin.sym} -400 20 0 0 {name=p7 lab=TH4}
C {opin.sym} -400 40 0 0 {name=p8 lab=T0}
C {opin.sym} -400 60 0 0 {name=p9 lab=T1}
C {opin.sym} -400 80 0 0 {name=p10 lab=T2}
C {opin.sym} -400 100 0 0 {name=p11 lab=T3}
C {opin.sym} -400 120 0 0 {name=p12 lab=T4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR1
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=RT}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MR1: PG copy, about 0.22 uA; the sensor's MP1 is the same device, so THk and VS share one current (F2); 80 um2 for F4} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MR2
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
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=RT}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {MR2: second copy: a separate instance halves the threshold current mismatch (F4)} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRD
L=1
W=4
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
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=RT}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=RT}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=R4}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {MRD: replica diode on R4 at 0.44 uA; MF1..MF4 are four copies at the same density, so T4 = R4} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MF1
L=1
W=4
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
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=T4}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {MF1: follower, one of four copies of MRD: 1.76 uA in the tap string, 1/gm about 22 kOhm at T4, so the well's forward junctions (about 35 nA at 85 C at code 4) move T4 under 1 mV (F7)} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MF2
L=1
W=4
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
C {lab_pin.sym} 420 120 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 150 0 0 {name=l18 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 180 0 0 {name=l19 sig_type=std_logic lab=T4}
C {lab_pin.sym} 420 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MF2: follower, one of four copies of MRD: 1.76 uA in the tap string, 1/gm about 22 kOhm at T4, so the well's forward junctions (about 35 nA at 85 C at code 4) move T4 under 1 mV (F7)} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MF3
L=1
W=4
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
C {lab_pin.sym} 420 270 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 330 0 0 {name=l23 sig_type=std_logic lab=T4}
C {lab_pin.sym} 420 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MF3: follower, one of four copies of MRD: 1.76 uA in the tap string, 1/gm about 22 kOhm at T4, so the well's forward junctions (about 35 nA at 85 C at code 4) move T4 under 1 mV (F7)} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MF4
L=1
W=4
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
C {lab_pin.sym} 420 420 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 450 0 0 {name=l26 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 480 0 0 {name=l27 sig_type=std_logic lab=T4}
C {lab_pin.sym} 420 450 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MF4: follower, one of four copies of MRD: 1.76 uA in the tap string, 1/gm about 22 kOhm at T4, so the well's forward junctions (about 35 nA at 85 C at code 4) move T4 under 1 mV (F7)} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MCC1
L=20
W=10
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
C {lab_pin.sym} 420 570 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l30 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 630 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MCC1: MOS capacitor, one of three (about 1.7 pF each, gate on RT): the dominant pole of the loop body -> core current -> PG -> RT -> followers -> T4 -> body, which rang at fs, -40 C, code 4 without it} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MCC2
L=20
W=10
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
C {lab_pin.sym} 420 720 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 750 0 0 {name=l34 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 780 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 750 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {MCC2: MOS capacitor, one of three (about 1.7 pF each, gate on RT): the dominant pole of the loop body -> core current -> PG -> RT -> followers -> T4 -> body, which rang at fs, -40 C, code 4 without it} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MCC3
L=20
W=10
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
C {lab_pin.sym} 420 870 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l38 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 930 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {MCC3: MOS capacitor, one of three (about 1.7 pF each, gate on RT): the dominant pole of the loop body -> core current -> PG -> RT -> followers -> T4 -> body, which rang at fs, -40 C, code 4 without it} 460 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 600 0 0 {name=RA1
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 570 0 0 {name=l41 sig_type=std_logic lab=TH1}
C {lab_pin.sym} 820 630 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {RA1: reference string segment 1, L in um sets the threshold} 850 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 450 0 0 {name=RA2
W=0.35
L=63.9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 420 0 0 {name=l44 sig_type=std_logic lab=TH2}
C {lab_pin.sym} 820 480 0 0 {name=l45 sig_type=std_logic lab=TH1}
C {lab_pin.sym} 800 450 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {RA2: reference string segment 2, L in um sets the threshold} 850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 300 0 0 {name=RA3
W=0.35
L=73.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 270 0 0 {name=l47 sig_type=std_logic lab=TH3}
C {lab_pin.sym} 820 330 0 0 {name=l48 sig_type=std_logic lab=TH2}
C {lab_pin.sym} 800 300 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {RA3: reference string segment 3, L in um sets the threshold} 850 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 150 0 0 {name=RA4
W=0.35
L=76.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 120 0 0 {name=l50 sig_type=std_logic lab=TH4}
C {lab_pin.sym} 820 180 0 0 {name=l51 sig_type=std_logic lab=TH3}
C {lab_pin.sym} 800 150 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {RA4: reference string segment 4, L in um sets the threshold} 850 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 0 0 0 {name=RA5
W=0.35
L=135.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l53 sig_type=std_logic lab=R4}
C {lab_pin.sym} 820 30 0 0 {name=l54 sig_type=std_logic lab=TH4}
C {lab_pin.sym} 800 0 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {RA5: reference string segment 5, L in um sets the threshold} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 600 0 0 {name=RT1
W=0.35
L=45.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 570 0 0 {name=l56 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1220 630 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {RT1: tap string segment 1: about 170 kOhm in all, 1.76 uA at 0.3 V, four followers at MRD's density} 1250 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 450 0 0 {name=RT2
W=0.35
L=22.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 420 0 0 {name=l59 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1220 480 0 0 {name=l60 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1200 450 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {RT2: tap string segment 2: about 170 kOhm in all, 1.76 uA at 0.3 V, four followers at MRD's density} 1250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 300 0 0 {name=RT3
W=0.35
L=22.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 270 0 0 {name=l62 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1220 330 0 0 {name=l63 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1200 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {RT3: tap string segment 3: about 170 kOhm in all, 1.76 uA at 0.3 V, four followers at MRD's density} 1250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 150 0 0 {name=RT4
W=0.35
L=92.47
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 120 0 0 {name=l65 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1220 180 0 0 {name=l66 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1200 150 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {RT4: tap string segment 4: about 170 kOhm in all, 1.76 uA at 0.3 V, four followers at MRD's density} 1250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1400 0 0 0 {name=R0
W=1
L=1
model=res_generic_m1
mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l68 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1400 30 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {R0: metal-1 strap (about 0.1 Ohm) joining the T0 port to VSS: zero forward bias} 1430 -10 0 0 0.2 0.2 {}
