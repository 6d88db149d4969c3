v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outmirror: wide-swing cascoded pfet_01v8 output mirror. Four PG units (W=20 L=4, as in the core's} -400 -300 0 0 0.3 0.3 {}
T {mirror, two units a core branch), two PX units (the core's exponential share) and one PT unit (its CTAT trim)} -400 -280 0 0 0.3 0.3 {}
T {sum into one node: IOUT = 4 I(PG unit) + 2 I(MX) + I(MT), about 4 uA; the cascode MC keeps it within 1 % as IOUT} -400 -260 0 0 0.3 0.3 {}
T {moves from 0.6 to 1.2 V. Cascode bias: MS1 (about 0.25 uA off PG) into the nfet mirror MN1/MN2, which pulls} -400 -240 0 0 0.3 0.3 {}
T {the same current through the starved diode MB, so VC sits one MB gate-source voltage below VDD, 0.2 to 0.33 V} -400 -220 0 0 0.3 0.3 {}
T {under PG over the corners: the mirror devices keep 0.2 V or more across them at 1.5 V and -40 C.} -400 -200 0 0 0.3 0.3 {}
T {Bias branches together about 0.5 uA (budget 1 uA).} -400 -180 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=PG}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=PX}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=PT}
C {opin.sym} -400 0 0 0 {name=p6 lab=IOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MO1
L=4
W=20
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
T {MO1: PG unit W=20 L=4, matched to the core's mirror; four separate units (no m=); 80 um2: their copy error moves the mix of PG, PX and PT parts and so the drift (records/mismatch)} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MO2
L=4
W=20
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
T {MO2: PG unit W=20 L=4, matched to the core's mirror; four separate units (no m=); 80 um2: their copy error moves the mix of PG, PX and PT parts and so the drift (records/mismatch)} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MO3
L=4
W=20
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
T {MO3: PG unit W=20 L=4, matched to the core's mirror; four separate units (no m=); 80 um2: their copy error moves the mix of PG, PX and PT parts and so the drift (records/mismatch)} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MO4
L=4
W=20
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
T {MO4: PG unit W=20 L=4, matched to the core's mirror; four separate units (no m=); 80 um2: their copy error moves the mix of PG, PX and PT parts and so the drift (records/mismatch)} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=MX1
L=4
W=20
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
C {lab_pin.sym} 820 -530 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l18 sig_type=std_logic lab=PX}
C {lab_pin.sym} 820 -470 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -500 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {MX1: PX unit W=20 L=4, the core's PX diode's size: two units give twice MX's current, the share that the tap sweep sized} 860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MX2
L=4
W=20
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
C {lab_pin.sym} 1020 -530 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l22 sig_type=std_logic lab=PX}
C {lab_pin.sym} 1020 -470 0 0 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 -500 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {MX2: PX unit W=20 L=4, the core's PX diode's size: two units give twice MX's current, the share that the tap sweep sized} 1060 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MT1
L=4
W=20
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
C {lab_pin.sym} 1220 -530 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l26 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1220 -470 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 -500 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {MT1: PT unit W=20 L=4, the core's PT diode's size: adds the CTAT trim once} 1260 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MC
L=1
W=40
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
C {lab_pin.sym} 20 70 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 100 0 0 {name=l30 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 130 0 0 {name=l31 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 20 100 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MC: cascode W=40 L=1: wide, so at ss, -40 C, 1.5 V its VSG at 4 uA leaves the mirror units 0.25 V (W=10 left 0.19 V and the output drooped 0.1 % at the cold end)} 60 90 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 920 -230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l34 sig_type=std_logic lab=PG}
C {lab_pin.sym} 920 -170 0 0 {name=l35 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 920 70 0 0 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} 880 100 0 0 {name=l38 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 130 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 1320 70 0 0 {name=l41 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1280 100 0 0 {name=l42 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1320 130 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 1320 -230 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l46 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1320 -170 0 0 {name=l47 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1320 -200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {MB: W=0.5 L=20: starved diode at about 100x the unit's current density: VC about 0.2 V below PG} 1360 -210 0 0 0.2 0.2 {}
