"""Tap sweep: drift of the core's output against the forward bias of its body, at the five corners.

The core alone (build/cells/core.spice, netlisted from cells/core.sch by `make`) has its body fed
through its own switch T2 (SEL2 high, the other SEL low, driven from VDD/VSS) from a bench source
behind 20 kOhm, like a ladder tap; the other taps sit at 0 V. For each corner (records/kitcorner.py
gives its models and supply) and each forward bias 0 to 300 mV in 25 mV steps, ngspice sweeps the
temperature -40 to 85 C in 5 C steps (.dc) and records the current of one PG unit (pfet_01v8 W=10
L=2, source at VDD) into 0.9 V, and the current that the bench source delivers to the body; a
second .dc point gives the current at 27 C. model/drift.py's box method turns each sweep into
ppm/C. From the table the script places T1..T3 (T0 = 0 V and T4 = 300 mV are fixed) and picks the
code of each corner, then writes:

    records/tapsweep/tapsweep.csv   corner, fbb_mv, tc_ppm, i27_ua, ibody85_na
    records/tapsweep/tapsweep.md    how it was run, best bias per corner, taps and codes, junctions
    records/tapsweep/tapsweep.png   drift against forward bias, one curve a corner
    model/code_table.csv            process,code for tt, ss, ff, sf, fs

One ngspice run per corner (a .control loop over the biases), one thread a run, two runs at a time.
Any failed run, missing file or unparsed line stops the script with a message and exit status 1.
"""
import csv
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "model"))
from kitcorner import CORNERS, header  # noqa: E402
from drift import box_drift_ppm  # noqa: E402

NETLIST = ROOT / "build" / "cells" / "core.spice"
WORK = ROOT / "build" / "tapsweep"
OUTDIR = ROOT / "records" / "tapsweep"
CODE_TABLE = ROOT / "model" / "code_table.csv"

FBB_MV = list(range(0, 301, 25))
R_SOURCE = 20e3             # ohm, bench source resistance (a ladder tap's order of magnitude)
VOUT = 0.9                  # V, the node the output drives
T_SWEEP = (-40, 85, 5)      # C
ORDER = ["sf", "ff", "tt", "ss", "fs"]          # expected codes 0..4 (nfet threshold order)
EXPECTED = {c: k for k, c in enumerate(ORDER)}
AIM_OWN, AIM_NEIGHBOUR = 150.0, 250.0           # ppm/C
T0_MV, T4_MV = 0, 300
BAD_LOG = [r"\berror\b", r"Transient op", r"could not find a valid modelname", r"singular matrix",
           r"timestep too small", r"no such vector", r"simulation\(s\) aborted"]


class SweepError(RuntimeError):
    pass


def deck(corner):
    vdd = CORNERS[corner][2]
    loop = "\n".join(
        f"alter vfbb dc = {mv / 1000:.3f}\n"
        f"dc temp {T_SWEEP[0]} {T_SWEEP[1]} {T_SWEEP[2]}\n"
        f"wrdata sweep_{mv:03d}.txt i(vout) i(vfbb)\n"
        f"dc temp 27 27 1\n"
        f"wrdata t27_{mv:03d}.txt i(vout)\n"
        for mv in FBB_MV)
    sel = {k: ("VDD" if k == 2 else "0") for k in range(5)}
    return f"""* tap sweep, corner {corner}: core body fed through T2 from a source behind {R_SOURCE:.0f} ohm
{header(corner)}
.include {NETLIST}
VDD VDD 0 {vdd}
XC VDD 0 PG VBODY 0 0 T2 0 0 {sel[0]} {sel[1]} {sel[2]} {sel[3]} {sel[4]} core
* bench source for the body, through a tap-like resistance
VFBB FB 0 0
RSRC FB T2 {R_SOURCE:.0f}
* one PG unit into the output node
XU OUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT OUT 0 {VOUT}
.nodeset v(PG)={vdd - 1.1:.2f} v(XC.C)=1.1 v(XC.A)=0.45 v(XC.MID)=0.5 v(XC.X)=0
.options gmin=1e-15
.control
set num_threads=1
set wr_singlescale
option numdgt=9
{loop}
quit
.endc
.end
"""


def check_log(text, where):
    for pat in BAD_LOG:
        m = re.search(pat, text, re.IGNORECASE)
        if m:
            line = text[max(0, m.start() - 200): m.end() + 200]
            raise SweepError(f"{where}: ngspice log matches '{pat}':\n{line}")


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


def run_corner(corner):
    d = WORK / corner
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("*.txt"):
        f.unlink()
    (d / ".spiceinit").write_text("set num_threads=1\n")
    (d / "deck.sp").write_text(deck(corner))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (d / "ngspice.log").write_text(log)
    if r.returncode != 0:
        raise SweepError(f"{corner}: ngspice exit status {r.returncode}; log in {d / 'ngspice.log'}")
    check_log(log, f"{corner} ({d / 'ngspice.log'})")
    out = []
    for mv in FBB_MV:
        rows = read_cols(d / f"sweep_{mv:03d}.txt", 3)
        temps = [r[0] for r in rows]
        iout = [r[1] for r in rows]
        ifbb = [r[2] for r in rows]
        expect = list(range(T_SWEEP[0], T_SWEEP[1] + 1, T_SWEEP[2]))
        if [round(t) for t in temps] != expect:
            raise SweepError(f"{corner} {mv} mV: temperatures {temps} are not {expect}")
        if min(iout) < 0.3e-6:
            raise SweepError(f"{corner} {mv} mV: PG unit current {min(iout):.3e} A: the core did not start")
        t27 = read_cols(d / f"t27_{mv:03d}.txt", 2)
        if len(t27) != 1 or abs(t27[0][0] - 27) > 1e-6:
            raise SweepError(f"{corner} {mv} mV: no single 27 C point in t27 output")
        out.append({
            "corner": corner,
            "fbb_mv": mv,
            "tc_ppm": box_drift_ppm(temps, iout),
            "i27_ua": t27[0][1] * 1e6,
            # current delivered by the bench source into the body net: -i(vfbb)
            "ibody85_na": -ifbb[temps.index(85.0) if 85.0 in temps else -1] * 1e9,
            "temps": temps,
            "iout": iout,
        })
    return out


def place_taps(table):
    """Search T1<T2<T3 on the 25 mV grid and a code for each corner (tt keeps code 2).

    Cost: largest drift at a corner's own code, plus a fifth of the largest drift at a neighbouring
    code, plus 20 ppm/C for each corner whose code differs from the expected table (sensor order).
    """
    tc = {(r["corner"], r["fbb_mv"]): r["tc_ppm"] for r in table}
    inner = [mv for mv in FBB_MV if T0_MV < mv < T4_MV]
    best = None
    for t1, t2, t3 in itertools.combinations(inner, 3):
        taps = [T0_MV, t1, t2, t3, T4_MV]
        others = [c for c in ORDER if c != "tt"]
        for perm in itertools.permutations([0, 1, 3, 4]):
            code = dict(zip(others, perm))
            code["tt"] = 2
            own = {c: tc[(c, taps[code[c]])] for c in ORDER}
            neigh = {c: max(tc[(c, taps[k])] for k in (code[c] - 1, code[c] + 1) if 0 <= k <= 4)
                     for c in ORDER}
            ndiff = sum(code[c] != EXPECTED[c] for c in ORDER)
            cost = max(own.values()) + 0.2 * max(neigh.values()) + 20 * ndiff
            if best is None or cost < best[0]:
                best = (cost, taps, dict(code), own, neigh)
    return best


def evaluate(table, taps, code):
    tc = {(r["corner"], r["fbb_mv"]): r["tc_ppm"] for r in table}
    res = {}
    for c in ORDER:
        k = code[c]
        res[c] = {j: tc[(c, taps[j])] for j in (k - 1, k, k + 1) if 0 <= j <= 4}
    return res


def plot(table, taps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for c in ORDER:
        rows = [r for r in table if r["corner"] == c]
        ax.plot([r["fbb_mv"] for r in rows], [r["tc_ppm"] for r in rows], marker="o", ms=3, label=c)
    for k, t in enumerate(taps):
        ax.axvline(t, color="grey", lw=0.6, ls=":")
        ax.text(t, ax.get_ylim()[1] * 0.97, f"T{k}", ha="center", va="top", fontsize=8, color="grey")
    ax.axhline(AIM_OWN, color="green", lw=0.8, ls="--", label="150 ppm/C (own code aim)")
    ax.axhline(AIM_NEIGHBOUR, color="red", lw=0.8, ls="--", label="250 ppm/C (row)")
    ax.set_xlabel("forward body bias at the bench source (mV), fed through T2 and 20 kOhm")
    ax.set_ylabel("box drift -40..85 C (ppm/C)")
    ax.set_title("core tap sweep, schematic (records/tapsweep/tapsweep.py)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def junction_summary():
    """Junction areas in the well, read back from the netlist (um2 and um, from W and nf)."""
    text = NETLIST.read_text().replace("\n+", " ")
    rows = []
    for line in text.splitlines():
        m = re.match(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+VBODY\s+sky130_fd_pr__nfet_01v8\s+(.*)$", line)
        if m:
            p = dict(re.findall(r"\b(L|W|nf)=([0-9.]+)", m.group(5)))
            W, nf = float(p["W"]), int(float(p["nf"]))
            ad = int((nf + 1) / 2) * W / nf * 0.29
            as_ = int((nf + 2) / 2) * W / nf * 0.29
            rows.append((m.group(1), m.group(2), m.group(4), W, float(p["L"]), ad, as_))
        d = re.match(r"^(X\S+)\s+VBODY\s+(\S+)\s+sky130_fd_pr__diode_pw2nd_05v5\s.*?area=(\S+)\s+perim=(\S+)", line)
        if d:
            rows.append((d.group(1), "VBODY", d.group(2), None, None, float(d.group(3)), float(d.group(4))))
    if not rows:
        raise SweepError(f"no devices on VBODY found in {NETLIST}")
    return rows


def main():
    if not NETLIST.is_file():
        raise SweepError(f"missing {NETLIST}: run `make build/cells/core.spice` first")
    if not re.search(r"^\.subckt core VDD VSS PG VBODY T0 T1 T2 T3 T4 SEL0 SEL1 SEL2 SEL3 SEL4\s*$",
                     NETLIST.read_text(), re.M):
        raise SweepError(f"{NETLIST} holds no .subckt core with the expected ports")
    WORK.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as ex:
        results = list(ex.map(run_corner, ORDER))
    table = [r for rows in results for r in rows]

    with open(OUTDIR / "tapsweep.csv", "w", newline="") as f:
        f.write("# made by records/tapsweep/tapsweep.py from the schematic (build/cells/core.spice), "
                "ngspice, corners from records/kitcorner.py\n")
        w = csv.writer(f)
        w.writerow(["corner", "fbb_mv", "tc_ppm", "i27_ua", "ibody85_na"])
        for r in table:
            w.writerow([r["corner"], r["fbb_mv"], f"{r['tc_ppm']:.1f}", f"{r['i27_ua']:.4f}",
                        f"{r['ibody85_na']:.3f}"])

    cost, taps, code, own, neigh = place_taps(table)
    ev = evaluate(table, taps, code)
    exp_ev = evaluate(table, taps, EXPECTED)
    best_bias = {}
    for c in ORDER:
        rows = [r for r in table if r["corner"] == c]
        b = min(rows, key=lambda r: r["tc_ppm"])
        best_bias[c] = (b["fbb_mv"], b["tc_ppm"])

    with open(CODE_TABLE, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["process", "code"])
        for c in ["tt", "ss", "ff", "sf", "fs"]:
            w.writerow([c, code[c]])

    plot(table, taps, OUTDIR / "tapsweep.png")

    sweep_order = sorted(ORDER, key=lambda c: (best_bias[c][0], EXPECTED[c]))
    L = []
    L.append("# Tap sweep of the core (schematic)\n")
    L.append("Made by `records/tapsweep/tapsweep.py` (`make tapsweep`) from the schematic: "
             "`build/cells/core.spice`, netlisted from `cells/core.sch`; ngspice, one thread a run, "
             "models and supplies of each corner from `records/kitcorner.py` (tt 1.8 V, ss 1.5 V res/cap "
             "high, ff 1.95 V res/cap low, sf 1.5 V, fs 1.95 V).\n")
    L.append("## How it was run\n")
    L.append(f"- The core alone, SEL2 tied to VDD and SEL0, SEL1, SEL3, SEL4 to VSS; its body is fed through "
             f"its own switch T2 from a bench source behind {R_SOURCE / 1e3:.0f} kOhm; T0, T1, T3, T4 at 0 V.")
    L.append("- Forward bias 0 to 300 mV at the bench source in 25 mV steps; for each, a `.dc temp -40 85 5` "
             "sweep and a `.dc temp 27 27 1` point.")
    L.append("- Drift: box method (`model/drift.py`, box_drift_ppm) of the current of one PG unit "
             "(pfet_01v8 W=10 L=2, source and bulk at VDD, gate PG) into 0.9 V.")
    L.append("- ibody85_na: current that the bench source delivers to the body net at 85 C (forward "
             "junctions in the well, the p-well/DNW diode, switch leakage).\n")
    L.append("## Best bias per corner\n")
    L.append("| corner | best fbb (mV) | drift there (ppm/C) | drift at 0 mV | drift at 300 mV | i27 at best (uA) | body current at 85 C, 300 mV (nA) |")
    L.append("|---|---|---|---|---|---|---|")
    for c in ORDER:
        rows = {r["fbb_mv"]: r for r in table if r["corner"] == c}
        b = best_bias[c][0]
        L.append(f"| {c} | {b} | {best_bias[c][1]:.0f} | {rows[0]['tc_ppm']:.0f} | {rows[300]['tc_ppm']:.0f} | "
                 f"{rows[b]['i27_ua']:.3f} | {rows[300]['ibody85_na']:.2f} |")
    L.append("")
    L.append(f"Ordered by the bias they want (ties in the expected order): {', '.join(sweep_order)}. "
             f"Expected (nfet threshold order, the sensor's): {', '.join(ORDER)}.\n")
    L.append("## Taps and codes\n")
    L.append(f"Tap voltages: T0 = {taps[0]} mV, **T1 = {taps[1]} mV, T2 = {taps[2]} mV, T3 = {taps[3]} mV**, "
             f"T4 = {taps[4]} mV.\n")
    L.append("Chosen by an exhaustive search over T1 < T2 < T3 on the 25 mV grid and the codes of ss, ff, sf, "
             "fs (tt keeps code 2), minimising the largest drift at a corner's own code plus a fifth of the "
             "largest drift at a neighbouring code, plus 20 ppm/C for each corner whose code leaves the "
             "expected table (the sensor orders corners by nfet threshold).\n")
    L.append("| corner | code | expected | drift code-1 | drift own code | drift code+1 | own <= 150 | neighbours <= 250 |")
    L.append("|---|---|---|---|---|---|---|---|")
    for c in ORDER:
        k = code[c]
        e = ev[c]
        fmt = lambda j: f"{e[j]:.0f}" if j in e else "-"
        nb = [e[j] for j in (k - 1, k + 1) if j in e]
        L.append(f"| {c} | {k} | {EXPECTED[c]} | {fmt(k - 1)} | {fmt(k)} | {fmt(k + 1)} | "
                 f"{'yes' if e[k] <= AIM_OWN else 'NO'} | {'yes' if max(nb) <= AIM_NEIGHBOUR else 'NO'} |")
    L.append("")
    if any(code[c] != EXPECTED[c] for c in ORDER):
        L.append("The sweep orders the corners otherwise than expected. With the expected table and the "
                 "same taps the figures would be:\n")
        L.append("| corner | expected code | drift code-1 | drift own code | drift code+1 |")
        L.append("|---|---|---|---|---|")
        for c in ORDER:
            k = EXPECTED[c]
            e = exp_ev[c]
            fmt = lambda j: f"{e[j]:.0f}" if j in e else "-"
            L.append(f"| {c} | {k} | {fmt(k - 1)} | {fmt(k)} | {fmt(k + 1)} |")
    else:
        L.append("The code table is the expected one.")
    L.append("")
    L.append("## Observations\n")
    spread = {c: max(r["tc_ppm"] for r in table if r["corner"] == c and r["fbb_mv"] <= 250)
              - min(r["tc_ppm"] for r in table if r["corner"] == c and r["fbb_mv"] <= 250) for c in ORDER}
    ib300 = [r["ibody85_na"] for r in table if r["fbb_mv"] == 300]
    L.append(f"- Forward bias from 0 to 250 mV moves the drift by {min(spread.values()):.0f} to "
             f"{max(spread.values()):.0f} ppm/C at a corner; the rest of each corner's drift is the curvature "
             "of the core's current (PTAT part through R2 against the CTAT part through R1), which bias does "
             "not remove.")
    L.append(f"- At 300 mV the forward-biased n+ junctions in the well draw {min(ib300):.0f} to {max(ib300):.0f} nA "
             "at 85 C (column ibody85_na), mostly through the n+ at VSS (M1, M4, M3B). The part through the M2 "
             "sources (node S) adds to R2's current at the hot end only and raises every corner's drift at "
             "300 mV (T4); the M2 units carry S on their inner diffusion (nf=2), half the n+ of the outer pair.")
    worst = sorted(ORDER, key=lambda c: -best_bias[c][1])[:2]
    L.append(f"- Largest drift at the best bias: {worst[0]} ({best_bias[worst[0]][1]:.0f} ppm/C) and "
             f"{worst[1]} ({best_bias[worst[1]][1]:.0f} ppm/C). The cascodes under PG (MC1, MC4, MC2) hold the "
             "ratio devices' drains off the supply, so the 1.5 V corners no longer lose current at the cold "
             "end; what remains is curvature, which the body bias barely moves.")
    L.append("- The well diode is instantiated with rs_int=0 (see cells/core_sch.py): with the kit's default "
             "series resistance the operating point behind a tap resistance was ill-conditioned and differed "
             "between ngspice's solvers.\n")
    L.append("## Junction areas used (from the netlist)\n")
    L.append("Every MOS has ad/as/pd/ps from W and nf (0.29 um diffusion length). Devices in the isolated "
             "p-well (body VBODY) and the well diode:\n")
    L.append("| device | drain/anode | source/cathode | W (um) | L (um) | ad (um2) | as (um2) |")
    L.append("|---|---|---|---|---|---|---|")
    for name, d, s, W, Lg, ad, as_ in junction_summary():
        if W is None:
            L.append(f"| {name} (pw2nd_05v5, p-well/DNW) | {d} | {s} | - | - | area {ad:.0f} | perim {as_:.0f} um |")
        else:
            L.append(f"| {name} | {d} | {s} | {W:g} | {Lg:g} | {ad:.2f} | {as_:.2f} |")
    L.append("")
    L.append("Figures: schematic, `records/tapsweep/tapsweep.py`, each at its corner as listed above; "
             "full table in `tapsweep.csv`, curves in `tapsweep.png`.")
    (OUTDIR / "tapsweep.md").write_text("\n".join(L) + "\n")

    print(f"taps (mV): {taps}")
    print("codes:", ", ".join(f"{c} {code[c]}" for c in ["tt", "ss", "ff", "sf", "fs"]))
    for c in ORDER:
        print(c, {k: round(v) for k, v in ev[c].items()})


if __name__ == "__main__":
    try:
        main()
    except SweepError as e:
        print(f"tapsweep: {e}", file=sys.stderr)
        sys.exit(1)
