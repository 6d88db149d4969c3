"""Bench points: the calibration at process points between and across the corners (command bench).

Run through signoff at tt (its $SIGNOFF_HEADER must be tt's; $SIGNOFF_NETLIST holds the cells, the
core extracted from its layout). For each point of a named set (benches/processpoint.py, point_set):

1. The point's header: tt's with its fet and res parameter includes replaced by the point's mix of
   the kit's corner deltas (processpoint.header), its .temp and vdd set to the point's calibration
   temperature and supply. The cap file, corners/tt.spice and rescap stay tt's.
2. Start-up of the whole circuit (wholecircuit.startup_deck, sequencer co-simulated) at the point's
   supply and temperature: the latched code, and the margins VS - THk (k = 1..4) just before the latch.
3. The held circuit swept -40..85 C (5 C steps, wholecircuit.SWEEP_OPTIONS) at the point's supply:
   box drift (model/drift.py) and the selected tap's voltage at 27 C.

Two modes:
* --set ci: CI_POINTS (6 to 8 points), drift at the latched code and at code 2 only, one ngspice
  process at a time. Prints share_25 (share of points whose calibrated drift is at most 25 ppm/C),
  median_ratio (median of calibrated over code-2 drift over the points where code 2 drifts more than
  15 ppm/C: a set with no such point is an error), worst_ppm and per point code_P, tc_P_ppm,
  tc2_P_ppm, margin_P_mv (the deciding margin).
* --set mismatch: MISMATCH_POINTS, for each the latched code's drift and the fine tap sweep, under the
  mismatch sample that signoff's header carries (its seed); prints each point's code, drift, b*, least
  drift and margins.
* --set record: every point, every code 0..4, and a fine tap sweep: the ladder's tap string (T0..T4)
  replaced in a copy of the ladder by FINE equal res_high_po segments of the same total length, the
  body held on one node through SEL2; every even node first, then the odd nodes beside the least
  one. b* is the vertex of the V through the least node and its two neighbours (equal slopes).
  Prints the summary figures as in ci mode and writes the tables (--jobs N runs N points at once).

Writes in $SIGNOFF_DIR: points.csv (one row a point: shifts, supply, temperature, code, margins,
drift at each code run, b*, least drift of the fine sweep) and sweep.csv (one row a held sweep:
point, kind code or node, index, tap at 27 C, drift). Any failed run, missing file or unparsed line
is an error (exit 1); the run folders stay in $SIGNOFF_DIR/points/POINT.
"""
import argparse
import csv
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402
import processpoint as pp  # noqa: E402
import wholecircuit as wc  # noqa: E402

T_STOP = 125e-6       # s: READY at cycle 111 and a few cycles for the code lines (as benches/drift.py)
FINE = 48             # segments of the fine tap string: 6.25 mV a node at T4 = 0.3 V
TEMPS = list(range(-40, 86, 5))
BUDGET_PPM = 25.0     # calibrated drift at each point (architecture: the calibration law's budgets)
RATIO_FLOOR_PPM = 15.0  # the ratio counts where code 2 drifts more than this


class PointCorner:
    """One point as a corner for wholecircuit's decks: its own header and folder, tt's cells."""

    def __init__(self, base, sp, folder):
        self.name = sp.name
        self.process = "tt"
        self.vdd, self.temp = sp.vdd, sp.temp
        self.vout = base.vout
        self.netlist = base.netlist
        self.seed = base.seed
        self.dir = Path(folder)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = self.dir / "header.spice"
        self.header.write_text(point_header(sp, base.header.read_text(), self.dir))


def point_header(sp, tt_header, folder):
    """tt's header mixed to the point, with .temp and .param vdd set to the point's."""
    try:
        text = pp.header(sp.point, tt_header, folder)
    except pp.PointError as e:
        raise wc.BenchError(str(e)) from None
    for pattern, line in ((r"^\.temp\s+\S+\s*$", f".temp {sp.temp:g}"), (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={sp.vdd:g}")):
        text, n = re.subn(pattern, line, text, flags=re.M)
        if n != 1:
            raise wc.BenchError(f"the header holds {n} lines matching {pattern!r}, expected one")
    return text


# ---- the fine tap string -----------------------------------------------------------------------------

def ladder_of(netlist_text):
    m = re.search(r"^\.subckt ladder .*?^\.ends\b.*?$", netlist_text, re.M | re.S)
    if not m:
        raise wc.BenchError("the netlist holds no .subckt ladder")
    return m[0].replace("\n+", " ")


def fine_ladder(ladder, k, n=FINE):
    """A copy of the ladder, named ladder_fine, whose tap string T0..T4 is n equal segments of the same
    total length with T2 on node k (T1 and T3 follow T2; their switches are off)."""
    if not 0 <= k <= n:
        raise wc.BenchError(f"node {k} is not 0..{n}")
    segs = re.findall(r"^XRT(\d) (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po w=([0-9.]+) l=([0-9.]+)", ladder, re.M | re.I)
    if sorted(int(s[0]) for s in segs) != [1, 2, 3, 4]:
        raise wc.BenchError("the ladder's tap string is not the four res_high_po segments XRT1..XRT4")
    if {s[4] for s in segs} != {segs[0][4]}:
        raise wc.BenchError("the tap string's segments are not of one width")
    width, total = segs[0][4], sum(float(s[5]) for s in segs)
    body = [l for l in ladder.splitlines() if not l.startswith("XRT")]
    body[0] = body[0].replace(".subckt ladder ", ".subckt ladder_fine ", 1)
    nodes = ["VSS"] + [f"TS{i}" for i in range(1, n)] + ["T4"]
    if 0 < k < n:
        nodes[k] = "T2"
    extra = [f"XRS{i} {nodes[i + 1]} {nodes[i]} VSS sky130_fd_pr__res_high_po w={width} l={total / n:.4f} mult=1 m=1"
             for i in range(n)]
    extra += ["RJ1 T1 T2 sky130_fd_pr__res_generic_m1 w=1 l=1 m=1", "RJ3 T3 T2 sky130_fd_pr__res_generic_m1 w=1 l=1 m=1"]
    if k in (0, n):
        extra.append(f"RJ2 T2 {nodes[k]} sky130_fd_pr__res_generic_m1 w=1 l=1 m=1")
    return "\n".join(body[:-1] + extra + body[-1:]) + "\n"


def ladder_last(deck, ladder_text=None):
    """The held deck with the analog top inlined, its ladder instance moved to the end of the top (and
    replaced by ladder_fine, defined inline, when ladder_text is given). Under mismatch each kit device
    takes its draws in the order of expansion; with the ladder last, the fine string's extra resistors
    leave the core's, sensor's, comparators' and output mirror's draws as in the code sweeps."""
    inc = f".include {wc.TOP}"
    if deck.count(inc) != 1:
        raise wc.BenchError("the held deck does not include the analog top once")
    lines = wc.TOP.read_text().splitlines()
    lad = [i for i, l in enumerate(lines) if re.match(r"^Xladder .* ladder\s*$", l)]
    end = [i for i, l in enumerate(lines) if re.match(r"^\.ends\b", l)]
    if len(lad) != 1 or len(end) != 1:
        raise wc.BenchError(f"{wc.TOP}: {len(lad)} ladder instances and {len(end)} .ends, expected one each")
    inst = lines[lad[0]] + ("_fine" if ladder_text is not None else "")
    top = lines[:lad[0]] + lines[lad[0] + 1:end[0]] + [inst] + lines[end[0]:]
    return deck.replace(inc, (ladder_text or "") + "\n".join(top))


# ---- one held sweep --------------------------------------------------------------------------------

def tap_at_27(temps, taps):
    for (t0, v0), (t1, v1) in zip(zip(temps, taps), zip(temps[1:], taps[1:])):
        if t0 <= 27 <= t1:
            return v0 + (v1 - v0) * (27 - t0) / (t1 - t0)
    raise wc.BenchError("the sweep does not span 27 C")


def held_sweep(pc, code, name, ladder_text=None):
    """(drift in ppm/C, selected tap at 27 C in mV) of the held circuit at one code."""
    deck = wc.held_deck(pc, code, pc.vdd, ["set wr_singlescale", "set wr_vecnames", "dc temp -40 85 5",
                                           f"wrdata {name}.txt i(vload) v(xana.t{code})"],
                        f"point {pc.name}, held circuit, code {code}" + (" on the fine tap string" if ladder_text else ""),
                        options=wc.SWEEP_OPTIONS)
    deck = ladder_last(deck, ladder_text)
    wc.run(deck, name, pc)
    temps, currents, taps = wc.read_wrdata(pc.dir / f"{name}.txt", 2)
    if [round(t) for t in temps] != TEMPS:
        raise wc.BenchError(f"{pc.name} {name}: temperatures {temps} are not -40..85 in 5 C steps")
    if min(currents) <= 0:
        raise wc.BenchError(f"{pc.name} {name}: the output current falls to {min(currents)} A")
    return boxdrift.box_drift_ppm(temps, currents), 1000 * tap_at_27(temps, taps)


def v_vertex(xs, ys):
    """Vertex of the V y = m + s |x - b| through three points whose middle one is the least:
    (b, m, s), the slope s the steeper of the two sides."""
    (x0, y0), (x1, y1), (x2, y2) = zip(xs, ys)
    if not (x0 < x1 < x2):
        raise wc.BenchError(f"taps {xs} are not rising")
    if not (y1 <= y0 and y1 <= y2):
        raise wc.BenchError(f"the middle of {ys} is not the least")
    s = max((y0 - y1) / (x1 - x0), (y2 - y1) / (x2 - x1))
    if s <= 0:
        return x1, y1, 0.0
    b = min(max((x0 + x2) / 2 + (y0 - y2) / (2 * s), x0), x2)
    return b, y1 - s * abs(x1 - b), s


def fine_sweep(pc, sweeps):
    """Every even node of the fine string, then the odd nodes beside the least: (b*, least drift)."""
    ladder = ladder_of(pc.netlist.read_text())
    seen = {}

    def at(k):
        if k not in seen:
            tc, tap = held_sweep(pc, 2, f"fine{k:02d}", fine_ladder(ladder, k))
            seen[k] = (tap, tc)
            sweeps.append((pc.name, "node", k, tap, tc))
        return seen[k]

    for k in range(0, FINE + 1, 2):
        at(k)
    best = min(seen, key=lambda k: seen[k][1])
    for k in (best - 1, best + 1):
        if 0 <= k <= FINE:
            at(k)
    best = min(seen, key=lambda k: seen[k][1])
    if best in (0, FINE):
        return seen[best][0], seen[best][1]   # the least lies at an end of the span: b* there
    ks = [best - 1, best, best + 1]
    b, _, _ = v_vertex([seen[k][0] for k in ks], [seen[k][1] for k in ks])
    return b, seen[best][1]


# ---- one point -------------------------------------------------------------------------------------

def run_point(base, sp, mode, sweeps):
    pc = PointCorner(base, sp, base.dir / "points" / sp.name)
    values, _ = wc.run(wc.startup_deck(pc, pc.vdd, pc.temp, T_STOP), "startup", pc, temp=pc.temp)
    code = wc.decode(values, pc.vdd)
    wc.latch_cycle(values)
    margins = [1000 * m for m in wc.need(values, "vs_th1", "vs_th2", "vs_th3", "vs_th4")]
    codes = {"ci": sorted({code, 2}), "mismatch": [code], "record": list(range(5))}[mode]
    tc, tap = {}, {}
    for k in codes:
        tc[k], tap[k] = held_sweep(pc, k, f"code{k}")
        sweeps.append((sp.name, "code", k, tap[k], tc[k]))
    row = {"point": sp.name, "group": sp.group, "vdd_v": sp.vdd, "temp_c": sp.temp, **pp.shifts(sp.point),
           "code": code, **{f"margin{k}_mv": round(m, 4) for k, m in enumerate(margins, 1)},
           "margin_mv": round(wc.vs_margin_mv(values), 4), "tc_cal_ppm": tc[code]}
    for k in range(5):
        row[f"tc{k}_ppm"] = tc.get(k, "")
        row[f"tap{k}_mv"] = tap.get(k, "")
    row["best_code"] = min(tc, key=tc.get) if mode == "record" else ""
    row["bstar_mv"], row["fine_min_ppm"] = fine_sweep(pc, sweeps) if mode != "ci" else ("", "")
    return row


COLUMNS = ["point", "group", "vdd_v", "temp_c", "dvthn_mv", "dvthp_mv", "dun", "dup", "drs", "code",
           "margin1_mv", "margin2_mv", "margin3_mv", "margin4_mv", "margin_mv", "tc_cal_ppm",
           *[f"tc{k}_ppm" for k in range(5)], *[f"tap{k}_mv" for k in range(5)], "best_code", "bstar_mv", "fine_min_ppm"]


def summary(rows):
    """(share_25, median_ratio, worst calibrated drift, worst point) over the rows."""
    if not rows:
        raise wc.BenchError("no points")
    share = sum(r["tc_cal_ppm"] <= BUDGET_PPM for r in rows) / len(rows)
    ratios = [r["tc_cal_ppm"] / r["tc2_ppm"] for r in rows if r["tc2_ppm"] > RATIO_FLOOR_PPM]
    if not ratios:
        raise wc.BenchError(f"no point drifts more than {RATIO_FLOOR_PPM} ppm/C at code 2: the ratio has nothing to judge")
    worst = max(rows, key=lambda r: r["tc_cal_ppm"])
    return share, statistics.median(ratios), worst["tc_cal_ppm"], worst["point"]


def write(base, rows, sweeps):
    with open(base.dir / "points.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLUMNS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})
    with open(base.dir / "sweep.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["point", "kind", "index", "tap_mv", "tc_ppm"])
        for s in sorted(sweeps, key=lambda s: (s[0], s[1], s[2])):
            w.writerow([s[0], s[1], s[2], f"{s[3]:.6g}", f"{s[4]:.6g}"])


def body(base):
    ap = argparse.ArgumentParser()
    ap.add_argument("--set", choices=("ci", "record", "mismatch"), required=True)
    ap.add_argument("--jobs", type=int, default=1)
    args = ap.parse_args()
    if base.process != "tt" or abs(base.vdd - 1.8) > 1e-9 or abs(base.temp - 27) > 1e-9:
        raise wc.BenchError(f"run at tt (1.8 V, 27 C), not {base.process} {base.vdd} V {base.temp} C: the points mix tt's header")
    if args.set == "ci" and args.jobs != 1:
        raise wc.BenchError("the CI mode runs one ngspice process at a time")
    points = pp.point_set(args.set)
    sweeps = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        rows = list(ex.map(lambda sp: run_point(base, sp, args.set, sweeps), points))
    write(base, rows, sweeps)
    if args.set == "mismatch":   # one mismatch sample: the figures that the samples spread
        figures = {}
        for r in rows:
            n = r["point"]
            figures.update({f"code_{n}": r["code"], f"tc_{n}_ppm": round(r["tc_cal_ppm"], 3),
                            f"bstar_{n}_mv": round(r["bstar_mv"], 2), f"least_{n}_ppm": round(r["fine_min_ppm"], 3),
                            **{f"margin{k}_{n}_mv": round(r[f"margin{k}_mv"], 3) for k in range(1, 5)}})
        wc.emit(**figures)
        return
    share, ratio, worst, where = summary(rows)
    figures = {"share_25": round(share, 4), "median_ratio": round(ratio, 4), "worst_ppm": round(worst, 3),
               "points": len(rows)}
    for r in rows:
        n = r["point"]
        figures.update({f"code_{n}": r["code"], f"tc_{n}_ppm": round(r["tc_cal_ppm"], 3),
                        f"tc2_{n}_ppm": round(r["tc2_ppm"], 3), f"margin_{n}_mv": round(r["margin_mv"], 3)})
        if args.set == "record":
            figures[f"bstar_{n}_mv"] = round(r["bstar_mv"], 2)
    wc.emit(**figures)
    print(f"worst point: {where}", file=sys.stderr)


if __name__ == "__main__":
    wc.main(body)
