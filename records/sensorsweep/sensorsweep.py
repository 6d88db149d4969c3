"""Sensor sweep: sensor + ladder + four comparators at the five corners and -40/27/85 C, and 40 fixed-seed
mismatch samples at ss. Writes sensorsweep.csv, sensorsweep.md and sensorsweep.png beside this file.

Schematic netlists from build/cells (make netlists). PG comes from cells/core if it is there (netlisted as
build/cells/core.spice, taps left to the ladder), else from a stand-in: one diode-connected PG unit
(pfet_01v8 W=20 L=4) fed by an ideal 1 uA source. The record says which was used.
Margins are VS - THk at the comparator inputs; a step is the mean spacing of the four thresholds at that
corner and temperature. One ngspice thread a run, at most two runs at once.

The record also proposes the reference string (RA1..RA5 of cells/ladder.sch, res_high_po W=0.35). The
thresholds are I x R on one string fed by a current copy, so a threshold at a fraction r of the string's
resistance up to TH4 is r x TH4 at every corner and temperature, and each can be placed from this run:
- TH1, TH2, TH3 centred between the two corners beside them (sf/ff, ff/tt, tt/ss): the worst margin of the
  lower corner over -40/27/85 C and the worst of the upper one equal and opposite;
- TH4 between ss and fs, whose VS lie closest at TH4: as far above ss as fs allows, fs keeping FS_MIN_MV
  at each temperature (code 4 is ss's worst tap; the record states ss's margin in sigmas of its samples);
- the string's total such that R4, the top that the followers copy onto T4, is R4_TARGET at tt, 27 C.
Segment resistance R = a L + b (head included) at tt, 27 C, from the tap sweep's segment model.
Rerun until the proposal equals what cells/ladder.sch holds.
"""
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "records"))
from kitcorner import CORNERS, SPICEINIT, header  # noqa: E402

CELLS = ROOT / "build" / "cells"
WELL = ROOT / "build" / "models" / "well_pw2dn.spice"
CORE_PORTS = "VDD VSS PG PX PT VBODY T0 T1 T2 T3 T4 SEL0 SEL1 SEL2 SEL3 SEL4"
WORK = ROOT / "build" / "sensorsweep"
ORDER = ["sf", "ff", "tt", "ss", "fs"]          # nfet threshold low to high: expected codes 0..4
TEMPS = [-40, 27, 85]
SEEDS = range(1, 41)
FS_MIN_MV = 4.0      # fs's margin above TH4 at its worst temperature, mV (see the docstring)
R4_TARGET = 0.300    # V, R4 at tt, 27 C (the top of the taps, T4)
NAMES = ["vs", "th1", "th2", "th3", "th4", "t1", "t2", "t3", "t4", "r4", "out1", "out2", "out3", "out4",
         "isens_ua", "icomp_ua", "ilad_ua"]


def stand_in():
    return ("* stand-in core: one PG unit as a diode, fed by an ideal 1 uA current\n"
            "XPU pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 "
            "nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1\nIPG pg 0 1u\n")


def bias():
    """PG source: the core if it is netlisted, else the stand-in. Returns (spice, label)."""
    core = CELLS / "core.spice"
    if core.is_file() and (ROOT / "cells" / "core.sch").is_file():
        if not re.search(r"^\.subckt core " + re.escape(CORE_PORTS) + r"\s*$", core.read_text(), re.M):
            sys.exit(f"{core} holds no .subckt core with the ports {CORE_PORTS}: update this script's instance")
        if not WELL.is_file():
            sys.exit(f"missing {WELL}: run make models")
        return (f".include {core}\n.include {WELL}\n"
                "* the core's body taps come from the ladder; SEL2 high (the typical tap, as during sensing);\n"
                "* PX and PT end on the core's own pfet diodes; the p-well/DNW junction beside the core, as in the analog top\n"
                "XCORE vdd 0 pg px pt vbody 0 t1 t2 t3 t4 0 0 vdd 0 0 core\n"
                "XDPW vbody vdd well_pw2dn area=4500 perim=270\n",
                "the core (cells/core.sch, netlisted), body on T2 from the ladder")
    return stand_in(), "stand-in (PG unit diode, ideal 1 uA)"


def deck(corner, temps, mismatch=False, seed=None, en=1):
    vdd = CORNERS[corner][2]
    pg, _ = bias()
    inc = "".join(f".include {CELLS / c}.spice\n" for c in ("ladder", "sensor", "comp"))
    lines = [f"* sensorsweep {corner} seed={seed}", header(corner, mismatch=mismatch, seed=seed), inc, pg,
             f"Vdd vdd 0 {vdd}", f"Vsen vdds 0 {vdd}", f"Vcmp vddc 0 {vdd}", f"Vlad vddl 0 {vdd}",
             f"Ven en 0 {vdd * en}",
             "XLAD vddl 0 pg th1 th2 th3 th4 0 t1 t2 t3 t4 ladder",
             "XSEN vdds 0 en pg vs sensor"]
    for k in range(1, 5):
        lines.append(f"XC{k} vddc 0 en pg vs th{k} out{k} comp")
    meas = " ".join(["v(vs)"] + [f"v(th{k})" for k in range(1, 5)] + [f"v(t{k})" for k in range(1, 5)]
                    + [f"v(out{k})" for k in range(1, 5)])
    ctl = [".control", "set num_threads=1"]
    for t in temps:
        ctl += [f"option temp={t}", "op",
                "let isens_ua = -i(vsen)*1e6", "let icomp_ua = -i(vcmp)*1e6/4", "let ilad_ua = -i(vlad)*1e6",
                "let r4 = v(xlad.r4)", f"echo TEMP {t}", f"print {meas} r4 isens_ua icomp_ua ilad_ua"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def run(tag, text):
    WORK.mkdir(parents=True, exist_ok=True)
    sp = WORK / f"{tag}.sp"
    sp.write_text(text)
    (WORK / ".spiceinit").write_text(SPICEINIT)
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=WORK, capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    (WORK / f"{tag}.log").write_text(log)
    for bad in ("Transient op", "could not find a valid modelname", "singular matrix", "Error", "no convergence"):
        if bad.lower() in log.lower():
            raise RuntimeError(f"{tag}: '{bad}' in {WORK / tag}.log")
    res, cur = {}, None
    for ln in log.splitlines():
        m = re.match(r"^TEMP (-?\d+)", ln)
        if m:
            cur = int(m.group(1)); res[cur] = {}
            continue
        m = re.match(r"^\s*(v\((\w+)\)|\w+)\s*=\s*(-?[\d.]+e[-+]\d+)", ln)
        if m and cur is not None:
            res[cur][m.group(2) or m.group(1)] = float(m.group(3))
    for t, r in res.items():
        missing = [n for n in NAMES if n not in r]
        if missing:
            raise RuntimeError(f"{tag} at {t} C: no value for {missing}")
    if not res:
        raise RuntimeError(f"{tag}: nothing parsed")
    return res


def code(r, vdd):
    return sum(r[f"out{k}"] > vdd / 2 for k in range(1, 5))


def main():
    for c in ("ladder", "sensor", "comp"):
        if not (CELLS / f"{c}.spice").is_file():
            sys.exit(f"missing {CELLS / c}.spice: run make netlists")
    _, pglabel = bias()
    jobs = {f"c_{c}": deck(c, TEMPS) for c in ORDER}
    jobs.update({f"off_{c}": deck(c, [CORNERS[c][3]], en=0) for c in ORDER})
    jobs.update({f"mc_{s:02d}": deck("ss", [CORNERS["ss"][3]], mismatch=True, seed=s) for s in SEEDS})
    with ThreadPoolExecutor(max_workers=2) as ex:
        out = dict(zip(jobs, ex.map(lambda kv: run(*kv), jobs.items())))

    rows = []
    for c in ORDER:
        vdd = CORNERS[c][2]
        for t in TEMPS:
            r = out[f"c_{c}"][t]
            step = (r["th4"] - r["th1"]) / 3
            row = dict(kind="corner", corner=c, seed="", temp=t, vdd=vdd, code=code(r, vdd),
                       step_mv=round(step * 1e3, 2))
            for k in range(1, 5):
                m = (r["vs"] - r[f"th{k}"])
                row[f"margin{k}_mv"] = round(m * 1e3, 2)
                row[f"margin{k}_steps"] = round(m / step, 3)
            row.update({n: round(r[n], 5) for n in ["vs", "th1", "th2", "th3", "th4", "t1", "t2", "t3", "t4", "r4"]})
            row.update(isens_ua=round(r["isens_ua"], 4), icomp_ua=round(r["icomp_ua"], 4), ilad_ua=round(r["ilad_ua"], 4))
            rows.append(row)
    off = {c: out[f"off_{c}"][CORNERS[c][3]] for c in ORDER}
    for s in SEEDS:
        t = CORNERS["ss"][3]
        r = out[f"mc_{s:02d}"][t]
        step = (r["th4"] - r["th1"]) / 3
        row = dict(kind="mismatch", corner="ss", seed=s, temp=t, vdd=CORNERS["ss"][2], code=code(r, CORNERS["ss"][2]),
                   step_mv=round(step * 1e3, 2))
        for k in range(1, 5):
            m = r["vs"] - r[f"th{k}"]
            row[f"margin{k}_mv"] = round(m * 1e3, 2)
            row[f"margin{k}_steps"] = round(m / step, 3)
        row.update({n: round(r[n], 5) for n in ["vs", "th1", "th2", "th3", "th4", "t1", "t2", "t3", "t4", "r4"]})
        row.update(isens_ua=round(r["isens_ua"], 4), icomp_ua=round(r["icomp_ua"], 4), ilad_ua=round(r["ilad_ua"], 4))
        rows.append(row)
    fields = list(rows[0].keys())
    with open(HERE / "sensorsweep.csv", "w", newline="") as f:
        f.write(f"# run: records/sensorsweep/sensorsweep.py, schematic netlists, PG from {pglabel}\n")
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader(); w.writerows(rows)
    write_md(rows, off, pglabel)
    plot(rows)


def string_lengths():
    """Lengths (um) of the reference string's segments XRA1..XRA5 and their width, from the ladder's netlist."""
    text = (CELLS / "ladder.spice").read_text().replace("\n+", " ")
    segs = re.findall(r"^XRA(\d) \S+ \S+ \S+ sky130_fd_pr__res_high_po W=([0-9.]+) L=([0-9.]+)", text, re.M)
    if sorted(int(s[0]) for s in segs) != [1, 2, 3, 4, 5] or len({s[1] for s in segs}) != 1:
        sys.exit("build/cells/ladder.spice: the reference string is not five segments XRA1..XRA5 of one width")
    return float(segs[0][1]), [float(s[2]) for s in sorted(segs, key=lambda s: int(s[0]))]


def bisect(f, lo, hi, n=60):
    """The root of a decreasing f on [lo, hi]."""
    if not f(lo) > 0 > f(hi):
        sys.exit(f"placement: no root between {lo} and {hi}")
    for _ in range(n):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    return (lo + hi) / 2


def placement(rows):
    """Proposed thresholds (as fractions r of the string's resistance up to TH4) and segment lengths."""
    get = {(r["corner"], r["temp"]): r for r in rows if r["kind"] == "corner"}

    def margin(c, t, r):  # VS - r TH4, mV
        return (get[c, t]["vs"] - r * get[c, t]["th4"]) * 1e3

    def worst_lo(c, r):  # a corner below the threshold: its highest margin
        return max(margin(c, t, r) for t in TEMPS)

    def worst_hi(c, r):  # a corner above the threshold: its lowest margin
        return min(margin(c, t, r) for t in TEMPS)

    fr = [bisect(lambda r, lo=lo, hi=hi: worst_hi(hi, r) + worst_lo(lo, r), 0.2, 1.5)
          for lo, hi in zip(ORDER[:3], ORDER[1:4])]
    fr.append(bisect(lambda r: worst_hi("fs", r) - FS_MIN_MV, 0.2, 1.5))
    width = string_lengths()[0]
    committed = string_lengths()[1]
    sys.path.insert(0, str(ROOT / "records" / "tapsweep"))
    from tapsweep import segment_model  # noqa: E402
    a, b = segment_model(width)
    r4cum = a * sum(committed[:4]) + 4 * b            # resistance up to TH4 now
    total = a * sum(committed) + 5 * b
    total_new = total * R4_TARGET / get["tt", 27]["r4"]
    cum = [(f * r4cum - (k + 1) * b) / a for k, f in enumerate(fr)]
    lens = [cum[0]] + [cum[k] - cum[k - 1] for k in range(1, 4)]
    lens.append((total_new - 5 * b) / a - cum[3])
    if min(lens) <= 0:
        sys.exit(f"placement: a segment of {min(lens):.2f} um")
    windows = []
    for k, (lo, hi) in enumerate(zip(ORDER[:4], ORDER[1:])):
        windows.append((lo, hi, worst_lo(lo, fr[k]), worst_hi(hi, fr[k])))
    return dict(fractions=fr, lengths=[round(l, 1) for l in lens], committed=committed, a=a, b=b,
                windows=windows, r4_tt27=get["tt", 27]["r4"])


def write_md(rows, off, pglabel):
    cr = [r for r in rows if r["kind"] == "corner"]
    mc = [r for r in rows if r["kind"] == "mismatch"]
    get = {(r["corner"], r["temp"]): r for r in cr}
    L = ["# Sensor sweep (schematic)", "",
         "Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of ladder, sensor",
         f"and comp (build/cells), kit models from records/kitcorner.py's header. PG from: {pglabel}.",
         "Each corner at its own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),",
         "operating points at -40, 27 and 85 C. Margin = VS - THk at the comparator inputs; one step = the mean",
         "threshold spacing (TH4 - TH1)/3 at that corner and temperature. Expected codes: sf 0, ff 1, tt 2, ss 3, fs 4.",
         "", "## Margins VS - THk, mV (steps)", "",
         "| corner | T (C) | code | step mV | VS mV | TH1 | TH2 | TH3 | TH4 |", "|---|---|---|---|---|---|---|---|---|"]
    for c in ORDER:
        for t in TEMPS:
            r = get[(c, t)]
            cells = [f"{r[f'margin{k}_mv']:+.1f} ({r[f'margin{k}_steps']:+.2f})" for k in range(1, 5)]
            L.append(f"| {c} | {t} | {r['code']} | {r['step_mv']:.1f} | {r['vs']*1e3:.1f} | " + " | ".join(cells) + " |")
    L += ["", "## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)", "",
          "| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |",
          "|---|---|---|---|---|---|---|"]
    worst_all = worst_dec = 0
    for i, c in enumerate(ORDER):
        mv = []
        for k in range(1, 5):
            ms = [get[(c, t)][f"margin{k}_mv"] for t in TEMPS]
            mv.append(max(ms) - min(ms))
        w = max(mv) / get[(c, 27)]["step_mv"]
        # code i lies between TH(i) and TH(i+1): the two comparators that decide this corner's code
        dec = max(mv[k - 1] for k in (i, i + 1) if 1 <= k <= 4) / get[(c, 27)]["step_mv"]
        worst_all, worst_dec = max(worst_all, w), max(worst_dec, dec)
        L.append(f"| {c} | " + " | ".join(f"{x:.1f} mV" for x in mv) + f" | {w:.3f} | {dec:.3f} |")
    L += ["", "## Signal: VS at 27 C and the distance between neighbouring corners (F1: at least 10 mV)", ""]
    vs27 = [get[(c, 27)]["vs"] * 1e3 for c in ORDER]
    marg27 = {c: get[(c, 27)]["margin2_mv"] for c in ORDER}
    L.append("| " + " | ".join(ORDER) + " |"); L.append("|" + "---|" * len(ORDER))
    L.append("| " + " | ".join(f"{v:.1f}" for v in vs27) + " |")
    L.append("")
    gaps = [marg27[ORDER[i + 1]] - marg27[ORDER[i]] for i in range(4)]
    L.append("Distance between neighbouring corners in VS - TH2 at 27 C (thresholds move with the corner too), mV: "
             + ", ".join(f"{ORDER[i]}-{ORDER[i+1]} {g:.1f}" for i, g in enumerate(gaps)))
    codes = {c: [get[(c, t)]["code"] for t in TEMPS] for c in ORDER}
    L += ["", "Codes at -40/27/85 C: " + ", ".join(f"{c} {codes[c]}" for c in ORDER), ""]
    # mismatch
    import statistics as st
    L += ["## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)", ""]
    cs = [r["code"] for r in mc]
    L.append("Codes: " + " ".join(str(x) for x in cs))
    miss = sum(1 for x in cs if abs(x - 3) > 1)
    off3 = sum(1 for x in cs if x != 3)
    L.append(f"Samples off code 3: {off3} of 40; more than one step off: {miss} of 40.")
    nom = get[("ss", -40)]
    for k in range(1, 5):
        ms = [r[f"margin{k}_mv"] for r in mc]
        L.append(f"- margin{k}: nominal {nom[f'margin{k}_mv']:+.1f} mV, samples mean {st.mean(ms):+.1f}, "
                 f"sigma {st.stdev(ms):.2f} mV ({st.stdev(ms)/nom['step_mv']:.3f} step)")
    L += ["", "## Currents (from the same runs)", ""]
    L.append("| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |")
    L.append("|---|---|---|---|---|---|")
    for c in ORDER:
        r = get[(c, 27)]
        L.append(f"| {c} | {r['isens_ua']:.3f} | {r['icomp_ua']:.3f} | {r['ilad_ua']:.3f} | "
                 f"{off[c]['isens_ua']*1e3:.3f} | {off[c]['icomp_ua']*1e3:.3f} |")
    L += ["", f"Worst margin movement over temperature: {worst_all:.3f} step over all four margins, {worst_dec:.3f} "
          "step over the margins to the thresholds that decide each corner's code.", ""]
    pl = placement(rows)
    sig4 = st.stdev([r["margin4_mv"] for r in mc])
    L += ["## Placement of the thresholds (reference string RA1..RA5)", "",
          "Rules (this script's docstring): TH1..TH3 centred between the corners beside them over -40/27/85 C; "
          f"TH4 as far above ss as fs allows with fs keeping {FS_MIN_MV:g} mV at each temperature; R4 = "
          f"{R4_TARGET * 1e3:.0f} mV at tt, 27 C (now {pl['r4_tt27'] * 1e3:.1f} mV). Segment R = {pl['a']:.1f} Ohm/um x L "
          f"+ {pl['b']:.0f} Ohm (res_high_po W=0.35, tt, 27 C).", "",
          "| threshold | between | fraction of TH4's resistance | worst margin below (mV) | worst margin above (mV) | gap (mV) |",
          "|---|---|---|---|---|---|"]
    for k, (lo, hi, mlo, mhi) in enumerate(pl["windows"]):
        L.append(f"| TH{k + 1} | {lo}/{hi} | {pl['fractions'][k]:.4f} | {mlo:+.1f} | {mhi:+.1f} | {mhi - mlo:.1f} |")
    L += ["", f"Proposed segment lengths (um): {', '.join(f'{x:g}' for x in pl['lengths'])}; committed in "
          f"cells/ladder.sch: {', '.join(f'{x:g}' for x in pl['committed'])}.", "",
          f"ss against TH4 at -40 C: nominal {nom['margin4_mv']:+.1f} mV with the committed string, samples' sigma "
          f"{sig4:.2f} mV: {abs(nom['margin4_mv']) / sig4:.1f} sigma. The gap between ss and fs at TH4 (worst "
          "temperatures) bounds it: ss gets the gap less fs's share.", ""]
    (HERE / "sensorsweep.md").write_text("\n".join(L) + "\n")
    print("proposed RA lengths:", pl["lengths"], "committed:", pl["committed"],
          "windows:", [(lo, hi, round(a, 1), round(b, 1)) for lo, hi, a, b in pl["windows"]])


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cr = [r for r in rows if r["kind"] == "corner"]
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    colors = dict(sf="tab:blue", ff="tab:cyan", tt="tab:green", ss="tab:orange", fs="tab:red")
    for c in ORDER:
        rr = [r for r in cr if r["corner"] == c]
        t = [r["temp"] for r in rr]
        ax.plot(t, [r["vs"] * 1e3 for r in rr], "o-", color=colors[c], label=f"VS {c}")
        for k in range(1, 5):
            ax.plot(t, [r[f"th{k}"] * 1e3 for r in rr], "--", color=colors[c], lw=0.8)
    ax.set_xlabel("temperature (C)"); ax.set_ylabel("mV")
    ax.set_title("VS (solid) and TH1..TH4 (dashed) per corner, schematic (sensorsweep.py)")
    ax.legend(fontsize=8); ax.grid(alpha=0.3)
    fig.tight_layout(); fig.savefig(HERE / "sensorsweep.png")
    try:  # a palette PNG keeps the committed plot small
        from PIL import Image
        Image.open(HERE / "sensorsweep.png").convert("RGB").quantize(64).save(HERE / "sensorsweep.png", optimize=True)
    except ImportError:
        pass


if __name__ == "__main__":
    main()
