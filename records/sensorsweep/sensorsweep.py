"""Sensor sweep: sensor + ladder + four comparators on the core's PG at the five corners (-40/27/85 C), at
process points mixed from the kit's corner deltas (benches/processpoint.py), at tt's supply ends, and 40
fixed-seed mismatch samples at ss. Writes sensorsweep.csv, sensorsweep.md and sensorsweep.png beside this
file, and model/code_table.csv from the calibration law.

Schematic netlists from build/cells (make netlists); the core as the analog top instances it (body on T2
from the ladder, as while sensing). One ngspice thread a run, at most two runs at once.

Margins are VS - THk at the comparator inputs; a step is the mean spacing (TH4 - TH1)/3 at that corner and
temperature. The four thresholds and R4 (the top that the followers copy onto T4) lie on one string fed by one
current copy, so THk = fk R4 with fk fixed by the string, and comparator k decides u > fk with u = VS / R4: u
is the sensor's reading of the process point.

The calibration law (architecture, "The calibration law") gives each point its optimum forward bias

    b* = B0 + AN dVthn + AP dVthp + AR dRs/Rs + CURV (sum of the point's fet weights)^2

with dVthn, dVthp (mV) and dRs/Rs from benches/processpoint.shifts. A part should latch the tap nearest b*,
so threshold k belongs at the boundary Bk = (T(k-1) + Tk)/2 between neighbouring taps. This script:
- measures the gradient of VS - TH2 along dVthn, dVthp and dRs/Rs at tt, 27 C (points n+, p+, r+, r-) and
  sets it beside the law's (AN, AP, AR);
- places threshold k at the reading u of its boundary Bk, interpolated between the two corners whose b*
  lie on either side (u of a corner: mean over -40/27/85 C); beyond the first or last corner on the line of
  the two end corners, held between F_MIN and F4_MAX (B4 lies above fs today); then keeps MARGIN_SIGMAS sigma of the ss mismatch samples between each threshold
  and the readings of the corners beside it at their start-up temperatures (the corner must latch its
  table code there), or the middle of the window where it is narrower; and proposes the reference string
  RA1..RA5 that puts the thresholds there, with R4 at R4_TARGET at tt, 27 C;
- fits u = alpha + beta b* over every corner and process point at -40, 27 and 85 C (least squares) and
  reports how far the points lie from one line: the part of b* that the sensor does not read;
- writes the code table: each corner's nearest tap to its b* from the law.
Rerun until the proposal equals what cells/ladder.sch holds.
"""
import csv
import math
import os
import re
import statistics as st
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "benches"))
from kitcorner import CORNERS, SPICEINIT, header  # noqa: E402
import processpoint as pp  # noqa: E402

CELLS = ROOT / "build" / "cells"
WELL = ROOT / "build" / "models" / "well_pw2dn.spice"
CORE_PORTS = "VDD VSS PG PX PT VBODY T0 T1 T2 T3 T4 SEL0 SEL1 SEL2 SEL3 SEL4"
WORK = Path(os.environ.get("SENSORSWEEP_WORK", ROOT / "build" / "sensorsweep"))
# A trial sensor netlist in place of build/cells/sensor.spice while sizing (the record is made without it).
SENSOR = Path(os.environ.get("SENSOR_NETLIST", CELLS / "sensor.spice"))
ORDER = ["sf", "ff", "tt", "ss", "fs"]
TEMPS = [-40, 27, 85]
SEEDS = range(1, 41)
R4_TARGET = 0.300    # V, R4 at tt, 27 C (the top of the taps, T4)
F4_MAX = 0.95        # highest TH4 / R4: RA5 keeps 5 % of the string
F_MIN = 0.05         # lowest TH1 / R4
MARGIN_SIGMAS = 4.0  # deciding margin of a corner at its start-up temperature, in sigmas of the ss samples
SIGMA_DEFAULT_MV = 3.7   # that sigma when the run has no mismatch samples (the last full run's)
TAPS_MV = [0.0, 89.4, 115.3, 135.3, 299.6]   # T0..T4 at tt, 27 C as this sweep simulates them (T2, T3: taps.py; T1 raised, cells/ladder.sch)
BOUNDS_MV = [(a + b) / 2 for a, b in zip(TAPS_MV[:-1], TAPS_MV[1:])]

# The calibration law as fitted by the process-point record on this design (records/processpoints/law.md,
# design new: least squares of b* over 33 points of the whole held circuit with the extracted core, calibrated
# at 1.8 V and 27 C, rms residual 1.6 mV): mV, mV/mV, mV/mV, mV per unit of dRs/Rs. It has no curvature term
# (CURV = 0); the corners at their own supply and temperature lie 3 to 14 mV under it there. On the landed
# design (the single PG unit) it was 126 + 1.62 dVthn + 0.209 dVthp + 89.3 dRs/Rs; the first estimate from the
# corners' optima alone was 130 + 1.5 dVthn + 0.9 dVthp + 160 dRs/Rs - 19 mV at a full corner.
LAW = dict(B0=123.0, AN=1.45, AP=0.138, AR=85.5, CURV=0.0)

# Each corner as a process point, with its resistor corner (kitcorner.CORNERS).
CORNER_POINTS = {
    "tt": {}, "ss": {"fet": {"ss": 1}, "res": {"high": 1}}, "ff": {"fet": {"ff": 1}, "res": {"low": 1}},
    "sf": {"fet": {"sf": 1}}, "fs": {"fet": {"fs": 1}},
}
# Process points at tt's supply (1.8 V): single directions for the gradient, the passives crossings, half
# corners and mixed corners.
POINTS = {
    "n+": {"nvth": {"fs": 1}},
    "p+": {"pvth": {"fs": 1}},
    "r+": {"res": {"high": 1}},
    "r-": {"res": {"low": 1}},
    "ss_rlow": {"fet": {"ss": 1}, "res": {"low": 1}},
    "ff_rhigh": {"fet": {"ff": 1}, "res": {"high": 1}},
    "ss_half": {"fet": {"ss": 0.5}},
    "ff_half": {"fet": {"ff": 0.5}},
    "sf_half": {"fet": {"sf": 0.5}},
    "fs_half": {"fet": {"fs": 0.5}},
    "fs_ss": {"fet": {"fs": 0.5, "ss": 0.5}},
    "sf_ff": {"fet": {"sf": 0.5, "ff": 0.5}},
    "fs_rhigh": {"fet": {"fs": 1}, "res": {"high": 1}},
    "sf_rlow": {"fet": {"sf": 1}, "res": {"low": 1}},
}
NAMES = ["vs", "th1", "th2", "th3", "th4", "t1", "t2", "t3", "t4", "r4", "out1", "out2", "out3", "out4",
         "isens_ua", "icomp_ua", "ilad_ua"]


def law(weights):
    """b* (mV) of a process point from the calibration law, and its shifts."""
    s = pp.shifts(pp.Point("law", weights))
    fet = sum(weights.get("fet", {}).values())
    b = (LAW["B0"] + LAW["AN"] * s["dvthn_mv"] + LAW["AP"] * s["dvthp_mv"] + LAW["AR"] * s["drs"]
         + LAW["CURV"] * fet ** 2)
    return b, s


def nearest_tap(b):
    return min(range(5), key=lambda k: abs(TAPS_MV[k] - b))


def core_text():
    core = CELLS / "core.spice"
    if not re.search(r"^\.subckt core " + re.escape(CORE_PORTS) + r"\s*$", core.read_text(), re.M):
        sys.exit(f"{core} holds no .subckt core with the ports {CORE_PORTS}: update this script's instance")
    if not WELL.is_file():
        sys.exit(f"missing {WELL}: run make models")
    return (f".include {core}\n.include {WELL}\n"
            "* the core's body taps come from the ladder; SEL2 high (the typical tap, as during sensing);\n"
            "* PX and PT end on the core's own pfet diodes; the p-well/DNW junction beside the core\n"
            "XCORE vdd 0 pg px pt vbody 0 t1 t2 t3 t4 0 0 vdd 0 0 core\n"
            "XDPW vbody vdd well_pw2dn area=3137.6 perim=224.06\n")


def deck(head, vdd, temps, en=1, title=""):
    inc = "".join(f".include {CELLS / c}.spice\n" for c in ("ladder", "comp")) + f".include {SENSOR}\n"
    lines = [f"* sensorsweep {title}", head, inc, core_text(),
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


def parse(log, tag):
    res, cur = {}, None
    for ln in log.splitlines():
        m = re.match(r"^TEMP (-?\d+)", ln)
        if m:
            cur = int(m.group(1)); res[cur] = {}
            continue
        m = re.match(r"^\s*(v\((\w+)\)|\w+)\s*=\s*(-?[\d.]+e[-+]\d+)", ln)
        if m and cur is not None:
            res[cur][m.group(2) or m.group(1)] = float(m.group(3))
    if not res:
        raise RuntimeError(f"{tag}: nothing parsed")
    for t, r in res.items():
        missing = [n for n in NAMES if n not in r]
        if missing:
            raise RuntimeError(f"{tag} at {t} C: no value for {missing}")
    return res


def run(tag, text, temps):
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
    res = parse(log, tag)
    if sorted(res) != sorted(temps):
        raise RuntimeError(f"{tag}: temperatures {sorted(res)} parsed, {sorted(temps)} run")
    return res


def code(r, vdd):
    return sum(r[f"out{k}"] > vdd / 2 for k in range(1, 5))


def jobs_all(mismatch=True):
    tt_head = header("tt")
    jobs = {}
    for c in ORDER:
        jobs[f"c_{c}"] = (deck(header(c), CORNERS[c][2], TEMPS, title=c), TEMPS)
        jobs[f"off_{c}"] = (deck(header(c), CORNERS[c][2], [CORNERS[c][3]], en=0, title=f"{c} EN low"),
                            [CORNERS[c][3]])
    for v in (1.5, 1.95):
        jobs[f"line_{v}"] = (deck(tt_head, v, TEMPS, title=f"tt {v} V"), TEMPS)
    for name, w in POINTS.items():
        head = pp.header(pp.Point(name.replace("+", "p").replace("-", "m"), w), tt_head, WORK / "points")
        jobs[f"p_{name}"] = (deck(head, 1.8, TEMPS, title=name), TEMPS)
    if mismatch:
        t = CORNERS["ss"][3]
        for s in SEEDS:
            jobs[f"mc_{s:02d}"] = (deck(header("ss", mismatch=True, seed=s), CORNERS["ss"][2], [t],
                                        title=f"ss seed {s}"), [t])
    return jobs


def row_of(kind, name, r, t, vdd, b=None):
    step = (r["th4"] - r["th1"]) / 3
    row = dict(kind=kind, name=name, temp=t, vdd=vdd, code=code(r, vdd), step_mv=round(step * 1e3, 2),
               u=round(r["vs"] / r["r4"], 5), bstar_mv="" if b is None else round(b, 1))
    for k in range(1, 5):
        m = r["vs"] - r[f"th{k}"]
        row[f"margin{k}_mv"] = round(m * 1e3, 2)
        row[f"margin{k}_steps"] = round(m / step, 3)
    row.update({n: round(r[n], 5) for n in ["vs", "th1", "th2", "th3", "th4", "t1", "t2", "t3", "t4", "r4"]})
    row.update(isens_ua=round(r["isens_ua"], 4), icomp_ua=round(r["icomp_ua"], 4), ilad_ua=round(r["ilad_ua"], 4))
    return row


def main():
    for c in ("ladder", "sensor", "comp", "core"):
        if not (CELLS / f"{c}.spice").is_file():
            sys.exit(f"missing {CELLS / c}.spice: run make netlists")
    mismatch = "--no-mismatch" not in sys.argv
    trial = "SENSOR_NETLIST" in os.environ
    if trial:
        print(f"trial sensor {SENSOR}: nothing written beside the record")
    jobs = jobs_all(mismatch)
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SENSORSWEEP_JOBS", 2))) as ex:
        out = dict(zip(jobs, ex.map(lambda kv: run(kv[0], *kv[1]), jobs.items())))
    rows = []
    for c in ORDER:
        b, _ = law(CORNER_POINTS[c])
        for t in TEMPS:
            rows.append(row_of("corner", c, out[f"c_{c}"][t], t, CORNERS[c][2], b))
    for name, w in POINTS.items():
        b, _ = law(w)
        for t in TEMPS:
            rows.append(row_of("point", name, out[f"p_{name}"][t], t, 1.8, b))
    for v in (1.5, 1.95):
        for t in TEMPS:
            rows.append(row_of("line", f"tt_{v}V", out[f"line_{v}"][t], t, v, law({})[0]))
    if mismatch:
        t = CORNERS["ss"][3]
        for s in SEEDS:
            rows.append(row_of("mismatch", f"ss_seed{s}", out[f"mc_{s:02d}"][t], t, CORNERS["ss"][2]))
    off = {c: out[f"off_{c}"][CORNERS[c][3]] for c in ORDER}
    pl = placement(rows)
    if trial:
        write_md(rows, off, pl, WORK / "trial.md")
        return
    fields = list(rows[0].keys())
    with open(HERE / "sensorsweep.csv", "w", newline="") as f:
        f.write("# run: records/sensorsweep/sensorsweep.py (make sensorsweep), schematic netlists, PG from the core\n")
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader(); w.writerows(rows)
    write_table(pl)
    write_md(rows, off, pl)
    plot(rows, pl)


def string_lengths():
    """Width and lengths (um) of the reference string's segments XRA1..XRA5, from the ladder's netlist."""
    text = (CELLS / "ladder.spice").read_text().replace("\n+", " ")
    segs = re.findall(r"^XRA(\d) \S+ \S+ \S+ sky130_fd_pr__res_high_po W=([0-9.]+) L=([0-9.]+)", text, re.M)
    if sorted(int(s[0]) for s in segs) != [1, 2, 3, 4, 5] or len({s[1] for s in segs}) != 1:
        sys.exit("build/cells/ladder.spice: the reference string is not five segments XRA1..XRA5 of one width")
    return float(segs[0][1]), [float(s[2]) for s in sorted(segs, key=lambda s: int(s[0]))]


def fit_line(xs, ys):
    """Least-squares y = a + b x."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        sys.exit("placement: every point has the same b*")
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def gradient(rows):
    """d(VS - TH2)/d(dVthn, dVthp, dRs/Rs) at tt, 27 C, from the single-direction points."""
    get = {(r["name"], r["temp"]): r for r in rows}
    base = get["tt", 27]["margin2_mv"]
    s = {n: pp.shifts(pp.Point("g", POINTS[n])) for n in ("n+", "p+", "r+", "r-")}
    gn = (get["n+", 27]["margin2_mv"] - base) / s["n+"]["dvthn_mv"]
    gp = (get["p+", 27]["margin2_mv"] - base) / s["p+"]["dvthp_mv"]
    gr = ((get["r+", 27]["margin2_mv"] - get["r-", 27]["margin2_mv"])
          / (s["r+"]["drs"] - s["r-"]["drs"]))
    return gn, gp, gr


def placement(rows):
    """Fit u against the law's b*, the thresholds at the boundaries, the string that puts them there."""
    pts = [r for r in rows if r["kind"] in ("corner", "point")]
    alpha, beta = fit_line([r["bstar_mv"] for r in pts], [r["u"] for r in pts])
    resid = [r["u"] - (alpha + beta * r["bstar_mv"]) for r in pts]
    # thresholds: the reading u at each boundary, interpolated between the corners' readings (mean over
    # -40/27/85 C) in the order of their b*; beyond the last corner TH4 is held at F4_MAX of R4
    cu = sorted((law(CORNER_POINTS[c])[0], st.mean(r["u"] for r in pts if r["kind"] == "corner" and r["name"] == c))
                for c in ORDER)
    fr = []
    for bk in BOUNDS_MV:
        # the segment of corners around the boundary; beyond the first or last corner, the end segment's line
        seg = next((i for i in range(len(cu) - 1) if cu[i][0] <= bk <= cu[i + 1][0]),
                   0 if bk < cu[0][0] else len(cu) - 2)
        (b0, u0), (b1, u1) = cu[seg], cu[seg + 1]
        fr.append(min(F4_MAX, max(F_MIN, u0 + (u1 - u0) * (bk - b0) / (b1 - b0))))
    # each corner must latch its table code at its own start-up temperature (row code_table): threshold k
    # keeps MARGIN_SIGMAS sigma of its own margin's ss samples (VS - THk) from the readings of the corners beside
    # it there; where the window between those corners is narrower than twice that, the threshold goes to its middle
    table = {c: nearest_tap(law(CORNER_POINTS[c])[0]) for c in ORDER}
    mc = [r for r in rows if r["kind"] == "mismatch"]
    sigmas = {k: st.stdev([r[f"margin{k}_mv"] for r in mc]) if mc else SIGMA_DEFAULT_MV for k in range(1, 5)}
    own = {c: next(r for r in pts if r["kind"] == "corner" and r["name"] == c and r["temp"] == CORNERS[c][3])
           for c in ORDER}
    r4 = {c: own[c]["r4"] for c in ORDER}
    clamps = []
    for k in range(1, 5):
        need = MARGIN_SIGMAS * sigmas[k] * 1e-3
        below = [own[c]["u"] + need / r4[c] for c in ORDER if table[c] < k]
        above = [own[c]["u"] - need / r4[c] for c in ORDER if table[c] >= k]
        lo, hi = max(below, default=0.0), min(above, default=F4_MAX)
        f = fr[k - 1]
        if lo > hi:
            f, how = (lo + hi) / 2, "middle of a window narrower than the margin"
        elif f < lo:
            f, how = lo, "raised to keep the corner below its margin"
        elif f > hi:
            f, how = hi, "lowered to keep the corner above its margin"
        else:
            how = "at its boundary"
        clamps.append((fr[k - 1], f, how))
        fr[k - 1] = min(f, F4_MAX)
    width, committed = string_lengths()
    sys.path.insert(0, str(ROOT / "records" / "tapsweep"))
    from tapsweep import segment_model  # noqa: E402
    a, b = segment_model(width)
    total = a * sum(committed) + 5 * b
    get = {(r["name"], r["temp"]): r for r in rows if r["kind"] == "corner"}
    # u = VS / R4 = VS / (I x total): threshold k at u_k needs I x R(VSS..THk) = u_k x I x total, whatever R4 becomes
    total_new = total * R4_TARGET / get["tt", 27]["r4"]
    cum = [(f * total - (k + 1) * b) / a for k, f in enumerate(fr)]
    lens = [cum[0]] + [cum[k] - cum[k - 1] for k in range(1, 4)]
    lens.append((total_new - 5 * b) / a - cum[3])
    if min(lens) <= 0:
        sys.exit(f"placement: a segment of {min(lens):.2f} um")
    return dict(clamps=clamps, sigmas=sigmas, alpha=alpha, beta=beta, resid=resid, fractions=fr, lengths=[round(x, 1) for x in lens],
                committed=committed, a=a, b=b, r4_tt27=get["tt", 27]["r4"], table=table,
                grad=gradient(rows))


def write_table(pl):
    if pl["table"]["tt"] != 2:
        sys.exit(f"the law gives tt code {pl['table']['tt']}: the typical reset code is 2")
    text = "process,code\n" + "".join(f"{c},{pl['table'][c]}\n" for c in ("tt", "ss", "ff", "sf", "fs"))
    (ROOT / "model" / "code_table.csv").write_text(text)


def write_md(rows, off, pl, path=HERE / "sensorsweep.md"):
    get = {(r["name"], r["temp"]): r for r in rows}
    mc = [r for r in rows if r["kind"] == "mismatch"]
    L = ["# Sensor sweep (schematic)", "",
         "Run: `make sensorsweep` (records/sensorsweep/sensorsweep.py) on the schematic netlists of core, ladder,",
         "sensor and comp (build/cells), kit models from records/kitcorner.py's header; process points from",
         "benches/processpoint.py (tt's header, its fet and res parameters mixed from the corner deltas, 1.8 V).",
         "Corners at their own supply (tt 1.8, ss 1.5, ff 1.95, sf 1.5, fs 1.95 V; ss/ff with res/cap high/low),",
         "operating points at -40, 27 and 85 C, the core's body on T2. Margin = VS - THk; one step = (TH4 - TH1)/3",
         "at that point and temperature; u = VS/R4, the reading that each comparator compares with its fraction fk = THk/R4.",
         f"b* is the calibration law's optimum: {LAW['B0']:g} mV + {LAW['AN']:g} dVthn + {LAW['AP']:g} dVthp + "
         f"{LAW['AR']:g} mV x dRs/Rs {LAW['CURV']:+g} mV x (sum of fet weights)^2, the law fitted by the process-point",
         "record (whole held circuit, extracted core, 1.8 V, 27 C); nearest tap: the code the part should latch.",
         "", "## Corners: margins VS - THk, mV (steps)", "",
         "| corner | T (C) | b* (mV) | law code | code | VS mV | u | TH1 | TH2 | TH3 | TH4 |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in ORDER:
        for t in TEMPS:
            r = get[c, t]
            cells = [f"{r[f'margin{k}_mv']:+.1f} ({r[f'margin{k}_steps']:+.2f})" for k in range(1, 5)]
            L.append(f"| {c} | {t} | {r['bstar_mv']:.1f} | {nearest_tap(r['bstar_mv'])} | {r['code']} | "
                     f"{r['vs'] * 1e3:.1f} | {r['u']:.4f} | " + " | ".join(cells) + " |")
    gn, gp, gr = pl["grad"]
    cosang = ((gn * LAW["AN"] + gp * LAW["AP"] + gr / 100 * LAW["AR"] / 100)
              / math.sqrt(gn ** 2 + gp ** 2 + (gr / 100) ** 2)
              / math.sqrt(LAW["AN"] ** 2 + LAW["AP"] ** 2 + (LAW["AR"] / 100) ** 2))
    L += ["", "## Gradient of the margin against the law's (tt, 27 C, points n+, p+, r+, r-)", "",
          "| | dVthn (mV/mV) | dVthp (mV/mV) | dRs/Rs (mV per unit) | ratio p/n | ratio r/n (mV) |",
          "|---|---|---|---|---|---|",
          f"| VS - TH2 | {gn:+.3f} | {gp:+.3f} | {gr:+.1f} | {gp / gn:+.3f} | {gr / gn:+.1f} |",
          f"| law, b* | {LAW['AN']:+.3f} | {LAW['AP']:+.3f} | {LAW['AR']:+.1f} | {LAW['AP'] / LAW['AN']:+.3f} | "
          f"{LAW['AR'] / LAW['AN']:+.1f} |", "",
          f"Cosine of the angle between the two (dRs/Rs taken in units of 0.01): {cosang:.3f}.", ""]
    L += ["## Process points (1.8 V): reading, law and code", "",
          "| point | b* (mV) | law code | code -40/27/85 C | VS mV at 27 C | u at 27 C |", "|---|---|---|---|---|---|"]
    wrong = 0
    for name in POINTS:
        r = get[name, 27]
        codes = [get[name, t]["code"] for t in TEMPS]
        lc = nearest_tap(r["bstar_mv"])
        wrong += sum(1 for x in codes if x != lc)
        L.append(f"| {name} | {r['bstar_mv']:.1f} | {lc} | {'/'.join(map(str, codes))} | {r['vs'] * 1e3:.1f} | "
                 f"{r['u']:.4f} |")
    L += ["", f"Codes off the law's nearest tap at the points: {wrong} of {3 * len(POINTS)} (point x temperature).", ""]
    L += ["## Temperature: each margin's movement from -40 to 85 C (F2: under a quarter step)", "",
          "| corner | TH1 | TH2 | TH3 | TH4 | worst, steps | deciding thresholds, steps |",
          "|---|---|---|---|---|---|---|"]
    worst_all = worst_dec = 0
    for c in ORDER:
        mv = [max(get[c, t][f"margin{k}_mv"] for t in TEMPS) - min(get[c, t][f"margin{k}_mv"] for t in TEMPS)
              for k in range(1, 5)]
        i = pl["table"][c]
        w = max(mv) / get[c, 27]["step_mv"]
        dec = max(mv[k - 1] for k in (i, i + 1) if 1 <= k <= 4) / get[c, 27]["step_mv"]
        worst_all, worst_dec = max(worst_all, w), max(worst_dec, dec)
        L.append(f"| {c} | " + " | ".join(f"{x:.1f} mV" for x in mv) + f" | {w:.3f} | {dec:.3f} |")
    L += ["", f"Worst: {worst_all:.3f} step over all four margins, {worst_dec:.3f} step over the two thresholds beside "
          "each corner's table code.", ""]
    L += ["## Line: tt at 1.5 and 1.95 V against 1.8 V", "",
          "| T (C) | codes 1.5/1.8/1.95 V | largest margin change, mV |", "|---|---|---|"]
    for t in TEMPS:
        rs = [get["tt_1.5V", t], get["tt", t], get["tt_1.95V", t]]
        dm = max(abs(rs[i][f"margin{k}_mv"] - rs[1][f"margin{k}_mv"]) for i in (0, 2) for k in range(1, 5))
        L.append(f"| {t} | {'/'.join(str(r['code']) for r in rs)} | {dm:.2f} |")
    L += ["", "## Input range: highest VS and TH4 (mV) at each corner over temperature", "",
          "| corner | VS max | TH4 max | VS min |", "|---|---|---|---|"]
    for c in ORDER:
        L.append(f"| {c} | {max(get[c, t]['vs'] for t in TEMPS) * 1e3:.1f} | "
                 f"{max(get[c, t]['th4'] for t in TEMPS) * 1e3:.1f} | {min(get[c, t]['vs'] for t in TEMPS) * 1e3:.1f} |")
    sig = {}
    if mc:
        L += ["", "## Mismatch at ss (1.5 V, -40 C), 40 fixed seeds (header mismatch=True, seed=1..40)", ""]
        cs = [r["code"] for r in mc]
        L.append("Codes: " + " ".join(str(x) for x in cs))
        tc = pl["table"]["ss"]
        L.append(f"Samples off the table's code {tc}: {sum(1 for x in cs if x != tc)} of 40; more than one step off: "
                 f"{sum(1 for x in cs if abs(x - tc) > 1)} of 40.")
        nom = get["ss", -40]
        for k in range(1, 5):
            ms = [r[f"margin{k}_mv"] for r in mc]
            sig[k] = st.stdev(ms)
            L.append(f"- margin{k}: nominal {nom[f'margin{k}_mv']:+.1f} mV, samples mean {st.mean(ms):+.1f}, "
                     f"sigma {sig[k]:.2f} mV ({sig[k] / nom['step_mv']:.3f} step)")
        L += ["", "Deciding margins in sigmas of these samples (each corner at its start-up temperature, against the two "
              "thresholds beside its table code):", "",
              "| corner | table code | margin below (mV, sigma) | margin above (mV, sigma) |", "|---|---|---|---|"]
        for c in ORDER:
            r = get[c, CORNERS[c][3]]
            i = pl["table"][c]
            lo = f"{r[f'margin{i}_mv']:+.1f}, {abs(r[f'margin{i}_mv']) / sig[i]:.1f}" if i >= 1 else "-"
            hi = (f"{r[f'margin{i + 1}_mv']:+.1f}, {abs(r[f'margin{i + 1}_mv']) / sig[i + 1]:.1f}"
                  if i <= 3 else "-")
            L.append(f"| {c} | {i} | {lo} | {hi} |")
    L += ["", "## Currents (the same runs)", "",
          "| corner | sensor uA (EN high, 27 C) | comp uA each | ladder uA | sensor nA (EN low) | comp nA each (EN low) |",
          "|---|---|---|---|---|---|"]
    for c in ORDER:
        r = get[c, 27]
        L.append(f"| {c} | {r['isens_ua']:.3f} | {r['icomp_ua']:.3f} | {r['ilad_ua']:.3f} | "
                 f"{off[c]['isens_ua'] * 1e3:.3f} | {off[c]['icomp_ua'] * 1e3:.3f} |")
    L += ["", "## Placement of the thresholds (reference string RA1..RA5) and the code table", "",
          f"Fit over the corners and points at -40/27/85 C: u = {pl['alpha']:.5f} + {pl['beta'] * 1e3:.5f}e-3 x b* (mV); "
          f"residual sigma {st.pstdev(pl['resid']):.4f} (in b*: {st.pstdev(pl['resid']) / pl['beta']:.1f} mV), "
          f"largest {max(abs(x) for x in pl['resid']) / pl['beta']:.1f} mV of b*.", "",
          "Thresholds at the boundaries, interpolated between the corners' readings (beyond the end corners on their "
          f"line, held between {F_MIN:g} and {F4_MAX:g} of R4).", "",
          f"Then each threshold k keeps {MARGIN_SIGMAS:g} sigma of its own margin VS - THk in the ss samples ("
          + ", ".join(f"{pl['sigmas'][k]:.2f}" for k in range(1, 5)) + " mV for TH1..TH4) "
          "from the readings of the corners beside it, at their start-up temperatures, where the window between them allows:", "",
          "| threshold | boundary b* (mV) | taps | at the boundary, fk | placed, fk of R4 | how |", "|---|---|---|---|---|---|"]
    for k in range(4):
        f0, f, how = pl["clamps"][k]
        L.append(f"| TH{k + 1} | {BOUNDS_MV[k]:.2f} | T{k}/T{k + 1} | {f0:.4f} | {pl['fractions'][k]:.4f} | {how} |")
    L += ["", f"Proposed segment lengths (um): {', '.join(f'{x:g}' for x in pl['lengths'])}; committed in "
          f"cells/ladder.sch: {', '.join(f'{x:g}' for x in pl['committed'])} (R4 at tt, 27 C now "
          f"{pl['r4_tt27'] * 1e3:.1f} mV, target {R4_TARGET * 1e3:.0f}).", "",
          "Code table from the law (model/code_table.csv, written by this script): "
          + ", ".join(f"{c} {pl['table'][c]}" for c in ("tt", "ss", "ff", "sf", "fs")) + ".", ""]
    L += ["## Departures from the specification's sensor (for the datasheet)", "",
          "The specification names a subthreshold threshold sensor on nfet_01v8_lvt / nfet_01v8, four comparators and "
          "thresholds from the res_high_po ladder carrying PG copies; all of that stays. Departures in cells/sensor.sch and "
          "cells/ladder.sch:", "",
          "- VS = I Rs + VGS(MD1) + VGS(MD2) - V(MPF || Q1): a pfet_01v8 diode MPF (W=36 L=0.5, body on its source) "
          "beside the npn diode Q1 (collector and base on A) shares the drop from A to VS, so VS follows the pfet "
          "threshold by the pfet's share of the conductance, with the law's sign and about its weight (gradient table);",
          "- the stack carries 1 of 1.25 PG copies (MP1 W=20 L=16, MP2 W=5 L=16), MPF the quarter (its sink MNE a quarter "
          "copy of MD1), so the sink's mismatch moves I Rs a quarter as much;",
          "- the lvt diodes are W=70 L=1.4 (their CTAT against the shared drop's splits sf's fall of u over temperature and fs's rise) "
          "and Rs is 0.47 MOhm (L=470, the level of u);",
          "- no term follows the res_high_po sheet with the right sign: the margin moves against the law's direction "
          "along dRs/Rs (gradient table above);",
          "- the thresholds are no longer centred between the corners' VS: each sits at the sensor's reading of the "
          "boundary between two taps' optima, or 4 sigma clear of the corners beside it (placement table); TH4 at "
          "0.95 of R4, beyond every corner (by the law no corner's nearest tap is T4);",
          "- T2 and T3 (about 115 and 135 mV at 27 C) are chosen by taps.py against the measured law and the "
          "sensor's own reading error, not on the corners' optima; T1 (about 89 mV) sits above taps.py's 84 mV, "
          "where the whole circuit's process points read as code 1 hold their drift within 25 ppm/C "
          "(records/processpoints);",
          "- the code table follows from the law's nearest tap at each corner, not from the corners' order: "
          + ", ".join(f"{c} {pl['table'][c]}" for c in ("tt", "ss", "ff", "sf", "fs")) + ".", ""]
    path.write_text("\n".join(L) + "\n")
    print("proposed RA lengths:", pl["lengths"], "committed:", pl["committed"], "table:", pl["table"],
          "gradient:", [round(x, 3) for x in pl["grad"]])


def plot(rows, pl):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    marks = {-40: "v", 27: "o", 85: "^"}
    for kind, color in (("corner", "tab:red"), ("point", "tab:blue")):
        for t in TEMPS:
            rr = [r for r in rows if r["kind"] == kind and r["temp"] == t]
            ax.plot([r["bstar_mv"] for r in rr], [r["u"] for r in rr], marks[t], color=color, ls="none",
                    label=f"{kind}s, {t} C")
    xs = [0, 300]
    ax.plot(xs, [pl["alpha"] + pl["beta"] * x for x in xs], "k-", lw=0.8, label="fit")
    for k, bk in enumerate(BOUNDS_MV):
        ax.axvline(bk, color="0.6", lw=0.6, ls="--")  # boundary between two taps
        ax.axhline(pl["fractions"][k], color="0.6", lw=0.6, ls=":")
    ax.set_xlabel("b* from the calibration law (mV)"); ax.set_ylabel("u = VS / R4")
    ax.set_title("Sensor reading u against the law's b* (schematic, sensorsweep.py)", fontsize=10)
    ax.set_xlim(0, 250)
    ax.legend(fontsize=7); ax.grid(alpha=0.3)
    fig.tight_layout(); fig.savefig(HERE / "sensorsweep.png")
    try:  # a palette PNG keeps the committed plot small
        from PIL import Image
        Image.open(HERE / "sensorsweep.png").convert("RGB").quantize(64).save(HERE / "sensorsweep.png", optimize=True)
    except ImportError:
        pass


if __name__ == "__main__":
    main()
