"""Bench coredrift: the core alone, at the typical code, over temperature (command bench, cell core).

The block under test is the core as signoff gives it in $SIGNOFF_NETLIST: in signoff/core.toml the
netlist extracted from its layout. Around it, only fixtures:
* the p-well / deep n-well junction, the kit's card (well_pw2dn, from $SIGNOFF_HEADER's include)
  with the drawn well's area and perimeter, as in the analog top;
* the five taps at their 27 C values (the ladder's T0..T4: 0, 77.5, 115.3, 152.5 and 295.1 mV),
  each through the ladder's output resistance at T2 (R_TAP below), so that the body's junction
  current sags the tap as in the part;
* the selects driven as in the part's held benches, by kit sky130_fd_sc_hd__buf_2 cells whose
  inputs are tied to the rails: SEL2 high, the others low, so the body switch of the typical code
  joins T2 to VBODY;
* the output mirror's sum taken by plain kit pfet_01v8 copies (W=20 L=4, the core's unit): four on
  PG, two on PX, one on PT, as the output mirror weights them, their drains on a 0.9 V source.
A .dc temperature sweep, -40 to 85 C in 5 C steps, gives the summed current; the box method
(model/drift.py) gives tc_ppm. Also printed: iout_ua at 25 C (a point of the sweep) (the fixed taps and plain copies set
it apart from the part's output, so it is reported, not bound).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402
import wholecircuit as wc  # noqa: E402

TAPS_V = (0.0, 0.0775, 0.1153, 0.1525, 0.2951)   # T0..T4 at 27 C (records/tapsweep)
# The ladder's Thevenin resistance at T2: its tap string is about 170 kOhm (cells/ladder.sch), T2
# lies 68 of its 183 length units above T0, and T4 is held by the followers' 1/gm, about 22 kOhm
# (bench f7's r_t4_kohm): 63 kOhm below in parallel with 107 + 22 kOhm above, about 42 kOhm.
R_TAP = "42k"
TYPICAL_CODE = 2
# The drawn isolated p-well under the core (layout/core.tcl), as in spice/chebbiref_ana.spice.
WELL_AREA_UM2 = 3137.6
WELL_PERIM_UM = 224.06
COPY = "sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58"
WEIGHTS = (("PG", 4), ("PX", 2), ("PT", 1))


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
    for net, weight in WEIGHTS:
        for _ in range(weight):
            n += 1
            lines.append(f"XMO{n} nout {net.lower()} vdd vdd {COPY}")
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
