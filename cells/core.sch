v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -700 -1560 5600 -1560 {}
L 4 5600 -1560 5600 1300 {}
L 4 5600 1300 -700 1300 {}
L 4 -700 1300 -700 -1560 {}
T {core: cross-coupled subthreshold current reference with a movable body (VBODY)} -640 -1520 0 0 0.6 0.6 {}
T {I(PG unit) = I(M2) + I(M4) = nVT ln(K I1/I2) / R2 + (VGS3a + VGS3b - VGS1) / R1,  K = 8;   I(MX) ~ exp((VG - VTH) / nVT), VG = I R3;   I(MT) = 0.225 I(M1)} -640 -1450 0 0 0.3 0.3 {}
T {A PTAT part through M2 (eight units) and R2, and a CTAT part copied by M4 from M1, whose current is set by R1 across the two-VGS stack M3A/M3B.
PX carries MX's exponential share, PT a CTAT trim copied from M1 by MT. The output mirror sums PG, PX and PT units: IOUT = 4 I(PG unit) + 2 I(MX) + I(MT).
M1, M2, M4, MT, MX, M3A, M3B and the cascodes share one isolated p-well in deep n-well (body VBODY): forward bias lowers their thresholds, and MX's
share with them, by far the most; the tap that suits the corner sets the share that cancels the curvature. Five transmission gates join tap Tk to VBODY
when SELk is high. The cascodes MC1, MC4, MC2_0..7, MCX, MCT (gate CG, a tap of R1) hold the drains of M1, M4, M2, MX and MT at one voltage near
0.15 V that the supply does not move: the core's line sensitivity. The p-well / deep n-well junction is not a drawn device: it sits beside the core
instance in the analog top (spice/chebbiref_ana.spice) with the drawn well's area and perimeter.} -640 -1400 0 0 0.25 0.25 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground
PG      io   mirror gate, to the ladder, sensor, comparators, output mirror
PX      io   PX diode gate (MX's share), to the output mirror
PT      io   PT diode gate (CTAT trim), to the output mirror
VBODY   io   common body of the well devices (beside it the well diode)
T0..T4  io   body-bias taps from the ladder
SEL0..4 in   one-hot tap select from the sequencer} 3400 -1400 0 0 0.25 0.25 {}
N -200 -1000 5500 -1000 {lab=VDD}
N -200 900 5500 900 {lab=VSS}
N -200 -820 2280 -820 {lab=PG}
C {iopin.sym} -200 -1000 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -200 900 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -820 0 1 {name=p_PG lab=PG}
C {iopin.sym} 2620 -700 0 0 {name=p_PX lab=PX}
C {iopin.sym} 2870 -700 0 0 {name=p_PT lab=PT}
C {iopin.sym} 5500 -150 0 0 {name=p_VBODY lab=VBODY}
C {iopin.sym} 3620 -400 3 0 {name=p_T0 lab=T0}
C {iopin.sym} 4060 -400 3 0 {name=p_T1 lab=T1}
C {iopin.sym} 4500 -400 3 0 {name=p_T2 lab=T2}
C {iopin.sym} 4940 -400 3 0 {name=p_T3 lab=T3}
C {iopin.sym} 5380 -400 3 0 {name=p_T4 lab=T4}
C {ipin.sym} 3320 -800 0 0 {name=p_SEL0 lab=SEL0}
C {ipin.sym} 3760 -800 0 0 {name=p_SEL1 lab=SEL1}
C {ipin.sym} 4200 -800 0 0 {name=p_SEL2 lab=SEL2}
C {ipin.sym} 4640 -800 0 0 {name=p_SEL3 lab=SEL3}
C {ipin.sym} 5080 -800 0 0 {name=p_SEL4 lab=SEL4}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -960 0 0 {name=MP1A_0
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
C {sky130_fd_pr/pfet3_01v8.sym} 0 -900 0 0 {name=MP1A_1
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
C {sky130_fd_pr/pfet3_01v8.sym} 150 -960 0 0 {name=MP1B_0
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
C {sky130_fd_pr/pfet3_01v8.sym} 150 -900 0 0 {name=MP1B_1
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
C {sky130_fd_pr/pfet3_01v8.sym} 600 -960 0 0 {name=MP2A_0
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
C {sky130_fd_pr/pfet3_01v8.sym} 600 -900 0 0 {name=MP2A_1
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
C {sky130_fd_pr/pfet3_01v8.sym} 750 -960 0 0 {name=MP2B_0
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
C {sky130_fd_pr/pfet3_01v8.sym} 750 -900 0 0 {name=MP2B_1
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
C {sky130_fd_pr/nfet3_01v8.sym} 0 -650 0 0 {name=M3A
L=2
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 0 -520 2 1 {name=M3B
L=2
W=10
body=VBODY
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
C {sky130_fd_pr/res_high_po.sym} 250 -720 0 0 {name=R1_0
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -660 0 0 {name=R1_1
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -600 0 0 {name=R1_2
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -540 0 0 {name=R1_3
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -480 0 0 {name=R1_4
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -420 0 0 {name=R1_5
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -360 0 0 {name=R1_6
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -300 0 0 {name=R1_7
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -240 0 0 {name=R1_8
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -180 0 0 {name=R1_9
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -120 0 0 {name=R1_10
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 -60 0 0 {name=R1_11
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=R1_12
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 60 0 0 {name=R1_13
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 120 0 0 {name=R1_14
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 180 0 0 {name=R1_15
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 240 0 0 {name=R1_16
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 300 0 0 {name=R1_17
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 250 360 0 0 {name=R1_18
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 230 580 2 1 {name=M1
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 230 450 0 0 {name=MC1
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 580 2 1 {name=M2_0
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 450 0 0 {name=MC2_0
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 850 580 2 1 {name=M2_1
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 850 450 0 0 {name=MC2_1
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1000 580 2 1 {name=M2_2
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1000 450 0 0 {name=MC2_2
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1150 580 2 1 {name=M2_3
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1150 450 0 0 {name=MC2_3
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1300 580 2 1 {name=M2_4
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1300 450 0 0 {name=MC2_4
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1450 580 2 1 {name=M2_5
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1450 450 0 0 {name=MC2_5
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1600 580 2 1 {name=M2_6
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1600 450 0 0 {name=MC2_6
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1750 580 2 1 {name=M2_7
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 1750 450 0 0 {name=MC2_7
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 2050 580 2 1 {name=M4
L=4
W=40
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 2050 450 0 0 {name=MC4
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/res_high_po.sym} 1900 720 0 0 {name=R2_0
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 1900 780 0 0 {name=R2_1
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -960 0 0 {name=MR3_0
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
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -900 0 0 {name=MR3_1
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
C {sky130_fd_pr/res_high_po.sym} 2320 -780 0 0 {name=R3_0
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -720 0 0 {name=R3_1
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -660 0 0 {name=R3_2
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -600 0 0 {name=R3_3
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -540 0 0 {name=R3_4
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -480 0 0 {name=R3_5
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -420 0 0 {name=R3_6
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -360 0 0 {name=R3_7
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -300 0 0 {name=R3_8
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -240 0 0 {name=R3_9
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -180 0 0 {name=R3_10
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po.sym} 2320 -120 0 0 {name=R3_11
W=0.69
L=78
model=res_high_po
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 580 0 0 {name=MX
L=4
W=2
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 2500 450 0 0 {name=MCX
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -900 0 0 {name=MPX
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
C {sky130_fd_pr/nfet3_01v8.sym} 2750 580 2 1 {name=MT
L=4
W=9
body=VBODY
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
C {sky130_fd_pr/nfet3_01v8.sym} 2750 450 0 0 {name=MCT
L=1
W=10
body=VBODY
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
C {sky130_fd_pr/pfet3_01v8.sym} 2750 -960 0 0 {name=MPT_0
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
C {sky130_fd_pr/pfet3_01v8.sym} 2750 -900 0 0 {name=MPT_1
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
C {sky130_fd_pr/pfet3_01v8.sym} 3000 -900 0 0 {name=MS1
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
C {sky130_fd_pr/nfet3_01v8.sym} 3000 450 0 0 {name=MS2
L=1
W=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 3150 580 0 0 {name=MS3
L=1
W=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 3520 -300 0 0 {name=MN0
L=0.5
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 3720 -300 0 1 {name=MP0
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -900 0 0 {name=MIP0
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 3400 -700 0 0 {name=MIN0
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
C {sky130_fd_pr/nfet3_01v8.sym} 3960 -300 0 0 {name=MN1
L=0.5
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 4160 -300 0 1 {name=MP1
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 3840 -900 0 0 {name=MIP1
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 3840 -700 0 0 {name=MIN1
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
C {sky130_fd_pr/nfet3_01v8.sym} 4400 -300 0 0 {name=MN2
L=0.5
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 4600 -300 0 1 {name=MP2
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 4280 -900 0 0 {name=MIP2
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 4280 -700 0 0 {name=MIN2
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
C {sky130_fd_pr/nfet3_01v8.sym} 4840 -300 0 0 {name=MN3
L=0.5
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 5040 -300 0 1 {name=MP3
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 4720 -900 0 0 {name=MIP3
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 4720 -700 0 0 {name=MIN3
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
C {sky130_fd_pr/nfet3_01v8.sym} 5280 -300 0 0 {name=MN4
L=0.5
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 5480 -300 0 1 {name=MP4
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 5160 -900 0 0 {name=MIP4
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 5160 -700 0 0 {name=MIN4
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
N 20 -990 20 -1000 {lab=VDD}
N 170 -990 170 -1000 {lab=VDD}
N 620 -990 620 -1000 {lab=VDD}
N 770 -990 770 -1000 {lab=VDD}
N -20 -900 -20 -820 {lab=PG}
N -20 -960 -20 -900 {lab=PG}
N 130 -900 130 -820 {lab=PG}
N 130 -960 130 -900 {lab=PG}
N 580 -900 580 -820 {lab=PG}
N 580 -960 580 -900 {lab=PG}
N 730 -900 730 -820 {lab=PG}
N 730 -960 730 -900 {lab=PG}
N 20 -870 20 -780 {lab=C}
N 170 -870 170 -780 {lab=C}
N 20 -780 250 -780 {lab=C}
N 250 -780 250 -750 {lab=C}
N 20 -780 20 -680 {lab=C}
N -20 -650 -20 -720 {lab=C}
N -20 -720 20 -720 {lab=C}
N 20 -620 20 -550 {lab=MID}
N -20 -520 -20 -585 {lab=MID}
N -20 -585 20 -585 {lab=MID}
N 20 -490 20 900 {lab=VSS}
N 230 -740 230 360 {lab=VSS}
N 250 390 250 420 {lab=A}
N 250 480 250 550 {lab=D1}
N 250 610 250 900 {lab=VSS}
N 210 580 150 580 {lab=A}
N 150 580 150 405 {lab=A}
N 150 405 250 405 {lab=A}
N 620 -870 620 -820 {lab=PG}
N 620 -820 620 390 {lab=PG}
N 770 -870 770 -820 {lab=PG}
N 620 390 2070 390 {lab=PG}
N 720 515 1770 515 {lab=D2}
N 720 650 1900 650 {lab=S}
N 1900 650 1900 690 {lab=S}
N 1900 810 1900 900 {lab=VSS}
N 1880 720 1880 900 {lab=VSS}
N 2070 420 2070 390 {lab=PG}
N 2070 480 2070 550 {lab=D4}
N 2070 610 2070 900 {lab=VSS}
N 2320 -990 2320 -1000 {lab=VDD}
N 2280 -900 2280 -820 {lab=PG}
N 2280 -960 2280 -900 {lab=PG}
N 2320 -870 2320 -840 {lab=VG}
N 2320 -840 2320 -810 {lab=VG}
N 2320 -840 2400 -840 {lab=VG}
N 2400 -840 2400 580 {lab=VG}
N 2400 580 2480 580 {lab=VG}
N 2320 -90 2320 900 {lab=VSS}
N 2300 -780 2300 -60 {lab=VSS}
N 2300 -60 2320 -60 {lab=VSS}
N 2520 -930 2520 -1000 {lab=VDD}
N 2480 -900 2480 -850 {lab=PX}
N 2480 -850 2520 -850 {lab=PX}
N 2520 -870 2520 420 {lab=PX}
N 2520 -700 2620 -700 {lab=PX}
N 2520 480 2520 550 {lab=DX}
N 2520 610 2520 900 {lab=VSS}
N 2770 -990 2770 -1000 {lab=VDD}
N 2730 -900 2730 -850 {lab=PT}
N 2730 -960 2730 -900 {lab=PT}
N 2730 -850 2770 -850 {lab=PT}
N 2770 -870 2770 420 {lab=PT}
N 2770 -700 2870 -700 {lab=PT}
N 2770 480 2770 550 {lab=DT}
N 2770 610 2770 900 {lab=VSS}
N 3020 -930 3020 -1000 {lab=VDD}
N 3020 -870 3020 300 {lab=X}
N 3020 300 3020 420 {lab=X}
N 3020 480 3020 900 {lab=VSS}
N 3020 300 3100 300 {lab=X}
N 3100 300 3100 580 {lab=X}
N 3100 580 3130 580 {lab=X}
N 3170 550 3170 500 {lab=PG}
N 3170 610 3170 900 {lab=VSS}
N 3620 -150 5500 -150 {lab=VBODY}
N 720 420 720 390 {lab=PG}
N 720 480 720 515 {lab=D2}
N 720 515 720 550 {lab=D2}
N 720 610 720 650 {lab=S}
C {lab_pin.sym} 680 450 0 0 {name=l_cg2_0 sig_type=std_logic lab=CG}
C {lab_pin.sym} 680 580 0 0 {name=l_a2_0 sig_type=std_logic lab=A}
N 870 420 870 390 {lab=PG}
N 870 480 870 515 {lab=D2}
N 870 515 870 550 {lab=D2}
N 870 610 870 650 {lab=S}
C {lab_pin.sym} 830 450 0 0 {name=l_cg2_1 sig_type=std_logic lab=CG}
C {lab_pin.sym} 830 580 0 0 {name=l_a2_1 sig_type=std_logic lab=A}
N 1020 420 1020 390 {lab=PG}
N 1020 480 1020 515 {lab=D2}
N 1020 515 1020 550 {lab=D2}
N 1020 610 1020 650 {lab=S}
C {lab_pin.sym} 980 450 0 0 {name=l_cg2_2 sig_type=std_logic lab=CG}
C {lab_pin.sym} 980 580 0 0 {name=l_a2_2 sig_type=std_logic lab=A}
N 1170 420 1170 390 {lab=PG}
N 1170 480 1170 515 {lab=D2}
N 1170 515 1170 550 {lab=D2}
N 1170 610 1170 650 {lab=S}
C {lab_pin.sym} 1130 450 0 0 {name=l_cg2_3 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1130 580 0 0 {name=l_a2_3 sig_type=std_logic lab=A}
N 1320 420 1320 390 {lab=PG}
N 1320 480 1320 515 {lab=D2}
N 1320 515 1320 550 {lab=D2}
N 1320 610 1320 650 {lab=S}
C {lab_pin.sym} 1280 450 0 0 {name=l_cg2_4 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1280 580 0 0 {name=l_a2_4 sig_type=std_logic lab=A}
N 1470 420 1470 390 {lab=PG}
N 1470 480 1470 515 {lab=D2}
N 1470 515 1470 550 {lab=D2}
N 1470 610 1470 650 {lab=S}
C {lab_pin.sym} 1430 450 0 0 {name=l_cg2_5 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1430 580 0 0 {name=l_a2_5 sig_type=std_logic lab=A}
N 1620 420 1620 390 {lab=PG}
N 1620 480 1620 515 {lab=D2}
N 1620 515 1620 550 {lab=D2}
N 1620 610 1620 650 {lab=S}
C {lab_pin.sym} 1580 450 0 0 {name=l_cg2_6 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1580 580 0 0 {name=l_a2_6 sig_type=std_logic lab=A}
N 1770 420 1770 390 {lab=PG}
N 1770 480 1770 515 {lab=D2}
N 1770 515 1770 550 {lab=D2}
N 1770 610 1770 650 {lab=S}
C {lab_pin.sym} 1730 450 0 0 {name=l_cg2_7 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1730 580 0 0 {name=l_a2_7 sig_type=std_logic lab=A}
N 3420 -930 3420 -1000 {lab=VDD}
N 3380 -900 3380 -300 {lab=SEL0}
N 3320 -800 3380 -800 {lab=SEL0}
N 3380 -300 3500 -300 {lab=SEL0}
N 3420 -870 3420 -730 {lab=SELB0}
N 3420 -760 3740 -760 {lab=SELB0}
N 3740 -760 3740 -300 {lab=SELB0}
N 3420 -670 3420 900 {lab=VSS}
N 3540 -330 3700 -330 {lab=T0}
N 3620 -330 3620 -400 {lab=T0}
N 3540 -270 3700 -270 {lab=VBODY}
N 3620 -270 3620 -150 {lab=VBODY}
C {lab_wire.sym} 3600 -760 0 0 {name=l_selb0 sig_type=std_logic lab=SELB0}
N 3860 -930 3860 -1000 {lab=VDD}
N 3820 -900 3820 -300 {lab=SEL1}
N 3760 -800 3820 -800 {lab=SEL1}
N 3820 -300 3940 -300 {lab=SEL1}
N 3860 -870 3860 -730 {lab=SELB1}
N 3860 -760 4180 -760 {lab=SELB1}
N 4180 -760 4180 -300 {lab=SELB1}
N 3860 -670 3860 900 {lab=VSS}
N 3980 -330 4140 -330 {lab=T1}
N 4060 -330 4060 -400 {lab=T1}
N 3980 -270 4140 -270 {lab=VBODY}
N 4060 -270 4060 -150 {lab=VBODY}
C {lab_wire.sym} 4040 -760 0 0 {name=l_selb1 sig_type=std_logic lab=SELB1}
N 4300 -930 4300 -1000 {lab=VDD}
N 4260 -900 4260 -300 {lab=SEL2}
N 4200 -800 4260 -800 {lab=SEL2}
N 4260 -300 4380 -300 {lab=SEL2}
N 4300 -870 4300 -730 {lab=SELB2}
N 4300 -760 4620 -760 {lab=SELB2}
N 4620 -760 4620 -300 {lab=SELB2}
N 4300 -670 4300 900 {lab=VSS}
N 4420 -330 4580 -330 {lab=T2}
N 4500 -330 4500 -400 {lab=T2}
N 4420 -270 4580 -270 {lab=VBODY}
N 4500 -270 4500 -150 {lab=VBODY}
C {lab_wire.sym} 4480 -760 0 0 {name=l_selb2 sig_type=std_logic lab=SELB2}
N 4740 -930 4740 -1000 {lab=VDD}
N 4700 -900 4700 -300 {lab=SEL3}
N 4640 -800 4700 -800 {lab=SEL3}
N 4700 -300 4820 -300 {lab=SEL3}
N 4740 -870 4740 -730 {lab=SELB3}
N 4740 -760 5060 -760 {lab=SELB3}
N 5060 -760 5060 -300 {lab=SELB3}
N 4740 -670 4740 900 {lab=VSS}
N 4860 -330 5020 -330 {lab=T3}
N 4940 -330 4940 -400 {lab=T3}
N 4860 -270 5020 -270 {lab=VBODY}
N 4940 -270 4940 -150 {lab=VBODY}
C {lab_wire.sym} 4920 -760 0 0 {name=l_selb3 sig_type=std_logic lab=SELB3}
N 5180 -930 5180 -1000 {lab=VDD}
N 5140 -900 5140 -300 {lab=SEL4}
N 5080 -800 5140 -800 {lab=SEL4}
N 5140 -300 5260 -300 {lab=SEL4}
N 5180 -870 5180 -730 {lab=SELB4}
N 5180 -760 5500 -760 {lab=SELB4}
N 5500 -760 5500 -300 {lab=SELB4}
N 5180 -670 5180 900 {lab=VSS}
N 5300 -330 5460 -330 {lab=T4}
N 5380 -330 5380 -400 {lab=T4}
N 5300 -270 5460 -270 {lab=VBODY}
N 5380 -270 5380 -150 {lab=VBODY}
C {lab_wire.sym} 5360 -760 0 0 {name=l_selb4 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 250 -690 0 1 {name=l_r1_1 sig_type=std_logic lab=R1N1}
C {lab_pin.sym} 250 -630 0 1 {name=l_r1_2 sig_type=std_logic lab=R1N2}
C {lab_pin.sym} 250 -570 0 1 {name=l_r1_3 sig_type=std_logic lab=R1N3}
C {lab_pin.sym} 250 -510 0 1 {name=l_r1_4 sig_type=std_logic lab=R1N4}
C {lab_pin.sym} 250 -450 0 1 {name=l_r1_5 sig_type=std_logic lab=R1N5}
C {lab_pin.sym} 250 -390 0 1 {name=l_r1_6 sig_type=std_logic lab=R1N6}
C {lab_pin.sym} 250 -330 0 1 {name=l_r1_7 sig_type=std_logic lab=R1N7}
C {lab_pin.sym} 250 -270 0 1 {name=l_r1_8 sig_type=std_logic lab=R1N8}
C {lab_pin.sym} 250 -210 0 1 {name=l_r1_9 sig_type=std_logic lab=R1N9}
C {lab_pin.sym} 250 -150 0 1 {name=l_r1_10 sig_type=std_logic lab=R1N10}
C {lab_pin.sym} 250 -90 0 1 {name=l_r1_11 sig_type=std_logic lab=R1N11}
C {lab_pin.sym} 250 -30 0 1 {name=l_r1_12 sig_type=std_logic lab=R1N12}
C {lab_pin.sym} 250 30 0 1 {name=l_r1_13 sig_type=std_logic lab=CG}
C {lab_pin.sym} 250 90 0 1 {name=l_r1_14 sig_type=std_logic lab=R1N14}
C {lab_pin.sym} 250 150 0 1 {name=l_r1_15 sig_type=std_logic lab=R1N15}
C {lab_pin.sym} 250 210 0 1 {name=l_r1_16 sig_type=std_logic lab=R1N16}
C {lab_pin.sym} 250 270 0 1 {name=l_r1_17 sig_type=std_logic lab=R1N17}
C {lab_pin.sym} 250 330 0 1 {name=l_r1_18 sig_type=std_logic lab=R1N18}
C {lab_pin.sym} 2320 -750 0 1 {name=l_r3_1 sig_type=std_logic lab=R3N1}
C {lab_pin.sym} 2320 -690 0 1 {name=l_r3_2 sig_type=std_logic lab=R3N2}
C {lab_pin.sym} 2320 -630 0 1 {name=l_r3_3 sig_type=std_logic lab=R3N3}
C {lab_pin.sym} 2320 -570 0 1 {name=l_r3_4 sig_type=std_logic lab=R3N4}
C {lab_pin.sym} 2320 -510 0 1 {name=l_r3_5 sig_type=std_logic lab=R3N5}
C {lab_pin.sym} 2320 -450 0 1 {name=l_r3_6 sig_type=std_logic lab=R3N6}
C {lab_pin.sym} 2320 -390 0 1 {name=l_r3_7 sig_type=std_logic lab=R3N7}
C {lab_pin.sym} 2320 -330 0 1 {name=l_r3_8 sig_type=std_logic lab=R3N8}
C {lab_pin.sym} 2320 -270 0 1 {name=l_r3_9 sig_type=std_logic lab=R3N9}
C {lab_pin.sym} 2320 -210 0 1 {name=l_r3_10 sig_type=std_logic lab=R3N10}
C {lab_pin.sym} 2320 -150 0 1 {name=l_r3_11 sig_type=std_logic lab=R3N11}
C {lab_pin.sym} 230 -740 0 0 {name=l_r1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 750 0 1 {name=l_r2n1 sig_type=std_logic lab=R2N1}
C {lab_pin.sym} 210 450 0 0 {name=l_cg1 sig_type=std_logic lab=CG}
C {lab_pin.sym} 2030 450 0 0 {name=l_cg4 sig_type=std_logic lab=CG}
C {lab_pin.sym} 2030 580 0 0 {name=l_a4 sig_type=std_logic lab=A}
C {lab_pin.sym} 2480 450 0 0 {name=l_cgx sig_type=std_logic lab=CG}
C {lab_pin.sym} 2730 450 0 0 {name=l_cgt sig_type=std_logic lab=CG}
C {lab_pin.sym} 2730 580 0 0 {name=l_at sig_type=std_logic lab=A}
C {lab_pin.sym} 2980 -900 0 0 {name=l_cs1 sig_type=std_logic lab=C}
C {lab_pin.sym} 2980 450 0 0 {name=l_cs2 sig_type=std_logic lab=C}
C {lab_pin.sym} 3170 500 0 1 {name=l_pgs3 sig_type=std_logic lab=PG}
C {lab_wire.sym} 120 -780 0 0 {name=l_c sig_type=std_logic lab=C}
C {lab_wire.sym} 20 -560 0 0 {name=l_mid sig_type=std_logic lab=MID}
C {lab_wire.sym} 200 405 0 0 {name=l_a sig_type=std_logic lab=A}
C {lab_wire.sym} 250 520 0 0 {name=l_d1 sig_type=std_logic lab=D1}
C {lab_wire.sym} 1300 515 0 0 {name=l_d2 sig_type=std_logic lab=D2}
C {lab_wire.sym} 1300 650 0 0 {name=l_s sig_type=std_logic lab=S}
C {lab_wire.sym} 2070 520 0 0 {name=l_d4 sig_type=std_logic lab=D4}
C {lab_wire.sym} 2360 -840 0 0 {name=l_vg sig_type=std_logic lab=VG}
C {lab_wire.sym} 2520 520 0 0 {name=l_dx sig_type=std_logic lab=DX}
C {lab_wire.sym} 2770 520 0 0 {name=l_dt sig_type=std_logic lab=DT}
C {lab_wire.sym} 3060 300 0 0 {name=l_x sig_type=std_logic lab=X}
T {MP1A, MP1B, MP2A, MP2B: PG units, each two pfets W=40 L=4 in series (_0 on VDD, _1 on the drain; together about
W/L 5 as before, 320 um2), two units a branch, about 1.9 uA at tt. The unit serves every copy of the core current
(MP1A/B, MP2A/B, MR3, MPT here; MO, MT in the output mirror); the PX mirror (MPX here, MX1/MX2 there) keeps the single
W=20 L=4 pfet. Its area is set by mismatch: the output is a
balance of parts with slopes of 80 to 170 ppm/C (PG part, MX's share, the trim), and a unit's threshold mismatch
(5.9 mV um / sqrt(W L)) gives a copy error that changes with temperature, so it moves the balance, most through the
output units and MR3 (VG, then MX's share). records/mismatch, held at code 3, 40 seeds: the single W=20 L=4 unit drifted
5.4 to 96 ppm/C at ss (sd 18.2), this unit 9.9 to 50 (sd 9.7); at fs 4.8 to 78 against 7.9 to 44. The unit keeps L = 4:
a single W=40 L=8 device moved every corner's drift above 170 ppm/C (its own slope and its quarter copies' slope change
with L); the series pair keeps the L = 4 device and moved the optima up by about 35 mV, which MT at W=9 takes back
(docs/design-notes.md). VSG at ss, -40 C leaves the cascodes their headroom. The quarter copies elsewhere (W=10 L=8) are of
another length; the tap sweep and the sensor sweep place the taps and thresholds with their slope} 680 -790 0 0 0.2 0.2 {}
T {M3A: stack top, W=10 L=2 nf=2 (the same unit as M3B, so the
two VGS match): with M3B sets C = 2 VGS; in the well, so
body bias moves the CTAT voltage} -640 -700 0 0 0.2 0.2 {}
T {M3B: stack bottom, the M3A unit; W/L=5 keeps C near 1.1 V
for P1 headroom at 1.5 V. VSS on the inner diffusion (drain
pin, drawn at the bottom; the device is symmetric): half the
n+ edge that the body, forward-biased at T4, drives at
85 C (F7)} -640 -560 0 0 0.2 0.2 {}
T {R1_0..R1_18: R1, 19 units W=0.69 L=78 (a kit
width; about 38 kOhm a unit): sets the CTAT
current, about 0.9 uA at tt; CG, 6 units above A,
biases the cascodes.
R1, R2 and R3 are one res_high_po unit,
interdigitated in layout: R1 = 19 units sets the
CTAT current, R2 = 2 units the PTAT current
(R2/R1 sets the core's slope), R3 = 12 units the
exponential share's gate voltage. The unit length
scales all three together: it trims the absolute
current and leaves VG = I R3 unmoved (a resistor
ratio).} 330 -720 0 0 0.2 0.2 {}
T {MC1: M1's cascode, W=10 L=1 (the W/L of the ratio unit).
M1, M4 and the M2 units all see the same drain voltage D1.
Gate CG = A + 0.32 (C - A): holds its ratio device's drain
near 0.15 V at every supply (line sensitivity) with 0.1 V
left under PG at 1.5 V, -40 C, ss; in the well, so body
bias and temperature move it with M1/M2.} -640 400 0 0 0.2 0.2 {}
T {M1: ratio unit W=40 L=4 nf=2: weak inversion at
0.5 uA, long L for matching (F4); source VSS on the
inner diffusion (drain pin, drawn at the bottom; the
device is symmetric), as in M2, whose source n+ is
halved (F7)} -640 560 0 0 0.2 0.2 {}
T {M2_0..M2_7: 8 ratio units (K=8) of the M1 unit, W=40 L=4 nf=2: ln(8 I1/I2) sets the PTAT part;
S on the inner diffusion (drain pin, drawn at the bottom): half the n+ that forward body bias drives
into R2 at 85 C (F7).
MC2_0..MC2_7: 8 cascode units W=10 L=1: 8 times MC1's width at M2's current, so VGS falls by I2 R2
and M2's drain-source voltage equals M1's (D2 = D1 + S).} 680 240 0 0 0.2 0.2 {}
T {R2_0, R2_1: R2, 2 units of the R1 unit:
PTAT current nVT ln(8 I1/I2) / R2,
S about 70 mV at tt} 1500 700 0 0 0.2 0.2 {}
T {M4: one ratio unit W=40 L=4 nf=2
(source inner): copies M1's CTAT
current into the PG branch
(I = I2 + I1).
MC4: M4's cascode, the MC1 unit:
D4 = D1, so M4 copies M1 at equal
drain voltage} 1950 100 0 0 0.2 0.2 {}
T {MR3: PG unit (two W=40 L=4 in series): feeds R3
with the core current, so VG = I R3
is a resistor ratio, not a
threshold; its copy error moves VG
and MX's share exponentially (the
largest single source of the
drift's spread)} 1950 -720 0 0 0.2 0.2 {}
T {R3_0..R3_11: R3, 12 units of the
R1 unit, VG about 0.44 V at tt:
sets MX's current, about 0.4 % of
the output at 85 C at the typical
tap} 1950 -420 0 0 0.2 0.2 {}
T {MX: W=2 L=4, weak inversion (0.1 nA
at -40 C, 15 nA at 85 C): current
exp((VG - VTH)/nVT) bends the output up
at the hot end against res_high_po's
tc2; in the well, so the corner's
threshold and the body bias set its size.
MCX: MX's cascode, the MC1 unit: MX's
drain at D1's voltage, away from the
PX diode.} 2420 940 0 0 0.2 0.2 {}
T {MT: W=9 L=4 nf=2, 0.225 of M1
(about 0.21 uA at tt), gate A: the
CTAT trim that cancels the slope the
exponential share adds; W=9 (was 10)
holds the optima where the single
pfet unit had them; VSS on the
inner diffusion, as in M1 (F7).
MCT: MT's cascode, the MC1 unit:
MT copies M1 at M1's drain voltage.} 2680 940 0 0 0.2 0.2 {}
T {MPX: PX diode, W=20 L=4 (the
single unit, a quarter of the PG
unit's gate): MX's nA charge PX, and
the pair's gate left the output 0.6 %
low 90 us after the ramp (noclock);
its mismatch does not move the drift.
The output mirror copies MX's current
with two PX units} 2420 -1130 0 0 0.2 0.2 {}
T {MPT: PT diode, a PG unit:
the output mirror adds the trim
with one PT unit} 2680 -1130 0 0 0.2 0.2 {}
T {MS1: weak pull-up W=0.5 L=20, gate
on C: off (under 5 nA) once C is up,
strong when C is at 0} 2960 -1130 0 0 0.2 0.2 {}
T {MS2: W=1 L=1, pulls X low once
the stack carries current (C
above about 0.5 V).
MS3: W=1 L=1, injector: while X is
high it pulls PG down and turns the
mirror on; off (VGS=0) when started} 2960 940 0 0 0.2 0.2 {}
T {Body switch k (k = 0..4), one transmission gate with its local inverter:
MNk: TG nfet W=1 L=0.5: about 10 kOhm at 0..0.3 V, L=0.5 for low leakage off.
MPk: TG pfet W=1 L=0.5: completes the gate (conducts little below 0.3 V).
MIPk: local inverter pfet W=0.84 L=0.5.
MINk: local inverter nfet W=0.42 L=0.5: L=0.5 limits leakage.} 3400 940 0 0 0.2 0.2 {}
