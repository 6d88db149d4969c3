"""Known-answer tests of bench flow's report readers (benches/flow_parse.py).

The cases are the flow's own reports from runs of flow/config.mk (tests/cases/flow_*): a detailed
route stopped after its first iteration (34 violations), the stock run's route (34, then 0), the
unrouted-net report of the globally routed design (122 nets, none detail-routed yet) and of the final
one, the final power report, metrics and one corner's OpenSTA log, and two logs of flow/power.tcl (the
run-mode window at the fast corner, the sensing window at the slow one). Garbled copies are made here.
"""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow_parse as fp  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ---- routing -----------------------------------------------------------------------------------

def test_route_log_known_counts():
    assert fp.route_log_violations(case("flow_route_log_34.txt")) == 34
    # the stock run: 34 after the first iteration, 0 after the last; the last one counts
    assert fp.route_log_violations(case("flow_route_log_clean.txt")) == 0


def test_route_log_takes_the_last_count_not_the_largest_or_first():
    text = case("flow_route_log_clean.txt").replace("Number of violations = 0.", "Number of violations = 3.")
    assert fp.route_log_violations(text) == 3


def test_route_log_unfinished_or_without_count_fails():
    text = case("flow_route_log_clean.txt")
    with pytest.raises(fp.ParseError):
        fp.route_log_violations(text.replace("Complete detail routing.", ""))
    with pytest.raises(fp.ParseError):
        fp.route_log_violations("\n".join(l for l in text.splitlines() if "DRT-0199" not in l))
    with pytest.raises(fp.ParseError):
        fp.route_log_violations("")


def test_drc_report_known_count_and_empty():
    text = case("flow_route_drc_34.rpt")
    assert fp.drc_report_violations(text) == 34
    assert fp.drc_report_violations("") == 0  # the router leaves an empty report after a clean route


def test_drc_report_garbled_fails():
    lines = case("flow_route_drc_34.rpt").splitlines()
    with pytest.raises(fp.ParseError):  # an entry without its srcs line
        fp.drc_report_violations("\n".join(lines[:1] + lines[2:]))
    with pytest.raises(fp.ParseError):  # cut short after a violation type
        fp.drc_report_violations("\n".join(lines[:4]))
    with pytest.raises(fp.ParseError):  # something else in the file
        fp.drc_report_violations("Error: could not write report\n")


def test_unrouted_known_counts():
    assert fp.unrouted_nets(case("flow_unrouted_122.rpt")) == 122
    assert fp.unrouted_nets(case("flow_unrouted_clean.rpt")) == 0


def test_unrouted_garbled_fails():
    text = case("flow_unrouted_122.rpt")
    with pytest.raises(fp.ParseError):  # the count disagrees with the list
        fp.unrouted_nets(text.replace("unrouted_nets = 122", "unrouted_nets = 0"))
    with pytest.raises(fp.ParseError):  # no count line
        fp.unrouted_nets("\n".join(l for l in text.splitlines() if not l.startswith("unrouted_nets")))
    with pytest.raises(fp.ParseError):  # nothing checked
        fp.unrouted_nets("nets_checked = 0\nunrouted_nets = 0\n")
    with pytest.raises(fp.ParseError):
        fp.unrouted_nets("")


def test_violations_add_drc_and_unrouted():
    clean_log, clean_unrouted = case("flow_route_log_clean.txt"), case("flow_unrouted_clean.rpt")
    assert fp.violations(clean_log, "", clean_unrouted) == 0
    assert fp.violations(case("flow_route_log_34.txt"), case("flow_route_drc_34.rpt"), clean_unrouted) == 34
    assert fp.violations(clean_log, "", case("flow_unrouted_122.rpt")) == 122
    assert fp.violations(case("flow_route_log_34.txt"), case("flow_route_drc_34.rpt"),
                         case("flow_unrouted_122.rpt")) == 156


def test_violations_log_and_report_must_agree():
    with pytest.raises(fp.ParseError):  # log says 34, the report is empty
        fp.violations(case("flow_route_log_34.txt"), "", case("flow_unrouted_clean.rpt"))
    with pytest.raises(fp.ParseError):  # log says 0, the report lists 34
        fp.violations(case("flow_route_log_clean.txt"), case("flow_route_drc_34.rpt"),
                      case("flow_unrouted_clean.rpt"))


def test_missing_report_fails():
    with pytest.raises(fp.ParseError):
        fp.read(CASES / "flow_no_such_report.rpt")


# ---- timing --------------------------------------------------------------------------------------

def test_sta_known_slacks():
    assert fp.sta_slacks(case("flow_sta_fast.log"), "fast") == (pytest.approx(9.0077), pytest.approx(0.1647))


def test_sta_negative_slack_keeps_its_sign():
    text = case("flow_sta_fast.log").replace("hold_ws_ns = 0.1647", "hold_ws_ns = -0.0123")
    assert fp.sta_slacks(text, "fast") == (pytest.approx(9.0077), pytest.approx(-0.0123))


def test_sta_garbled_fails():
    text = case("flow_sta_fast.log")
    with pytest.raises(fp.ParseError):  # the other corner's name
        fp.sta_slacks(text, "slow")
    with pytest.raises(fp.ParseError):  # no hold line
        fp.sta_slacks(text.replace("fast: hold_ws_ns", "fast: hold"), "fast")
    with pytest.raises(fp.ParseError):  # two hold lines
        fp.sta_slacks(text + "fast: hold_ws_ns = 0.5\n", "fast")
    with pytest.raises(fp.ParseError):  # unconstrained endpoints
        fp.sta_slacks("Warning: There are 10 unconstrained endpoints.\n" + text, "fast")
    with pytest.raises(fp.ParseError):  # no path timed: OpenSTA's 1e30 s
        fp.sta_slacks(text.replace("setup_ws_ns = 9.0077", "setup_ws_ns = 1000000000000000019884624838656.0000"), "fast")
    with pytest.raises(fp.ParseError):
        fp.sta_slacks(text.replace("setup_ws_ns = 9.0077", "setup_ws_ns = nan"), "fast")


def test_worst_picks_the_smallest_in_both_orders():
    assert fp.worst({"slow": 5.04, "fast": 9.01}) == (5.04, "slow")
    assert fp.worst({"fast": 9.01, "slow": 5.04}) == (5.04, "slow")
    assert fp.worst({"slow": 1.03, "fast": 0.16}) == (0.16, "fast")
    assert fp.worst({"fast": 0.16, "slow": 1.03}) == (0.16, "fast")


def test_worst_keeps_a_negative_slack():
    assert fp.worst({"slow": 0.3, "fast": -0.2}) == (-0.2, "fast")
    assert fp.worst({"fast": -0.2, "slow": 0.3}) == (-0.2, "fast")
    assert fp.worst({"slow": -0.5, "fast": -0.2}) == (-0.5, "slow")
    with pytest.raises(fp.ParseError):
        fp.worst({})


# ---- power and area ------------------------------------------------------------------------------

def test_power_known_values_per_corner():
    text = case("flow_finish_power.rpt")
    slow, fast = fp.power(text, "slow"), fp.power(text, "fast")
    assert slow == {"internal": 6.82e-07, "switching": 2.14e-07, "leakage": 1.19e-10, "total": 8.96e-07}
    assert fast == {"internal": 1.58e-06, "switching": 3.93e-07, "leakage": 1.23e-09, "total": 1.98e-06}
    # (1.58 + 0.393) uW / 1.95 V = 1.0118 uA; (0.682 + 0.214) uW / 1.44 V = 0.6222 uA
    assert fp.dynamic_current_ua(fast, 1.95) == pytest.approx(1.01179, rel=1e-4)
    assert fp.dynamic_current_ua(slow, 1.44) == pytest.approx(0.62222, rel=1e-4)


def test_power_garbled_fails():
    text = case("flow_finish_power.rpt")
    with pytest.raises(fp.ParseError):
        fp.power(text, "typical")
    with pytest.raises(fp.ParseError):
        fp.power(text.replace("finish report_power", "finish report"), "fast")
    with pytest.raises(fp.ParseError):  # the fast block's total row missing
        fp.power(text.replace("Total                  1.58e-06", "Sum 1.58e-06"), "fast")
    with pytest.raises(fp.ParseError):  # parts no longer add up to the total
        fp.power(text.replace("1.58e-06   3.93e-07", "1.58e-05   3.93e-07"), "fast")
    with pytest.raises(fp.ParseError):
        fp.power(text.replace("1.58e-06   3.93e-07", "1.58e-0x   3.93e-07"), "fast")
    with pytest.raises(fp.ParseError):
        fp.dynamic_current_ua(fp.power(text, "fast"), 0.0)


def test_areas_known_and_garbled():
    text = case("flow_metrics.json")
    assert fp.areas(text) == {"cell": 1468.91, "core": 3743.59, "die": 4508.45}
    metrics = json.loads(text)
    del metrics["finish__design__core__area"]
    with pytest.raises(fp.ParseError):
        fp.areas(json.dumps(metrics))
    with pytest.raises(fp.ParseError):
        fp.areas(text[: len(text) // 2])
    metrics = json.loads(text)
    metrics["finish__design__core__area"], metrics["finish__design__die__area"] = 4508.45, 3743.59
    with pytest.raises(fp.ParseError):  # core larger than the die: swapped keys
        fp.areas(json.dumps(metrics))


# ---- power from the activity of a gate-level run -------------------------------------------------

def test_vcd_power_known_values():
    run = fp.vcd_power(case("flow_power_run_fast.log"), "fast", "run")
    assert run == {"internal": 2.9154e-08, "switching": 0.0, "leakage": 7.8524e-10, "total": 2.9939e-08}
    sense = fp.vcd_power(case("flow_power_sense_slow.log"), "slow", "sense")
    assert sense == {"internal": 6.2238e-07, "switching": 1.7549e-07, "leakage": 7.0027e-11,
                     "total": 7.9794e-07}
    # 29.939 nW / 1.95 V = 0.015353 uA; 797.94 nW / 1.44 V = 0.55413 uA (the whole current)
    assert fp.current_ua(run, 1.95) == pytest.approx(0.015353, rel=1e-4)
    assert fp.current_ua(sense, 1.44) == pytest.approx(0.55413, rel=1e-4)
    with pytest.raises(fp.ParseError):
        fp.current_ua(run, 0.0)


def test_vcd_power_wrong_corner_or_mode_fails():
    text = case("flow_power_run_fast.log")
    with pytest.raises(fp.ParseError):
        fp.vcd_power(text, "slow", "run")
    with pytest.raises(fp.ParseError):
        fp.vcd_power(text, "fast", "sense")
    with pytest.raises(fp.ParseError):  # two marks
        fp.vcd_power(text + "power: fast run\n", "fast", "run")


def test_vcd_power_needs_every_pin_annotated():
    text = case("flow_power_run_fast.log")
    with pytest.raises(fp.ParseError):  # pins left to OpenSTA's default activity
        fp.vcd_power(text.replace("unannotated     0", "unannotated    12"), "fast", "run")
    with pytest.raises(fp.ParseError):  # nothing read from the VCD
        fp.vcd_power(text.replace("Annotated 326 pin", "Annotated 0 pin").replace("vcd           326",
                                                                                  "vcd             0"),
                     "fast", "run")
    with pytest.raises(fp.ParseError):  # read_vcd and the annotation report disagree
        fp.vcd_power(text.replace("Annotated 326 pin", "Annotated 300 pin"), "fast", "run")
    with pytest.raises(fp.ParseError):  # no annotation report
        fp.vcd_power(text.replace("unannotated     0\n", ""), "fast", "run")


def test_vcd_power_garbled_fails():
    text = case("flow_power_sense_slow.log")
    with pytest.raises(fp.ParseError):  # a warning, such as a VCD clock period unlike the SDC's
        fp.vcd_power("Warning: clock clk vcd period 2.000 differs from SDC clock period 1000.000\n" + text,
                     "slow", "sense")
    with pytest.raises(fp.ParseError):  # no Total row
        fp.vcd_power(text.replace("Total                6.2238e-07", "Sum 6.2238e-07"), "slow", "sense")
    with pytest.raises(fp.ParseError):  # parts no longer add up: internal ten times too large
        fp.vcd_power(text.replace("Total                6.2238e-07", "Total                6.2238e-06"),
                     "slow", "sense")
    with pytest.raises(fp.ParseError):
        fp.vcd_power(text.replace("Total                6.2238e-07", "Total                6.22x8e-07"),
                     "slow", "sense")
    with pytest.raises(fp.ParseError):  # cut before the table
        fp.vcd_power(text[: text.index("Group")], "slow", "sense")
    with pytest.raises(fp.ParseError):
        fp.vcd_power("", "slow", "sense")


# ---- the sequencer's bench -----------------------------------------------------------------------

def test_seq_bench_known_and_garbled():
    ok = "failures = 0\ncodes_checked = 16\n149 passed, 0 failed\n"
    assert fp.seq_bench(ok) == (0, 16, 149)
    bad = "FAIL at 1 ns: x\nfailures = 3\ncodes_checked = 14\n146 passed, 3 failed\nFATAL: ...\n"
    assert fp.seq_bench(bad) == (3, 14, 146)
    with pytest.raises(fp.ParseError):  # stopped before its summary
        fp.seq_bench("FAIL at 1 ns: x\nFATAL: tb_chebbiref_seq: timed out\n")
    with pytest.raises(fp.ParseError):  # the summary contradicts itself
        fp.seq_bench("failures = 0\ncodes_checked = 16\n148 passed, 1 failed\n")
    with pytest.raises(fp.ParseError):
        fp.seq_bench("failures = 0\n149 passed, 0 failed\n")
