"""Known-answer tests of the figures the whole-circuit benches compute (benches/wholecircuit.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wholecircuit as wc  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_settle_against_final_value_not_the_run_itself():
    # Window 4.10 .. 4.12 uA against an operating point of 4.00 uA: 3 %, not the 0.5 % spread.
    assert wc.settle_pct(4.12e-6, 4.10e-6, 4.00e-6) == pytest.approx(3.0)
    # Below the final value by the same amount gives the same figure (sign does not matter).
    assert wc.settle_pct(3.90e-6, 3.88e-6, 4.00e-6) == pytest.approx(3.0)
    # The larger of the two distances counts, whichever side it is on.
    assert wc.settle_pct(4.04e-6, 3.98e-6, 4.00e-6) == pytest.approx(1.0)
    assert wc.settle_pct(4.02e-6, 3.96e-6, 4.00e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("args", [(4e-6, 4e-6, 0.0), (4e-6, 4e-6, -4e-6), (3e-6, 4e-6, 4e-6)])
def test_settle_bad_input(args):
    with pytest.raises(wc.BenchError):
        wc.settle_pct(*args)


def test_line_known_answer():
    volts = [1.5 + 0.05 * k for k in range(10)]           # 1.5 .. 1.95 V
    cur = [4e-6 * (1 + 0.04 * (v - 1.725)) for v in volts]  # 4 %/V about the middle
    assert wc.line_pct_per_v(volts, cur, 1.5, 1.95) == pytest.approx(4.0, rel=1e-9)
    falling = [4e-6 * (1 - 0.04 * (v - 1.725)) for v in volts]
    assert wc.line_pct_per_v(volts, falling, 1.5, 1.95) == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("volts,cur", [
    ([1.5, 1.8], [1.0, 1.0]),            # does not reach 1.95 V
    ([1.6, 1.95], [1.0, 1.0]),           # does not start at 1.5 V
    ([1.5, 1.95], [1.0]),                # lengths differ
    ([1.5, 1.95], [-1.0, -1.0]),         # no current
])
def test_line_bad_input(volts, cur):
    with pytest.raises(wc.BenchError):
        wc.line_pct_per_v(volts, cur, 1.5, 1.95)


def test_decode_code_lines():
    vdd = 1.5
    assert wc.decode({"code0_end": 1.5, "code1_end": 1.5, "code2_end": 0.0}, vdd) == 3
    assert wc.decode({"code0_end": 0.0, "code1_end": 0.0, "code2_end": 1.5}, vdd) == 4
    assert wc.decode({"code0_end": 0.0, "code1_end": 1.5, "code2_end": 0.0}, vdd) == 2


@pytest.mark.parametrize("values", [
    {"code0_end": 0.75, "code1_end": 0.0, "code2_end": 0.0},   # a line stuck half way
    {"code0_end": 1.5, "code1_end": 0.0, "code2_end": 1.5},    # code 5 does not exist
    {"code0_end": 1.5, "code1_end": 0.0},                      # a line missing
])
def test_decode_bad(values):
    with pytest.raises(wc.BenchError):
        wc.decode(values, 1.5)


def test_latch_cycle_counts_from_the_ramp():
    assert wc.latch_cycle({"t_ready": 109.501e-6}) == 110
    assert wc.latch_cycle({"t_ready": 100.2e-6}) == 101
    with pytest.raises(wc.BenchError):
        wc.latch_cycle({"t_ready": -1.0})
    with pytest.raises(wc.BenchError):
        wc.latch_cycle({})


def test_vs_margin_picks_nearest_decision_in_both_orders():
    a = {"vs_th1": 0.050, "vs_th2": 0.012, "vs_th3": -0.020, "vs_th4": -0.060}
    b = {"vs_th1": 0.050, "vs_th2": 0.020, "vs_th3": -0.012, "vs_th4": -0.060}
    assert wc.vs_margin_mv(a) == pytest.approx(12.0)
    assert wc.vs_margin_mv(b) == pytest.approx(-12.0)


def test_read_wrdata(tmp_path):
    good = tmp_path / "g.txt"
    good.write_text(" temp-sweep i(vload)\n-40 4.0e-6\n85 4.1e-6\n")
    t, i = wc.read_wrdata(good, 1)
    assert t == [-40.0, 85.0] and i == [4.0e-6, 4.1e-6]
    assert wc.read_wrdata(CASES / "wrdata_temp_sweep.txt", 1)[0][0] == -40.0
    bad = tmp_path / "b.txt"
    bad.write_text(" temp-sweep i(vload)\n-40 4.0e-6\n85 x\n")
    with pytest.raises(wc.BenchError):
        wc.read_wrdata(bad, 1)
    with pytest.raises(wc.BenchError):
        wc.read_wrdata(tmp_path / "missing.txt", 1)
    with pytest.raises(wc.BenchError):
        wc.read_wrdata(good, 2)


def test_code_table_has_every_corner():
    # model/code_table.csv: each corner's nearest tap by the calibration law (records/sensorsweep)
    assert [wc.table_code(p) for p in ("sf", "ff", "tt", "ss", "fs")] == [1, 1, 2, 3, 3]
    with pytest.raises(wc.BenchError):
        wc.table_code("nokit")
