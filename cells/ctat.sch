v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -520 760 -520 {}
L 4 760 -520 760 380 {}
L 4 760 380 -420 380 {}
L 4 -420 380 -420 -520 {}
T {ctat: the watch's CTAT node, a substrate pnp's VBE on a PG copy} -400 -500 0 0 0.4 0.4 {}
T {VBE = UT ln(I / IS): the vertical pnp (emitter p+, base n-well, collector the substrate) takes a
PG copy of about 14 nA. A current error of x % moves VBE by UT x / 100, about 0.26 mV per %
at 27 C, so neither the code (6.9 % over codes 0..4) nor the supply moves it by more than 2 mV;
it falls about 2.2 mV/C (0.72 V at -40 C, 0.42 V at 85 C). No device sits in the core's well.} -400 -460 0 0 0.22 0.22 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground and substrate
PG      in   core mirror gate
VBE     out  CTAT node, gate loads only} 300 -340 0 0 0.22 0.22 {}
N -300 -300 300 -300 {lab=VDD}
N -300 300 300 300 {lab=VSS}
N 20 -230 20 -300 {lab=VDD}
N 20 -170 20 -130 {lab=#net1}
N -120 -150 -40 -150 {lab=PG}
N -40 -200 -40 -100 {lab=PG}
N -40 -200 -20 -200 {lab=PG}
N -40 -100 -20 -100 {lab=PG}
N 20 -70 20 0 {lab=VBE}
N 20 -30 160 -30 {lab=VBE}
N -20 30 -60 30 {lab=VSS}
N -60 30 -60 300 {lab=VSS}
N 20 60 20 300 {lab=VSS}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -120 -150 0 0 {name=p3 lab=PG}
C {opin.sym} 160 -30 0 0 {name=p4 lab=VBE}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -200 0 0 {name=MPA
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
C {sky130_fd_pr/pfet3_01v8.sym} 0 -100 0 0 {name=MPB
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
C {sky130_fd_pr/pnp_05v5.sym} 0 30 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {MPA, MPB: two watch units (W=1 L=20)
in series, about half a unit's 27 nA:
low current keeps VBE near 0.6 V at 0 C,
the level of the PTAT taps} 110 -250 0 0 0.2 0.2 {}
T {Q1: pnp_05v5 3.4 x 3.4 um emitter,
the larger of the kit's two: the lower
VBE; it moves within 4 mV over the
five corners at 0 C} 110 20 0 0 0.2 0.2 {}
