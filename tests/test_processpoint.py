"""Known answers of the process-point mixer (benches/processpoint.py) against the kit's own files."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import processpoint as pp  # noqa: E402

TT_HEADER = """* tt
.param MC_MM_SWITCH=0
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/continuous/parameters_cap_nom.spice
.option seed=3
"""


def test_corners_reproduce_the_kit_shifts():
    # parameters_fet_ss: nfet_01v8 vth0 +15 mV, pfet_01v8 -10 mV; parameters_res_high: sheet 325 + 45.
    ss = pp.shifts(pp.Point("ss", {"fet": {"ss": 1}, "res": {"high": 1}}))
    assert ss["dvthn_mv"] == pytest.approx(15.0)
    assert ss["dvthp_mv"] == pytest.approx(-10.0)
    assert ss["drs"] == pytest.approx(45 / 325)
    fs = pp.shifts(pp.corner_point("fs"))
    assert fs["dvthn_mv"] == pytest.approx(27.0) and fs["dvthp_mv"] == pytest.approx(37.0)
    sf = pp.shifts(pp.corner_point("sf"))
    assert sf["dvthn_mv"] == pytest.approx(-27.0) and sf["dvthp_mv"] == pytest.approx(-37.0)
    assert pp.shifts(pp.corner_point("tt")) == {k: 0.0 for k in ("dvthn_mv", "dvthp_mv", "dun", "dup", "drs")}


def test_mixing_is_linear_and_groups_part():
    half = pp.shifts(pp.Point("h", {"fet": {"fs": 0.5, "ss": 0.5}, "res": {"low": 0.5}}))
    assert half["dvthn_mv"] == pytest.approx(0.5 * 27 + 0.5 * 15)
    assert half["dvthp_mv"] == pytest.approx(0.5 * 37 - 0.5 * 10)
    assert half["drs"] == pytest.approx(-0.5 * 48 / 325)
    # the nfet's mobility moved alone: thresholds stay, u0 takes ff's +2 %
    mob = pp.shifts(pp.Point("m", {"nmob": {"ff": 1}}))
    assert mob["dun"] == pytest.approx(0.02) and mob["dvthn_mv"] == 0 and mob["dup"] == 0


def test_header_replaces_only_the_two_parameter_includes(tmp_path):
    text = pp.header(pp.Point("p1", {"fet": {"sf": 1}}), TT_HEADER, tmp_path)
    assert "parameters_fet_tt" not in text and "parameters_res_nom" not in text
    assert "parameters_cap_nom.spice" in text and ".option seed=3" in text
    fet = (tmp_path / "point_p1_fet.spice").read_text()
    assert ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {-0.027}" in fet
    # the Monte Carlo tail of a parameter stays
    assert "sw_polycd = {0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)" in fet


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(pp.PointError):
        pp.Point("x", {"fet": {"tt": 1}})        # tt has no delta: not a corner to mix
    with pytest.raises(pp.PointError):
        pp.Point("x", {"wells": {"ss": 1}})      # no such group
    with pytest.raises(pp.PointError):
        pp.Point("x y", {})                      # a name that cannot be a file
    with pytest.raises(pp.PointError):
        pp.header(pp.Point("x", {}), TT_HEADER.replace("parameters_fet_tt", "parameters_fet_ss"), tmp_path)
