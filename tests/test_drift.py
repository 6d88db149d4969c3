"""Known-answer tests of the box-method drift calculation (model/drift.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import drift  # noqa: E402

CASES = ROOT / "tests" / "cases"
TEMPS = [-40 + 5 * k for k in range(26)]  # -40 .. 85 C in 5 C steps, as the drift bench sweeps


def test_ramp_known_drift():
    # I = 4 uA * (1 + 200e-6 * (T - 22.5)): a 200 ppm/C ramp about its mean at the range's middle.
    cur = [4e-6 * (1 + 200e-6 * (t - 22.5)) for t in TEMPS]
    assert drift.box_drift_ppm(TEMPS, cur) == pytest.approx(200.0, rel=1e-9)


def test_falling_ramp_same_drift_not_negative():
    # A swapped sign in the slope must give the same positive figure, not -200 or 0.
    cur = [4e-6 * (1 - 200e-6 * (t - 22.5)) for t in TEMPS]
    assert drift.box_drift_ppm(TEMPS, cur) == pytest.approx(200.0, rel=1e-9)


def test_parabola_known_drift():
    # I = 1 + a (T - 20)^2 with a = 1e-6: max at 85 C (+4.225e-3), min at 20 C (0).
    a = 1e-6
    cur = [1 + a * (t - 20) ** 2 for t in TEMPS]
    mean = sum(cur) / len(cur)
    expected = (a * 65 ** 2) / (mean * 125) * 1e6
    assert drift.box_drift_ppm(TEMPS, cur) == pytest.approx(expected, rel=1e-9)
    assert 33.0 < expected < 34.0  # 4.225e-3 / 125 C ~ 33.8 ppm/C: a factor of 2 would show


def test_scale_free_and_unit_free():
    cur = [1 + 1e-4 * t for t in TEMPS]
    a = drift.box_drift_ppm(TEMPS, cur)
    b = drift.box_drift_ppm(TEMPS, [3.7e-6 * c for c in cur])
    assert a == pytest.approx(b, rel=1e-12)


def test_order_of_points_does_not_matter():
    cur = [1 + 1e-4 * t + 3e-7 * t * t for t in TEMPS]
    fwd = drift.box_drift_ppm(TEMPS, cur)
    rev = drift.box_drift_ppm(TEMPS[::-1], cur[::-1])
    assert fwd == pytest.approx(rev, rel=1e-12)


def test_points_outside_range_are_not_used():
    temps = [-60] + TEMPS + [125]
    cur = [100.0] + [1.0 + 1e-4 * t for t in TEMPS] + [50.0]
    assert drift.box_drift_ppm(temps, cur) == pytest.approx(
        drift.box_drift_ppm(TEMPS, [1.0 + 1e-4 * t for t in TEMPS]), rel=1e-12)


def test_span_is_the_range_not_the_points():
    # Two points at the ends: (1.1 - 0.9) / (1.0 * 125) * 1e6 = 1600 ppm/C exactly.
    assert drift.box_drift_ppm([-40, 85], [0.9, 1.1]) == pytest.approx(1600.0, rel=1e-12)
    assert drift.box_drift_ppm([85, -40], [1.1, 0.9]) == pytest.approx(1600.0, rel=1e-12)


@pytest.mark.parametrize("temps,cur", [
    ([], []),
    ([27], [1.0]),                       # one point
    ([-40, 27], [1.0, 1.1]),             # does not reach 85 C
    ([0, 85], [1.0, 1.1]),               # does not reach -40 C
    ([-40, 85], [1.0]),                  # lengths differ
    ([-40, 85], [1.0, "x"]),             # garbled value
    ([-40, 85], [1.0, float("nan")]),    # not finite
    ([-40, 85], [-1.0, -1.1]),           # negative current: wrong sign in the bench
    ([-40, -40, 85], [1.0, 1.0, 1.1]),   # repeated temperature
])
def test_bad_input_fails(temps, cur):
    with pytest.raises(drift.DriftError):
        drift.box_drift_ppm(temps, cur)


def test_worst_picks_largest_in_both_orders():
    assert drift.worst({"tt": 120.0, "ss": 180.0}) == ("ss", 180.0)
    assert drift.worst({"ss": 180.0, "tt": 120.0}) == ("ss", 180.0)
    with pytest.raises(drift.DriftError):
        drift.worst({})


def test_ratio_known_answer_and_order():
    assert drift.drift_ratio(70.0, 140.0) == pytest.approx(0.5)
    assert drift.drift_ratio(140.0, 70.0) == pytest.approx(2.0)
    with pytest.raises(drift.DriftError):
        drift.drift_ratio(70.0, 0.0)


def test_read_sweep_and_cli(capsys):
    assert drift.main([str(CASES / "drift_ramp_200ppm.txt")]) == 0
    out = capsys.readouterr().out.strip()
    assert out.startswith("tc_ppm = ")
    assert float(out.split("=")[1]) == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("name", ["drift_garbled.txt", "drift_one_point.txt", "no_such_file.txt"])
def test_cli_fails_on_bad_file(name, capsys):
    assert drift.main([str(CASES / name)]) == 1
    assert "drift:" in capsys.readouterr().err
