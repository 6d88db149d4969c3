"""Known-answer tests of the re-decision benches' figures (benches/recal_measure.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import recal_measure as rm  # noqa: E402

T = [k * 1e-6 for k in range(10)]


def test_rises_counts_upward_crossings_only():
    v = [0, 1.8, 1.8, 0, 0, 1.8, 0, 0, 1.8, 1.8]      # three rises, two falls
    assert rm.rises(T, v, 0.9) == 3
    # a falling-only waveform has none
    assert rm.rises(T, [1.8, 1.8, 0, 0, 0, 0, 0, 0, 0, 0], 0.9) == 0
    # the window keeps the rises whose later sample lies inside it
    assert rm.rises(T, v, 0.9, t_from=2e-6) == 2
    assert rm.rises(T, v, 0.9, t_from=2e-6, t_to=6e-6) == 1


def test_rises_level_matters():
    v = [0, 0.5, 0, 0.5, 0, 1.8, 0, 0, 0, 0]
    assert rm.rises(T, v, 0.9) == 1
    assert rm.rises(T, v, 0.25) == 3


@pytest.mark.parametrize("times,volts", [([0.0], [0.0]), ([0.0, 1.0], [0.0]), ([1.0, 0.0], [0.0, 1.0])])
def test_rises_bad_input(times, volts):
    with pytest.raises(rm.MeasureError):
        rm.rises(times, volts, 0.9)


def test_crossing_times_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 2.0, 0.0]
    assert rm.crossing_times(t, v, 0.5) == [pytest.approx(0.25)]
    assert rm.crossing_times(t, v, 0.5, rising=False) == [pytest.approx(2.75)]


def test_deviation_both_signs_and_window():
    i = [4e-6, 4e-6, 4.008e-6, 4e-6, 3.996e-6, 4e-6, 4.04e-6, 4e-6, 4e-6, 4e-6]
    # 0.2 % above inside 0..5 us; the 1 % excursion at 6 us lies outside
    assert rm.deviation_pct(T, i, 4e-6, 0, 5e-6) == pytest.approx(0.2)
    # below the reference counts the same: 0.1 % at 4 us alone
    assert rm.deviation_pct(T, i, 4e-6, 3e-6, 5e-6) == pytest.approx(0.1)
    assert rm.deviation_pct(T, i, 4e-6, 0, 9e-6) == pytest.approx(1.0)
    # against another reference the figure moves with it (not taken from the run itself)
    assert rm.deviation_pct(T, [4e-6] * 10, 3.96e-6, 0, 9e-6) == pytest.approx(1.0101, rel=1e-4)


@pytest.mark.parametrize("i_ref,t0,t1", [(0.0, 0, 9e-6), (-4e-6, 0, 9e-6), (4e-6, 20e-6, 30e-6)])
def test_deviation_bad_input(i_ref, t0, t1):
    with pytest.raises(rm.MeasureError):
        rm.deviation_pct(T, [4e-6] * 10, i_ref, t0, t1)


def test_kept_code_rule():
    assert rm.kept_code(2, 3) == 2
    assert rm.kept_code(3, 2) == 3
    assert rm.kept_code(2, 4) == 4
    assert rm.kept_code(4, 2) == 2
    assert rm.kept_code(0, 1) == 0
    assert rm.kept_code(1, 0) == 1
    assert rm.kept_code(0, 4) == 4
    assert rm.kept_code(3, 3) == 3
    with pytest.raises(rm.MeasureError):
        rm.kept_code(5, 2)
    with pytest.raises(rm.MeasureError):
        rm.kept_code(2, -1)


def test_piecewise_takes_each_zones_code():
    temps = [-40, 0, 40, 80]
    zones = [0, 1, 1, 2]
    sweeps = {1: [1, 2, 3, 4], 3: [10, 20, 30, 40]}
    assert rm.piecewise_currents(temps, zones, sweeps, {0: 1, 1: 3, 2: 1}) == [1, 20, 30, 4]
    assert rm.piecewise_currents(temps, zones, sweeps, {0: 3, 1: 1, 2: 3}) == [10, 2, 3, 40]
    with pytest.raises(rm.MeasureError):
        rm.piecewise_currents(temps, zones, sweeps, {0: 1, 1: 2, 2: 1})   # no sweep at code 2
    with pytest.raises(rm.MeasureError):
        rm.piecewise_currents(temps, zones, sweeps, {0: 1, 1: 1})         # zone 2 has no code
    with pytest.raises(rm.MeasureError):
        rm.piecewise_currents(temps, zones[:3], sweeps, {0: 1, 1: 1, 2: 1})


def test_zone_from_bits():
    assert rm.zone(0.0, 0.0, 1.8) == 0
    assert rm.zone(1.8, 0.0, 1.8) == 1
    assert rm.zone(1.8, 1.8, 1.8) == 2
    with pytest.raises(rm.MeasureError):
        rm.zone(0.0, 1.8, 1.8)
    with pytest.raises(rm.MeasureError):
        rm.zone(0.9, 0.0, 1.8)


def test_piecewise_worst_over_starting_zones():
    import piecewise
    temps = [-40.0, 0.0, 40.0, 85.0]
    zones = {2: [0, 1, 1, 2], 3: [0, 1, 1, 2]}
    sweeps = {2: [4.0, 4.0, 4.0, 4.0], 3: [4.04, 4.04, 4.04, 4.04]}
    # one step apart: the rule keeps the first code, so a flat part stays flat from any start
    rule, full = piecewise.piecewise(temps, zones, sweeps, {0: 2, 1: 3, 2: 2})
    assert rule == pytest.approx(0.0)
    # every new decision taken: 1 % step inside the box, (4.04 - 4.0) / (mean * 125) * 1e6
    mean = (4.0 + 4.04 + 4.04 + 4.0) / 4
    assert full == pytest.approx(0.04 / (mean * 125) * 1e6, rel=1e-9)
    # the other order of codes gives the same worst (4.04, 4.0, 4.0, 4.04)
    rule2, full2 = piecewise.piecewise(temps, zones, sweeps, {0: 3, 1: 2, 2: 3})
    assert rule2 == pytest.approx(0.0) and full2 == pytest.approx(full)
