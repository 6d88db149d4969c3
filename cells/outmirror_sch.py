"""Types out cells/outmirror.sch (run from the repository root: python3 cells/outmirror_sch.py)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import Sch  # noqa: E402

s = Sch(["outmirror: wide-swing cascoded pfet_01v8 output mirror. Four PG units (W=10 L=2, as in the core's",
         "mirror, two units a core branch) copy the core current to 4 uA; the cascode MC keeps it within 1 % as IOUT",
         "moves from 0.6 to 1.2 V. Cascode bias: MS1 (about 0.25 uA off PG) into the nfet mirror MN1/MN2, which pulls",
         "the same current through the starved diode MB, so VC sits one MB gate-source voltage below VDD, 0.2 to 0.33 V",
         "under PG over the corners: the mirror devices keep 0.2 V or more across them at 1.5 V and -40 C.",
         "Bias branches together about 0.5 uA (budget 1 uA)."])
s.pins([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PG"), ("opin", "IOUT")])
for i in range(4):
    s.mos(200 * i, -200, f"MO{i+1}", "pfet_01v8", 10, 2, "X", "PG", "VDD", "VDD",
          "PG unit W=10 L=2, matched to the core's mirror; four separate units give 4 uA (no m=)")
s.mos(0, 100, "MC", "pfet_01v8", 10, 1, "IOUT", "VC", "X", "VDD",
      "cascode W=10 L=1: wide, so its VSG stays near the unit's and the mirror keeps 0.2 V of headroom")
s.mos(900, -200, "MS1", "pfet_01v8", 5, 4, "N1", "PG", "VDD", "VDD",
      "W=5 L=4: about a quarter of a unit, 0.25 uA of cascode bias")
s.mos(900, 100, "MN1", "nfet_01v8", 2, 4, "N1", "N1", "VSS", "VSS",
      "W=2 L=4: bias mirror diode; long L for output resistance")
s.mos(1300, 100, "MN2", "nfet_01v8", 2, 4, "VC", "N1", "VSS", "VSS",
      "W=2 L=4: sinks MS1's current through MB")
s.mos(1300, -200, "MB", "pfet_01v8", 0.5, 20, "VC", "VC", "VDD", "VDD",
      "W=0.5 L=20: starved diode at about 100x the unit's current density: VC about 0.2 V below PG")
s.write(str(Path(__file__).with_name("outmirror.sch")))
