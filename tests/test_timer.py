"""Known-answer tests of bench timer's measurements (benches/timer.py)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import timer  # noqa: E402
import wholecircuit as wc  # noqa: E402

CASES = ROOT / "tests" / "cases"
NODES = [0.2 + 0.05 * k for k in range(21)]   # 0.2 .. 1.2 V


def test_compliance_known_answer():
    # 100 nA at 0.2 V rising linearly to 101 nA at 1.2 V: 100.4 nA at 0.6 V, a 1 nA span
    cur = [100e-9 + 1e-9 * (v - 0.2) for v in NODES]
    assert timer.compliance_pct(NODES, cur) == pytest.approx(1 / 100.4 * 100, rel=1e-9)
    # falling instead of rising: the same span, referred to its own 0.6 V value
    fall = [101e-9 - 1e-9 * (v - 0.2) for v in NODES]   # 100.6 nA at 0.6 V
    assert timer.compliance_pct(NODES, fall) == pytest.approx(1 / 100.6 * 100, rel=1e-9)
    # twice the span gives twice the figure
    cur2 = [100e-9 + 2e-9 * (v - 0.2) for v in NODES]
    assert timer.compliance_pct(NODES, cur2) == pytest.approx(2 / 100.8 * 100, rel=1e-9)


def test_compliance_refuses_what_it_cannot_judge():
    cur = [1e-7] * len(NODES)
    with pytest.raises(wc.BenchError):
        timer.compliance_pct(NODES[:-2], cur[:-2])          # stops at 1.1 V
    with pytest.raises(wc.BenchError):
        timer.compliance_pct(NODES, cur[:-1])               # a column short
    with pytest.raises(wc.BenchError):
        timer.compliance_pct([v for v in NODES if abs(v - 0.6) > 1e-6] + [1.2],
                             cur)                           # no point at 0.6 V
    with pytest.raises(wc.BenchError):
        timer.compliance_pct(NODES, [0.0] * len(NODES))     # no current


def test_charge_time_known_answer():
    ramp = timer.grid(0.2, 1.0, 0.05)
    # 250 nA into 10 pF across 0.8 V: 32 us; half the current, twice the time
    assert timer.charge_time(ramp, [250e-9] * len(ramp), 10e-12) == pytest.approx(32e-6, rel=1e-12)
    assert timer.charge_time(ramp, [125e-9] * len(ramp), 10e-12) == pytest.approx(64e-6, rel=1e-12)
    # I(V) = I0 (1 + a (V - 0.2)): T = C / (I0 a) ln(1 + 0.8 a); trapezoids on 50 mV steps
    i0, a = 250e-9, 0.2
    cur = [i0 * (1 + a * (v - 0.2)) for v in ramp]
    exact = 10e-12 / (i0 * a) * math.log(1 + 0.8 * a)
    assert timer.charge_time(ramp, cur, 10e-12) == pytest.approx(exact, rel=3e-5)   # trapezoids: +1.4e-5
    assert exact < 32e-6


def test_charge_time_refuses_what_it_cannot_judge():
    ramp = timer.grid(0.2, 1.0, 0.05)
    with pytest.raises(wc.BenchError):
        timer.charge_time(ramp[::-1], [2.5e-7] * len(ramp), 10e-12)     # decreasing
    with pytest.raises(wc.BenchError):
        timer.charge_time(ramp[:-1], [2.5e-7] * (len(ramp) - 1), 10e-12)  # stops short of 1.0 V
    with pytest.raises(wc.BenchError):
        timer.charge_time(ramp, [2.5e-7] * (len(ramp) - 1) + [-1e-9], 10e-12)  # a current below 0


def test_grid():
    assert timer.grid(0.2, 1.0, 0.05) == pytest.approx([0.2 + 0.05 * k for k in range(17)])
    assert len(timer.grid(-40, 85, 5)) == 26
    with pytest.raises(wc.BenchError):
        timer.grid(0.2, 1.0, 0.3)


def test_nested_sweep_blocks_and_periods():
    # tests/cases/timer_nested_ramp.txt: three outer points of a 0.2, 0.6, 1.0 V ramp: 250 nA flat,
    # 125 nA flat, 200 -> 300 nA
    inner, values = wc.read_wrdata(CASES / "timer_nested_ramp.txt", 1)
    blocks = timer.split_nested(inner, values, [0.2, 0.6, 1.0], [-40, 27, 85])
    assert blocks[1] == pytest.approx([1.25e-7] * 3)
    periods = [timer.charge_time([0.2, 0.6, 1.0], b, 10e-12) for b in blocks]
    assert periods[0] == pytest.approx(32e-6, rel=1e-12)
    assert periods[1] == pytest.approx(64e-6, rel=1e-12)
    # trapezoids: 0.4 V x (1/200n + 1/250n)/2 + 0.4 V x (1/250n + 1/300n)/2, times 10 pF
    assert periods[2] == pytest.approx(10e-12 * 0.2 * (1 / 2e-7 + 2 / 2.5e-7 + 1 / 3e-7), rel=1e-12)


def test_nested_sweep_refuses_short_or_garbled_input():
    inner, values = wc.read_wrdata(CASES / "timer_nested_short.txt", 1)
    with pytest.raises(wc.BenchError):
        timer.split_nested(inner, values, [0.2, 0.6, 1.0], [-40, 27])   # 5 points, not 6
    inner, values = wc.read_wrdata(CASES / "timer_nested_ramp.txt", 1)
    with pytest.raises(wc.BenchError):
        timer.split_nested(inner, values, [0.2, 0.5, 1.0], [-40, 27, 85])  # another grid


def test_probed_top_on_the_real_top():
    text = timer.probed_top((ROOT / "spice" / "chebbiref_ana.spice").read_text())
    lines = text.splitlines()
    assert [l for l in lines if l.startswith(".subckt")] == [
        ".subckt chebbiref_ana_tmrp VDD VSS IOUT EN SEL0 SEL1 SEL2 SEL3 SEL4 CMP0 CMP1 CMP2 CMP3 ITMR TEN Z0 Z1 HOLD"]
    timers = [l for l in lines if l.split() and l.split()[-1] == "timer"]
    assert timers == ["Xtimer VDDTMR VSS PGH PXH PTH TEN ITMR timer"]
    assert lines.count("Vtmrp VDD VDDTMR DC 0") == 1
    # nothing else moved off VDD: every other instance line is as in the top
    top = (ROOT / "spice" / "chebbiref_ana.spice").read_text().splitlines()
    others = [l for l in lines if l.startswith("X") and not l.endswith(" timer")]
    assert others == [l for l in top if l.startswith("X") and not l.endswith(" timer")]
    assert lines[-1].startswith(".ends")


def test_probed_top_refuses_what_it_cannot_place():
    with pytest.raises(wc.BenchError):
        timer.probed_top((CASES / "timer_top_two_timers.spice").read_text())
    with pytest.raises(wc.BenchError):
        timer.probed_top((CASES / "timer_top_vss_first.spice").read_text())
    with pytest.raises(wc.BenchError):
        timer.probed_top("* no top here\n")


def test_ratio_figure():
    assert timer.ratio_figure(250e-9, 4e-6) == pytest.approx(1 / 16)
    with pytest.raises(wc.BenchError):
        timer.ratio_figure(-250e-9, 4e-6)
