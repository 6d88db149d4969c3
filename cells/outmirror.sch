v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outmirror: wide-swing cascoded pfet_01v8 output mirror. Four PG units (W=10 L=2, as in the core's} -400 -300 0 0 0.3 0.3 {}
T {mirror, two units a core branch) copy the core current to 4 uA; the cascode MC keeps it within 1 % as IOUT} -400 -280 0 0 0.3 0.3 {}
T {moves from 0.6 to 1.2 V. Cascode bias: MS1 (about 0.25 uA off PG) into the nfet mirror MN1/MN2, which pulls} -400 -260 0 0 0.3 0.3 {}
T {the same current through the starved diode MB, so VC sits one MB gate-source voltage below VDD, 0.2 to 0.33 V} -400 -240 0 0 0.3 0.3 {}
T {under PG over the corners: the mirror devices keep 0.2 V or more across them at 1.5 V and -40 C.} -400 -220 0 0 0.3 0.3 {}
T {Bias branches together about 0.5 uA (budget 1 uA).} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=PG}
C {opin.sym} -400 -40 0 0 {name=p4 lab=IOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MO1
L=2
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
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MO1: PG unit W=10 L=2, matched to the core's mirror; four separate units give 4 uA (no m=)} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MO2
L=2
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
C {lab_pin.sym} 220 -230 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 -170 0 0 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {MO2: PG unit W=10 L=2, matched to the core's mirror; four separate units give 4 uA (no m=)} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MO3
L=2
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
C {lab_pin.sym} 420 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -170 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MO3: PG unit W=10 L=2, matched to the core's mirror; four separate units give 4 uA (no m=)} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MO4
L=2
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
C {lab_pin.sym} 620 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -170 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {MO4: PG unit W=10 L=2, matched to the core's mirror; four separate units give 4 uA (no m=)} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MC
L=1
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
C {lab_pin.sym} 20 70 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 130 0 0 {name=l19 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 20 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {MC: cascode W=10 L=1: wide, so its VSG stays near the unit's and the mirror keeps 0.2 V of headroom} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MS1
L=4
W=5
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
C {lab_pin.sym} 920 -230 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l22 sig_type=std_logic lab=PG}
C {lab_pin.sym} 920 -170 0 0 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 -200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {MS1: W=5 L=4: about a quarter of a unit, 0.25 uA of cascode bias} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN1
L=4
W=2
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
C {lab_pin.sym} 920 70 0 0 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} 880 100 0 0 {name=l26 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 130 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MN1: W=2 L=4: bias mirror diode; long L for output resistance} 960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN2
L=4
W=2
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
C {lab_pin.sym} 1320 70 0 0 {name=l29 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1280 100 0 0 {name=l30 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1320 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MN2: W=2 L=4: sinks MS1's current through MB} 1360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MB
L=20
W=0.5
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
C {lab_pin.sym} 1320 -230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l34 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1320 -170 0 0 {name=l35 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1320 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MB: W=0.5 L=20: starved diode at about 100x the unit's current density: VC about 0.2 V below PG} 1360 -210 0 0 0.2 0.2 {}
