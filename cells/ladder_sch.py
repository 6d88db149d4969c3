"""Types out cells/ladder.sch (run from the repository root: python3 cells/ladder_sch.py)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import Sch  # noqa: E402

# segment lengths in um (res_high_po W=0.35, about 0.93 kOhm/um); edit here to re-proportion
TH = [300, 63.9, 73.3, 76.4, 135.1]   # VSS-TH1, TH1-TH2, TH2-TH3, TH3-TH4, TH4-R4: the placement that records/sensorsweep proposes
TAP = [45.75, 22.39, 22.39, 92.47]  # T0-T1 .. T3-T4: taps at 6/24, 9/24, 12/24 of T4 (records/tapsweep, stage 1): T1, T3 on
# the optima of ff and ss; T2 one node under tt's (tt 9.7 against 7.0 ppm/C), which keeps ss at code 2 one node
# further from its own optimum (22.1 against 16.7 ppm/C), so ss's calibrated drift is 0.45 of its code-2 drift, not 0.59
s = Sch(["ladder: two PG copies (0.44 uA) into a reference res_high_po string give TH1..TH4 and R4 = 0.3 V;",
         "replica diode MRD on R4 and four matched followers MF1..MF4 copy R4 onto T4, which drives the tap string",
         "(1.76 uA): T4 is I*R like the thresholds, and its output resistance is the followers' 1/gm, about 22 kOhm (F7).",
         "T0 is VSS. Segment lengths set the tap and threshold voltages."])
s.pins([("iopin","VDD"),("iopin","VSS"),("ipin","PG"),("opin","TH1"),("opin","TH2"),("opin","TH3"),("opin","TH4"),
        ("opin","T0"),("opin","T1"),("opin","T2"),("opin","T3"),("opin","T4")])
s.mos(0, 0, "MR1", "pfet_01v8", 10, 8, "RT", "PG", "VDD", "VDD", "PG copy, about 0.22 uA; the sensor's MP1 is the same device, so THk and VS share one current (F2); 80 um2 for F4")
s.mos(0, 150, "MR2", "pfet_01v8", 10, 8, "RT", "PG", "VDD", "VDD", "second copy: a separate instance halves the threshold current mismatch (F4)")
s.mos(0, 300, "MRD", "nfet_01v8", 4, 1, "RT", "RT", "R4", "VSS", "replica diode on R4 at 0.44 uA; MF1..MF4 are four copies at the same density, so T4 = R4")
for i in range(4):
    s.mos(400, 150*i, f"MF{i+1}", "nfet_01v8", 4, 1, "VDD", "RT", "T4", "VSS", "follower, one of four copies of MRD: 1.76 uA in the tap string, 1/gm about 22 kOhm at T4, so the well's forward junctions (about 35 nA at 85 C at code 4) move T4 under 1 mV (F7)")
for i in range(3):
    s.mos(400, 600 + 150*i, f"MCC{i+1}", "nfet_01v8", 10, 20, "VSS", "RT", "VSS", "VSS",
          "MOS capacitor, one of three (about 1.7 pF each, gate on RT): the dominant pole of the loop "
          "body -> core current -> PG -> RT -> followers -> T4 -> body, which rang at fs, -40 C, code 4 without it")
nodes = ["VSS", "TH1", "TH2", "TH3", "TH4", "R4"]
for i, l in enumerate(TH):
    s.res(820, 600 - 150*i, f"RA{i+1}", 0.35, l, nodes[i+1], nodes[i], "VSS", f"reference string segment {i+1}, L in um sets the threshold")
tn = ["VSS", "T1", "T2", "T3", "T4"]
for i, l in enumerate(TAP):
    s.res(1220, 600 - 150*i, f"RT{i+1}", 0.35, l, tn[i+1], tn[i], "VSS", f"tap string segment {i+1}: about 170 kOhm in all, 1.76 uA at 0.3 V, four followers at MRD's density")
s.out.append("C {sky130_fd_pr/res_generic_m1.sym} 1400 0 0 0 {name=R0\nW=1\nL=1\nmodel=res_generic_m1\nmult=1}"); s.lab(1400, -30, "T0"); s.lab(1400, 30, "VSS"); s.text(1430, -10, "R0: metal-1 strap (about 0.1 Ohm) joining the T0 port to VSS: zero forward bias")
s.write(str(Path(__file__).with_name("ladder.sch")))
