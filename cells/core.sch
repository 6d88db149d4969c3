v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: cross-coupled subthreshold current reference with a movable body (VBODY)} -600 -960 0 0 0.4 0.4 {}
T {I(PG unit) = I(M2) + I(M4): a PTAT part nVT ln(K I1/I2)/R2 through M2/R2 and a CTAT part copied by M4 from M1, whose current is (VGS3a + VGS3b - VGS1)/R1.} -600 -910 0 0 0.2 0.2 {}
T {PX carries MX's exponential share exp((VG - VTH)/nVT), VG = I R3; PT a CTAT trim copied from M1. The output mirror sums PG, PX and PT units: IOUT = 4 I(PG unit) + 2 I(MX) + I(MT).} -600 -880 0 0 0.2 0.2 {}
T {M1, M2, M4, MT, MX, M3a, M3b and the cascodes share one isolated p-well in deep n-well (body VBODY): forward bias lowers their thresholds, and MX's share with them, by far the most; the tap that suits the corner sets the share that cancels the curvature.} -600 -850 0 0 0.2 0.2 {}
T {Cascodes MC1, MC4, MC2, MCX, MCT (gate CG, a tap of R1) hold the drains of M1, M4, M2, MX and MT at one voltage near 0.15 V that the supply does not move: the core's line sensitivity.} -600 -790 0 0 0.2 0.2 {}
T {Five transmission gates join tap Tk to VBODY when SELk is high. Schematic typed out by cells/core_sch.py.} -600 -820 0 0 0.2 0.2 {}
C {iopin.sym} -560 -700 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -560 -680 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -560 -660 0 0 {name=p_PG lab=PG}
C {iopin.sym} -560 -640 0 0 {name=p_PX lab=PX}
C {iopin.sym} -560 -620 0 0 {name=p_PT lab=PT}
C {iopin.sym} -560 -600 0 0 {name=p_VBODY lab=VBODY}
C {iopin.sym} -560 -580 0 0 {name=p_T0 lab=T0}
C {iopin.sym} -560 -560 0 0 {name=p_T1 lab=T1}
C {iopin.sym} -560 -540 0 0 {name=p_T2 lab=T2}
C {iopin.sym} -560 -520 0 0 {name=p_T3 lab=T3}
C {iopin.sym} -560 -500 0 0 {name=p_T4 lab=T4}
C {ipin.sym} -560 -480 0 0 {name=p_SEL0 lab=SEL0}
C {ipin.sym} -560 -460 0 0 {name=p_SEL1 lab=SEL1}
C {ipin.sym} -560 -440 0 0 {name=p_SEL2 lab=SEL2}
C {ipin.sym} -560 -420 0 0 {name=p_SEL3 lab=SEL3}
C {ipin.sym} -560 -400 0 0 {name=p_SEL4 lab=SEL4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1A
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
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MP1A: PG unit W=20 L=4 (W/L 5, 80 um2 for mismatch: records/mismatch); two units a branch, about 1.9 uA at tt} 60 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MP1B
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
C {lab_pin.sym} 20 -510 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -450 0 0 {name=l7 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 -480 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MP2A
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
C {lab_pin.sym} 620 -630 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -570 0 0 {name=l11 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MP2A: diode of the mirror: PG unit W=20 L=4 (W/L 5, 80 um2 for mismatch: records/mismatch); two units a branch, about 1.9 uA at tt} 660 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -480 0 0 {name=MP2B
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
C {lab_pin.sym} 620 -510 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -480 0 0 {name=l14 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -450 0 0 {name=l15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -480 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M3A
L=2
W=10
nf=2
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
C {lab_pin.sym} 20 -330 0 0 {name=l17 sig_type=std_logic lab=C}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 -270 0 0 {name=l19 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 -300 0 0 {name=l20 sig_type=std_logic lab=VBODY}
T {M3A: stack top, W=10 L=2 nf=2 (the same unit as M3B, so the two VGS match): with M3B sets C = 2 VGS; in the well so body bias moves the CTAT voltage} 60 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M3B
L=2
W=10
nf=2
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
C {lab_pin.sym} 20 -210 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -180 0 0 {name=l22 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 -150 0 0 {name=l23 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 -180 0 0 {name=l24 sig_type=std_logic lab=VBODY}
T {M3B: stack bottom, same unit as M3A; W/L=5 keeps C near 1.1 V for P1 headroom at 1.5 V; VSS on the inner diffusion (drain pin; the device is symmetric): half the n+ edge that the body, forward-biased at T4, drives at 85 C (F7)} 60 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 700 0 0 {name=R1_0
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 670 0 0 {name=l25 sig_type=std_logic lab=C}
C {lab_pin.sym} -300 730 0 0 {name=l26 sig_type=std_logic lab=R1N1}
C {lab_pin.sym} -320 700 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {R1_0: R1: 19 units W=0.69 L=78 (kit width; about 38 kOhm a unit): sets the CTAT current, about 0.9 uA at tt; CG, 6 units above A, biases the cascodes} -260 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -210 700 0 0 {name=R1_1
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -210 670 0 0 {name=l28 sig_type=std_logic lab=R1N1}
C {lab_pin.sym} -210 730 0 0 {name=l29 sig_type=std_logic lab=R1N2}
C {lab_pin.sym} -230 700 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -120 700 0 0 {name=R1_2
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -120 670 0 0 {name=l31 sig_type=std_logic lab=R1N2}
C {lab_pin.sym} -120 730 0 0 {name=l32 sig_type=std_logic lab=R1N3}
C {lab_pin.sym} -140 700 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -30 700 0 0 {name=R1_3
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -30 670 0 0 {name=l34 sig_type=std_logic lab=R1N3}
C {lab_pin.sym} -30 730 0 0 {name=l35 sig_type=std_logic lab=R1N4}
C {lab_pin.sym} -50 700 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 700 0 0 {name=R1_4
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 670 0 0 {name=l37 sig_type=std_logic lab=R1N4}
C {lab_pin.sym} 60 730 0 0 {name=l38 sig_type=std_logic lab=R1N5}
C {lab_pin.sym} 40 700 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 700 0 0 {name=R1_5
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 670 0 0 {name=l40 sig_type=std_logic lab=R1N5}
C {lab_pin.sym} 150 730 0 0 {name=l41 sig_type=std_logic lab=R1N6}
C {lab_pin.sym} 130 700 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 700 0 0 {name=R1_6
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 670 0 0 {name=l43 sig_type=std_logic lab=R1N6}
C {lab_pin.sym} 240 730 0 0 {name=l44 sig_type=std_logic lab=R1N7}
C {lab_pin.sym} 220 700 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 330 700 0 0 {name=R1_7
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 330 670 0 0 {name=l46 sig_type=std_logic lab=R1N7}
C {lab_pin.sym} 330 730 0 0 {name=l47 sig_type=std_logic lab=R1N8}
C {lab_pin.sym} 310 700 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 700 0 0 {name=R1_8
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 670 0 0 {name=l49 sig_type=std_logic lab=R1N8}
C {lab_pin.sym} 420 730 0 0 {name=l50 sig_type=std_logic lab=R1N9}
C {lab_pin.sym} 400 700 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 510 700 0 0 {name=R1_9
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 510 670 0 0 {name=l52 sig_type=std_logic lab=R1N9}
C {lab_pin.sym} 510 730 0 0 {name=l53 sig_type=std_logic lab=R1N10}
C {lab_pin.sym} 490 700 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R1_10
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l55 sig_type=std_logic lab=R1N10}
C {lab_pin.sym} 600 730 0 0 {name=l56 sig_type=std_logic lab=R1N11}
C {lab_pin.sym} 580 700 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 690 700 0 0 {name=R1_11
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 690 670 0 0 {name=l58 sig_type=std_logic lab=R1N11}
C {lab_pin.sym} 690 730 0 0 {name=l59 sig_type=std_logic lab=R1N12}
C {lab_pin.sym} 670 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 700 0 0 {name=R1_12
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 670 0 0 {name=l61 sig_type=std_logic lab=R1N12}
C {lab_pin.sym} 780 730 0 0 {name=l62 sig_type=std_logic lab=CG}
C {lab_pin.sym} 760 700 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 850 0 0 {name=R1_13
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 820 0 0 {name=l64 sig_type=std_logic lab=CG}
C {lab_pin.sym} -300 880 0 0 {name=l65 sig_type=std_logic lab=R1N14}
C {lab_pin.sym} -320 850 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -210 850 0 0 {name=R1_14
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -210 820 0 0 {name=l67 sig_type=std_logic lab=R1N14}
C {lab_pin.sym} -210 880 0 0 {name=l68 sig_type=std_logic lab=R1N15}
C {lab_pin.sym} -230 850 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -120 850 0 0 {name=R1_15
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -120 820 0 0 {name=l70 sig_type=std_logic lab=R1N15}
C {lab_pin.sym} -120 880 0 0 {name=l71 sig_type=std_logic lab=R1N16}
C {lab_pin.sym} -140 850 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -30 850 0 0 {name=R1_16
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -30 820 0 0 {name=l73 sig_type=std_logic lab=R1N16}
C {lab_pin.sym} -30 880 0 0 {name=l74 sig_type=std_logic lab=R1N17}
C {lab_pin.sym} -50 850 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 850 0 0 {name=R1_17
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 820 0 0 {name=l76 sig_type=std_logic lab=R1N17}
C {lab_pin.sym} 60 880 0 0 {name=l77 sig_type=std_logic lab=R1N18}
C {lab_pin.sym} 40 850 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 850 0 0 {name=R1_18
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 820 0 0 {name=l79 sig_type=std_logic lab=R1N18}
C {lab_pin.sym} 150 880 0 0 {name=l80 sig_type=std_logic lab=A}
C {lab_pin.sym} 130 850 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1
L=4
W=40
nf=2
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
C {lab_pin.sym} 20 370 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l83 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 430 0 0 {name=l84 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 400 0 0 {name=l85 sig_type=std_logic lab=VBODY}
T {M1: ratio unit W=40 L=4 nf=2: weak inversion at 0.5 uA, long L for matching (F4); source VSS on the inner diffusion (drain pin; the device is symmetric), as in M2, whose source n+ is halved (F7)} 60 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MC1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 0 {name=l86 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 400 0 0 {name=l87 sig_type=std_logic lab=CG}
C {lab_pin.sym} 320 430 0 0 {name=l88 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 400 0 0 {name=l89 sig_type=std_logic lab=VBODY}
T {MC1: M1's cascode: M1, M4 and the M2 units all see the same drain voltage D1. cascode unit W=10 L=1 (W/L of the ratio unit), gate CG = A + 0.32 (C - A): holds its ratio device's drain near 0.15 V at every supply (line sensitivity) with 0.1 V left under PG at 1.5 V, -40 C, ss; in the well, so body bias and temperature move it with M1/M2} 360 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M2_0
L=4
W=40
nf=2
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
C {lab_pin.sym} 620 -330 0 0 {name=l90 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 -300 0 0 {name=l91 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -270 0 0 {name=l92 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 -300 0 0 {name=l93 sig_type=std_logic lab=VBODY}
T {M2_0: 8 ratio units (K=8) of the M1 unit: ln(8 I1/I2) sets the PTAT part; S on the inner diffusion (drain pin): half the n+ that forward body bias drives into R2 at 85 C (F7)} 660 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MC2_0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l94 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 60 0 0 {name=l95 sig_type=std_logic lab=CG}
C {lab_pin.sym} 620 90 0 0 {name=l96 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 60 0 0 {name=l97 sig_type=std_logic lab=VBODY}
T {MC2_0: 8 cascode units: 8 times MC1's width at M2's current, so VGS falls by I2 R2 and M2's drain-source voltage equals M1's (D2 = D1 + S)} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -300 0 0 {name=M2_1
L=4
W=40
nf=2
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
C {lab_pin.sym} 780 -330 0 0 {name=l98 sig_type=std_logic lab=S}
C {lab_pin.sym} 740 -300 0 0 {name=l99 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 -270 0 0 {name=l100 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 -300 0 0 {name=l101 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=MC2_1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 30 0 0 {name=l102 sig_type=std_logic lab=PG}
C {lab_pin.sym} 740 60 0 0 {name=l103 sig_type=std_logic lab=CG}
C {lab_pin.sym} 780 90 0 0 {name=l104 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 60 0 0 {name=l105 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=M2_2
L=4
W=40
nf=2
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
C {lab_pin.sym} 940 -330 0 0 {name=l106 sig_type=std_logic lab=S}
C {lab_pin.sym} 900 -300 0 0 {name=l107 sig_type=std_logic lab=A}
C {lab_pin.sym} 940 -270 0 0 {name=l108 sig_type=std_logic lab=D2}
C {lab_pin.sym} 940 -300 0 0 {name=l109 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=MC2_2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 30 0 0 {name=l110 sig_type=std_logic lab=PG}
C {lab_pin.sym} 900 60 0 0 {name=l111 sig_type=std_logic lab=CG}
C {lab_pin.sym} 940 90 0 0 {name=l112 sig_type=std_logic lab=D2}
C {lab_pin.sym} 940 60 0 0 {name=l113 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -300 0 0 {name=M2_3
L=4
W=40
nf=2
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
C {lab_pin.sym} 1100 -330 0 0 {name=l114 sig_type=std_logic lab=S}
C {lab_pin.sym} 1060 -300 0 0 {name=l115 sig_type=std_logic lab=A}
C {lab_pin.sym} 1100 -270 0 0 {name=l116 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1100 -300 0 0 {name=l117 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 1080 60 0 0 {name=MC2_3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 30 0 0 {name=l118 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 60 0 0 {name=l119 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1100 90 0 0 {name=l120 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1100 60 0 0 {name=l121 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M2_4
L=4
W=40
nf=2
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
C {lab_pin.sym} 620 -190 0 0 {name=l122 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 -160 0 0 {name=l123 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -130 0 0 {name=l124 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 -160 0 0 {name=l125 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MC2_4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l126 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 200 0 0 {name=l127 sig_type=std_logic lab=CG}
C {lab_pin.sym} 620 230 0 0 {name=l128 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 200 0 0 {name=l129 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 760 -160 0 0 {name=M2_5
L=4
W=40
nf=2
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
C {lab_pin.sym} 780 -190 0 0 {name=l130 sig_type=std_logic lab=S}
C {lab_pin.sym} 740 -160 0 0 {name=l131 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 -130 0 0 {name=l132 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 -160 0 0 {name=l133 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MC2_5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 170 0 0 {name=l134 sig_type=std_logic lab=PG}
C {lab_pin.sym} 740 200 0 0 {name=l135 sig_type=std_logic lab=CG}
C {lab_pin.sym} 780 230 0 0 {name=l136 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 200 0 0 {name=l137 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 920 -160 0 0 {name=M2_6
L=4
W=40
nf=2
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
C {lab_pin.sym} 940 -190 0 0 {name=l138 sig_type=std_logic lab=S}
C {lab_pin.sym} 900 -160 0 0 {name=l139 sig_type=std_logic lab=A}
C {lab_pin.sym} 940 -130 0 0 {name=l140 sig_type=std_logic lab=D2}
C {lab_pin.sym} 940 -160 0 0 {name=l141 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MC2_6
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 170 0 0 {name=l142 sig_type=std_logic lab=PG}
C {lab_pin.sym} 900 200 0 0 {name=l143 sig_type=std_logic lab=CG}
C {lab_pin.sym} 940 230 0 0 {name=l144 sig_type=std_logic lab=D2}
C {lab_pin.sym} 940 200 0 0 {name=l145 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -160 0 0 {name=M2_7
L=4
W=40
nf=2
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
C {lab_pin.sym} 1100 -190 0 0 {name=l146 sig_type=std_logic lab=S}
C {lab_pin.sym} 1060 -160 0 0 {name=l147 sig_type=std_logic lab=A}
C {lab_pin.sym} 1100 -130 0 0 {name=l148 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1100 -160 0 0 {name=l149 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MC2_7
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 170 0 0 {name=l150 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 200 0 0 {name=l151 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1100 230 0 0 {name=l152 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1100 200 0 0 {name=l153 sig_type=std_logic lab=VBODY}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M4
L=4
W=40
nf=2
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
C {lab_pin.sym} 620 370 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l155 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 430 0 0 {name=l156 sig_type=std_logic lab=D4}
C {lab_pin.sym} 620 400 0 0 {name=l157 sig_type=std_logic lab=VBODY}
T {M4: one ratio unit (nf=2, source inner): copies M1's CTAT current into the PG branch (I = I2 + I1)} 660 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MC4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 0 {name=l158 sig_type=std_logic lab=PG}
C {lab_pin.sym} 880 400 0 0 {name=l159 sig_type=std_logic lab=CG}
C {lab_pin.sym} 920 430 0 0 {name=l160 sig_type=std_logic lab=D4}
C {lab_pin.sym} 920 400 0 0 {name=l161 sig_type=std_logic lab=VBODY}
T {MC4: M4's cascode, the MC1 unit: D4 = D1, so M4 copies M1 at equal drain voltage} 960 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -300 0 0 {name=R2_0
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -330 0 0 {name=l162 sig_type=std_logic lab=S}
C {lab_pin.sym} 1300 -270 0 0 {name=l163 sig_type=std_logic lab=R2N1}
C {lab_pin.sym} 1280 -300 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {R2_0: R2: 2 units of the R1 unit: PTAT current nVT ln(8 I1/I2)/R2, S about 70 mV at tt} 1340 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -180 0 0 {name=R2_1
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -210 0 0 {name=l165 sig_type=std_logic lab=R2N1}
C {lab_pin.sym} 1300 -150 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -180 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MR3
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
C {lab_pin.sym} 1720 -630 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -600 0 0 {name=l169 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1720 -570 0 0 {name=l170 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1720 -600 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {MR3: PG unit W=20 L=4: feeds R3 with the core current, so VG = I R3 is a resistor ratio, not a threshold; its copy error moves VG and MX's share exponentially (the largest single source of the drift's spread)} 1760 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -400 0 0 {name=R3_0
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -430 0 0 {name=l172 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1700 -370 0 0 {name=l173 sig_type=std_logic lab=R3N1}
C {lab_pin.sym} 1680 -400 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {R3_0: R3: 12 units of the R1 unit, VG about 0.44 V at tt: sets MX's current, about 0.4 % of the output at 85 C at the typical tap} 1740 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1790 -400 0 0 {name=R3_1
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1790 -430 0 0 {name=l175 sig_type=std_logic lab=R3N1}
C {lab_pin.sym} 1790 -370 0 0 {name=l176 sig_type=std_logic lab=R3N2}
C {lab_pin.sym} 1770 -400 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 -400 0 0 {name=R3_2
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 -430 0 0 {name=l178 sig_type=std_logic lab=R3N2}
C {lab_pin.sym} 1880 -370 0 0 {name=l179 sig_type=std_logic lab=R3N3}
C {lab_pin.sym} 1860 -400 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1970 -400 0 0 {name=R3_3
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1970 -430 0 0 {name=l181 sig_type=std_logic lab=R3N3}
C {lab_pin.sym} 1970 -370 0 0 {name=l182 sig_type=std_logic lab=R3N4}
C {lab_pin.sym} 1950 -400 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2060 -400 0 0 {name=R3_4
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2060 -430 0 0 {name=l184 sig_type=std_logic lab=R3N4}
C {lab_pin.sym} 2060 -370 0 0 {name=l185 sig_type=std_logic lab=R3N5}
C {lab_pin.sym} 2040 -400 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2150 -400 0 0 {name=R3_5
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2150 -430 0 0 {name=l187 sig_type=std_logic lab=R3N5}
C {lab_pin.sym} 2150 -370 0 0 {name=l188 sig_type=std_logic lab=R3N6}
C {lab_pin.sym} 2130 -400 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -250 0 0 {name=R3_6
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -280 0 0 {name=l190 sig_type=std_logic lab=R3N6}
C {lab_pin.sym} 1700 -220 0 0 {name=l191 sig_type=std_logic lab=R3N7}
C {lab_pin.sym} 1680 -250 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1790 -250 0 0 {name=R3_7
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1790 -280 0 0 {name=l193 sig_type=std_logic lab=R3N7}
C {lab_pin.sym} 1790 -220 0 0 {name=l194 sig_type=std_logic lab=R3N8}
C {lab_pin.sym} 1770 -250 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 -250 0 0 {name=R3_8
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 -280 0 0 {name=l196 sig_type=std_logic lab=R3N8}
C {lab_pin.sym} 1880 -220 0 0 {name=l197 sig_type=std_logic lab=R3N9}
C {lab_pin.sym} 1860 -250 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1970 -250 0 0 {name=R3_9
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1970 -280 0 0 {name=l199 sig_type=std_logic lab=R3N9}
C {lab_pin.sym} 1970 -220 0 0 {name=l200 sig_type=std_logic lab=R3N10}
C {lab_pin.sym} 1950 -250 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2060 -250 0 0 {name=R3_10
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2060 -280 0 0 {name=l202 sig_type=std_logic lab=R3N10}
C {lab_pin.sym} 2060 -220 0 0 {name=l203 sig_type=std_logic lab=R3N11}
C {lab_pin.sym} 2040 -250 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2150 -250 0 0 {name=R3_11
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2150 -280 0 0 {name=l205 sig_type=std_logic lab=R3N11}
C {lab_pin.sym} 2150 -220 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 -250 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MX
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
C {lab_pin.sym} 1720 -30 0 0 {name=l208 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1680 0 0 0 {name=l209 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1720 30 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 0 0 0 {name=l211 sig_type=std_logic lab=VBODY}
T {MX: W=2 L=4, weak inversion (0.1 nA at -40 C, 15 nA at 85 C): current exp((VG - VTH)/nVT) bends the output up at the hot end against res_high_po's tc2; in the well, so the corner's threshold and the body bias set its size} 1760 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=MCX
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 110 0 0 {name=l212 sig_type=std_logic lab=PX}
C {lab_pin.sym} 1680 140 0 0 {name=l213 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1720 170 0 0 {name=l214 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1720 140 0 0 {name=l215 sig_type=std_logic lab=VBODY}
T {MCX: MX's cascode, the MC1 unit: MX's drain at D1's voltage, away from the PX diode} 1760 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 280 0 0 {name=MPX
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
C {lab_pin.sym} 1720 250 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 280 0 0 {name=l217 sig_type=std_logic lab=PX}
C {lab_pin.sym} 1720 310 0 0 {name=l218 sig_type=std_logic lab=PX}
C {lab_pin.sym} 1720 280 0 0 {name=l219 sig_type=std_logic lab=VDD}
T {MPX: PX diode, a PG unit: the output mirror copies MX's current with PX units} 1760 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT
L=4
W=10
nf=2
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
C {lab_pin.sym} 2120 -30 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l221 sig_type=std_logic lab=A}
C {lab_pin.sym} 2120 30 0 0 {name=l222 sig_type=std_logic lab=DT}
C {lab_pin.sym} 2120 0 0 0 {name=l223 sig_type=std_logic lab=VBODY}
T {MT: W=10 L=4 nf=2: a quarter of M1 (about 0.23 uA at tt), gate A: the CTAT trim that cancels the slope the exponential share adds; VSS on the inner diffusion, as in M1 (F7)} 2160 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 140 0 0 {name=MCT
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 110 0 0 {name=l224 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2080 140 0 0 {name=l225 sig_type=std_logic lab=CG}
C {lab_pin.sym} 2120 170 0 0 {name=l226 sig_type=std_logic lab=DT}
C {lab_pin.sym} 2120 140 0 0 {name=l227 sig_type=std_logic lab=VBODY}
T {MCT: MT's cascode, the MC1 unit: MT copies M1 at M1's drain voltage} 2160 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 280 0 0 {name=MPT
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
C {lab_pin.sym} 2120 250 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 280 0 0 {name=l229 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2120 310 0 0 {name=l230 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2120 280 0 0 {name=l231 sig_type=std_logic lab=VDD}
T {MPT: PT diode, a PG unit: the output mirror adds the trim with one PT unit} 2160 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MS1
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
C {lab_pin.sym} 1320 70 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l233 sig_type=std_logic lab=C}
C {lab_pin.sym} 1320 130 0 0 {name=l234 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 100 0 0 {name=l235 sig_type=std_logic lab=VDD}
T {MS1: weak pull-up W=0.5 L=20, gate on C: off (under 5 nA) once C is up, strong when C is at 0} 1360 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MS2
L=1
W=1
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
C {lab_pin.sym} 1320 190 0 0 {name=l236 sig_type=std_logic lab=X}
C {lab_pin.sym} 1280 220 0 0 {name=l237 sig_type=std_logic lab=C}
C {lab_pin.sym} 1320 250 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 220 0 0 {name=l239 sig_type=std_logic lab=VSS}
T {MS2: pulls X low once the stack carries current (C above about 0.5 V)} 1360 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=MS3
L=1
W=1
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
C {lab_pin.sym} 1320 310 0 0 {name=l240 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 340 0 0 {name=l241 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 370 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 340 0 0 {name=l243 sig_type=std_logic lab=VSS}
T {MS3: injector: while X is high it pulls PG down and turns the mirror on; off (VGS=0) when started} 1360 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=MN0
L=0.5
W=1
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
C {lab_pin.sym} 2720 -630 0 0 {name=l244 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2680 -600 0 0 {name=l245 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 2720 -570 0 0 {name=l246 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 2720 -600 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {MN0: TG nfet W=1 L=0.5: about 10 kOhm at 0..0.3 V, L=0.5 for low leakage off} 2760 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -420 0 0 {name=MP0
L=0.5
W=1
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
C {lab_pin.sym} 2720 -450 0 0 {name=l248 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2680 -420 0 0 {name=l249 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 2720 -390 0 0 {name=l250 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 2720 -420 0 0 {name=l251 sig_type=std_logic lab=VDD}
T {MP0: TG pfet W=1 L=0.5: completes the gate (conducts little below 0.3 V)} 2760 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -240 0 0 {name=MIP0
L=0.5
W=0.84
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
C {lab_pin.sym} 2720 -270 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -240 0 0 {name=l253 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 2720 -210 0 0 {name=l254 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 2720 -240 0 0 {name=l255 sig_type=std_logic lab=VDD}
T {MIP0: local inverter pfet W=0.84 L=0.5} 2760 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -120 0 0 {name=MIN0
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
C {lab_pin.sym} 2720 -150 0 0 {name=l256 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 2680 -120 0 0 {name=l257 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 2720 -90 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -120 0 0 {name=l259 sig_type=std_logic lab=VSS}
T {MIN0: local inverter nfet W=0.42 L=0.5: L=0.5 limits leakage} 2760 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -600 0 0 {name=MN1
L=0.5
W=1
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
C {lab_pin.sym} 3140 -630 0 0 {name=l260 sig_type=std_logic lab=T1}
C {lab_pin.sym} 3100 -600 0 0 {name=l261 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 3140 -570 0 0 {name=l262 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 3140 -600 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -420 0 0 {name=MP1
L=0.5
W=1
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
C {lab_pin.sym} 3140 -450 0 0 {name=l264 sig_type=std_logic lab=T1}
C {lab_pin.sym} 3100 -420 0 0 {name=l265 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 3140 -390 0 0 {name=l266 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 3140 -420 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -240 0 0 {name=MIP1
L=0.5
W=0.84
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
C {lab_pin.sym} 3140 -270 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3100 -240 0 0 {name=l269 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 3140 -210 0 0 {name=l270 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 3140 -240 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -120 0 0 {name=MIN1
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
C {lab_pin.sym} 3140 -150 0 0 {name=l272 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 3100 -120 0 0 {name=l273 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 3140 -90 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 -120 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3540 -600 0 0 {name=MN2
L=0.5
W=1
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
C {lab_pin.sym} 3560 -630 0 0 {name=l276 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3520 -600 0 0 {name=l277 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 3560 -570 0 0 {name=l278 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 3560 -600 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -420 0 0 {name=MP2
L=0.5
W=1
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
C {lab_pin.sym} 3560 -450 0 0 {name=l280 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3520 -420 0 0 {name=l281 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 3560 -390 0 0 {name=l282 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 3560 -420 0 0 {name=l283 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -240 0 0 {name=MIP2
L=0.5
W=0.84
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
C {lab_pin.sym} 3560 -270 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 -240 0 0 {name=l285 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 3560 -210 0 0 {name=l286 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 3560 -240 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3540 -120 0 0 {name=MIN2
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
C {lab_pin.sym} 3560 -150 0 0 {name=l288 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 3520 -120 0 0 {name=l289 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 3560 -90 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3560 -120 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3960 -600 0 0 {name=MN3
L=0.5
W=1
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
C {lab_pin.sym} 3980 -630 0 0 {name=l292 sig_type=std_logic lab=T3}
C {lab_pin.sym} 3940 -600 0 0 {name=l293 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 3980 -570 0 0 {name=l294 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 3980 -600 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -420 0 0 {name=MP3
L=0.5
W=1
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
C {lab_pin.sym} 3980 -450 0 0 {name=l296 sig_type=std_logic lab=T3}
C {lab_pin.sym} 3940 -420 0 0 {name=l297 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 3980 -390 0 0 {name=l298 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 3980 -420 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -240 0 0 {name=MIP3
L=0.5
W=0.84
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
C {lab_pin.sym} 3980 -270 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3940 -240 0 0 {name=l301 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 3980 -210 0 0 {name=l302 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 3980 -240 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3960 -120 0 0 {name=MIN3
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
C {lab_pin.sym} 3980 -150 0 0 {name=l304 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 3940 -120 0 0 {name=l305 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 3980 -90 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 -120 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -600 0 0 {name=MN4
L=0.5
W=1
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
C {lab_pin.sym} 4400 -630 0 0 {name=l308 sig_type=std_logic lab=T4}
C {lab_pin.sym} 4360 -600 0 0 {name=l309 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 4400 -570 0 0 {name=l310 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 4400 -600 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4380 -420 0 0 {name=MP4
L=0.5
W=1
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
C {lab_pin.sym} 4400 -450 0 0 {name=l312 sig_type=std_logic lab=T4}
C {lab_pin.sym} 4360 -420 0 0 {name=l313 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 4400 -390 0 0 {name=l314 sig_type=std_logic lab=VBODY}
C {lab_pin.sym} 4400 -420 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4380 -240 0 0 {name=MIP4
L=0.5
W=0.84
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
C {lab_pin.sym} 4400 -270 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 -240 0 0 {name=l317 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 4400 -210 0 0 {name=l318 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 4400 -240 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -120 0 0 {name=MIN4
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
C {lab_pin.sym} 4400 -150 0 0 {name=l320 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 4360 -120 0 0 {name=l321 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 4400 -90 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 -120 0 0 {name=l323 sig_type=std_logic lab=VSS}
