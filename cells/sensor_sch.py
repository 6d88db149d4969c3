"""Types out cells/sensor.sch (run from the repository root: python3 cells/sensor_sch.py)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import Sch  # noqa: E402

s = Sch(["sensor: process-corner signal VS = I*Rs + VGS(MD1) + VGS(MD2) - VBE(Q1).",
         "The two lvt nfet diodes carry the nfet threshold shift (both add); the npn VBE cancels their",
         "temperature slope and magnitude without a process shift, so VS - THk keeps the nfet corner and",
         "follows the ladder's I*R over temperature. I from PG (same copy as the ladder's). EN low: no current."])
s.pins([("iopin","VDD"),("iopin","VSS"),("ipin","EN"),("ipin","PG"),("opin","VS")])
s.mos(0, 0, "MP1", "pfet_01v8", 10, 8, "A", "PG", "PS", "VDD", "PG copy, about 0.22 uA; same W/L as the ladder's reference copies so VS and THk share one current (F2); 80 um2 for F4")
s.mos(0, -150, "MS1", "pfet_01v8", 8, 0.15, "PS", "ENB", "VDD", "VDD", "EN switch on the source side, W/L 53: under 0.2 mV drop at 0.22 uA, so MP1 still copies PG; leaves no charge on A while off")
s.res(20, 300, "R1", 0.35, 450, "A", "N2", "VSS", "Rs about 0.42 MOhm: lifts VS by I*Rs (about 90 mV) so the emitter sink MNE stays saturated at sf; same res_high_po width as the ladder")
s.mos(0, 450, "MD2", "nfet_01v8_lvt", 20, 1.4, "N2", "N2", "N1", "VSS", "sensing diode, W/L 14.3 at about 0.23 uA sets its temperature slope so that two VGS cancel one VBE and follow the thresholds' I x R (F2; W=16 before the W=20 L=4 mirror unit changed the copies' temperature slope); 28 um2 for F4")
s.mos(0, 600, "MD1", "nfet_01v8_lvt", 20, 1.4, "N1", "N1", "VSS", "VSS", "sensing diode, as MD2; also the mirror input of MNE")
s.npn(400, 0, "Q1", "npn_05v5_W1p00L1p00", "VDD", "A", "VS", "VSS", "emitter follower: subtracts VBE, a CTAT with almost no process shift")
s.mos(380, 300, "MNE", "nfet_01v8_lvt", 20, 1.4, "VS", "N1", "VSS", "VSS", "emitter sink, copy of MD1: VBE taken at the same 0.22 uA")
s.mos(380, 450, "MOA", "nfet_01v8", 0.42, 0.5, "A", "ENB", "VSS", "VSS", "EN low: holds A at VSS so Q1 is off")
s.mos(380, 600, "MOV", "nfet_01v8", 0.42, 0.5, "VS", "ENB", "VSS", "VSS", "EN low: parks VS at VSS")
s.mos(800, 0, "MIP", "pfet_01v8", 0.42, 1, "ENB", "EN", "VDD", "VDD", "EN inverter, small: logic only")
s.mos(800, 150, "MIN", "nfet_01v8", 0.42, 1, "ENB", "EN", "VSS", "VSS", "EN inverter, small: logic only")
s.write(str(Path(__file__).with_name("sensor.sch")))
