"""Known-answer tests of the loop-gain measurement (benches/loopgain.py) that bench loop uses."""
import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopgain as lg  # noqa: E402

CASES = ROOT / "tests" / "cases"


def toy_loop(f):
    """The return ratio of tests/cases/loop_toy.cir, written out from its elements."""
    s = 2j * math.pi * f
    a, rs, cs, rl, cl = 100.0, 10e3, 1e-9, 30e3, 20e-12
    zth = rs / (1 + s * rs * cs)
    zl = rl / (1 + s * rl * cl)
    return a / (1 + s * rs * cs) * zl / (zth + zl)


def bisect_unity(fn, lo, hi):
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(fn(mid)) > 1:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def toy_tables():
    fv, v = lg.read_ac_table(CASES / "loop_toy_v.txt", ["v(a)", "v(b)"])
    fi, i = lg.read_ac_table(CASES / "loop_toy_i.txt", ["i(vinj)", "i(vsense)"])
    assert fv == fi
    return fv, v, i


def test_double_injection_on_the_toy_loop():
    f, v, i = toy_tables()
    loop = lg.double_injection(v["v(a)"], v["v(b)"], i["i(vinj)"], i["i(vsense)"])
    # T(0) = A Rl / (Rs + Rl) = 75; either injection alone is far off (100.3 and 303)
    assert loop[0].real == pytest.approx(75.0, rel=1e-4)
    tv = -v["v(a)"][0] / v["v(b)"][0]
    ti = i["i(vinj)"][0] / i["i(vsense)"][0]
    assert tv.real == pytest.approx(100 + 10 / 30, rel=1e-4)
    assert ti.real == pytest.approx(101 * 3, rel=1e-4)
    # the whole sweep against the loop written out from its elements
    for fk, tk in zip(f, loop):
        assert abs(tk - toy_loop(fk)) <= 1e-3 * abs(toy_loop(fk)) + 1e-9


def test_margins_of_the_toy_loop():
    f, v, i = toy_tables()
    loop = lg.double_injection(v["v(a)"], v["v(b)"], i["i(vinj)"], i["i(vsense)"])
    m = lg.margins(f, loop)
    fu = bisect_unity(toy_loop, 1e3, 1e9)
    pm = 180 - abs(math.degrees(cmath.phase(toy_loop(fu))))
    assert m["ugf_hz"] == pytest.approx(fu, rel=0.01)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert m["dc_gain"] == pytest.approx(75.0, rel=1e-4)
    assert m["unstable"] == 0 and m["crossings"] == 1


def two_pole(a0, f1, f2, sign=1.0):
    f = [10 ** (k / 50) for k in range(0, 50 * 10 + 1)]  # 1 Hz .. 10 GHz, 50 points a decade
    return f, [sign * a0 / ((1 + 1j * x / f1) * (1 + 1j * x / f2)) for x in f]


def two_pole_pm(a0, f1, f2):
    # |T| = 1: (1 + y/f1^2)(1 + y/f2^2) = a0^2 with y = f^2
    qa, qb, qc = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    return fu, 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))


@pytest.mark.parametrize("a0,f1,f2", [(1000, 1e3, 1e6), (1000, 1e3, 3e6), (100, 1e4, 1e5)])
def test_two_pole_known_answer(a0, f1, f2):
    fu, pm = two_pole_pm(a0, f1, f2)
    m = lg.margins(*two_pole(a0, f1, f2))
    assert m["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert m["ugf_hz"] == pytest.approx(fu, rel=0.005)
    assert m["dc_gain_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert m["unstable"] == 0


def test_twice_the_gain_is_seen():
    # 1000, 1 kHz, 1 MHz: 51.9 deg; twice the gain: 38.7 deg (two_pole_pm)
    pm1 = lg.margins(*two_pole(1000, 1e3, 1e6))["pm_deg"]
    pm2 = lg.margins(*two_pole(2000, 1e3, 1e6))["pm_deg"]
    assert pm1 == pytest.approx(51.9, abs=0.2)
    assert pm2 == pytest.approx(38.7, abs=0.2)


def test_swapped_sign_is_unstable():
    # positive feedback with a DC gain of 1000: 1 + T has a root in the right half plane
    m = lg.margins(*two_pole(1000, 1e3, 1e6, sign=-1.0))
    assert m["unstable"] == 1
    assert m["pm_deg"] < 0


def test_three_poles_past_180_is_unstable_with_negative_margin():
    f = [10 ** (k / 50) for k in range(0, 501)]
    loop = [1000 / (1 + 1j * x / 1e3) / (1 + 1j * x / 1e4) ** 2 for x in f]
    m = lg.margins(f, loop)
    assert m["unstable"] == 1
    assert m["pm_deg"] < 0
    # the phase reaches 180 degrees where atan(f/1e3) + 2 atan(f/1e4) = 180
    lo, hi = 1e3, 1e6
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if math.degrees(math.atan(mid / 1e3) + 2 * math.atan(mid / 1e4)) < 180:
            lo = mid
        else:
            hi = mid
    t180 = 1000 / (1 + 1j * lo / 1e3) / (1 + 1j * lo / 1e4) ** 2
    assert m["gm_db"] == pytest.approx(-20 * math.log10(abs(t180)), abs=0.05)


def test_no_unity_crossing():
    f, loop = two_pole(0.5, 1e3, 1e6)
    m = lg.margins(f, loop)
    assert m["pm_deg"] == 180.0 and m["crossings"] == 0 and m["ugf_hz"] == 0.0
    assert m["peak_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert m["gm_db"] == math.inf  # two poles never reach 180 degrees
    assert m["unstable"] == 0


def test_gain_margin_of_a_loop_below_unity():
    # three poles, DC gain 0.5: the phase passes 180 degrees below unity gain
    f = [10 ** (k / 50) for k in range(0, 501)]
    loop = [0.5 / (1 + 1j * x / 1e4) ** 3 for x in f]
    m = lg.margins(f, loop)
    # 3 atan(f/1e4) = 180 at f = sqrt(3) 1e4, where |T| = 0.5 / 8
    assert m["gm_db"] == pytest.approx(-20 * math.log10(0.5 / 8), abs=0.05)
    assert m["pm_deg"] == 180.0 and m["unstable"] == 0


@pytest.mark.parametrize("bad", [
    "short",            # too few points
    "falling",          # frequencies not rising
    "nan",              # a value that is not finite
    "unfinished",       # |T| still above 1 at the sweep's end
    "lengths",          # frequencies and values differ in number
])
def test_margins_refuse_bad_input(bad):
    f, loop = two_pole(1000, 1e3, 1e6)
    if bad == "short":
        f, loop = f[:10], loop[:10]
    elif bad == "falling":
        f = f[::-1]
    elif bad == "nan":
        loop[100] = complex(float("nan"), 0)
    elif bad == "unfinished":
        f, loop = f[:200], loop[:200]  # ends at 10 kHz, |T| about 100
    elif bad == "lengths":
        loop = loop[:-1]
    with pytest.raises(lg.LoopGainError):
        lg.margins(f, loop)


def test_tables_refuse_garbled_files(tmp_path):
    good = (CASES / "loop_toy_v.txt").read_text().splitlines()
    with pytest.raises(lg.LoopGainError):
        lg.read_ac_table(tmp_path / "missing.txt", ["v(a)", "v(b)"])
    cases = {
        "header.txt": ["frequency v(a) v(a)"] + good[1:],               # a vector missing
        "word.txt": good[:5] + [good[5].replace("e", "x", 1)] + good[6:],  # not a number
        "cut.txt": good[:5] + [" ".join(good[5].split()[:3])] + good[6:],   # a line cut short
        "empty.txt": good[:1],                                          # no points
    }
    for name, lines in cases.items():
        (tmp_path / name).write_text("\n".join(lines) + "\n")
        with pytest.raises(lg.LoopGainError):
            lg.read_ac_table(tmp_path / name, ["v(a)", "v(b)"])
    # the wrong vectors asked for
    with pytest.raises(lg.LoopGainError):
        lg.read_ac_table(CASES / "loop_toy_v.txt", ["v(rt)", "v(rtf)"])


def test_injection_that_reached_nothing():
    with pytest.raises(lg.LoopGainError):
        lg.double_injection([1 + 0j], [0j], [1 + 0j], [1 + 0j])
    with pytest.raises(lg.LoopGainError):
        lg.double_injection([], [], [], [])
