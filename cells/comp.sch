v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: PMOS-input five-transistor OTA (M1..M4, tail MT from PG), then a common-source stage M5 that is a copy} -400 -300 0 0 0.3 0.3 {}
T {of the load M4 biased at half the tail current (MCL): it trips exactly where the OTA balances (F5),} -400 -280 0 0 0.3 0.3 {}
T {at any supply and temperature. Output inverter MOP/MON gives OUT high when INP > INN.} -400 -260 0 0 0.3 0.3 {}
T {EN low: the tail switch MTS opens, MYL pulls Y low and MPK pulls Z high, so OUT is parked low.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=PG}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 0 0 0 {name=p6 lab=INN}
C {opin.sym} -400 20 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT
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
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MT: tail, PG copy about 0.22 uA: decides in a few us, within the 0.5 uA budget} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MTS
L=0.5
W=2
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
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=TS}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {MTS: EN switch in the tail's drain path, so its drop does not move the tail current} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=M1
L=5
W=24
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
C {lab_pin.sym} 20 320 0 0 {name=l9 sig_type=std_logic lab=CS}
C {lab_pin.sym} -20 350 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 380 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 350 0 0 {name=l12 sig_type=std_logic lab=CS}
T {M1: input pair, 120 um2 each: random offset sigma under 1 mV (F4); body on its source for headroom at 1.5 V} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 350 0 0 {name=M2
L=5
W=24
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
C {lab_pin.sym} 420 320 0 0 {name=l13 sig_type=std_logic lab=CS}
C {lab_pin.sym} 380 350 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 380 0 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 350 0 0 {name=l16 sig_type=std_logic lab=CS}
T {M2: input pair, matched to M1} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 520 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 550 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 580 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 550 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M3: diode load, 80 um2: its mismatch counts almost fully in weak inversion (F4)} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 520 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 550 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 580 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 550 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M4: mirror load, matched to M3; long L for output resistance (gain)} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 520 0 0 {name=l25 sig_type=std_logic lab=Z}
C {lab_pin.sym} 780 550 0 0 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 580 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 550 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {M5: copy of M4 at M4's current: trips at the OTA's balance level, Y = VGS(M4) (F5); long L} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MCY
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 820 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 850 0 0 {name=l30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 880 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 850 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MCY: gate load on Y equal to M3 so Y and X charge alike when EN rises: no false high while the OTA starts} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MXL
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
C {lab_pin.sym} 20 670 0 0 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 700 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 730 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {MXL: EN low: X low like Y, so both start from VSS} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MCL
L=8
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
C {lab_pin.sym} 820 120 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 150 0 0 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 180 0 0 {name=l39 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 150 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {MCL: PG copy, half of MT's W: M5's current equals M4's at balance (F5)} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPK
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l43 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {MPK: EN low: parks Z high, so OUT is low} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MYL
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
C {lab_pin.sym} 420 670 0 0 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 700 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 730 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {MYL: EN low: pulls Y low so M5 is off and draws nothing} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MOP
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
C {lab_pin.sym} 1220 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1220 30 0 0 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {MOP: output inverter: Z swings rail to rail, so its threshold does not matter} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MON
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
C {lab_pin.sym} 1220 120 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 150 0 0 {name=l54 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1220 180 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MON: output inverter} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=MIP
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
C {lab_pin.sym} 1220 320 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 350 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 380 0 0 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 350 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {MIP: EN inverter, small: logic only} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MIN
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
C {lab_pin.sym} 1220 470 0 0 {name=l61 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1180 500 0 0 {name=l62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 530 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {MIN: EN inverter, small: logic only} 1260 490 0 0 0.2 0.2 {}
