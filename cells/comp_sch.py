"""Types out cells/comp.sch (run from the repository root: python3 cells/comp_sch.py)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import Sch  # noqa: E402

s = Sch(["comp: PMOS-input five-transistor OTA (M1..M4, tail MT from PG), then a common-source stage M5 that is a copy",
         "of the load M4 biased at half the tail current (MCL): it trips exactly where the OTA balances (F5),",
         "at any supply and temperature. Output inverter MOP/MON gives OUT high when INP > INN.",
         "EN low: the tail switch MTS opens, MYL pulls Y low and MPK pulls Z high, so OUT is parked low."])
s.pins([("iopin","VDD"),("iopin","VSS"),("ipin","EN"),("ipin","PG"),("ipin","INP"),("ipin","INN"),("opin","OUT")])
s.mos(0, 0, "MT", "pfet_01v8", 10, 8, "TS", "PG", "VDD", "VDD", "tail, PG copy about 0.22 uA: decides in a few us, within the 0.5 uA budget")
s.mos(0, 150, "MTS", "pfet_01v8", 2, 0.5, "CS", "ENB", "TS", "VDD", "EN switch in the tail's drain path, so its drop does not move the tail current")
s.mos(0, 350, "M1", "pfet_01v8", 24, 5, "X", "INP", "CS", "CS", "input pair, 120 um2 each: random offset sigma under 1 mV (F4); body on its source for headroom at 1.5 V")
s.mos(400, 350, "M2", "pfet_01v8", 24, 5, "Y", "INN", "CS", "CS", "input pair, matched to M1")
s.mos(0, 550, "M3", "nfet_01v8", 10, 8, "X", "X", "VSS", "VSS", "diode load, 80 um2: its mismatch counts almost fully in weak inversion (F4)")
s.mos(400, 550, "M4", "nfet_01v8", 10, 8, "Y", "X", "VSS", "VSS", "mirror load, matched to M3; long L for output resistance (gain)")
s.mos(800, 550, "M5", "nfet_01v8", 10, 8, "Z", "Y", "VSS", "VSS", "copy of M4 at M4's current: trips at the OTA's balance level, Y = VGS(M4) (F5); long L")
s.mos(400, 850, "MCY", "nfet_01v8", 10, 8, "VSS", "Y", "VSS", "VSS", "gate load on Y equal to M3 so Y and X charge alike when EN rises: no false high while the OTA starts")
s.mos(0, 700, "MXL", "nfet_01v8", 0.42, 0.5, "X", "ENB", "VSS", "VSS", "EN low: X low like Y, so both start from VSS")
s.mos(800, 150, "MCL", "pfet_01v8", 5, 8, "Z", "PG", "VDD", "VDD", "PG copy, half of MT's W: M5's current equals M4's at balance (F5)")
s.mos(800, 0, "MPK", "pfet_01v8", 0.42, 0.5, "Z", "EN", "VDD", "VDD", "EN low: parks Z high, so OUT is low")
s.mos(400, 700, "MYL", "nfet_01v8", 0.42, 0.5, "Y", "ENB", "VSS", "VSS", "EN low: pulls Y low so M5 is off and draws nothing")
s.mos(1200, 0, "MOP", "pfet_01v8", 0.42, 1, "OUT", "Z", "VDD", "VDD", "output inverter: Z swings rail to rail, so its threshold does not matter")
s.mos(1200, 150, "MON", "nfet_01v8", 0.42, 1, "OUT", "Z", "VSS", "VSS", "output inverter")
s.mos(1200, 350, "MIP", "pfet_01v8", 0.42, 1, "ENB", "EN", "VDD", "VDD", "EN inverter, small: logic only")
s.mos(1200, 500, "MIN", "nfet_01v8", 0.42, 1, "ENB", "EN", "VSS", "VSS", "EN inverter, small: logic only")
s.write(str(Path(__file__).with_name("comp.sch")))
