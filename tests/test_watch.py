"""Known-answer tests of bench watch's measurement code (benches/watch.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import watch as W  # noqa: E402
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


def test_trips_from_a_sweep():
    table = W.read_table(CASES / "watch_sweep_good.txt")
    cr, cf, hr, hf = W.trips(table)
    # VX crosses WH0 (0.200) between 0 (0.198) and 5 C (0.202): 2.5 C; WL0 (0.196) between -5 and 0 C
    assert cr == pytest.approx(2.5)
    assert cf == pytest.approx(-5 + 5 * (0.001 / 0.003))
    assert hr == pytest.approx(15 + 5 * (0.002 / 0.004))
    assert hf == pytest.approx(10 + 5 * (0.006 / 0.008))
    assert cr - cf > 0 and hr - hf > 0          # hysteresis has its sign


def test_garbled_and_missing_tables_fail():
    with pytest.raises(wc.BenchError):
        W.read_table(CASES / "watch_sweep_garbled.txt")
    with pytest.raises(wc.BenchError):
        W.read_table(CASES / "no_such_file.txt")


NET_OK = """.subckt ptat VDD VSS PG VX
XMC VG PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1
XM2 VG VG VX VSS sky130_fd_pr__nfet_01v8 L=1 W=40
XM1 VX VG VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1
.ends
"""
NET_WELL = """.subckt ptat VDD VSS PG VX VB
XMC VG PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1
XM2 VG VG VX VB sky130_fd_pr__nfet_01v8 L=1 W=40
XM1 VX VG VSS VB sky130_fd_pr__nfet_01v8 L=20 W=1
.ends
"""


def top(line):
    return f".subckt chebbiref_ana VDD VSS\n{line}\n.ends chebbiref_ana\n"


def test_node_in_well_counts_bodies_on_vbody():
    assert W.node_in_well(NET_OK, top("Xptat VDD VSS PG VX ptat")) == 0
    assert W.node_in_well(NET_WELL, top("Xptat VDD VSS PG VX VBODY ptat")) == 2
    assert W.node_in_well(NET_WELL, top("Xptat VDD VSS PG VX VSS ptat")) == 0
    with pytest.raises(wc.BenchError):       # ports do not match the instance
        W.node_in_well(NET_WELL, top("Xptat VDD VSS PG VX ptat"))
