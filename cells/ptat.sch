v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -520 800 -520 {}
L 4 800 -520 800 380 {}
L 4 800 380 -420 380 {}
L 4 -420 380 -420 -520 {}
T {ptat: the watch's temperature node (a self-cascode pair of substrate nfets)} -400 -500 0 0 0.4 0.4 {}
T {VX = UT ln(1 + S2/S1) in weak inversion (S = W/L): M1 and M2 share the gate VG, M1 runs in its
linear region under M2, and the threshold and the current cancel to first order, so VX rises
with absolute temperature (about 0.58 mV/C at 0.2 V here) and follows neither the code nor the
corner's threshold. Both bodies are on the substrate (VSS), outside the core's well (G6).} -400 -460 0 0 0.22 0.22 {}
T {signal  dir  description
VDD     io   supply, 1.5 to 1.95 V
VSS     io   ground and substrate
PG      in   core mirror gate
VX      out  PTAT node, about 0.18 to 0.25 V over -40..85 C; gate loads only} 340 -380 0 0 0.22 0.22 {}
N -300 -300 300 -300 {lab=VDD}
N -300 300 300 300 {lab=VSS}
N 20 -230 20 -300 {lab=VDD}
N -120 -200 -20 -200 {lab=PG}
N 20 -170 20 -100 {lab=VG}
N 20 -100 20 -70 {lab=VG}
N -60 -100 20 -100 {lab=VG}
N -60 -100 -60 -40 {lab=VG}
N -60 -40 -20 -40 {lab=VG}
N -60 -40 -60 100 {lab=VG}
N -60 100 -20 100 {lab=VG}
N 20 -10 20 30 {lab=VX}
N 20 30 20 70 {lab=VX}
N 20 30 160 30 {lab=VX}
N 20 130 20 300 {lab=VSS}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -120 -200 0 0 {name=p3 lab=PG}
C {opin.sym} 160 30 0 0 {name=p4 lab=VX}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -200 0 0 {name=MC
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
C {sky130_fd_pr/nfet3_01v8.sym} 0 -40 0 0 {name=M2
L=1
W=80
body=VSS
nf=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 0 100 0 0 {name=M1
L=20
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
C {lab_wire.sym} -60 -70 0 0 {name=l1 sig_type=std_logic lab=VG}
T {MC: W=1 L=20, PG copy of about 30 nA
at tt (the watch's unit; a narrow pfet
carries far more than W/L says)} 110 -250 0 0 0.2 0.2 {}
T {M2: W=80 L=1 nf=4 (S2 = 80), saturated,
deep in weak inversion} 110 -70 0 0 0.2 0.2 {}
T {M1: W=1 L=20 (S1 = 0.05), linear region;
S2/S1 = 1600 puts VX at about 0.2 V at 0 C,
inside the ladder span TH3..TH4} 110 80 0 0 0.2 0.2 {}
