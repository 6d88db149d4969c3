"""Process points: the calibration between and across the corners, on the whole circuit (`make processpoints`).

Runs, from the project's root, through signoff with this folder's configuration (processpoints.toml:
the cells, spice settings and core layout of signoff/chebbiref.toml, the one corner tt):

    signoff sim records/processpoints/processpoints.toml points_record --corner tt --samples 0

benches/points.py --set record: every point of benches/processpoint.py's set, its start-up at its
own supply and temperature (latched code, margins VS - THk), the held circuit's drift at every code
and a fine tap sweep (b*). Then the mixer's control, the sign-off's own drift bench at the five
corners:

    signoff sim signoff/chebbiref.toml drift --corner tt,ss,ff,sf,fs --samples 0 -j 3 --out build/processpoints/control

against the set's five corner points (the same process and passives mixed into tt's header, whose cap
file and corners/tt.spice stay tt's). Then the mismatch samples:

    signoff sim records/processpoints/processpoints.toml points_mismatch --corner tt --samples 20 -j 3

Then model/law.py's fit of b*, the margins, the taps and the V.

Writes, beside this file, for the design tag given (--tag, e.g. old or new):

    TAG.csv        one row a point (benches/points.py's points.csv, a comment line naming the tree)
    TAG_sweep.csv  one row a held sweep: point, kind (code or node), index, tap at 27 C, drift
    TAG_mismatch.csv  each mismatch sample (bench points_mismatch, signoff's seeds 1..20): code, margins,
                   drift at the latched code, b* and least drift at tt, ss27 and fs27
    TAG.md         per point: shifts, latched code, its drift, code 2's, the best code and its drift, b*;
                   the summary; the mixer's control
    law.md         the fitted law of every tag present, and its residuals
    model/law_TAG.json   the fitted law (for records/yield/yield.py)

and prints the summaries of every tag present side by side. --no-run rewrites the tables from the
last run's files in build/. Any failed run, missing file or unparsed line stops it (exit status 1).
"""
import argparse
import csv
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "records" / "processpoints"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import law as lw  # noqa: E402
import processpoint as pp  # noqa: E402

CONFIG_ARG = "records/processpoints/processpoints.toml"
RUN = ROOT / "build" / "signoff" / "processpoints.sim.points_record" / "spec" / "points_record" / "tt"
MM_RUN = ROOT / "build" / "signoff" / "processpoints.sim.points_mismatch" / "spec" / "points_mismatch"
MM_SAMPLES = 20
CONTROL = ROOT / "build" / "processpoints" / "control"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TIMEOUT = 3 * 3600
BUDGET, FLOOR = 25.0, 15.0
_FIG = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")


class RecordError(RuntimeError):
    pass


def sh(cmd, timeout=TIMEOUT, sim=False):
    """Run a command; a `signoff sim` (sim=True) may exit 1 for a row it judged missed, which is a result:
    then every row line must read met or missed and nothing else may have failed."""
    print("+ " + " ".join(cmd), flush=True)
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        rows = [l for l in text.splitlines() if l.startswith("row ")]
        judged = rows and all(re.match(r"^row \w+, (met|missed) on the schematic: ", l) for l in rows)
        bad = [l for l in text.splitlines() if re.search(r"error|fail|traceback|timed out", l, re.I)]
        if not (sim and done.returncode == 1 and judged and not bad and any("missed" in l for l in rows)):
            raise RecordError(f"{' '.join(cmd)} exited {done.returncode}: {text.strip()[-800:]}")
    return done.stdout


def check_config():
    cfg = tomllib.loads((HERE / "processpoints.toml").read_text())
    main = tomllib.loads((ROOT / "signoff" / "chebbiref.toml").read_text())
    for key in ("library", "spice", "cell"):
        if cfg.get(key) != main.get(key):
            raise RecordError(f"[{key}] of {CONFIG_ARG} differs from signoff/chebbiref.toml's")
    sh(["signoff", "validate", CONFIG_ARG])


def tree_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "spice", "benches", "rtl", "layout", "signoff"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not head:
        raise RecordError("git gives no HEAD")
    return head + (" with uncommitted changes to the design's sources" if dirty else "")


def control_figures():
    """The sign-off drift bench's figures at each corner, from its run folders."""
    out = {}
    for c in CORNERS:
        log = CONTROL / "spec" / "drift" / c / "command.log"
        if not log.is_file():
            raise RecordError(f"missing {log}")
        figs = {}
        for line in log.read_text().splitlines():
            m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                figs[m[1]] = float(m[2])
        for k in ("code", "tc_ppm", "tc_typical_code_ppm", "vs_margin_mv"):
            if k not in figs:
                raise RecordError(f"{log}: no {k}")
        out[c] = figs
    return out


def num(v):
    return float(v) if v not in ("", None) else None


def fmt(v, d=1):
    return "" if v is None else f"{v:.{d}f}"


def summary(rows):
    share = sum(r["tc_cal_ppm"] <= BUDGET for r in rows) / len(rows)
    ratios = [r["tc_cal_ppm"] / r["tc2_ppm"] for r in rows if r["tc2_ppm"] > FLOOR]
    worst = max(rows, key=lambda r: r["tc_cal_ppm"])
    best = [min(r[f"tc{k}_ppm"] for k in range(5)) for r in rows]
    return {"points": len(rows), "share_25": share, "n_ratio": len(ratios),
            "median_ratio": statistics.median(ratios) if ratios else float("nan"),
            "worst": worst["tc_cal_ppm"], "worst_point": worst["point"],
            "median_cal": statistics.median(r["tc_cal_ppm"] for r in rows),
            "median_best": statistics.median(best), "worst_best": max(best),
            "at_best": sum(r["code"] == int(r["best_code"]) for r in rows)}


def write_tag(tag, state, control):
    src = RUN / "points.csv"
    if not src.is_file() or not (RUN / "sweep.csv").is_file():
        raise RecordError(f"missing {src} or sweep.csv: the record's run left none")
    head = f"# made by records/processpoints/processpoints.py (make processpoints TAG={tag}) on tree {state}: " \
           "whole circuit, core extracted from its layout, signoff sim, no mismatch\n"
    (HERE / f"{tag}.csv").write_text(head + src.read_text())
    (HERE / f"{tag}_sweep.csv").write_text(head + (RUN / "sweep.csv").read_text())
    rows = lw.read_points(HERE / f"{tag}.csv")
    names = [sp.name for sp in pp.point_set("record")]
    if [r["point"] for r in rows] != names:
        raise RecordError(f"{tag}.csv holds points {[r['point'] for r in rows]}, the set {names}")
    s = summary(rows)
    L = [f"# Process points, design {tag}\n",
         f"Made by `make processpoints TAG={tag}` (records/processpoints/processpoints.py) on tree {state}: the whole "
         "circuit (analog top as transistors, the core extracted from its layout, the other cells their schematics), "
         "no mismatch, one run:\n",
         f"    signoff sim {CONFIG_ARG} points_record --corner tt --samples 0\n",
         "Each point's header is tt's with its fet and res parameter files mixed from the kit's corner deltas "
         "(benches/processpoint.py); the cap file, corners/tt.spice (bipolar, special cells) and rescap stay tt's. "
         "Start-up (latched code) at the point's supply and temperature; the held circuit swept -40..85 C at that "
         "supply, box drift in ppm/C. b*: least drift of a fine tap sweep (the tap string cut into 48 segments, "
         "every even node and the odd ones beside the least; the V's vertex through the least three), in mV at 27 C. "
         "Box: shifts dVthn, dVthp (mV), dRs (%); calibration at 1.8 V, 27 C unless the group says otherwise "
         "(corner: the lock's supply and temperature; crossing: the transistor corner's).\n",
         "## Summary\n",
         f"- points: {s['points']}; calibrated drift at most {BUDGET:g} ppm/C at {s['share_25'] * 100:.0f} % of them",
         f"- median of calibrated over code-2 drift, over the {s['n_ratio']} points where code 2 drifts more than "
         f"{FLOOR:g} ppm/C: {s['median_ratio']:.2f}",
         f"- calibrated drift: median {s['median_cal']:.1f}, worst {s['worst']:.1f} ppm/C at {s['worst_point']}",
         f"- at each point's best code: median {s['median_best']:.1f}, worst {s['worst_best']:.1f} ppm/C; "
         f"the latched code is the best at {s['at_best']} of {s['points']} points\n",
         "## Points\n",
         "| point | group | V, C | dVthn | dVthp | dun % | dup % | dRs % | code | drift | code 2 | best: code, drift | b* (mV) | least (fine) | margins VS-THk (mV) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        best = int(r["best_code"])
        L.append(f"| {r['point']} | {r['group']} | {r['vdd_v']:g}, {r['temp_c']:g} | {r['dvthn_mv']:+.1f} | "
                 f"{r['dvthp_mv']:+.1f} | {100 * r['dun']:+.1f} | {100 * r['dup']:+.1f} | {100 * r['drs']:+.1f} | "
                 f"{int(r['code'])} | {r['tc_cal_ppm']:.1f} | {r['tc2_ppm']:.1f} | {best}, {r[f'tc{best}_ppm']:.1f} | "
                 f"{r['bstar_mv']:.0f} | {r['fine_min_ppm']:.1f} | "
                 + " / ".join(f"{r[f'margin{k}_mv']:+.1f}" for k in range(1, 5)) + " |")
    L += ["", "## The mixer against the kit's corner files\n",
          "The sign-off's drift bench at the five corners (`signoff sim signoff/chebbiref.toml drift --corner "
          "tt,ss,ff,sf,fs --samples 0 -j 3`, same tree, the corner's own header: its cap file, corners/CORNER.spice and "
          "rescap) against the set's corner point (the same process and passives mixed into tt's header, at the same "
          "supply and temperature):\n",
          "| corner | code: kit, mixed | drift at that code: kit, mixed | code 2: kit, mixed | deciding margin (mV): kit, mixed |",
          "|---|---|---|---|---|"]
    by = {r["point"]: r for r in rows}
    for c in CORNERS:
        k, m = control[c], by[c]
        kc = int(k["code"])
        L.append(f"| {c} | {kc}, {int(m['code'])} | {k['tc_ppm']:.2f}, {m[f'tc{kc}_ppm']:.2f} | "
                 f"{k['tc_typical_code_ppm']:.2f}, {m['tc2_ppm']:.2f} | {k['vs_margin_mv']:+.2f}, {m['margin_mv']:+.2f} |")
    L += ["", f"Full figures: `{tag}.csv`, `{tag}_sweep.csv`."]
    md = HERE / f"{tag}.md"
    mark = "<!-- hand-written below -->"
    kept = md.read_text()[md.read_text().index(mark):] if md.is_file() and mark in md.read_text() else ""
    md.write_text("\n".join(L) + "\n" + ("\n" + kept if kept else ""))
    return s


MM_COLUMNS = ["sample", "point", "code", "margin1_mv", "margin2_mv", "margin3_mv", "margin4_mv", "tc_cal_ppm",
              "bstar_mv", "fine_min_ppm"]


def write_mismatch(tag, state):
    """TAG_mismatch.csv: each mismatch sample's figures at MISMATCH_POINTS, from the samples' run folders."""
    want = [sp.name for sp in pp.point_set("mismatch")]
    out = []
    for s in range(1, MM_SAMPLES + 1):
        path = MM_RUN / f"tt_sample_{s}" / "points.csv"
        if not path.is_file():
            raise RecordError(f"missing {path}: the mismatch sample's run left none")
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
        if [r["point"] for r in rows] != want:
            raise RecordError(f"{path}: points {[r['point'] for r in rows]}, expected {want}")
        header = (MM_RUN / f"tt_sample_{s}" / "header.spice").read_text()
        if ".param MC_MM_SWITCH=1" not in header or not re.search(rf"^\.option seed={s}\s*$", header, re.M):
            raise RecordError(f"sample {s}: its header is not mismatch sample {s}")
        for r in rows:
            out.append([s] + [r[c] for c in MM_COLUMNS[1:]])
    with open(HERE / f"{tag}_mismatch.csv", "w", newline="") as f:
        f.write(f"# made by records/processpoints/processpoints.py (make processpoints TAG={tag}) on tree {state}: "
                f"signoff sim {CONFIG_ARG} points_mismatch --corner tt --samples {MM_SAMPLES} -j 3 (the kit's "
                "mismatch, signoff's seeds 1..20), whole circuit, core extracted\n")
        w = csv.writer(f)
        w.writerow(MM_COLUMNS)
        w.writerows(out)


def write_law():
    """Fit the law of every tag present; law.md and model/law_TAG.json."""
    tags = sorted(p.stem for p in HERE.glob("*.csv") if not p.stem.endswith(("_sweep", "_mismatch")))
    L = ["# The calibration law, fitted (model/law.py)\n",
         "Least squares over each tag's calibration set (the points calibrated at 1.8 V and 27 C: the box, the "
         "mobilities alone, the corners' processes and tt) of records/processpoints/TAG.csv, the whole circuit with "
         "the extracted core (`make processpoints`). Shifts: dVthn, dVthp in mV (vth0 of nfet_01v8, pfet_01v8; "
         "+37 mV of pfet is a faster pfet), dRs, dun, dup relative. b* and margins in mV at 27 C; residuals "
         "are measured minus fitted. Points outside the calibration set (the corners and crossings at their own "
         "supply and temperature) are shown against the law fitted without them.\n",
         "The mobility points (nfet u0 -/+5 %, pfet u0 +/-10 %, vsat with them) give tt's figures to every digit: the "
         "kit's continuous models_fet.spice holds the lines that would apply sw_u0 and sw_vsat (mulu0, mulvsat) as "
         "comments, so its corners move thresholds, oxide, critical dimensions and junctions, not mobility. The law "
         "is therefore written without mobility terms; the fit with them shows them as zero.\n"]
    for tag in tags:
        rows = lw.read_points(HERE / f"{tag}.csv")
        sweeps = lw.read_sweeps(HERE / f"{tag}_sweep.csv")
        cal = lw.calibration_set(rows)
        law = lw.fit_law(rows, sweeps)
        lw.save(law, ROOT / "model" / f"law_{tag}.json")
        lin = lw.fit(cal, "bstar_mv", lw.LINEAR)
        quad = lw.fit(cal, "bstar_mv", lw.LINEAR + lw.MOBILITY + lw.QUADRATIC)
        L += [f"## Design {tag} ({len(cal)} points in the calibration set)\n",
              "### b*\n",
              "| terms | equation | rms residual (mV) | worst (mV) |", "|---|---|---|---|"]
        mob = lw.fit(cal, "bstar_mv", lw.LINEAR + lw.MOBILITY)
        for what, f in (("thresholds and sheet (the law)", law.bstar), ("with the mobilities", mob),
                        ("with the mobilities and quadratic terms", quad)):
            w = f.worst
            L.append(f"| {what} | {f.equation()} | {f.rms:.1f} | {w[1]:+.1f} at {w[0]} |")
        L += ["", "### The sensor (VS - THk just before the latch)\n",
              "| margin | equation | rms residual (mV) | worst (mV) |", "|---|---|---|---|"]
        for k, f in enumerate(law.margins, 1):
            w = f.worst
            L.append(f"| VS - TH{k} | {f.equation()} | {f.rms:.2f} | {w[1]:+.2f} at {w[0]} |")
        # the direction the sensor sees against the one b* asks for
        a = law.bstar.coef
        L += ["", "Gradients per unit shift (b* in mV of bias; VS - TH2 in mV of margin) and their ratio:\n",
              "| shift | b* | VS - TH2 | margin per mV of b* |", "|---|---|---|---|"]
        for t in lw.LINEAR:
            g = law.margins[1].coef[t]
            L.append(f"| {t} | {a[t]:+.3g} | {g:+.3g} | {g / a[t] if a[t] else float('nan'):+.3g} |")
        L += ["", "### Taps at 27 C and the V\n",
              "| tap | equation | rms (mV) |", "|---|---|---|"]
        for k, f in enumerate(law.taps):
            L.append(f"| T{k} | {f.equation()} | {f.rms:.2f} |")
        sl, sr, nl, nr, rms = lw.v_slopes(cal, sweeps)
        L += ["", f"- V: slope {sl:.3f} ppm/C per mV below b* ({nl} sweeps), {sr:.3f} above ({nr} sweeps), "
              f"within {lw.VSPAN_MV:g} mV of b*; rms residual {rms:.1f} ppm/C",
              f"- least drift: {law.dmin.equation()}, rms {law.dmin.rms:.1f} ppm/C", ""]
        b_tt = [f.intercept for f in law.taps]
        bounds = [(b_tt[k - 1] + b_tt[k]) / 2 for k in range(1, 5)]
        near = lambda r: min(range(5), key=lambda k: abs(r[f"tap{k}_mv"] - r["bstar_mv"]))
        L += ["### What the sensor must follow\n",
              "The code must be the tap nearest b*: code(x) = #{k : b*(x) > B_k}, with the boundaries B_k = "
              "(T(k-1) + T_k) / 2 between the taps at tt, 27 C: " + ", ".join(f"B{k} = {b:.1f}" for k, b in enumerate(bounds, 1))
              + " mV. So each margin must vanish where b*(x) = B_k and move along the shifts as b* does (the table above, "
              "b*'s column). Over the record's points, the code of the tap nearest the measured b* against the latched "
              f"code and the best: nearest = best at {sum(near(r) == int(r['best_code']) for r in rows)} of {len(rows)} "
              f"points, latched = nearest at {sum(near(r) == int(r['code']) for r in rows)}.\n"]
        L += ["### Points outside the calibration set\n",
              "| point | group | V, C | b*: measured, law (mV) | code: latched, law | VS - TH2: measured, law (mV) |",
              "|---|---|---|---|---|---|"]
        for r in rows:
            if r in cal:
                continue
            L.append(f"| {r['point']} | {r['group']} | {r['vdd_v']:g}, {r['temp_c']:g} | {r['bstar_mv']:.0f}, "
                     f"{law.bstar(r):.0f} | {int(r['code'])}, {law.code(r)} | {r['margin2_mv']:+.1f}, {law.margins[1](r):+.1f} |")
        # the latched code against the count of the measured margins above zero (a thermometer)
        odd = [r["point"] for r in rows if sum(r[f"margin{k}_mv"] > 0 for k in range(1, 5)) != int(r["code"])]
        L.append(f"Points whose latched code is not the count of their positive margins: {', '.join(odd) or 'none'}.")
        wrong = [r["point"] for r in cal if law.code(r) != int(r["code"])]
        err = {r["point"]: r[f"tc{int(r['code'])}_ppm"] - law.code_drift(int(r["code"]), r) for r in cal}
        errs = [r[f"tc{k}_ppm"] - law.code_drift(k, r) for r in cal for k in range(5)]
        w = max(err, key=lambda k: abs(err[k]))
        L += [f"The law against the record over the calibration set: drift at the latched code, measured minus law, rms "
              f"{math.sqrt(sum(e * e for e in err.values()) / len(err)):.1f} ppm/C (worst {err[w]:+.1f} at {w}); at every "
              f"code, rms {math.sqrt(sum(e * e for e in errs) / len(errs)):.1f} ppm/C (the V's slopes are fitted within "
              f"{lw.VSPAN_MV:g} mV of b*, and the far codes lie beyond).\n"]
        L += [f"The comparators' trip, from the record: VS - THk = {law.trip_mv:+.2f} mV (midway between the least margin "
              "that decided above and the largest that decided below).",
              f"Codes that the sensor law (with that trip) gets wrong in the calibration set: {', '.join(wrong) or 'none'}.", ""]
        mm = HERE / f"{tag}_mismatch.csv"
        if mm.is_file():
            with open(mm) as f:
                samples = list(csv.DictReader(l for l in f if not l.startswith("#")))
            by = {r["point"]: r for r in rows}
            L += ["### Mismatch samples (the kit's mismatch, signoff's seeds 1..20)\n",
                  f"From `{tag}_mismatch.csv`; shifts against the point's nominal in `{tag}.csv`:\n",
                  "| point | samples | b* shift: mean, sigma, range (mV) | VS - TH2 shift: mean, sigma (mV) | codes latched | "
                  "drift at the latched code: median, worst (ppm/C) |", "|---|---|---|---|---|---|"]
            for name in [sp.name for sp in pp.point_set("mismatch")]:
                ss = [s for s in samples if s["point"] == name]
                if len(ss) < 2:
                    raise RecordError(f"{mm}: {len(ss)} samples of {name}")
                db = [float(s["bstar_mv"]) - by[name]["bstar_mv"] for s in ss]
                dm = [float(s["margin2_mv"]) - by[name]["margin2_mv"] for s in ss]
                tc = [float(s["tc_cal_ppm"]) for s in ss]
                codes = sorted({int(s["code"]) for s in ss})
                L.append(f"| {name} | {len(ss)} | {statistics.mean(db):+.1f}, {statistics.stdev(db):.1f}, {min(db):+.0f} to "
                         f"{max(db):+.0f} | {statistics.mean(dm):+.2f}, {statistics.stdev(dm):.2f} | "
                         + ", ".join(f"{c}: {sum(int(s['code']) == c for s in ss)}" for c in codes)
                         + f" | {statistics.median(tc):.1f}, {max(tc):.1f} |")
            L.append("")
    (HERE / "law.md").write_text("\n".join(L) + "\n")
    return tags


def side_by_side(tags):
    sums = {}
    for tag in tags:
        sums[tag] = summary(lw.read_points(HERE / f"{tag}.csv"))
    keys = [("points", "{:.0f}"), ("share_25", "{:.2f}"), ("median_ratio", "{:.2f}"), ("median_cal", "{:.1f}"),
            ("worst", "{:.1f}"), ("worst_point", "{}"), ("median_best", "{:.1f}"), ("at_best", "{:.0f}")]
    print("figure".ljust(14) + "".join(t.rjust(12) for t in tags))
    for k, f in keys:
        print(k.ljust(14) + "".join(f.format(sums[t][k]).rjust(12) for t in tags))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tag", required=True, help="design tag of the tables (old, new, ...)")
    ap.add_argument("--no-run", action="store_true", help="rewrite the tables from the last run's files")
    args = ap.parse_args()
    if not re.fullmatch(r"[a-z0-9_]+", args.tag) or args.tag.endswith("sweep") or args.tag == "law":
        raise RecordError(f"tag {args.tag!r}: lower-case letters, digits and _ only")
    stamp = RUN / "tree.txt"   # the tree that the last run ran on, which --no-run names
    if args.no_run:
        if not stamp.is_file():
            raise RecordError(f"missing {stamp}: no run to rewrite the tables from")
        state = stamp.read_text().strip()
    else:
        state = tree_state()
        check_config()
        sh(["signoff", "sim", CONFIG_ARG, "points_record", "--corner", "tt", "--samples", "0"], sim=True)
        stamp.write_text(state + "\n")
        if CONTROL.exists():
            shutil.rmtree(CONTROL)
        sh(["signoff", "sim", "signoff/chebbiref.toml", "drift", "--corner", ",".join(CORNERS), "--samples", "0",
            "-j", "3", "--out", str(CONTROL.relative_to(ROOT))], sim=True)
        sh(["signoff", "sim", CONFIG_ARG, "points_mismatch", "--corner", "tt", "--samples", str(MM_SAMPLES), "-j", "3"],
           sim=True)
        (MM_RUN / "tree.txt").write_text(state + "\n")
    write_tag(args.tag, state, control_figures())
    mm_stamp = MM_RUN / "tree.txt"   # the tree that the mismatch samples ran on
    if not mm_stamp.is_file():
        raise RecordError(f"missing {mm_stamp}: no mismatch run to take the samples from")
    write_mismatch(args.tag, mm_stamp.read_text().strip())
    side_by_side(write_law())


if __name__ == "__main__":
    try:
        main()
    except (RecordError, lw.LawError, pp.PointError, subprocess.TimeoutExpired) as e:
        print(f"processpoints: {e}", file=sys.stderr)
        sys.exit(1)
