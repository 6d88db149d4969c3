"""Known answers of the calibration law's fits (model/law.py)."""
import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import law as lw  # noqa: E402

CASES = ROOT / "tests" / "cases"
# b* = 130 + 1.5 dVthn + 0.9 dVthp + 160 dRs + 80 dun - 40 dup (mV)
TRUE = {"dvthn_mv": 1.5, "dvthp_mv": 0.9, "drs": 160.0, "dun": 80.0, "dup": -40.0}


def synthetic(n=30, seed=7, coef=TRUE, b0=130.0, noise=0.0):
    rnd = random.Random(seed)
    rows = []
    for i in range(n):
        x = {"point": f"p{i}", "dvthn_mv": rnd.uniform(-27, 27), "dvthp_mv": rnd.uniform(-37, 37),
             "drs": rnd.uniform(-0.15, 0.14), "dun": rnd.uniform(-0.05, 0.05), "dup": rnd.uniform(-0.1, 0.1)}
        x["bstar_mv"] = b0 + sum(c * x[t] for t, c in coef.items()) + noise * (1 if i % 2 else -1)
        rows.append(x)
    return rows


def test_known_coefficients_are_recovered():
    f = lw.fit(synthetic(), "bstar_mv", lw.LINEAR + lw.MOBILITY)
    assert f.intercept == pytest.approx(130.0, abs=1e-6)
    for t, c in TRUE.items():
        assert f.coef[t] == pytest.approx(c, rel=1e-6), t
    assert f.rms == pytest.approx(0.0, abs=1e-6)
    x = {"dvthn_mv": 10, "dvthp_mv": -10, "drs": 0.1, "dun": 0.0, "dup": 0.0}
    assert f(x) == pytest.approx(130 + 15 - 9 + 16)


def test_a_swapped_sign_is_seen_and_the_residual_reported():
    swapped = dict(TRUE, dvthp_mv=-0.9)
    f = lw.fit(synthetic(coef=swapped), "bstar_mv", lw.LINEAR + lw.MOBILITY)
    assert f.coef["dvthp_mv"] == pytest.approx(-0.9, rel=1e-6)
    # a fit that leaves out a term that matters shows it in its residual
    short = lw.fit(synthetic(), "bstar_mv", lw.LINEAR)
    assert short.rms > 1.0
    noisy = lw.fit(synthetic(noise=2.0), "bstar_mv", lw.LINEAR + lw.MOBILITY)
    assert noisy.rms == pytest.approx(2.0, rel=0.2)
    assert abs(noisy.worst[1]) >= noisy.rms


def test_too_few_singular_or_garbled_points_fail():
    with pytest.raises(lw.LawError):
        lw.fit(synthetic(n=8), "bstar_mv", lw.LINEAR + lw.MOBILITY)    # 6 unknowns need 9 points
    rows = synthetic()
    for r in rows:
        r["dun"] = 0.0
    with pytest.raises(lw.LawError):
        lw.fit(rows, "bstar_mv", lw.LINEAR + lw.MOBILITY)              # no point moves dun
    rows = synthetic()
    rows[3]["bstar_mv"] = float("nan")
    with pytest.raises(lw.LawError):
        lw.fit(rows, "bstar_mv", lw.LINEAR)
    rows = synthetic()
    rows[4]["drs"] = "0.1"
    with pytest.raises(lw.LawError):
        lw.fit(rows, "bstar_mv", lw.LINEAR)
    with pytest.raises(lw.LawError):
        lw.term("dvsat", rows[0])


def test_readers():
    rows = lw.read_points(CASES / "law_points_good.csv")
    assert [r["point"] for r in rows] == ["tt", "fs27", "ss"]
    assert rows[2]["drs"] == pytest.approx(0.138462) and rows[1]["bstar_mv"] == 185
    assert [r["point"] for r in lw.calibration_set(rows)] == ["tt", "fs27"]
    for bad in ("law_points_garbled.csv", "law_points_no_bstar.csv", "no_such_file.csv"):
        with pytest.raises(lw.LawError):
            lw.read_points(CASES / bad)
    sweeps = lw.read_sweeps(CASES / "law_sweep_good.csv")
    assert sweeps["tt"] == [(115.8, 9.3), (130.9, 7.1), (143.6, 13.0)]
    with pytest.raises(lw.LawError):
        lw.read_sweeps(CASES / "law_sweep_garbled.csv")


def v_rows(sl, sr):
    rows, sweeps = [], {}
    for i, b in enumerate((100.0, 130.0, 160.0)):
        rows.append({"point": f"p{i}", "bstar_mv": b, "fine_min_ppm": 8.0})
        sweeps[f"p{i}"] = [(b + d, 8.0 + (sr * d if d > 0 else -sl * d)) for d in (-90, -40, -12.5, 12.5, 40, 90, 150)]
    return rows, sweeps


def test_v_slopes_known_answers_in_both_orders():
    sl, sr, nl, nr, rms = lw.v_slopes(*v_rows(0.4, 0.6))
    assert (sl, sr) == (pytest.approx(0.4), pytest.approx(0.6))
    assert (nl, nr) == (9, 9)                    # the sweeps 150 mV away lie outside the span
    assert rms == pytest.approx(0.0, abs=1e-9)
    sl, sr, _, _, _ = lw.v_slopes(*v_rows(0.6, 0.4))
    assert (sl, sr) == (pytest.approx(0.6), pytest.approx(0.4))
    rows, sweeps = v_rows(0.4, 0.6)
    with pytest.raises(lw.LawError):
        lw.v_slopes(rows, {k: [s for s in v if s[0] > r["bstar_mv"]] for (k, v), r in zip(sweeps.items(), rows)})
    with pytest.raises(lw.LawError):
        lw.v_slopes(rows, {})


def test_law_code_and_drift():
    const = lambda v, name="y": lw.Fit(name, v, {})
    margins = [lw.Fit("m1", 40, {"dvthn_mv": 2.5}), const(10), const(-5), const(-40)]
    taps = [const(0), const(77.5), const(115.3), const(152.5), const(295.1)]
    law = lw.Law(lw.Fit("b", 130, {"dvthn_mv": 1.5}), margins, taps, const(8), 0.4, 0.6, trip_mv=0.0)
    x = {"dvthn_mv": 0.0, "dvthp_mv": 0.0, "drs": 0.0, "dun": 0.0, "dup": 0.0}
    assert law.code(x) == 2
    assert law.code(x, e_vs_mv=6) == 3 and law.code(x, e_vs_mv=-11) == 1
    assert law.drift(130, x) == pytest.approx(8.0)
    assert law.code_drift(2, x) == pytest.approx(8 + 0.4 * (130 - 115.3))
    assert law.code_drift(3, x) == pytest.approx(8 + 0.6 * (152.5 - 130))
    assert law.code_drift(3, x, e_bstar_mv=30) == pytest.approx(8 + 0.4 * (160 - 152.5))
    x["dvthn_mv"] = 20.0
    assert law.drift(160, x) == pytest.approx(8.0)
    again = lw.Law.from_dict(law.to_dict())
    assert again.code_drift(1, x) == pytest.approx(law.code_drift(1, x))
    with pytest.raises(lw.LawError):
        lw.Law(law.bstar, margins, taps, const(8), -0.4, 0.6)
    with pytest.raises(lw.LawError):
        lw.Law.from_dict({"bstar": {}})


def test_law_yield_seed_bstar_and_quantile():
    sys.path.insert(0, str(ROOT / "records" / "yield"))
    import lawyield as ly
    # a seed whose V (Dmin 9, slopes 0.4 / 0.6) puts b* at 120 mV, left of T3 = 152.5, and one at 190
    v = lambda b, t: 9 + (0.6 * (t - b) if t > b else 0.4 * (b - t))
    for b in (120.0, 190.0):
        got = ly.seed_bstar(v(b, 152.5), v(b, 295.1), 152.5, 295.1, 9, 0.4, 0.6)
        assert got == pytest.approx(b, abs=0.11)
    assert ly.quantile([4, 1, 3, 2, 5], 0.5) == 3
    assert ly.quantile([1, 2, 3, 4, 5], 0.9) == pytest.approx(4.6)
    with pytest.raises(ly.YieldError):
        ly.quantile([], 0.5)


def test_trip_margin_known_answer_and_overlap():
    rows = [{"code": 2, "margin1_mv": 40, "margin2_mv": 1.0, "margin3_mv": -3.0, "margin4_mv": -40},
            {"code": 1, "margin1_mv": -1.5, "margin2_mv": -30, "margin3_mv": -60, "margin4_mv": -90}]
    assert lw.trip_margin(rows) == pytest.approx((-3.0 - 1.5) / 2)
    assert lw.trip_margin(rows[::-1]) == pytest.approx(-2.25)
    rows[0]["margin3_mv"] = -1.0           # decided below at -1.0, above at -1.5: they overlap
    with pytest.raises(lw.LawError):
        lw.trip_margin(rows)
    with pytest.raises(lw.LawError):
        lw.trip_margin(rows[1:2] * 0 + [{"code": 4, "margin1_mv": 9, "margin2_mv": 8, "margin3_mv": 7, "margin4_mv": 6}])
