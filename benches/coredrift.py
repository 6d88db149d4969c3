"""Bench coredrift: the core alone, at the typical code, over temperature (command bench, cell core).

The block under test is the core as signoff gives it in $SIGNOFF_NETLIST: in signoff/core.toml the
netlist extracted from its layout. Around it, only fixtures:
* the p-well / deep n-well junction, the kit's card (well_pw2dn, from $SIGNOFF_HEADER's include)
  with the drawn well's area and perimeter, as in the analog top;
* the five taps at their 27 C values at tt (the ladder's T0..T4 with the core at code 2: 0, 83.3,
  118.7, 139.4 and 308.5 mV), each through the ladder's output resistance at T2 (R_TAP below), so
  that the body's junction current sags the tap as in the part;
* the selects driven as in the part's held benches, by kit sky130_fd_sc_hd__buf_2 cells whose
  inputs are tied to the rails: SEL2 high, the others low, so the body switch of the typical code
  joins T2 to VBODY;
* the output mirror's sum taken by copies of its own units (cells/outmirror.sch), each a kit
  pfet_01v8 as drawn there: four PG units (MO1..MO4, each two W=40 L=4 in series) on PG, two PX
  units (MX1, MX2, one W=20 L=4 each) on PX, one PT unit (MT1, a pair) on PT, their drains on a
  0.9 V source (the mirror's cascode MC left out).
A .dc temperature sweep, -40 to 85 C in 5 C steps, gives the summed current; the box method
(model/drift.py) gives tc_ppm. Also printed: iout_ua at 25 C (a point of the sweep) (the fixed taps and the copies
without the mirror's cascode set it apart from the part's output, so it is reported, not bound).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402
import model_blocks as mb  # noqa: E402
import wholecircuit as wc  # noqa: E402

# T0..T4 at tt, 27 C, the core's body on T2 (records/sensorsweep, its corner tt row at 27 C:
# schematic ladder fed by the core's PG)
TAPS_V = (0.0, 0.0833, 0.1187, 0.1394, 0.3085)
# The ladder's Thevenin resistance at T2: its tap string RT1..RT4 (cells/ladder.sch: 49.46, 20.5,
# 11.55 and 101.48 um of one width, 183 in all) carries T4 / 1.76 uA, about 175 kOhm; T2 lies 70
# of the 183 above T0, and T4 is held by the followers' 1/gm, about 22 kOhm (bench f7's
# r_t4_kohm): 67 kOhm below in parallel with 108 + 22 kOhm above, about 44 kOhm.
R_TAP = "44k"
TYPICAL_CODE = 2
# The drawn isolated p-well under the core (layout/core.tcl), as in spice/chebbiref_ana.spice.
WELL_AREA_UM2 = 3137.6
WELL_PERIM_UM = 224.06
# The output mirror's inputs: units, and the kind of unit (benches/model_blocks.py pfet_unit).
WEIGHTS = (("PG", 4, "pair"), ("PX", 2, "single"), ("PT", 1, "pair"))


def deck(corner):
    lines = [f"* core alone at code {TYPICAL_CODE}, temperature sweep",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {wc.STD_CELLS}",
             ".options reltol=1e-5",
             f"Vsup vdd 0 DC {corner.vdd}",
             "Xcore vdd 0 pg px pt vbody t0 t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 core",
             f"Xdpw vbody vdd well_pw2dn area={WELL_AREA_UM2} perim={WELL_PERIM_UM}"]
    for k, v in enumerate(TAPS_V):
        lines.append(f"Vt{k} tsrc{k} 0 DC {v}")
        lines.append(f"Rt{k} tsrc{k} t{k} {R_TAP}")
        tie = "vdd" if k == TYPICAL_CODE else "0"
        lines.append(f"Xbsel{k} {tie} 0 0 vdd vdd sel{k} sky130_fd_sc_hd__buf_2")
    n = 0
    for net, weight, kind in WEIGHTS:
        for _ in range(weight):
            n += 1
            lines += mb.pfet_unit(f"XMO{n}", "nout", net.lower(), "vdd", kind)
    lines += [f"Vout nout 0 DC {corner.vout}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "dc temp -40 85 5",
              "wrdata coredrift.txt i(vout)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def body(corner):
    wc.run(deck(corner), "coredrift", corner)
    temps, currents = wc.read_wrdata(corner.dir / "coredrift.txt", 1)
    # i(vout) is the current into the source's + node from the copies: positive.
    if min(currents) <= 0:
        raise wc.BenchError(f"the summed copy current falls to {min(currents)} A")
    grid = [round(t) for t in temps]
    if 25 not in grid:
        raise wc.BenchError("the sweep holds no 25 C point")
    wc.emit(tc_ppm=round(boxdrift.box_drift_ppm(temps, currents), 3),
            iout_ua=round(currents[grid.index(25)] * 1e6, 4))


if __name__ == "__main__":
    wc.main(body)
