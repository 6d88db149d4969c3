"""Tap sweep: drift of the output current against the body tap, on the whole held circuit, at five corners.

The circuit is the analog top as transistors (spice/chebbiref_ana.spice over the netlists in build/cells),
with SEL held at one code and EN low through kit sky130_fd_sc_hd buffers, as after calibration, and the
output into 0.9 V through its real load (1 kOhm, 2 pF): the taps come from the ladder (I x R, so they rise
with temperature as the real ones do) and the current passes the output mirror. Two stages:

1. Sweep. The ladder's tap string (T4 down to VSS) is replaced, in a copy of the ladder made for this
   record only, by N = 24 equal res_high_po segments of the same total length, so the body can sit on
   any node k = 0..24 (k/24 of T4, 12.5 mV steps at T4 = 0.3 V). SEL2 holds the body on node k. For
   each corner and node, ngspice sweeps the temperature -40 to 85 C in 5 C steps (.dc) and records the
   output; model/drift.py's box method gives ppm/C. The script proposes T1, T2 and T3 on the nodes
   where ff, tt and ss drift least (T0 = VSS and T4 = 0.3 V are the ends the specification gives) and
   gives the four segment lengths that put the real ladder's taps there, heads included; the record
   names the lengths committed in cells/ladder.sch, which gives the reason where they differ.
2. Check. With the ladder as committed (cells/ladder.sch), SEL is held at each code 0..4 at each
   corner: the drift at every code, the code table (model/code_table.csv: sf 0, ff 1, tt 2, ss 3, fs 4,
   the sensor's order) with each corner's drift at its own code and its neighbours', and the drift
   ratio at ss and ff (own code against code 2).

Tolerances: reltol=1e-5 (the design notes show that ten times tighter moves the drift by under
0.5 ppm/C; a tighter vntol or abstol makes the operating point of the whole circuit fail). One ngspice thread a run, five runs at a time. Any failed run, missing file or
unparsed line stops the script with a message and exit status 1. Writes, beside this file:

    tapsweep.csv   stage 1: corner, node, tap_mv (at 27 C), tc_ppm, i27_ua
    check.csv      stage 2: corner, code, tap_mv (at 27 C), tc_ppm, i27_ua
    tapsweep.md    how it was run, the proposed taps and segment lengths, the check, the previous core
    tapsweep.png   drift against the tap voltage, one curve a corner, with the committed taps
and model/code_table.csv.
"""
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "model"))
from kitcorner import CORNERS, SPICEINIT, header  # noqa: E402
from drift import box_drift_ppm  # noqa: E402

CELLS = ROOT / "build" / "cells"
WELL = ROOT / "build" / "models" / "well_pw2dn.spice"
TOP = ROOT / "spice" / "chebbiref_ana.spice"
STD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WORK = ROOT / "build" / "tapsweep"
OUTDIR = ROOT / "records" / "tapsweep"
CODE_TABLE = ROOT / "model" / "code_table.csv"

N = 24                                  # fine segments of the tap string
ORDER = ["sf", "ff", "tt", "ss", "fs"]  # nfet threshold low to high: codes 0..4 (the sensor's order)
CODE = {c: k for k, c in enumerate(ORDER)}
VOUT = 0.9
TEMPS = list(range(-40, 86, 5))
OPTIONS = ".options reltol=1e-5"
BAD_LOG = [r"\berror\b", r"Transient op", r"could not find a valid modelname", r"singular matrix",
           r"timestep too small", r"no such vector", r"simulation\(s\) aborted"]
# The previous core (second attempt: beta multiplier with a threshold-referenced CTAT part, cascoded,
# no exponential share), whole circuit, from `signoff run signoff/chebbiref.toml` on that tree (README of
# that tree): drift at the latched code and at code 2, ppm/C.
PREVIOUS = {"tt": (65.0, 65.0), "ss": (88.3, 90.3), "ff": (63.5, 62.9), "sf": (89.3, 86.8), "fs": (80.1, 72.5)}


class SweepError(RuntimeError):
    pass


def netlist(name):
    path = CELLS / f"{name}.spice"
    if not path.is_file():
        raise SweepError(f"missing {path}: run `make netlists` first")
    return path


def ladder_text():
    text = netlist("ladder").read_text().replace("\n+", " ")
    if not re.search(r"^\.subckt ladder VDD VSS PG TH1 TH2 TH3 TH4 T0 T1 T2 T3 T4\s*$", text, re.M):
        raise SweepError("build/cells/ladder.spice holds no .subckt ladder with the expected ports")
    return text


def tap_segments(text):
    """(name, L) of the tap string's segments XRT1..XRT4, in order T0-T1 .. T3-T4."""
    segs = re.findall(r"^XRT(\d) \S+ \S+ \S+ sky130_fd_pr__res_high_po W=([0-9.]+) L=([0-9.]+)", text, re.M)
    if sorted(int(s[0]) for s in segs) != [1, 2, 3, 4]:
        raise SweepError("the ladder's tap string is not the four segments XRT1..XRT4")
    widths = {float(s[1]) for s in segs}
    if len(widths) != 1:
        raise SweepError(f"the tap string's segments have widths {sorted(widths)}, not one unit width")
    return widths.pop(), [float(s[2]) for s in sorted(segs, key=lambda s: int(s[0]))]


def fine_ladder(text, k):
    """A copy of the ladder, named ladder_fine, whose tap string is N equal segments with T2 on node k."""
    width, lengths = tap_segments(text)
    seg = sum(lengths) / N
    body = [l for l in text.splitlines() if not l.startswith("XRT")]
    body = [l.replace(".subckt ladder ", ".subckt ladder_fine ") for l in body]
    end = next(i for i, l in enumerate(body) if l.startswith(".ends"))
    nodes = ["VSS"] + [f"TS{i}" for i in range(1, N)] + ["T4"]
    nodes[k] = "T2" if 0 < k < N else nodes[k]
    extra = [f"XRS{i} {nodes[i + 1]} {nodes[i]} VSS sky130_fd_pr__res_high_po W={width} L={seg:.4f} mult=1 m=1"
             for i in range(N)]
    # T1 and T3 (switches off) follow T2; T2 itself at an end node is joined to it by metal
    joins = ["RJ1 T1 T2 sky130_fd_pr__res_generic_m1 W=1 L=1 m=1", "RJ3 T3 T2 sky130_fd_pr__res_generic_m1 W=1 L=1 m=1"]
    if k in (0, N):
        joins.append(f"RJ2 T2 {nodes[k]} sky130_fd_pr__res_generic_m1 W=1 L=1 m=1")
    return "\n".join(body[:end] + extra + joins + body[end:]) + "\n"


def deck(corner, code, ladder=None):
    """The held whole circuit at `corner` with SEL at one-hot(code); `ladder` replaces the ladder cell."""
    vdd = CORNERS[corner][2]
    top = TOP.read_text()
    cells = [netlist(n) for n in ("core", "ladder", "sensor", "comp", "outmirror", "timer", "ptat", "ctat", "watchcomp", "gatehold")]
    lines = [f"* tap sweep, corner {corner}, code {code}", header(corner).rstrip(), f".include {WELL}"]
    lines += [f".include {c}" for c in cells]
    if ladder is not None:
        lines.append(ladder)
        top = re.sub(r"^(Xladder .*) ladder\s*$", r"\1 ladder_fine", top, flags=re.M)
        if "ladder_fine" not in top:
            raise SweepError("spice/chebbiref_ana.spice has no ladder instance to replace")
    lines += [top.rstrip(), f".include {STD}", OPTIONS, ".option method=gear",
              f".param vdd={vdd}", f"Vsup vdd 0 DC {vdd}",
              "Xana vdd 0 iout en sel0 sel1 sel2 sel3 sel4 cmp0 cmp1 cmp2 cmp3 itmr ten z0 z1 hold chebbiref_ana", "Xbhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2",
             "Xbten 0 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2", "Vtload ntload 0 0.6", "Rtload itmr ntload 1k",
             *[f"Xbz{k} z{k} 0 0 vdd vdd zq{k} sky130_fd_sc_hd__buf_1" for k in range(2)]]
    for k in range(5):
        tie = "vdd" if k == code else "0"
        lines.append(f"Xbsel{k} {tie} 0 0 vdd vdd sel{k} sky130_fd_sc_hd__buf_2")
    lines.append("Xben 0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2")
    lines += [f"Xbcmp{k} cmp{k} 0 0 vdd vdd cmpq{k} sky130_fd_sc_hd__buf_1" for k in range(4)]
    lines += [f"Vload nload 0 {VOUT}", "Rload iout nload 1k", "Cload iout 0 2p",
              ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=9",
              "dc temp -40 85 5", f"wrdata sweep.txt i(vload) v(xana.t{code}) v(xana.vbody) v(xana.t4)",
              "dc temp 27 27 1", f"wrdata t27.txt i(vload) v(xana.t{code}) v(xana.t4)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(text, where):
    for pat in BAD_LOG:
        m = re.search(pat, text, re.IGNORECASE)
        if m:
            raise SweepError(f"{where}: ngspice log matches '{pat}': {text[max(0, m.start() - 150): m.end() + 150]!r}")


def read_cols(path, ncol):
    if not path.is_file():
        raise SweepError(f"missing ngspice output {path}")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != ncol:
            raise SweepError(f"{path}:{n}: expected {ncol} columns, got {line!r}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise SweepError(f"{path}:{n}: not numbers: {line!r}") from None
    if not rows:
        raise SweepError(f"{path}: empty")
    return rows


def simulate(job):
    """job = (stage, corner, index, code, ladder text or None) -> one result row."""
    stage, corner, index, code, ladder = job
    d = WORK / stage / f"{corner}_{index:02d}"
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("*.txt"):
        f.unlink()
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / "deck.sp").write_text(deck(corner, code, ladder))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, timeout=1800)
    log = r.stdout + r.stderr
    (d / "ngspice.log").write_text(log)
    if r.returncode != 0:
        raise SweepError(f"{corner} {stage} {index}: ngspice exit status {r.returncode}; log in {d}")
    check_log(log, f"{corner} {stage} {index} ({d / 'ngspice.log'})")
    rows = read_cols(d / "sweep.txt", 5)
    temps = [r[0] for r in rows]
    if [round(t) for t in temps] != TEMPS:
        raise SweepError(f"{corner} {stage} {index}: temperatures {temps} are not {TEMPS}")
    iout = [r[1] for r in rows]     # current into the 0.9 V node (i(vload): into its + terminal)
    if min(iout) < 1e-6:
        raise SweepError(f"{corner} {stage} {index}: output current {min(iout):.3e} A: the core did not start")
    t27 = read_cols(d / "t27.txt", 4)
    if len(t27) != 1 or abs(t27[0][0] - 27) > 1e-6:
        raise SweepError(f"{corner} {stage} {index}: no single 27 C point")
    return {"stage": stage, "corner": corner, "index": index, "code": code,
            "tc_ppm": box_drift_ppm(temps, iout), "i27_ua": t27[0][1] * 1e6,
            "tap_mv": t27[0][2] * 1e3, "t4_mv": t27[0][3] * 1e3,
            "tap_rise_pct": (rows[-1][2] / rows[0][2] - 1) * 100 if rows[0][2] > 1e-3 else 0.0,
            "body_drop_mv_85": (rows[-1][2] - rows[-1][3]) * 1e3}


def segment_model(width):
    """R(L) = a L + b of one res_high_po segment of `width` at tt, 27 C: from two lengths, simulated."""
    d = WORK / "segment"
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    text = "\n".join([f"* res_high_po W={width}: R at two lengths", header("tt").rstrip(),
                      "V1 a 0 1", f"XR1 a 0 0 sky130_fd_pr__res_high_po W={width} L=10",
                      "V2 b 0 1", f"XR2 b 0 0 sky130_fd_pr__res_high_po W={width} L=100",
                      ".control", "set num_threads=1", "option temp=27", "op",
                      "let rseg1 = -1/i(v1)", "let rseg2 = -1/i(v2)", "print rseg1 rseg2", "quit", ".endc", ".end"]) + "\n"
    (d / "deck.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, timeout=300)
    log = r.stdout + r.stderr
    check_log(log, "segment model")
    vals = [float(m) for m in re.findall(r"^rseg[12] = (\S+)", log, re.M)]
    if len(vals) != 2:
        raise SweepError(f"segment model: could not read two resistances from {d}")
    a = (vals[1] - vals[0]) / 90.0
    return a, vals[0] - 10 * a


def lengths_for(nodes, total_len, width):
    """Four segment lengths (T0-T1 .. T3-T4) whose resistances divide the string at nodes/N, same total R."""
    a, b = segment_model(width)
    r_total = a * total_len + 4 * b
    cuts = [0] + list(nodes) + [N]
    lens = [((cuts[i + 1] - cuts[i]) / N * r_total - b) / a for i in range(4)]
    if min(lens) <= 0:
        raise SweepError(f"taps at nodes {nodes} need a segment of {min(lens):.2f} um")
    return [round(l, 2) for l in lens], a, b


def plot(rows, taps_mv, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for c in ORDER:
        rr = sorted((r for r in rows if r["corner"] == c), key=lambda r: r["index"])
        ax.plot([r["tap_mv"] for r in rr], [r["tc_ppm"] for r in rr], marker="o", ms=3, label=c)
    for k, t in enumerate(taps_mv):
        ax.axvline(t, color="grey", lw=0.6, ls=":")
        ax.text(t, 1, f"T{k}", ha="center", va="bottom", fontsize=8, color="grey")
    ax.set_yscale("log")
    ax.set_xlabel("body tap at 27 C (mV of forward bias), whole held circuit")
    ax.set_ylabel("box drift -40..85 C (ppm/C)")
    ax.set_title("tap sweep, schematic (records/tapsweep/tapsweep.py)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    for path in (TOP, STD, WELL):
        if not path.is_file():
            raise SweepError(f"missing {path}" + (": run `make models`" if path == WELL else ""))
    text = ladder_text()
    width, committed = tap_segments(text)
    total = sum(committed)
    WORK.mkdir(parents=True, exist_ok=True)
    jobs = [("sweep", c, k, 2, fine_ladder(text, k)) for c in ORDER for k in range(N + 1)]
    jobs += [("check", c, k, k, None) for c in ORDER for k in range(5)]
    with ThreadPoolExecutor(max_workers=5) as ex:
        results = list(ex.map(simulate, jobs))
    sweep = [r for r in results if r["stage"] == "sweep"]
    check = [r for r in results if r["stage"] == "check"]
    tc = {(r["corner"], r["index"]): r for r in sweep}
    best = {c: min(range(N + 1), key=lambda k: tc[c, k]["tc_ppm"]) for c in ORDER}
    nodes = [best["ff"], best["tt"], best["ss"]]
    ordered = nodes == sorted(nodes) and len(set(nodes)) == 3 and 0 < nodes[0] and nodes[2] < N
    if ordered:
        lens, a, b = lengths_for(nodes, total, width)
    else:
        lens, a, b = None, None, None

    with open(OUTDIR / "tapsweep.csv", "w", newline="") as f:
        f.write("# made by records/tapsweep/tapsweep.py: whole held circuit, schematic, fine tap string (N=24), SEL2\n")
        w = csv.writer(f)
        w.writerow(["corner", "node", "tap_mv", "tc_ppm", "i27_ua"])
        for r in sweep:
            w.writerow([r["corner"], r["index"], f"{r['tap_mv']:.2f}", f"{r['tc_ppm']:.2f}", f"{r['i27_ua']:.4f}"])
    with open(OUTDIR / "check.csv", "w", newline="") as f:
        f.write("# made by records/tapsweep/tapsweep.py: whole held circuit, schematic, ladder as committed\n")
        w = csv.writer(f)
        w.writerow(["corner", "code", "tap_mv", "tc_ppm", "i27_ua"])
        for r in check:
            w.writerow([r["corner"], r["code"], f"{r['tap_mv']:.2f}", f"{r['tc_ppm']:.2f}", f"{r['i27_ua']:.4f}"])
    with open(CODE_TABLE, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["process", "code"])
        for c in ["tt", "ss", "ff", "sf", "fs"]:
            w.writerow([c, CODE[c]])

    ck = {(r["corner"], r["code"]): r for r in check}
    taps_mv = [sum(ck[c, k]["tap_mv"] for c in ORDER) / len(ORDER) for k in range(5)]
    plot(sweep, [ck["tt", k]["tap_mv"] for k in range(5)], OUTDIR / "tapsweep.png")

    L = ["# Tap sweep on the whole held circuit (schematic)\n",
         "Made by `records/tapsweep/tapsweep.py` (`make tapsweep`) from the schematic netlists in build/cells and "
         "the analog top `spice/chebbiref_ana.spice`; ngspice, one thread a run; models and supplies of each corner "
         "from `records/kitcorner.py` (tt 1.8 V, ss 1.5 V res/cap high, ff 1.95 V res/cap low, sf 1.5 V, fs 1.95 V). "
         f"Tolerances `{OPTIONS[len('.options '):]}`.\n",
         "## How it was run\n",
         "- The analog top as transistors, SEL held through kit buffers, EN low, output into 0.9 V through 1 kOhm "
         "and 2 pF; the output current is the current into the 0.9 V node. Taps come from the ladder, so they "
         "rise with temperature as the real ones do (column tap rise below).",
         f"- Stage 1: the ladder's tap string ({total:.2f} um of res_high_po W={width} in all) is replaced in a "
         f"copy by {N} equal segments; the body sits on node k (k/{N} of T4) through the T2 switch; .dc temperature "
         "sweep -40 to 85 C in 5 C steps at each node; drift by the box method (`model/drift.py`).",
         "- Stage 2: the ladder as committed, SEL held at each code 0..4.\n",
         "## Stage 1: drift against the tap (ppm/C)\n",
         "| node | " + " | ".join(f"{c} tap (mV) | {c}" for c in ORDER) + " |",
         "|---|" + "---|---|" * len(ORDER)]
    for k in range(N + 1):
        L.append(f"| {k} | " + " | ".join(f"{tc[c, k]['tap_mv']:.1f} | {tc[c, k]['tc_ppm']:.1f}" for c in ORDER) + " |")
    L.append("")
    L.append("Least drift: " + ", ".join(f"{c} {tc[c, best[c]]['tc_ppm']:.1f} ppm/C at node {best[c]} "
                                         f"({tc[c, best[c]]['tap_mv']:.1f} mV)" for c in ORDER) + ".\n")
    if ordered:
        L.append(f"Proposed: taps on the nodes where ff, tt and ss drift least, T1 = node {nodes[0]}, T2 = node "
                 f"{nodes[1]}, T3 = node {nodes[2]} (T0 = VSS, T4 = node {N}). Segment lengths (W={width}) that put "
                 f"the real ladder's taps there, each segment's head included (R = {a:.1f} Ohm/um x L + {b:.0f} Ohm, "
                 f"simulated at tt, 27 C), total resistance unchanged: T0-T1 {lens[0]}, T1-T2 {lens[1]}, "
                 f"T2-T3 {lens[2]}, T3-T4 {lens[3]} um. Committed in cells/ladder.sch: "
                 f"{', '.join(f'{l:g}' for l in committed)} um (where they differ from the proposal, "
                 "cells/ladder.sch gives the reason; stage 2 gives the committed taps).\n")
    else:
        L.append(f"The nodes where ff, tt and ss drift least ({nodes}) are not in order strictly inside the string: "
                 "no taps are proposed.\n")
    L.append("## Stage 2: the ladder as committed\n")
    L.append("| corner | code | " + " | ".join(f"code {k}" for k in range(5)) + " | own | neighbours (max) | ratio own / code 2 |")
    L.append("|---|---|" + "---|" * 5 + "---|---|---|")
    for c in ORDER:
        k = CODE[c]
        own = ck[c, k]["tc_ppm"]
        nb = max(ck[c, j]["tc_ppm"] for j in (k - 1, k + 1) if 0 <= j <= 4)
        L.append(f"| {c} | {k} | " + " | ".join(f"{ck[c, j]['tc_ppm']:.1f}" for j in range(5))
                 + f" | {own:.1f} | {nb:.1f} | {own / ck[c, 2]['tc_ppm']:.3f} |")
    L.append("")
    L.append("Taps at 27 C (mV, mean over the corners): " + ", ".join(f"T{k} {t:.1f}" for k, t in enumerate(taps_mv))
             + "; each tap rises " + f"{min(r['tap_rise_pct'] for r in check if r['code'] > 0):.1f} to "
             f"{max(r['tap_rise_pct'] for r in check if r['code'] > 0):.1f} % from -40 to 85 C (I x R). Output "
             "current at 27 C at the own code: " + ", ".join(f"{c} {ck[c, CODE[c]]['i27_ua']:.3f} uA" for c in ORDER) + ".\n")
    L.append("## Against the previous core\n")
    L.append("The previous core (cascoded beta multiplier with a threshold-referenced CTAT part, no exponential share; "
             "figures from `signoff run signoff/chebbiref.toml` on that tree, schematic) beside this one (stage 2):\n")
    L.append("| corner | previous: own code | previous: code 2 | previous ratio | now: own code | now: code 2 | now ratio |")
    L.append("|---|---|---|---|---|---|---|")
    for c in ORDER:
        po, p2 = PREVIOUS[c]
        own, t2 = ck[c, CODE[c]]["tc_ppm"], ck[c, 2]["tc_ppm"]
        L.append(f"| {c} | {po} | {p2} | {po / p2:.3f} | {own:.1f} | {t2:.1f} | {own / t2:.3f} |")
    L.append("")
    L.append("Figures: schematic, this script; full tables in `tapsweep.csv` and `check.csv`, curves in `tapsweep.png`.")
    (OUTDIR / "tapsweep.md").write_text("\n".join(L) + "\n")
    print("best nodes:", best, "proposed lengths:", lens, "committed:", committed)
    for c in ORDER:
        print(c, [round(ck[c, j]["tc_ppm"], 1) for j in range(5)])


if __name__ == "__main__":
    try:
        main()
    except SweepError as e:
        print(f"tapsweep: {e}", file=sys.stderr)
        sys.exit(1)
