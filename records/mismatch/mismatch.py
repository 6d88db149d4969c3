"""Mismatch study at ss: which devices' mismatch moves the drift and the sensor margin.

The circuit is the held whole circuit of the drift bench (benches/wholecircuit.py's held deck: the
analog top as transistors over the netlists in build/cells, SEL and EN through kit sky130_fd_sc_hd
buffers, output into 0.9 V through 1 kOhm and 2 pF), at ss (1.5 V, res/cap high), with the kit's
mismatch on and fixed seeds. Cells and instances come in the same order as in the drift bench's
samples, so seed N draws the same mismatch here as sample N there.

For each seed and each variant of the netlists:
  drift   .dc temperature sweep -40..85 C (5 C steps) with SEL held at code 3 (ss's own) and at
          code 4 (ss's upper neighbour, its worst tap); box method (model/drift.py).
  margin  operating point at -40 C with SEL2 and EN high (as while sensing): VS - THk, k = 1..4.
A variant gives one group of devices the mismatch of F times their area: the kit's threshold
mismatch goes as 1/sqrt(W L mult), and its instance parameter mult enters nothing else (the
multiplicity is m), so mult=F shrinks the group's mismatch by sqrt(F) and leaves every operating
point where it is (scaling W and L themselves moves the pfets' thresholds at L = 2 um, and with them
the mix of the output's parts). The variant "none" is the netlists as they are. Each device keeps
its own draw (same seed, same instance order).

    python3 records/mismatch/mismatch.py [--seeds 20] [--factor 2] [--groups a,b] [--codes 3,4] [--tag NAME]
                                         [--cells FOLDER] [--corner ss] [-j 2]
    python3 records/mismatch/mismatch.py --report
    python3 records/mismatch/mismatch.py --bench RUN --tag NAME --about TEXT

A variant names one group, or several joined by '+'; a group may carry its own factor as NAME*F
(for example "PG-unit pfets (core and output mirror)*4+ratio M1/M2/M4*2"), else it takes --factor.
The first writes NAME.csv (variant, seed, tc3, tc4, margins) beside this file and prints a summary
(min, median, 90 % point, max, sd); --report writes mismatch.md from the CSVs beside this file. One
ngspice thread a run, -j runs at a time (default 2). A failed run stops the script (exit 1).
--bench reads the samples of a run of the drift bench (`signoff sim signoff/chebbiref.toml drift
--corner ss --out RUN`: start-up calibration, then the latched code held, the core extracted from
its layout) from RUN/spec/drift/ss_sample_N/command.log and writes NAME.csv (seed, code, tc)
beside this file, with TEXT (what was simulated) in its header.
"""
import argparse
import csv
import os
import re
import statistics as st
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "model"))
from kitcorner import CORNERS, SPICEINIT, header  # noqa: E402
from drift import box_drift_ppm  # noqa: E402

CELLS = ["core", "ladder", "sensor", "comp", "outmirror", "timer", "ptat", "ctat", "watchcomp", "gatehold"]   # the drift bench's order
BUILD = ROOT / "build" / "cells"
WELL = ROOT / "build" / "models" / "well_pw2dn.spice"
TOP = ROOT / "spice" / "chebbiref_ana.spice"
STD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WORK = ROOT / "build" / "mismatch"
CORNER = "ss"                       # --corner sets it: a key of records/kitcorner.py's CORNERS
TEMPS = list(range(-40, 86, 5))

# group: [(cell, instance-name regex)], instance names as netlisted (leading X)
GROUPS = {
    "ratio M1/M2/M4": [("core", r"XM1|XM2_\d+|XM4")],
    "trim MT": [("core", r"XMT")],
    "share MX": [("core", r"XMX")],
    "R3 feed MR3": [("core", r"XMR3(_\d)?")],
    "core mirror MP1/MP2": [("core", r"XMP[12][AB](_\d)?")],
    "PX diode and copies": [("core", r"XMPX(_\d)?"), ("outmirror", r"XMX\d(_\d)?")],
    "PT diode and copy": [("core", r"XMPT(_\d)?"), ("outmirror", r"XMT1(_\d)?")],
    "output PG units": [("outmirror", r"XMO\d(_\d)?")],
    "PG-unit pfets (core and output mirror)": [("core", r"XMP[12][AB](_\d)?|XMR3(_\d)?|XMPX(_\d)?|XMPT(_\d)?"),
                                               ("outmirror", r"XMO\d(_\d)?|XMX\d(_\d)?|XMT1(_\d)?")],
    "stack M3A/M3B": [("core", r"XM3A|XM3B")],
    "cascodes": [("core", r"XMC1|XMC4|XMC2_\d+|XMCX|XMCT"), ("outmirror", r"XMC")],
    "resistors R1/R2/R3": [("core", r"XR[123]_\d+")],
    "sensor MP1 and ladder MR1/MR2": [("sensor", r"XMP1"), ("ladder", r"XMR1|XMR2")],
    "sensor lvt diodes": [("sensor", r"XMD1|XMD2|XMNE")],
    "sensor Rs and ladder string": [("sensor", r"XR1"), ("ladder", r"XRA\d")],
    "sensor MP1": [("sensor", r"XMP1")],
    "ladder MR1/MR2": [("ladder", r"XMR1|XMR2")],
    "sensor npn Q1": [("sensor", r"XQ1")],
    "ladder followers MRD/MF": [("ladder", r"XMRD|XMF\d")],
    "comparators": [("comp", r"X\w+")],
}


class StudyError(RuntimeError):
    pass


def netlist_lines(cell):
    path = BUILD / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"missing {path}: run make netlists")
    text = path.read_text().replace("\n+", " ")
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")]


def scaled(line, factor):
    """An instance card whose mismatch is that of a device `factor` times its area: the kit's threshold
    mismatch goes as 1/sqrt(W L mult), and its parameter mult enters nothing else (the multiplicity is m)."""
    out, n = re.subn(r"\bmult=1(?=\s)", f"mult={factor:g}", line + " ")
    if n != 1:
        raise StudyError(f"no mult=1 to set in: {line}")
    return out.rstrip()


def parts(variant, factor):
    """[(group, factor)] of a variant: groups joined by '+', each NAME or NAME*F."""
    out = []
    for part in variant.split("+"):
        name, _, f = part.partition("*")
        if name not in GROUPS:
            raise StudyError(f"unknown group {name!r}")
        out.append((name, float(f) if f else factor))
    return out


def cells_text(group=None, factor=2.0):
    """The cells' netlists, with `group` (a variant: see parts) at F times the area."""
    targets = [(c, rx, f) for g, f in parts(group, factor) for c, rx in GROUPS[g]] if group else []
    lines, hits = [], 0
    for cell in CELLS:
        for l in netlist_lines(cell):
            name = l.split()[0]
            fs = [f for c, rx, f in targets if c == cell and re.fullmatch(rx, name)]
            if fs:
                l = scaled(l, fs[-1])
                hits += 1
            lines.append(l)
    if group and hits == 0:
        raise StudyError(f"group {group!r} matches no instance")
    return "\n".join(lines) + "\n", hits


def held(cells_file, seed, code, en, control, corner=None, options=()):
    """The held whole circuit at `corner` (default CORNER), SEL at one-hot(code), EN as given; the
    kit's mismatch on with `seed`, or off where seed is None."""
    corner = corner or CORNER
    vdd = CORNERS[corner][2]
    lines = [f"* mismatch study, {corner}, seed {seed}, code {code}",
             header(corner, mismatch=seed is not None, seed=seed).rstrip(),
             f".temp {CORNERS[corner][3]}", f".param vdd={vdd}", ".param vout=0.9", f'.include "{WELL}"',
             f".include {cells_file}", f".include {TOP}", f".include {STD}", ".option method=gear", *options,
             f".param vdd={vdd}", f"Vsup vdd 0 DC {vdd}",
             "Xana vdd 0 iout en sel0 sel1 sel2 sel3 sel4 cmp0 cmp1 cmp2 cmp3 itmr ten z0 z1 hold chebbiref_ana", "Xbhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2",
             "Xbten 0 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2", "Vtload ntload 0 0.6", "Rtload itmr ntload 1k",
             *[f"Xbz{k} z{k} 0 0 vdd vdd zq{k} sky130_fd_sc_hd__buf_1" for k in range(2)]]
    for k in range(5):
        lines.append(f"Xbsel{k} {'vdd' if k == code else '0'} 0 0 vdd vdd sel{k} sky130_fd_sc_hd__buf_2")
    lines.append(f"Xben {'vdd' if en else '0'} 0 0 vdd vdd en sky130_fd_sc_hd__buf_2")
    lines += [f"Xbcmp{k} cmp{k} 0 0 vdd vdd cmpq{k} sky130_fd_sc_hd__buf_1" for k in range(4)]
    lines += ["Vload nload 0 0.9", "Rload iout nload 1k", "Cload iout 0 2p",
              ".control", "set num_threads=1", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


BAD = ["error", "transient op", "could not find a valid modelname", "singular matrix", "timestep too small",
       "no such vector", "aborted"]


def ngspice(d, name, text):
    (d / f"{name}.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True, timeout=1200)
    log = r.stdout + r.stderr
    (d / f"{name}.log").write_text(log)
    low = log.lower()
    for b in BAD:
        if b in low:
            raise StudyError(f"{d / name}.log: '{b}'")
    if r.returncode:
        raise StudyError(f"{d / name}: exit {r.returncode}")
    return log


def slug(variant):
    return re.sub(r"[^A-Za-z0-9+]+", "_", variant).strip("_")


def one(job):
    variant, cells_file, seed, codes = job
    d = WORK / slug(variant) / f"s{seed:02d}"
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    row = {"variant": variant, "seed": seed}
    for code in codes:
        ngspice(d, f"c{code}", held(cells_file, seed, code, False,
                                    ["set wr_singlescale", "dc temp -40 85 5", f"wrdata c{code}.txt i(vload)"]))
        pts = [[float(w) for w in l.split()] for l in (d / f"c{code}.txt").read_text().splitlines() if l.strip()]
        if [round(p[0]) for p in pts] != TEMPS:
            raise StudyError(f"{d}: code {code}: temperatures {[p[0] for p in pts]}")
        row[f"tc{code}"] = box_drift_ppm([p[0] for p in pts], [p[1] for p in pts])
    log = ngspice(d, "margin", held(cells_file, seed, 2, True,
                                    [f"option temp={CORNERS[CORNER][3]}", "op",
                                     *[f"let m{k} = (v(xana.vs) - v(xana.th{k})) * 1e3" for k in range(1, 5)],
                                     "print m1 m2 m3 m4"]))
    for k in range(1, 5):
        m = re.search(rf"^m{k} = (\S+)", log, re.M)
        if not m:
            raise StudyError(f"{d}: no margin {k}")
        row[f"m{k}"] = float(m[1])
    return row


def summary(rows, key):
    v = [r[key] for r in rows]
    return min(v), max(v), st.mean(v), st.stdev(v)


def p90(values):
    """The 90 % point: the value that 90 % of the sample lies at or below (nearest rank)."""
    v = sorted(values)
    if not v:
        raise StudyError("no values")
    return v[max(0, -(-9 * len(v) // 10) - 1)]


def main():
    global BUILD, CORNER, WORK
    ap = argparse.ArgumentParser()
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--factor", type=float, default=2.0)
    ap.add_argument("--groups", default="", help="names of GROUPS, comma-separated; '+' joins groups into one variant")
    ap.add_argument("--codes", default="3,4")
    ap.add_argument("--tag", default="mismatch")
    ap.add_argument("--cells", default=str(BUILD), help="folder of the cells' netlists (default build/cells)")
    ap.add_argument("--corner", default=CORNER, choices=list(CORNERS))
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at a time")
    a = ap.parse_args()
    BUILD = Path(a.cells).resolve()
    CORNER = a.corner
    WORK = WORK / CORNER
    codes = [int(c) for c in a.codes.split(",") if c]
    groups = [g for g in a.groups.split(",") if g] or [g for g in GROUPS if "(" not in g]
    for g in groups:
        if g != "none":
            parts(g, a.factor)
    WORK.mkdir(parents=True, exist_ok=True)
    variants = ["none"] + [g for g in groups if g != "none"]
    files, hits = {}, {}
    for v in variants:
        text, hits[v] = cells_text(None if v == "none" else v, a.factor)
        files[v] = WORK / f"cells_{slug(v)}.spice"
        files[v].write_text(text)
    jobs = [(v, files[v], s, codes) for v in variants for s in range(1, a.seeds + 1)]
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        rows = list(ex.map(one, jobs))
    keys = [f"tc{c}" for c in codes] + [f"m{k}" for k in range(1, 5)]
    with open(HERE / f"{a.tag}.csv", "w", newline="") as f:
        f.write(f"# records/mismatch/mismatch.py, schematic netlists in {BUILD.relative_to(ROOT) if BUILD.is_relative_to(ROOT) else BUILD}, "
                f"{CORNER}, seeds 1..{a.seeds}, area factor {a.factor:g}\n")
        w = csv.DictWriter(f, fieldnames=["variant", "seed"] + keys)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{r[k]:.3f}" if isinstance(r[k], float) else r[k]) for k in ["variant", "seed"] + keys})
    base = {r["seed"]: r for r in rows if r["variant"] == "none"}
    print(f"{'variant':30s} {'n':>3s} " + " ".join(f"{k + ' min/median/90%/max (sd)':>36s}" for k in keys))
    for v in variants:
        rr = [r for r in rows if r["variant"] == v]
        cells = []
        for k in keys:
            lo, hi, mu, sd = summary(rr, k)
            vals = [r[k] for r in rr]
            cells.append(f"{lo:6.1f}/{st.median(vals):6.1f}/{p90(vals):6.1f}/{hi:6.1f} ({sd:5.1f})")
        print(f"{v:30s} {hits[v]:3d} " + " ".join(f"{c:>36s}" for c in cells))
    return rows


def read_csv(path):
    """(area factor, netlists, rows) of a CSV that this script wrote."""
    lines = path.read_text().splitlines()
    m = re.search(r"netlists in (.*?), \w+, seeds 1\.\.(\d+), area factor ([0-9.]+)", lines[0])
    if not m:
        raise StudyError(f"{path}: no header line naming the netlists, seeds and area factor")
    rows = list(csv.DictReader(lines[1:]))
    for r in rows:
        for k in r:
            if k not in ("variant", "seed") and r[k] not in (None, ""):
                r[k] = float(r[k])
    return float(m[3]), m[1], int(m[2]), rows


def table(path, codes=(3, 4)):
    """Markdown rows: variant, area factor, drift at codes 3 and 4 (min..max, sd), sd of the margin to TH4."""
    factor, _, _, rows = read_csv(path)
    out = []
    for v in dict.fromkeys(r["variant"] for r in rows):
        rr = [r for r in rows if r["variant"] == v]
        cells = []
        for c in codes:
            lo, hi, _, sd = summary(rr, f"tc{c}")
            cells.append(f"{lo:.1f}..{hi:.1f} ({sd:.1f})")
        sd4 = summary(rr, "m4")[3]
        out.append(f"| {v} | {1 if v == 'none' else factor:g} | " + " | ".join(cells) + f" | {sd4:.2f} |")
    return out


# Netlist folders named in the CSVs' headers: how each was made.
FOLDERS = {
    "build/cells": "the committed cells (the PG unit two W=40 L=4 pfets in series, MT W=9, the PX mirror one W=20 L=4)",
    "build/before_cells": "tree ff9ffba's cells (the PG unit one W=20 L=4 pfet, MT W=10)",
    "build/try_l8": "variants.py l8 on tree ff9ffba's cells (one W=40 L=8 pfet)",
    "build/try_2p": "variants.py 2p on tree ff9ffba's cells (two W=20 L=4 in parallel)",
    "build/try_2s": "variants.py 2s on tree ff9ffba's cells (two W=40 L=4 in series, MT W=10)",
    "build/try_2s2p": "variants.py 2s2p on tree ff9ffba's cells (two series pairs of W=20 L=4)",
    "build/try_2s_mt8": "variants.py 2s --mt 8 on tree ff9ffba's cells",
    "build/try_2s_mt9": "variants.py 2s --mt 9 on tree ff9ffba's cells (the committed form but for the PX mirror, here a pair too)",
    "build/try_2s_mt12": "variants.py 2s --mt 12 on tree ff9ffba's cells",
    "build/try_ratio_l8": "variants.py none --ratio-l8 on the committed cells (M1, M2, M4, MT at twice W and L)",
    "build/try_ratio_l8_mt14": "variants.py none --ratio-l8 --mt 14 on the committed cells (MT W=14 L=8)",
}


def where(folder):
    return f"{folder}: {FOLDERS[folder]}" if folder in FOLDERS else folder


def population(paths, code=3):
    """Markdown rows: variant, area factors, drift at `code` over the seeds: min, median, 90 %, max, sd."""
    out = []
    for path in paths:
        factor, folder, seeds, rows = read_csv(path)
        corner = re.search(r", (\w+), seeds", path.read_text().splitlines()[0])[1]
        for v in dict.fromkeys(r["variant"] for r in rows):
            vals = [r[f"tc{code}"] for r in rows if r["variant"] == v]
            name = "as netlisted" if v == "none" else v
            out.append(f"| {corner} | {FOLDERS.get(folder, folder).split(' (')[0] if folder in FOLDERS else folder} | {name} | "
                       f"{len(vals)} | {min(vals):.1f} | {st.median(vals):.1f} | {p90(vals):.1f} | {max(vals):.1f} | "
                       f"{st.stdev(vals):.1f} |")
    return out


def nominal_rows(path):
    lines = path.read_text().splitlines()
    m = re.search(r"netlists in (\S+),", lines[0])
    if not m:
        raise StudyError(f"{path}: no header line naming the netlists")
    rows = list(csv.DictReader(lines[1:]))
    if len(rows) != 25:
        raise StudyError(f"{path}: {len(rows)} rows, not 25")
    out = []
    for c in ["sf", "ff", "tt", "ss", "fs"]:
        tcs = [float(r["tc_ppm"]) for r in rows if r["corner"] == c]
        out.append(f"| {c} | " + " | ".join(f"{t:.1f}" for t in tcs) + " |")
    return m[1], out


def bench_csv(run, tag, about):
    """Writes TAG.csv from a drift bench run's samples (seed, latched code, drift)."""
    rows = []
    for log in sorted(Path(run).glob("spec/drift/*_sample_*/command.log")):
        text = log.read_text()
        seed = int(re.search(r"_sample_(\d+)", str(log))[1])
        tc, code = re.search(r"^tc_ppm = ([0-9.]+)$", text, re.M), re.search(r"^code = (\d)$", text, re.M)
        if not tc or not code:
            raise StudyError(f"{log}: no tc_ppm or code")
        rows.append((seed, int(code[1]), float(tc[1])))
    if not rows:
        raise StudyError(f"{run}: no samples of the drift bench")
    corner = re.search(r"/(\w+)_sample_", str(log))[1]
    with open(HERE / f"{tag}.csv", "w") as f:
        f.write(f"# drift bench samples, {corner}, seeds 1..{len(rows)}: {about}\n")
        f.write("seed,code,tc_ppm\n")
        for seed, code, tc in sorted(rows):
            f.write(f"{seed},{code},{tc:.3f}\n")


def bench_rows(paths):
    out = []
    for path in paths:
        lines = path.read_text().splitlines()
        m = re.match(r"# drift bench samples, (\w+), seeds 1\.\.(\d+): (.*)", lines[0])
        if not m:
            raise StudyError(f"{path}: no header line")
        rows = list(csv.DictReader(lines[1:]))
        vals = [float(r["tc_ppm"]) for r in rows]
        worst = max(rows, key=lambda r: float(r["tc_ppm"]))
        codes = ",".join(sorted({r["code"] for r in rows}))
        out.append(f"| {m[1]} | {m[3]} | {len(vals)} | {codes} | {min(vals):.1f} | {st.median(vals):.1f} | "
                   f"{p90(vals):.1f} | {max(vals):.1f} | {st.stdev(vals):.1f} | {worst['seed']} ({float(worst['tc_ppm']):.1f}) |")
    return out


def report():
    """Writes mismatch.md from the CSVs beside this script."""
    head = ["| group | area factor | drift at code 3, ppm/C: min..max (sd) | drift at code 4 (ss's upper neighbour) | "
            "sd of VS - TH4 at -40 C (mV) |", "|---|---|---|---|---|"]
    phead = ["| corner | netlists | variant (group at area factor) | seeds | min | median | 90 % | max | sd |",
             "|---|---|---|---|---|---|---|---|---|"]
    L = ["# Mismatch study of the core (schematic)", "",
         "Made by `records/mismatch/mismatch.py` (its docstring says how): the held whole circuit (1.5 V, res/cap high at "
         "ss; 1.95 V at fs) with the kit's mismatch and fixed seeds 1..N, the same draws as the drift bench's samples of "
         "those seeds; drift by the box method (ppm/C) with SEL held at code 3, ss's own code and fs's better one. A "
         "group at area factor F has the mismatch of devices F times as large (the kit's threshold mismatch goes as "
         "1/sqrt(W L mult); mult=F on the group's instances, operating points unchanged): a model of resizing, not a "
         "resized circuit. ngspice's default tolerances, as in the drift bench. `records/mismatch/nominal.py` gives the "
         "drift at codes 0..4 and the five corners with mismatch off (reltol=1e-5, as records/tapsweep); "
         "`records/mismatch/variants.py` typed out the tried forms of the PG unit as netlists.", "",
         "Budget (the architecture, \"The calibration law\"): over process and mismatch, median calibrated drift at most "
         "15 ppm/C and 90 % at most 30 ppm/C.", "",
         "Reading. Area on the PG unit buys the most, but the unit cannot change its length: one W=40 L=8 pfet "
         "moves every corner's drift above 168 ppm/C, and two in parallel move the optima up by more than a step. "
         "Two W=40 L=4 in series (the L = 4 device kept, four times the area) with the trim MT at W=9 keep four "
         "corners' optima (sf's moves up about 20 mV); the PX mirror keeps the single W=20 L=4 pfet (its gate, charged "
         "by MX's nA, settled too slowly as a pair; its mismatch does not move the drift). The committed cells take "
         "the spread at ss from sd 18.2 to 9.7 (held; median 23.7 to 17.6, 90 % 49.1 to 35.9) and from 16.5 to 11.1 "
         "in the drift bench (median 24.7 to 16.0, 90 % 54.4 to 39.4); at fs held from 15.5 to 8.5 (median 27.4 to "
         "17.8, 90 % 47.0 to 29.4). The median stays above the budget at both corners, the 90 % point at ss. The "
         "group study on the series-pair cells (after_groups_ss.csv, each group at twice its area) puts the "
         "ratio pair M1/M2/M4 first now (sd 9.3 to 8.0, worst 44.9 to 36.4 ppm/C) and leaves every PG-unit group "
         "within 0.5 ppm/C of sd; the ratio pair at twice its W and L (nominal_try_ratio_l8*.csv) moves the optima "
         "up by about a step and raises the minima, so it too needs its own form, not a longer device.", "",
         "## Held at code 3, 40 seeds", "",
         "The single W=20 L=4 unit with area factors (what sizing could buy, operating points kept), the forms tried "
         "for real, and the committed one (the series pair with MT at W=9).", ""] + phead
    pop = [n for n in ["explore_ss.csv", "explore_ss2.csv", "explore_fs.csv", "try_2s_ss.csv", "try_2s_mt8_ss.csv",
                       "try_2s_mt8_fs.csv", "try_2s_mt9_ss.csv", "try_2s_mt9_fs.csv", "after_ss.csv", "after_fs.csv", "after_groups_ss.csv"] if (HERE / n).is_file()]
    L += population([HERE / n for n in pop]) + [""]
    L += ["Netlists: " + "; ".join(f"{k}, {v}" for k, v in FOLDERS.items()) + ".", ""]
    bench = [HERE / n for n in ["bench_ss_before.csv", "bench_ss_after.csv"] if (HERE / n).is_file()]
    if bench:
        L += ["## Confirmed in the drift bench (calibrated, core extracted from its layout)", "",
              "`signoff sim signoff/chebbiref.toml drift --corner ss -j 2`: each of the 40 mismatch samples starts up, "
              "calibrates and holds its latched code for the temperature sweep; the core is the netlist extracted from "
              "build/layout/core.gds, the other blocks their schematics. Read by `mismatch.py --bench`.", "",
              "| corner | tree | samples | codes | min | median | 90 % | max | sd | worst seed (ppm/C) |",
              "|---|---|---|---|---|---|---|---|---|---|"] + bench_rows(bench) + [""]
    L += ["## Nominal drift of the tried forms, codes 0..4 (ppm/C, mismatch off)", ""]
    for n in ["nominal_before.csv", "nominal_try_l8.csv", "nominal_try_2p.csv", "nominal_try_2s2p.csv",
              "nominal_try_2s.csv", "nominal_try_2s_mt12.csv", "nominal_try_2s_mt8.csv", "nominal_try_2s_mt9.csv", "nominal_after.csv",
              "nominal_try_ratio_l8.csv", "nominal_try_ratio_l8_mt14.csv"]:
        if not (HERE / n).is_file():
            continue
        folder, rows = nominal_rows(HERE / n)
        L += [f"`{n}`, {where(folder)}:", "", "| corner | code 0 | code 1 | code 2 | code 3 | code 4 |",
              "|---|---|---|---|---|---|"] + rows + [""]
    L += ["## Earlier studies, 20 seeds at ss, codes 3 and 4", ""]
    parts = [("before_groups.csv", "### Each group at twice its area (PG unit W=10 L=2, tree 2bc61d1)"),
             ("before_family_x4.csv", "### All PG-unit pfets (core and output mirror) at 4 times their area, "
                                      "and other groups on top of that (tree 2bc61d1)"),
             ("before_family_x8.csv", "### All PG-unit pfets at 8 times their area (tree 2bc61d1)"),
             ("before_family_x16.csv", "### All PG-unit pfets at 16 times their area (tree 2bc61d1)"),
             ("after_groups.csv", "### PG unit W=20 L=4 (tree ff9ffba), each group at twice its area")]
    for name, title in parts:
        path = HERE / name
        if not path.is_file():
            continue
        factor, folder, seeds, _ = read_csv(path)
        L += [title, "", f"`{name}`: netlists in {folder}, seeds 1..{seeds}.", ""] + head + table(path) + [""]
    L += ["A group whose doubled area leaves the spread where it is does not set it. The spread of a sample set of "
          "20 is itself uncertain by about 16 %, of 40 by about 11 %.", ""]
    (HERE / "mismatch.md").write_text("\n".join(L) + "\n")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--bench"]:
        ap = argparse.ArgumentParser()
        ap.add_argument("--bench", required=True); ap.add_argument("--tag", required=True)
        ap.add_argument("--about", required=True)
        b = ap.parse_args()
        try:
            bench_csv(b.bench, b.tag, b.about)
        except StudyError as e:
            print(f"mismatch: {e}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    if sys.argv[1:] == ["--report"]:
        try:
            report()
        except StudyError as e:
            print(f"mismatch: {e}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    try:
        main()
    except StudyError as e:
        print(f"mismatch: {e}", file=sys.stderr)
        sys.exit(1)
