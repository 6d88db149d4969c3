"""Known-answer tests of benches watch and watchwell's measurement code."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import watch as W  # noqa: E402
import watchwell as WW  # noqa: E402
import wholecircuit as wc  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_crossing_interpolates_rising_and_falling():
    t = [0, 5, 10]
    assert W.crossing(t, [-2e-3, 1e-3, 4e-3]) == (pytest.approx(10 / 3), 0)
    # falling: a crossing downwards is found only when asked for
    assert W.crossing(t, [3e-3, 1e-3, -1e-3], rising=False) == (pytest.approx(7.5), 1)
    with pytest.raises(wc.BenchError):
        W.crossing(t, [3e-3, 1e-3, -1e-3])


def test_crossing_needs_exactly_one():
    with pytest.raises(wc.BenchError):
        W.crossing([0, 5, 10], [1e-3, 2e-3, 3e-3])
    with pytest.raises(wc.BenchError):
        W.crossing([0, 5, 10, 15], [-1e-3, 1e-3, -1e-3, 1e-3])


def test_trips_from_a_downward_sweep():
    # the case file runs 85 .. -40 C, as the bench's sweeps do; VBE = 0.700 - 2 mV/C x T,
    # WR0 = 0.690 + 2 mV/C x T, WF0 = WR0 + 16 mV, WR1 = 0.600 + 1 mV/C x T, WF1 = WR1 + 15 mV
    table = W.read_table(CASES / "watch_sweep_good.txt")
    assert table["temp"] == sorted(table["temp"])
    cr, cf, hr, hf = W.trips(table)
    assert cr == pytest.approx(2.5)
    assert cf == pytest.approx(-1.5)
    assert hr == pytest.approx(100 / 3)
    assert hf == pytest.approx(85 / 3)
    assert cr - cf == pytest.approx(4.0) and hr - hf == pytest.approx(5.0)   # hysteresis has its sign


def test_ends_of_a_sweep():
    table = W.read_table(CASES / "watch_sweep_good.txt")
    assert W.ends_ok(table, 1.8)
    stuck = dict(table, z1=[0.0] * len(table["z1"]))           # Z1 never rises
    assert not W.ends_ok(stuck, 1.8)
    inverted = dict(table, z0=list(reversed(table["z0"])))     # Z0 high when cold
    assert not W.ends_ok(inverted, 1.8)
    short = {k: v[1:] for k, v in table.items()}               # no -40 C point
    with pytest.raises(wc.BenchError):
        W.ends_ok(short, 1.8)


def test_garbled_missing_and_doubled_tables_fail(tmp_path):
    with pytest.raises(wc.BenchError):
        W.read_table(CASES / "watch_sweep_garbled.txt")
    with pytest.raises(wc.BenchError):
        W.read_table(CASES / "no_such_file.txt")
    lines = (CASES / "watch_sweep_good.txt").read_text().splitlines()
    doubled = tmp_path / "doubled.txt"
    doubled.write_text("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(wc.BenchError):
        W.read_table(doubled)


def shifted(dt):
    """The good case with every node moved so that each trip lies dt C higher."""
    t = W.read_table(CASES / "watch_sweep_good.txt")
    out = dict(t)
    out["vbe"] = [v + 0.004 * dt for v in t["vbe"]]           # cold taps close at 4 mV/C
    out["wr1"] = [v + 0.001 * dt for v in t["wr1"]]           # the hot taps at 3 mV/C: VBE's
    out["wf1"] = [v + 0.001 * dt for v in t["wf1"]]           # 4 mV x dt, less 1 mV x dt here
    return out


def test_spreads_over_codes_in_both_orders():
    up = {c: shifted(0.5 * c) for c in range(5)}              # code 4 warmest
    down = {c: shifted(2.0 - 0.5 * c) for c in range(5)}      # code 0 warmest
    for tables in (up, down):
        cold, hot = WW.spreads(tables)
        assert cold == pytest.approx(2.0)
        assert hot == pytest.approx(2.0)
    one = {c: shifted(3.0 if c == 2 else 0.0) for c in range(5)}
    assert WW.spreads(one) == (pytest.approx(3.0), pytest.approx(3.0))
    with pytest.raises(wc.BenchError):                        # a code's sweep missing
        WW.spreads({c: shifted(0) for c in range(4)})


NET_OK = """.subckt ptat VDD VSS PG WR0 WF0 WR1 WF1
XMP1A net1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=1
XMD1 G1 G1 V1 VSS sky130_fd_pr__nfet_01v8 L=1 W=80
XML1 V1 G1 VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1
.ends
"""
NET_WELL = """.subckt ptat VDD VSS PG WR0 WF0 WR1 WF1 VB
XMP1A net1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=1
XMD1 G1 G1 V1 VSS sky130_fd_pr__nfet_01v8 L=1 W=80
XML1 V1 G1 VSS VB sky130_fd_pr__nfet_01v8 L=20 W=1
.ends
"""


def top(line):
    return f".subckt chebbiref_ana VDD VSS\n{line}\n.ends chebbiref_ana\n"


def test_node_in_well_counts_bodies_on_vbody():
    assert W.node_in_well(NET_OK, top("Xptat VDD VSS PG WR0 WF0 WR1 WF1 ptat")) == 0
    assert W.node_in_well(NET_WELL, top("Xptat VDD VSS PG WR0 WF0 WR1 WF1 VBODY ptat")) == 1
    assert W.node_in_well(NET_WELL, top("Xptat VDD VSS PG WR0 WF0 WR1 WF1 VSS ptat")) == 0
    with pytest.raises(wc.BenchError):       # ports do not match the instance
        W.node_in_well(NET_WELL, top("Xptat VDD VSS PG WR0 WF0 WR1 WF1 ptat"))


def test_settled_current_leaves_out_switching_points():
    vdd = 1.5
    # a: the point at 5.6 uA has Z1 between the rails; its neighbours change state around it
    a = {"iw": [0.15e-6, 0.15e-6, 5.6e-6, 0.16e-6, 0.16e-6, 0.14e-6],
         "z0": [0, 0, 0, 1.5, 1.5, 1.5], "z1": [0, 0, 0.18, 1.5, 1.5, 1.5]}
    # b: an inner stage crossing (3.1 uA) with both outputs still at a rail, beside a state change
    b = {"iw": [0.20e-6, 0.20e-6, 3.1e-6, 0.10e-6, 0.10e-6, 0.12e-6],
         "z0": [0, 0, 1.5, 1.5, 1.5, 1.5], "z1": [0, 0, 0, 0, 1.5, 1.5]}
    # left out: a[2], a[3] (around the change from state 00 to 11), b[1..4] (around two changes)
    assert W.settled_current([a, b], vdd) == (pytest.approx(0.20e-6), 2 + 4)
    assert W.settled_current([b, a], vdd) == (pytest.approx(0.20e-6), 6)
    # the largest settled point wins, whichever sweep holds it
    c = {"iw": [0.3e-6, 0.3e-6, 0.1e-6, 0.1e-6], "z0": [0, 0, 1.5, 1.5], "z1": [0, 0, 1.5, 1.5]}
    assert W.settled_current([a, c], vdd)[0] == pytest.approx(0.3e-6)
    # a sweep with fewer than two settled points cannot give a figure
    with pytest.raises(wc.BenchError):
        W.settled_current([{"iw": [1e-6, 2e-6], "z0": [0.7, 0.7], "z1": [0, 0]}], vdd)
    with pytest.raises(wc.BenchError):
        W.settled_current([], vdd)
