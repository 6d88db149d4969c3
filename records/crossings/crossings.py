"""Crossings: each block's shortest bench, once, at the crossings that the specification's ranges allow.

The specification's five corners pair ss transistors with res/cap high and ff with low, and each with
one supply and one temperature. Before the corners count as closed, the specification asks for each
block's shortest bench at the crossings (slow and cold; fast and hot at low supply; passives against
transistors). This record runs them through signoff itself, from a configuration of its own beside
this file (crossings.toml: the cells, spice settings and benches of signoff/chebbiref.toml, the rows
that those benches feed, and the crossings as corners), one `signoff sim` per bench and crossing:

    signoff sim records/crossings/crossings.toml BENCH --corner CROSSING --samples 0

Benches (each block's shortest, as in signoff/chebbiref.toml): outmirror (output mirror), comp (the
four comparators), loop (the core with the ladder's body loop), f7 (the ladder's T4), noclock (the
sequencer-less mode), func (the whole circuit's function) and drift (the core's figure). No mismatch.

Before the runs the script checks the configuration: `signoff validate` accepts it; it names no
folder outside the project; its cells, spice settings and benches equal signoff/chebbiref.toml's; each
row's figure, limits, unit and `at` equal the row of the same name in signoff/chebbiref.toml or the
locked limits (drift_ratio's corners aside: here the crossings of ss and ff transistors); ss_cold
equals the specification's ss corner and every other crossing differs from each of its corners.
After each run it checks the run's model header (process, res/cap files, temperature, supply, no
mismatch) against the crossing, reads spec/values.csv and the bench's printed figures, and holds
signoff's verdict on each row against the row's limit.

A second stage reads what the drift rows miss: for each crossing, the held circuit's drift at every
code 0..4 (benches/drift.py's own temperature sweep, same cells and model header as that crossing's
drift run, kept in build/crossings/drift/CROSSING), so that the table shows where the least drift
lies beside the code that the sequencer latched and the code table's.

Two benches run at a time (one ngspice thread each), never the same bench twice at once. A failed
run, a missing file, a header that is not the crossing's, an unparsed line or a verdict that
disagrees with the limit fails the record (exit status 1, with a message) after the tables are
written, the failure shown in them; a row missed at a crossing is a result, not an error. Writes,
beside this file:

    crossings.csv  one line a figure: bench, crossing, its settings, figure, value, unit, row, limit, status
                   (the second stage's figures as bench drift_codes, figure tc_code_K_ppm)
    crossings.md   how it was run and the table (bench, crossing, figures, rows met or missed); a part
                   below the line "<!-- hand-written below -->" is kept as it is
Each run's folder is copied to build/crossings/BENCH/CROSSING (logs, decks, header).
"""
import csv
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "records" / "crossings"
CONFIG = HERE / "crossings.toml"
CONFIG_ARG = "records/crossings/crossings.toml"
MAIN = ROOT / "signoff" / "chebbiref.toml"
LIMITS = ROOT / "signoff" / "chebbiref.limits.toml"
KEEP = ROOT / "build" / "crossings"
MARK = "<!-- hand-written below -->"
WORKERS = 2
TIMEOUT = 3600  # s, one signoff sim

# The benches in the order of the table, and the figures each prints that the table shows beside
# its rows' figures (a regular expression each; a figure shown must be printed, else the run fails).
BENCHES = {
    "outmirror": ["iout_ua"],
    "comp": [r"trip_mv_c[1-4]_v(150|195)_(m40|p85)"],
    "loop": ["gm_db", "worst_code", "worst_temp", "peak_gain_db"],
    "f7": ["i_body_code4_na", "r_t4_kohm", "t4_sag_bound_mv"],
    "noclock": ["iout_ua", "iout_code2_ua"],
    "func": ["code", "iout_ua", "idd_ua"],
    "drift": ["ratio", "code", "tc_typical_code_ppm", "vs_margin_mv"],
}
# Benches that set supply or temperature themselves, whatever the crossing's (what the table's reader
# must know when a crossing differs from a corner of the specification only there).
OWN_SETTINGS = {
    "comp": "sweeps 1.5 and 1.95 V, -40 and 85 C itself: only the process and the passives are the crossing's",
    "loop": "runs at -40 and 85 C itself: the process, the passives and the supply are the crossing's",
    "f7": "runs at its row's 85 C: the process, the passives and the supply are the crossing's",
}
CONTROL = {"ss_cold": "ss"}  # crossings that equal a corner of the specification on purpose
# The needs of the records' runs (make netlists models rtl).
BUILT = [ROOT / "build" / "cells" / f"{c}.spice" for c in ("core", "ladder", "sensor", "comp", "outmirror", "timer", "ptat", "ctat", "watchcomp", "gatehold")]
BUILT += [ROOT / "build" / "models" / "well_pw2dn.spice", ROOT / "build" / "rtl" / "chebbiref_seq.vvp"]

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})(?:\s+(?:at|from|to)=.*)?\s*$")
_VERDICT = re.compile(rf"^row (\w+), (met|missed) on the schematic: ({_NUMBER}|inf|-inf|nan)\b")
_BAD_LOG = ("transient op", "mismatched", "timestep too small", "could not find a valid modelname")


class RecordError(RuntimeError):
    pass


# ---- the configuration ------------------------------------------------------------------------------

def load(path):
    if not path.is_file():
        raise RecordError(f"missing {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise RecordError(f"{path}: {e}") from None


def check_config(cfg):
    """The crossings' configuration against signoff/chebbiref.toml and the locked limits."""
    text = CONFIG.read_text()
    if "../" in text or "/shared" in text:
        raise RecordError(f"{CONFIG} names a folder outside the project")
    main, locked = load(MAIN), load(LIMITS)
    for key in ("library", "spice"):
        if cfg.get(key) != main.get(key):
            raise RecordError(f"[{key}] differs from signoff/chebbiref.toml's")
    main_benches = {b["name"]: b for b in main.get("bench", [])}
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    if list(benches) != list(BENCHES):
        raise RecordError(f"the configuration's benches are {list(benches)}, the record's {list(BENCHES)}")
    for name, b in benches.items():
        if b != main_benches.get(name):
            raise RecordError(f"bench {name} differs from signoff/chebbiref.toml's")
    source = {r["name"]: r for r in main.get("spec", []) + locked.get("spec", [])}
    for row in cfg.get("spec", []):
        ref = source.get(row["name"])
        if ref is None:
            raise RecordError(f"row {row['name']} is in neither signoff/chebbiref.toml nor the locked limits")
        for key in ("figure", "min", "max", "unit", "at", "stretch", "statistic", "samples"):
            if row.get(key) != ref.get(key):
                raise RecordError(f"row {row['name']}: {key} is {row.get(key)!r} here, {ref.get(key)!r} in its source")
        if row["figure"].split(".")[0] not in benches:
            raise RecordError(f"row {row['name']} reads bench {row['figure'].split('.')[0]}, which is not run here")
    spec_corners = {c["name"]: c for c in locked.get("corner", [])}
    fields = ("process", "vdd", "temp", "res", "cap", "params")
    for c in cfg.get("corner", []):
        same = [n for n, s in spec_corners.items() if all(c.get(k) == s.get(k) for k in fields)]
        want = [CONTROL[c["name"]]] if c["name"] in CONTROL else []
        if same != want:
            raise RecordError(f"crossing {c['name']} equals the specification's corners {same}, expected {want}")
    done = subprocess.run(["signoff", "validate", CONFIG_ARG], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"signoff validate {CONFIG_ARG}: {(done.stdout + done.stderr).strip()}")


def rows_of(cfg, bench, crossing):
    """The rows that bench feeds at this crossing."""
    return [r for r in cfg["spec"] if r["figure"].split(".")[0] == bench
            and ("corners" not in r or crossing in r["corners"])]


def meets(row, value):
    if math.isnan(value):
        return False
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return " and ".join(parts)


# ---- one run -------------------------------------------------------------------------------------------

def run_folder(bench, crossing):
    base = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec"
    where = base / bench
    found = [d for d in where.iterdir() if d.is_dir() and (d.name == crossing or d.name.startswith(crossing + "_temp_"))] \
        if where.is_dir() else []
    if len(found) != 1:
        raise RecordError(f"{bench} {crossing}: {len(found)} run folders under {where}, expected 1")
    return base, found[0]


def check_header(path, corner, temp):
    """The run's model lines are the crossing's: process, res/cap, temperature, supply, no mismatch."""
    if not path.is_file():
        raise RecordError(f"missing header {path}")
    text = path.read_text()
    rc = corner.get("res")
    if corner.get("cap") != rc:
        raise RecordError(f"crossing {corner['name']}: res and cap differ")
    want = [f"continuous/parameters_fet_{corner['process']}.spice",
            f"continuous/parameters_res_{rc or 'nom'}.spice",
            f"continuous/parameters_cap_{rc or 'nom'}.spice",
            f"corners/{corner['process']}.spice",
            f"rescap/res_{rc or 'typical'}__cap_{rc or 'typical'}.spice"]
    for w in want:
        if not re.search(rf"^\.include\s+\S*{re.escape(w)}\s*$", text, re.M):
            raise RecordError(f"{path}: no .include of {w}")
    others = {p for p in re.findall(r"parameters_fet_(\w+)\.spice", text)} | \
             {p for p in re.findall(r"rescap/(res_\w+?__cap_\w+?)(?:__lin)?\.spice", text)}
    if others != {corner["process"], f"res_{rc or 'typical'}__cap_{rc or 'typical'}"}:
        raise RecordError(f"{path}: model files of {sorted(others)}")
    temps = re.findall(rf"^\.temp\s+({_NUMBER})\s*$", text, re.M)
    if not temps or float(temps[-1]) != float(temp):
        raise RecordError(f"{path}: .temp {temps}, expected {temp}")
    vdds = re.findall(rf"^\.param\s+vdd\s*=\s*({_NUMBER})\s*$", text, re.M)
    if not vdds or float(vdds[-1]) != float(corner["vdd"]):
        raise RecordError(f"{path}: the last .param vdd is {vdds[-1:] or 'missing'}, expected {corner['vdd']}")
    if not re.search(r"^\.param\s+MC_MM_SWITCH=0\s*$", text, re.M):
        raise RecordError(f"{path}: mismatch is not off")


def printed_figures(folder, deck):
    """'name = number' lines that the bench printed: run.log of a deck, command.log of a command."""
    log = folder / ("run.log" if deck else "command.log")
    if not log.is_file():
        raise RecordError(f"missing {log}")
    figures = {}
    for line in log.read_text().splitlines():
        m = _PRINTED.match(line)
        if m:
            figures[m[1].lower()] = float(m[2])
    for other in sorted(folder.glob("*.log")):
        low = other.read_text().lower()
        for bad in _BAD_LOG:
            if bad in low:
                raise RecordError(f"{other}: '{bad}'")
    return figures


def read_values(path, crossing):
    """spec/values.csv: row, where, value, unit, netlist; every line parsed, every place the crossing."""
    if not path.is_file():
        raise RecordError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise RecordError(f"{path}: header {lines[:1]}")
    values = {}
    for n, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != 5:
            raise RecordError(f"{path}:{n}: {len(fields)} fields, expected 5")
        row, where, value, _, netlist = fields
        if where.split()[0] != crossing or netlist != "schematic":
            raise RecordError(f"{path}:{n}: where {where!r}, netlist {netlist!r}")
        try:
            values[row] = float(value)
        except ValueError:
            raise RecordError(f"{path}:{n}: value {value!r} is no number") from None
    return values


def simulate(cfg, corners, bench, crossing):
    """One signoff sim; returns the result, with the failure's message in 'error' where it failed."""
    corner = corners[crossing]
    rows = rows_of(cfg, bench, crossing)
    deck = "deck" in next(b for b in cfg["bench"] if b["name"] == bench)
    temp = next((r["at"]["temp"] for r in rows if "at" in r and "temp" in r["at"]), corner["temp"])
    result = {"bench": bench, "crossing": crossing, "temp": temp, "rows": [], "figures": {}, "error": None}
    cmd = ["signoff", "sim", CONFIG_ARG, bench, "--corner", crossing, "--samples", "0"]
    KEEP.mkdir(parents=True, exist_ok=True)
    out_log = KEEP / f"{bench}.{crossing}.signoff.log"
    try:
        try:
            done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RecordError(f"{' '.join(cmd)} ran past {TIMEOUT} s") from None
        out = done.stdout + done.stderr
        out_log.write_text(f"$ {' '.join(cmd)}\n{out}\nexit status {done.returncode}\n")
        base, folder = run_folder(bench, crossing)
        keep = KEEP / bench / crossing
        if keep.exists():
            shutil.rmtree(keep)
        shutil.copytree(folder, keep, symlinks=True)
        check_header(folder / ("run.sp" if deck else "header.spice"), corner, temp)
        verdicts = {}
        for line in out.splitlines():
            if line.startswith("row "):
                m = _VERDICT.match(line)
                if not m:
                    raise RecordError(f"signoff gave no figure: {line.strip()}")
                verdicts[m[1]] = (m[2], float(m[3]))
        values = read_values(base / "values.csv", crossing)
        figures = printed_figures(folder, deck)
        for row in rows:
            name, fig = row["name"], row["figure"].split(".")[1]
            if name not in verdicts or name not in values:
                raise RecordError(f"row {name}: no verdict or no value from signoff (log: {out_log})")
            value = values[name]
            if fig not in figures or not math.isclose(figures[fig], value, rel_tol=1e-6, abs_tol=1e-12):
                raise RecordError(f"row {name}: values.csv gives {value}, the bench printed {figures.get(fig)}")
            met = meets(row, value)
            if (verdicts[name][0] == "met") != met:
                raise RecordError(f"row {name}: signoff says {verdicts[name][0]} for {value}, against {limit_text(row)}")
            result["rows"].append({"row": name, "figure": fig, "value": value, "unit": row.get("unit", ""),
                                   "limit": limit_text(row), "status": "met" if met else "missed"})
        # `signoff sim` judges every row of the bench at the corner it is given, also a row whose
        # `corners` leave that corner out: such a verdict is no row's here, its figure is reported
        expected = {r["name"] for r in rows}
        elsewhere = {r["name"] for r in cfg["spec"] if r["figure"].split(".")[0] == bench} - expected
        if not expected <= set(verdicts) <= expected | elsewhere:
            raise RecordError(f"signoff judged rows {sorted(verdicts)}, expected {sorted(expected)}")
        judged = {r["figure"] for r in result["rows"]}
        for pattern in BENCHES[bench]:
            hits = sorted(f for f in figures if re.fullmatch(pattern, f))
            if not hits:
                raise RecordError(f"the bench printed no figure {pattern}")
            result["figures"].update({f: figures[f] for f in hits if f not in judged})
    except (RecordError, OSError) as e:
        result["error"] = str(e)
    return result


# ---- drift at every code (second stage) ------------------------------------------------------------

def code_stage():
    """Entry point run by code_drifts() with SIGNOFF_* set: prints tc_code_K_ppm for K = 0..4."""
    import importlib.util
    # benches/drift.py (its held circuit and temperature sweep), loaded under another name: it imports
    # model/drift.py as drift itself
    spec = importlib.util.spec_from_file_location("bench_drift", ROOT / "benches" / "drift.py")
    bench_drift = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench_drift)
    wc = bench_drift.wc
    try:
        corner = wc.Corner()
        for code in range(5):
            print(f"tc_code_{code}_ppm = {bench_drift.temperature_drift(corner, code)[0]}", flush=True)
    except (wc.BenchError, ValueError) as e:
        print(f"bench error: {e}", file=sys.stderr)
        sys.exit(1)


def code_drifts(corner):
    """The held circuit's drift at codes 0..4 at a crossing, from its drift run's header and cells."""
    name = corner["name"]
    kept = KEEP / "drift" / name
    work = KEEP / "codes" / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for f in ("header.spice", "cells.spice"):
        if not (kept / f).is_file():
            raise RecordError(f"missing {kept / f}: the crossing's drift run left none")
    check_header(kept / "header.spice", corner, corner["temp"])
    env = dict(os.environ, SIGNOFF_CORNER=name, SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]),
               SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_VOUT=str(corner["params"]["vout"]),
               SIGNOFF_HEADER=str(kept / "header.spice"), SIGNOFF_NETLIST=str(kept / "cells.spice"),
               SIGNOFF_DIR=str(work), SIGNOFF_SEED="")
    try:
        done = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--codes"], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RecordError(f"drift at every code, {name}: ran past {TIMEOUT} s") from None
    (work / "codes.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RecordError(f"drift at every code, {name}: {(done.stderr or done.stdout).strip()[-300:]}")
    tc = {}
    for line in done.stdout.splitlines():
        m = _PRINTED.match(line)
        if not m or not re.fullmatch(r"tc_code_[0-4]_ppm", m[1]):
            raise RecordError(f"drift at every code, {name}: unparsed line {line!r}")
        tc[int(m[1][8])] = float(m[2])
    if sorted(tc) != list(range(5)):
        raise RecordError(f"drift at every code, {name}: codes {sorted(tc)}")
    return tc


# ---- the record ----------------------------------------------------------------------------------------

def table_code(process):
    """model/code_table.csv's code for a process corner."""
    path = ROOT / "model" / "code_table.csv"
    if not path.is_file():
        raise RecordError(f"missing {path}")
    with open(path) as f:
        rows = {r["process"].strip(): r["code"].strip() for r in csv.DictReader(f)}
    if process not in rows or not rows[process].isdigit():
        raise RecordError(f"{path}: no code for process {process!r}")
    return int(rows[process])


# the unit of a reported figure, from the end of its name as the benches write them
UNITS = {"_ua": "uA", "_na": "nA", "_mv": "mV", "_ppm": "ppm/C", "_pct": "%", "_db": "dB", "_kohm": "kOhm",
         "_hz": "Hz", "_deg": "deg", "_temp": "C"}


def unit_of(name):
    if name.startswith("trip_mv_"):
        return "mV"
    return next((u for end, u in UNITS.items() if name.endswith(end)), "")


def fmt(value):
    return f"{value:.6g}"


def corner_text(c):
    rc = c.get("res")
    return f"{c['process']}, res/cap {rc or 'nominal'}, {c['vdd']:g} V, {c['temp']:g} C"


def source_state():
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise RecordError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", "cells", "spice", "benches", "rtl", "model", "signoff")
    return head + (" with uncommitted changes to the design's sources" if dirty else "")


def write_record(cfg, corners, results, codes, state):
    with open(HERE / "crossings.csv", "w", newline="") as f:
        f.write(f"# made by records/crossings/crossings.py (make crossings) on tree {state}: schematic, signoff sim, no mismatch\n")
        w = csv.writer(f)
        w.writerow(["bench", "crossing", "process", "res_cap", "vdd_v", "temp_c", "figure", "value", "unit",
                    "row", "limit", "status"])
        for r in results:
            c = corners[r["crossing"]]
            head = [r["bench"], r["crossing"], c["process"], c.get("res") or "nominal", c["vdd"], r["temp"]]
            if r["error"]:
                w.writerow(head + ["", "", "", "", "", f"run failed: {r['error']}"])
                continue
            for row in r["rows"]:
                w.writerow(head + [row["figure"], fmt(row["value"]), row["unit"], row["row"], row["limit"], row["status"]])
            for name, value in r["figures"].items():
                w.writerow(head + [name, fmt(value), unit_of(name), "", "", "reported"])
        for name, c in corners.items():
            head = ["drift_codes", name, c["process"], c.get("res") or "nominal", c["vdd"], c["temp"]]
            if isinstance(codes[name], str):
                w.writerow(head + ["", "", "", "", "", f"run failed: {codes[name]}"])
                continue
            for code, tc in codes[name].items():
                w.writerow(head + [f"tc_code_{code}_ppm", fmt(tc), "ppm/C", "", "", "reported"])

    L = ["# Crossings: each block's shortest bench at the crossings (schematic)\n",
         f"Made by `records/crossings/crossings.py` (`make crossings`, outside CI) on tree {state}, from the schematic "
         "netlists in build/cells: every figure below comes from the schematic, in one `signoff sim` run per bench and "
         "crossing, each once, with no mismatch:\n",
         f"    signoff sim {CONFIG_ARG} BENCH --corner CROSSING --samples 0\n",
         "## How it was run\n",
         "- `crossings.toml` is a sign-off configuration of its own (kind models), beside this file and not in "
         "signoff/, so that no `signoff run` takes it. Its cells, spice settings and benches are those of "
         "signoff/chebbiref.toml; its rows are copies, with their limits, of the rows in signoff/chebbiref.toml and "
         "the locked limits that these benches feed; drift_ratio is held at the crossings of ss and ff transistors. "
         "The script checks all of that, and `signoff validate`, before it runs.",
         "- After each run the script checks the run's model header against the crossing (process, res/cap files, "
         "temperature, supply, mismatch off), reads `spec/values.csv` and the bench's printed figures, and holds "
         "signoff's verdict on each row against the row's limit. Run folders are kept in build/crossings.",
         "- Two runs at a time, one ngspice thread each, never the same bench twice at once.\n",
         "| crossing | process, passives, supply, temperature | what it crosses |",
         "|---|---|---|"]
    what = {"ss_cold": "slow and cold: the specification's ss corner itself (ss is already at 1.5 V, -40 C, res/cap high)",
            "ff_hot_lowv": "fast and hot at low supply: the ff corner at 1.5 V",
            "ss_rclow": "passives against transistors: ss transistors with res/cap low",
            "ff_rchigh": "passives against transistors: ff transistors with res/cap high",
            "sf_highv": "the sf corner at the other supply, 1.95 V",
            "fs_lowv": "the fs corner at the other supply, 1.5 V"}
    for name, c in corners.items():
        L.append(f"| {name} | {corner_text(c)} | {what.get(name, '')} |")
    L.append("")
    for bench, note in OWN_SETTINGS.items():
        L.append(f"- Bench {bench} {note}.")
    L.append("")
    L += ["## Results\n",
          "| bench | crossing | figures | rows (limit) |",
          "|---|---|---|---|"]
    for r in results:
        if r["error"]:
            L.append(f"| {r['bench']} | {r['crossing']} | run failed: {r['error']} | **not judged** |")
            continue
        figs = ", ".join(f"{row['figure']} {fmt(row['value'])}" for row in r["rows"])
        extra = dict(r["figures"])
        if r["bench"] == "comp":  # sixteen trips: the table gives their span, the csv each
            trips = list(extra.values())
            figs += f"; the {len(trips)} trips {min(trips):.4f} to {max(trips):.4f} mV"
        else:
            figs += "; " + ", ".join(f"{k} {fmt(v)}" for k, v in extra.items()) if extra else ""
        rows = "; ".join(f"{row['row']} {'met' if row['status'] == 'met' else '**missed**'} ({row['limit']})"
                         for row in r["rows"])
        L.append(f"| {r['bench']} | {r['crossing']} | {figs} | {rows} |")
    L.append("")
    L += ["## Drift at every code\n",
          "The held circuit (SEL held at one code, EN low, output into 0.9 V) swept from -40 to 85 C at each code, by "
          "benches/drift.py's own sweep with the model header and cells of the crossing's drift run, at the crossing's "
          "supply; box method, ppm/C. Latched: the code that the drift run's start-up latched; table: "
          "model/code_table.csv's code for the process.\n",
          "| crossing | latched | table | code 0 | code 1 | code 2 | code 3 | code 4 | least at |",
          "|---|---|---|---|---|---|---|---|---|"]
    drift_runs = {r["crossing"]: r for r in results if r["bench"] == "drift"}
    for name in corners:
        r, tc = drift_runs[name], codes[name]
        if isinstance(tc, str) or r["error"]:
            L.append(f"| {name} | | | run failed: {tc if isinstance(tc, str) else r['error']} | | | | | |")
            continue
        latched = int(r["figures"]["code"])
        table = table_code(corners[name]["process"])
        best = min(tc, key=tc.get)
        L.append(f"| {name} | {latched} | {table} | "
                 + " | ".join((f"**{tc[k]:.1f}**" if k == latched else f"{tc[k]:.1f}") for k in range(5))
                 + f" | code {best} |")
    L.append("")
    missed = [(r, row) for r in results if not r["error"] for row in r["rows"] if row["status"] == "missed"]
    failed = [r for r in results if r["error"]]
    L.append("## Rows missed and runs failed\n")
    if not missed and not failed:
        L.append("None: every row met at every crossing.")
    for r, row in missed:
        L.append(f"- {row['row']} missed at {r['crossing']} ({corner_text(corners[r['crossing']])}): "
                 f"{row['figure']} = {fmt(row['value'])}{' ' + row['unit'] if row['unit'] else ''} against "
                 f"{row['limit']} (bench {r['bench']}).")
    for r in failed:
        L.append(f"- bench {r['bench']} at {r['crossing']}: the run failed: {r['error']}")
    for name, tc in codes.items():
        if isinstance(tc, str):
            L.append(f"- drift at every code at {name}: {tc}")
    L.append("")
    L.append("Full figures: `crossings.csv`.")
    kept = ""
    md = HERE / "crossings.md"
    if md.is_file():
        old = md.read_text()
        if MARK in old:
            kept = old[old.index(MARK):]
    md.write_text("\n".join(L) + "\n" + ("\n" + kept if kept else ""))


def main():
    for path in BUILT:
        if not path.is_file():
            raise RecordError(f"missing {path}: run `make netlists models rtl`")
    if shutil.which("signoff") is None:
        raise RecordError("no signoff command on the path")
    cfg = load(CONFIG)
    check_config(cfg)
    corners = {c["name"]: c for c in cfg["corner"]}
    state = source_state()
    todo = queue.Queue()
    for bench in sorted(BENCHES, key=lambda b: b != "comp"):  # the longest first
        todo.put(bench)
    results, lock = [], threading.Lock()

    def worker():
        while True:
            try:
                bench = todo.get_nowait()
            except queue.Empty:
                return
            for crossing in corners:  # one bench's runs one after another: never two at once
                r = simulate(cfg, corners, bench, crossing)
                with lock:
                    results.append(r)
                print(f"{bench} {crossing}: " + (f"FAILED: {r['error']}" if r["error"] else
                      ", ".join(f"{x['row']} {x['status']} ({fmt(x['value'])})" for x in r["rows"])), flush=True)

    threads = [threading.Thread(target=worker) for _ in range(WORKERS)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    order = {b: k for k, b in enumerate(BENCHES)}
    cross = {c: k for k, c in enumerate(corners)}
    results.sort(key=lambda r: (order[r["bench"]], cross[r["crossing"]]))
    if len(results) != len(BENCHES) * len(corners):
        raise RecordError(f"{len(results)} results, expected {len(BENCHES) * len(corners)}")
    # second stage: drift at every code, where the crossing's drift run succeeded
    codes, todo2 = {}, queue.Queue()
    for r in results:
        if r["bench"] == "drift" and not r["error"]:
            todo2.put(r["crossing"])

    def worker2():
        while True:
            try:
                name = todo2.get_nowait()
            except queue.Empty:
                return
            try:
                tc = code_drifts(corners[name])
                # the same sweep as the drift run's: its two codes must come out the same
                run = next(r for r in results if r["bench"] == "drift" and r["crossing"] == name)
                own = next(x["value"] for x in run["rows"] if x["row"] == "drift")
                for code, want in ((int(run["figures"]["code"]), own), (2, run["figures"]["tc_typical_code_ppm"])):
                    if not math.isclose(tc[code], want, rel_tol=1e-3, abs_tol=0.01):
                        raise RecordError(f"drift at code {code} is {tc[code]:.3f} ppm/C here, {want} in the drift run")
            except (RecordError, OSError) as e:
                tc = str(e)
            with lock:
                codes[name] = tc
            print(f"drift at every code, {name}: {tc}", flush=True)

    threads = [threading.Thread(target=worker2) for _ in range(WORKERS)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for name in corners:
        if name not in codes:
            codes[name] = "not run: the crossing's drift run failed"
    write_record(cfg, corners, results, codes, state)
    failed = [r for r in results if r["error"]]
    failed += [{"bench": "drift_codes", "crossing": n, "error": e} for n, e in codes.items() if isinstance(e, str)]
    if failed:
        for r in failed:
            print(f"crossings: {r['bench']} at {r['crossing']} failed: {r['error']}", file=sys.stderr)
        raise RecordError(f"{len(failed)} runs failed; the record shows them")
    print(f"crossings: {len(results)} runs, written records/crossings/crossings.md and crossings.csv")


if __name__ == "__main__":
    if sys.argv[1:] == ["--codes"]:
        code_stage()
        sys.exit(0)
    try:
        main()
    except RecordError as e:
        print(f"crossings: {e}", file=sys.stderr)
        sys.exit(1)
