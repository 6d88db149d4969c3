"""Known answers of bench points (benches/points.py) and of the shared point set (benches/processpoint.py)."""
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import points as P  # noqa: E402
import processpoint as pp  # noqa: E402
import wholecircuit as wc  # noqa: E402

CASES = ROOT / "tests" / "cases"
TT_HEADER = """* tt
.param MC_MM_SWITCH=0
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/continuous/parameters_cap_nom.spice
.temp 27
.param vdd=1.8
.param vout=0.9
"""


def test_v_vertex_recovers_a_known_v():
    # y = 7 + 0.5 |x - 130| at 125, 131.25, 137.5 mV
    xs = [125.0, 131.25, 137.5]
    b, m, s = P.v_vertex(xs, [7 + 0.5 * abs(x - 130) for x in xs])
    assert b == pytest.approx(130.0) and m == pytest.approx(7.0) and s == pytest.approx(0.5)
    # the mirror image: the vertex on the other side of the middle node
    b, _, _ = P.v_vertex(xs, [7 + 0.5 * abs(x - 133) for x in xs])
    assert b == pytest.approx(133.0)


def test_v_vertex_refuses_bad_triples():
    with pytest.raises(wc.BenchError):
        P.v_vertex([1, 2, 3], [5, 6, 7])          # the middle is not the least
    with pytest.raises(wc.BenchError):
        P.v_vertex([3, 2, 1], [7, 6, 7])          # taps not rising


def row(name, cal, two):
    return {"point": name, "tc_cal_ppm": cal, "tc2_ppm": two}


def test_summary_known_answers_and_worst_in_both_orders():
    rows = [row("a", 10, 20), row("b", 30, 40), row("c", 5, 10), row("d", 80, 16)]
    share, ratio, worst, where = P.summary(rows)
    assert share == pytest.approx(0.5)
    assert ratio == pytest.approx(0.75)           # median of 0.5, 0.75, 5.0 (c's code 2 is under 15)
    assert (worst, where) == (80, "d")
    assert P.summary(rows[::-1])[2:] == (80, "d")
    with pytest.raises(wc.BenchError):
        P.summary([row("a", 10, 12)])             # no point where code 2 drifts over 15 ppm/C
    with pytest.raises(wc.BenchError):
        P.summary([])


def test_tap_at_27_interpolates():
    assert P.tap_at_27([25, 30], [0.100, 0.110]) == pytest.approx(0.104)
    with pytest.raises(wc.BenchError):
        P.tap_at_27([30, 35], [0.1, 0.2])


def test_fine_ladder_keeps_the_string_and_moves_t2():
    ladder = P.ladder_of((CASES / "points_ladder.spice").read_text())
    text = P.fine_ladder(ladder, 20)
    segs = re.findall(r"^XRS(\d+) (\S+) (\S+) VSS sky130_fd_pr__res_high_po w=0.35 l=([0-9.]+)", text, re.M)
    assert len(segs) == P.FINE
    assert sum(float(s[3]) for s in segs) == pytest.approx(45.75 + 22.39 + 22.39 + 92.47, abs=0.01)
    assert segs[19][1] == "T2" and segs[20][2] == "T2"      # node 20 is T2
    assert segs[0][2] == "VSS" and segs[-1][1] == "T4"
    assert not re.search(r"^XRT", text, re.M) and text.startswith(".subckt ladder_fine ")
    assert "XRA5 TH4 R4" in text                              # the threshold string stays
    # at an end node T2 is joined to that end
    assert "RJ2 T2 VSS" in P.fine_ladder(ladder, 0) and "RJ2 T2 T4" in P.fine_ladder(ladder, P.FINE)
    with pytest.raises(wc.BenchError):
        P.fine_ladder(ladder, P.FINE + 1)
    with pytest.raises(wc.BenchError):
        P.fine_ladder(ladder.replace("XRT3", "XRX3"), 4)      # a tap string that is not four segments
    with pytest.raises(wc.BenchError):
        P.ladder_of("* no ladder here\n")


def test_point_header_sets_the_points_supply_and_temperature(tmp_path):
    sp = pp.SetPoint(pp.Point("fs", {"fet": {"fs": 1}}), "corner", 1.95, -40)
    text = P.point_header(sp, TT_HEADER, tmp_path)
    assert ".temp -40" in text and ".param vdd=1.95" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text
    assert "parameters_fet_tt" not in text and (tmp_path / "point_fs_fet.spice").is_file()
    with pytest.raises(wc.BenchError):
        P.point_header(sp, TT_HEADER.replace(".temp 27\n", ""), tmp_path)
    with pytest.raises(wc.BenchError):
        P.point_header(sp, TT_HEADER.replace("parameters_fet_tt", "parameters_fet_ss"), tmp_path)


def test_the_point_set():
    pts = pp.point_set("record")
    names = [p.name for p in pts]
    assert len(set(names)) == len(names)
    box = [p for p in pts if p.group == "box"]
    assert len(box) >= 24
    for p in box:
        w = p.point.weights
        a = w["fet"]["ss"] - w["fet"]["ff"]
        b = w["fet"]["fs"] - w["fet"]["sf"]
        s = w.get("res", {"high": 0, "low": 0})
        assert abs(a) + abs(b) <= 1 + 1e-9 and max(s.values()) <= 1 + 1e-9
        assert (p.vdd, p.temp) == (1.8, 27.0)
    # the Latin hypercube: one point in each of the n strata of every axis
    lhs = pp.latin_hypercube(24, 3, pp.LHS_SEED)
    for axis in range(3):
        assert sorted(math.floor((x[axis] + 1) / 2 * 24) for x in lhs) == list(range(24))
    # the lock's corners at their supply and temperature
    by = {p.name: p for p in pts}
    assert (by["ss"].vdd, by["ss"].temp) == (1.5, -40.0) and by["ss"].point.weights["res"]["high"] == 1
    assert (by["fs"].vdd, by["fs"].temp) == (1.95, -40.0)
    assert {"ss_rlow", "ff_rhigh", "sf_rhigh", "fs_rlow"} <= set(names)
    for g in ("nmob", "pmob"):
        mob = [p for p in pts if p.group == g]
        assert mob and all(pp.shifts(p.point)["dvthn_mv"] == 0 and pp.shifts(p.point)["dvthp_mv"] == 0 for p in mob)
    ci = pp.point_set("ci")
    assert 6 <= len(ci) <= 8 and "fs" in [p.name for p in ci]
    assert any(p.group == "crossing" for p in ci)
    with pytest.raises(pp.PointError):
        pp.point_set("all")
    with pytest.raises(pp.PointError):
        pp.box_weights(0.7, 0.4, 0)              # outside the diamond


def test_held_decks_take_the_ladder_last():
    deck = f"* held\n.include {wc.TOP}\nXana ...\n"
    text = P.ladder_last(deck)
    body = text[text.index(".subckt chebbiref_ana"):text.index(".ends chebbiref_ana")].splitlines()
    inst = [l for l in body if l.startswith("X")]
    assert inst[-1].startswith("Xladder ") and inst[-1].endswith(" ladder")
    assert inst[0].startswith("Xcore ") and f".include {wc.TOP}" not in text
    fine = P.ladder_last(deck, ".subckt ladder_fine VDD\n.ends ladder_fine\n")
    assert fine.index(".subckt ladder_fine") < fine.index(".subckt chebbiref_ana")
    assert [l for l in fine.splitlines() if l.startswith("Xladder ")][0].endswith(" ladder_fine")
    with pytest.raises(wc.BenchError):
        P.ladder_last("* a deck without the analog top\n")
