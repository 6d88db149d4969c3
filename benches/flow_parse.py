"""Readers of the stock OpenROAD flow's reports and logs for bench flow (benches/flow.py).

Each reader takes the text of one report and returns numbers, or raises ParseError when the report
is missing, truncated or says something it was not written for: a report that cannot be read is
never a zero. Known-answer tests: tests/test_flow_parse.py.
"""
import json
import math
import re


class ParseError(Exception):
    """A report that is missing, garbled or inconsistent."""


def read(path):
    """The text of a report; a missing file is a ParseError."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except FileNotFoundError:
        raise ParseError(f"{path}: missing") from None


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ParseError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParseError(f"{what}: {text} is not finite")
    return value


# ---- Routing: detailed router's log, its DRC report, the unrouted-net report -----------------------

_DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
_DRT_DONE = "[INFO DRT-0198] Complete detail routing."


def route_log_violations(text):
    """Violations after the detailed router's last iteration (5_2_route.log): the last
    'Number of violations = N.' line of a log that reached 'Complete detail routing.'."""
    if _DRT_DONE not in text:
        raise ParseError("route log: no 'Complete detail routing.' line (routing did not finish)")
    counts = _DRT_COUNT.findall(text)
    if not counts:
        raise ParseError("route log: no 'Number of violations = N.' line")
    return int(counts[-1])


def drc_report_violations(text):
    """Violations listed in the detailed router's DRC report (5_route_drc.rpt). Each entry is a
    'violation type:' line followed by its 'srcs:' and 'bbox = ... on Layer' lines; an empty report
    is a clean route. Any other line is a ParseError."""
    count = 0
    expect = None  # the line the entry needs next
    for number, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if expect is None or expect == "type":
            if not s.startswith("violation type:"):
                raise ParseError(f"DRC report line {number}: '{s}' where an entry should start")
            count += 1
            expect = "srcs"
        elif expect == "srcs":
            if not s.startswith("srcs:"):
                raise ParseError(f"DRC report line {number}: '{s}' where 'srcs:' should stand")
            expect = "bbox"
        elif expect == "bbox":
            if not (s.startswith("bbox =") and " on Layer " in s):
                raise ParseError(f"DRC report line {number}: '{s}' where 'bbox = ... on Layer' should stand")
            expect = "type"
    if expect not in (None, "type"):
        raise ParseError("DRC report: its last entry is cut short")
    return count


def unrouted_nets(text):
    """Unrouted nets of the final design (6_unrouted.rpt, written by flow/unrouted.tcl): its
    'unrouted_nets = N' line, checked against the nets it lists and the nets it checked (> 0)."""
    totals = re.findall(r"^unrouted_nets = (\d+)\s*$", text, re.M)
    checked = re.findall(r"^nets_checked = (\d+)\s*$", text, re.M)
    if len(totals) != 1 or len(checked) != 1:
        raise ParseError("unrouted report: want one 'nets_checked = N' and one 'unrouted_nets = N' line")
    listed = len(re.findall(r"^unrouted: \S+", text, re.M))
    total = int(totals[0])
    if int(checked[0]) == 0:
        raise ParseError("unrouted report: no net was checked")
    if listed != total:
        raise ParseError(f"unrouted report: says {total} unrouted nets, lists {listed}")
    return total


def violations(route_log, drc_report, unrouted_report):
    """Routing DRC violations plus unrouted nets. The router's log and its DRC report must agree."""
    in_log = route_log_violations(route_log)
    in_report = drc_report_violations(drc_report)
    if in_log != in_report:
        raise ParseError(f"route log says {in_log} violations, the DRC report lists {in_report}")
    return in_log + unrouted_nets(unrouted_report)


# ---- Timing: flow/sta.tcl's printout, one corner a run ---------------------------------------------

def sta_slacks(text, corner):
    """(setup, hold) worst slack in ns from one corner's OpenSTA log (flow/sta.tcl). A warning or
    error anywhere in the log (unconstrained endpoints, unannotated nets, a missing cell) fails."""
    bad = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if bad:
        raise ParseError(f"{corner}: OpenSTA says: " + " | ".join(bad[:5]))
    out = []
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{re.escape(corner)}: {kind}_ws_ns = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ParseError(f"{corner}: want one '{corner}: {kind}_ws_ns = X' line, found {len(found)}")
        value = _number(found[0], f"{corner} {kind} slack")
        if abs(value) > 1e6:
            raise ParseError(f"{corner}: {kind} slack {value} ns: no path was timed")
        out.append(value)
    return tuple(out)


def worst(by_corner):
    """(value, corner) of the smallest (most negative) slack of {corner: slack}."""
    if not by_corner:
        raise ParseError("no corner to take the worst of")
    corner = min(by_corner, key=lambda c: by_corner[c])
    return by_corner[corner], corner


# ---- Power: the flow's final report_power (6_finish.rpt) -------------------------------------------

_POWER_ROW = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+[\d.]+%)?\s*$")


def power(text, corner):
    """{internal, switching, leakage, total} in W at one corner from the flow's final report
    (6_finish.rpt, section 'finish report_power', block 'Corner: NAME')."""
    head = text.find("finish report_power")
    if head < 0:
        raise ParseError("finish report: no 'finish report_power' section")
    section = text[head:]
    mark = re.search(rf"^Corner: {re.escape(corner)}\s*$", section, re.M)
    if not mark:
        raise ParseError(f"finish report: no power block for corner {corner}")
    block = section[mark.end():]
    nxt = re.search(r"^(Corner: |=====)", block, re.M)
    if nxt:
        block = block[:nxt.start()]
    return _total_row(block, f"finish report: corner {corner}", abs_tol=2e-9)


def _total_row(block, what, abs_tol):
    """{internal, switching, leakage, total} in W from the one 'Total' row of a report_power table
    in block; the parts must be non-negative and add up to the total."""
    rows = [_POWER_ROW.match(line) for line in block.splitlines()]
    rows = [r for r in rows if r]
    if len(rows) != 1:
        raise ParseError(f"{what}: want one 'Total' row, found {len(rows)}")
    names = ("internal", "switching", "leakage", "total")
    values = {n: _number(v, f"{what} {n} power") for n, v in zip(names, rows[0].groups())}
    if min(values.values()) < 0:
        raise ParseError(f"{what}: negative power {values}")
    parts = values["internal"] + values["switching"] + values["leakage"]
    if not math.isclose(parts, values["total"], rel_tol=0.02, abs_tol=abs_tol):
        raise ParseError(f"{what}: parts {parts:.4e} W do not add up to the total {values['total']:.4e} W")
    return values


def dynamic_current_ua(power_w, vdd):
    """Dynamic (internal + switching) current in uA at supply vdd (V)."""
    if vdd <= 0:
        raise ParseError(f"supply {vdd} V")
    return (power_w["internal"] + power_w["switching"]) / vdd * 1e6


# ---- Power from the activity of a gate-level run (flow/power.tcl) ---------------------------------

_ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.\s*$", re.M)
_ANNOTATION_ROW = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$", re.M)


def vcd_power(text, corner, mode):
    """{internal, switching, leakage, total} in W from one OpenSTA log of flow/power.tcl: the
    report_power table after the line 'power: <corner> <mode>'. The VCD must have annotated every
    pin of the netlist (report_activity_annotation: 'vcd N' with N > 0 and 'unannotated 0', agreeing
    with read_vcd's 'Annotated N pin activities.'); a warning or error anywhere in the log (such as
    a VCD whose clock period differs from the SDC's) fails."""
    bad = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if bad:
        raise ParseError(f"{corner} {mode}: OpenSTA says: " + " | ".join(bad[:5]))
    marks = re.findall(r"^power: (\S+) (\S+)\s*$", text, re.M)
    if marks != [(corner, mode)]:
        raise ParseError(f"power log: want one 'power: {corner} {mode}' line, found {marks}")
    annotated = _ANNOTATED.findall(text)
    rows = dict(_ANNOTATION_ROW.findall(text))
    if len(annotated) != 1 or len(_ANNOTATION_ROW.findall(text)) != 2 or set(rows) != {"vcd", "unannotated"}:
        raise ParseError(f"{corner} {mode}: no complete activity annotation (read_vcd's count, "
                         "report_activity_annotation's vcd and unannotated rows)")
    if int(rows["unannotated"]) != 0:
        raise ParseError(f"{corner} {mode}: {rows['unannotated']} pins without activity from the VCD")
    if int(rows["vcd"]) == 0 or int(rows["vcd"]) != int(annotated[0]):
        raise ParseError(f"{corner} {mode}: {annotated[0]} pins annotated, {rows['vcd']} counted")
    block = text[text.index(f"power: {corner} {mode}"):]
    return _total_row(block, f"{corner} {mode} (after the mark)", abs_tol=2e-12)


def current_ua(power_w, vdd):
    """Whole current in uA (internal + switching + leakage) at supply vdd (V)."""
    if vdd <= 0:
        raise ParseError(f"supply {vdd} V")
    return power_w["total"] / vdd * 1e6


# ---- Area: the flow's final metrics (6_report.json) ------------------------------------------------

def areas(text):
    """{cell, core, die} in um2 from the final metrics: cell is the standard cells the flow placed
    (logic, clock tree, buffers, tap cells; fill cells not counted)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise ParseError(f"final metrics: not JSON ({err})") from None
    keys = {"cell": "finish__design__instance__area__stdcell", "core": "finish__design__core__area",
            "die": "finish__design__die__area"}
    out = {}
    for name, key in keys.items():
        if key not in metrics:
            raise ParseError(f"final metrics: no {key}")
        value = _number(str(metrics[key]), key)
        if value <= 0:
            raise ParseError(f"final metrics: {key} = {value}")
        out[name] = value
    if not out["cell"] < out["core"] <= out["die"]:
        raise ParseError(f"final metrics: areas out of order {out}")
    return out


# ---- The sequencer's Icarus bench at gate level ----------------------------------------------------

def seq_bench(text):
    """(failures, codes_checked, passed) from tests/rtl/tb_chebbiref_seq.sv's printout. A run that
    stopped before its summary (a crash, a time-out) has no summary lines and is a ParseError."""
    fails = re.findall(r"^failures = (\d+)\s*$", text, re.M)
    codes = re.findall(r"^codes_checked = (\d+)\s*$", text, re.M)
    closing = re.findall(r"^(\d+) passed, (\d+) failed\s*$", text, re.M)
    if len(fails) != 1 or len(codes) != 1 or len(closing) != 1:
        raise ParseError("sequencer bench: no complete summary (failures, codes_checked, passed/failed)")
    failures, passed = int(fails[0]), int(closing[0][0])
    if int(closing[0][1]) != failures:
        raise ParseError(f"sequencer bench: failures = {failures} but the closing line says "
                         f"{closing[0][1]} failed")
    return failures, int(codes[0]), passed
