"""Types out cells/outmirror.sch (run from the repository root: python3 cells/outmirror_sch.py)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import Sch  # noqa: E402

s = Sch(["outmirror: wide-swing cascoded pfet_01v8 output mirror. Four PG units (W=20 L=4, as in the core's",
         "mirror, two units a core branch), two PX units (the core's exponential share) and one PT unit (its CTAT trim)",
         "sum into one node: IOUT = 4 I(PG unit) + 2 I(MX) + I(MT), about 4 uA; the cascode MC keeps it within 1 % as IOUT",
         "moves from 0.6 to 1.2 V. Cascode bias: MS1 (about 0.25 uA off PG) into the nfet mirror MN1/MN2, which pulls",
         "the same current through the starved diode MB, so VC sits one MB gate-source voltage below VDD, 0.2 to 0.33 V",
         "under PG over the corners: the mirror devices keep 0.2 V or more across them at 1.5 V and -40 C.",
         "Bias branches together about 0.5 uA (budget 1 uA)."])
s.pins([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PG"), ("ipin", "PX"), ("ipin", "PT"), ("opin", "IOUT")])
for i in range(4):
    s.mos(200 * i, -200, f"MO{i+1}", "pfet_01v8", 20, 4, "X", "PG", "VDD", "VDD",
          "PG unit W=20 L=4, matched to the core's mirror; four separate units (no m=); 80 um2: their copy error "
          "moves the mix of PG, PX and PT parts and so the drift (records/mismatch)")
for i in range(2):
    s.mos(800 + 200 * i, -500, f"MX{i+1}", "pfet_01v8", 20, 4, "X", "PX", "VDD", "VDD",
          "PX unit W=20 L=4, the core's PX diode's size: two units give twice MX's current, the share that the tap sweep sized")
s.mos(1200, -500, "MT1", "pfet_01v8", 20, 4, "X", "PT", "VDD", "VDD",
      "PT unit W=20 L=4, the core's PT diode's size: adds the CTAT trim once")
s.mos(0, 100, "MC", "pfet_01v8", 40, 1, "IOUT", "VC", "X", "VDD",
      "cascode W=40 L=1: wide, so at ss, -40 C, 1.5 V its VSG at 4 uA leaves the mirror units 0.25 V "
      "(W=10 left 0.19 V and the output drooped 0.1 % at the cold end)")
s.mos(900, -200, "MS1", "pfet_01v8", 5, 4, "N1", "PG", "VDD", "VDD",
      "W=5 L=4: about a quarter of a unit, 0.25 uA of cascode bias")
s.mos(900, 100, "MN1", "nfet_01v8", 2, 4, "N1", "N1", "VSS", "VSS",
      "W=2 L=4: bias mirror diode; long L for output resistance")
s.mos(1300, 100, "MN2", "nfet_01v8", 2, 4, "VC", "N1", "VSS", "VSS",
      "W=2 L=4: sinks MS1's current through MB")
s.mos(1300, -200, "MB", "pfet_01v8", 0.5, 20, "VC", "VC", "VDD", "VDD",
      "W=0.5 L=20: starved diode at about 100x the unit's current density: VC about 0.2 V below PG")
s.write(str(Path(__file__).with_name("outmirror.sch")))
