"""Yield of chebbiref from the Python model over many samples of process and mismatch (`make yield`).

Inputs, all made by `make yield` before this script runs, none kept between runs:
  * the model bench's own block simulations at the five corners, from
    `signoff sim signoff/chebbiref.toml model --corner tt,ss,ff,sf,fs --samples 0 -j 3
    --out build/yield/blocks` (their tables in build/yield/blocks/spec/model/CORNER/), fitted here
    by model/fitparams.py exactly as the bench fits them, once for each code (each fit is taken
    around the body bias of its code's tap);
  * a mismatch block simulation that this script runs (ngspice, one thread): 64 separate instances
    of each core device kind (the nfet unit, stack device, MX, MT, the pfet mirror unit, one
    resistor unit) at the corner's models with the kit's mismatch switched on (the model bench's
    header with MC_MM_SWITCH=1, seed 1), each at its typical current, at -40, 27 and 85 C. The
    spread of ln I over the instances, divided by the device's gm/I from the fitted model, is its
    threshold mismatch sigma; the pfet unit's spread of ln I at each temperature is its copy error.
  * records/sensorsweep/sensorsweep.csv (committed, schematic): the comparator margins VS - THk of
    the five corners at 27 C, and the largest sigma of a margin VS - THk over its 40 samples at ss (VS - TH4, 3.5 mV).

Samples (fixed seed 20261225):
  * process: a global nfet threshold shift dVn ~ N(0, s_n) with s_n a third of the largest corner
    shift that the fits give (fs against tt), and a resistor sheet factor dR ~ N(0, s_R), a third of
    ss's (res high) resistor against tt's; applied to the tt parameter set (every core nfet's
    threshold, every resistor unit, the ladder's taps);
  * mismatch: every core device's own draw (M1, the M2 group, M4, M3A, M3B, MX, MT thresholds; the
    pfet copies MP1A/B into C, MR3, the output units, PX and PT; R1, R2, R3; the selected tap);
  * the sensor's decision: VS - THk interpolated over dVn through the five corners' margins (27 C),
    plus a VS mismatch draw; the code is the count of positive margins. The corner's code of a
    sample is the nominal sensor's decision at its dVn.
Figures (model/refmodel.py, drift by the box method of model/drift.py over -40..85 C, 10 C steps
and 85 C):
  * yield: the share of samples whose code lies within one step of the corner's code and whose
    drift at that code is at most 250 ppm/C;
  * the drift after calibration against the drift at code 2 (the same sample);
  * the untrimmed output current at 25 C (reported, not bound);
  * the code table over a continuum of nfet threshold shifts between the corners;
  * at ss: 2000 samples of mismatch alone on ss's own parameter set, against the transistors' 40.
Writes records/yield/yield.md, yield.csv (the first 1000 samples) and yield.png.
"""
import argparse
import math
import multiprocessing
import random
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import drift as boxdrift  # noqa: E402
import fitparams  # noqa: E402
import model_blocks as mb  # noqa: E402
import refmodel as rm  # noqa: E402
import wholecircuit as wc  # noqa: E402

OUT = ROOT / "records" / "yield"
BLOCKS = ROOT / "build" / "yield" / "blocks" / "spec" / "model"
WORK = ROOT / "build" / "yield" / "mismatch"
CORNERS = ("sf", "ff", "tt", "ss", "fs")
SEED = 20261225
TEMPS = [-40.0 + 10 * k for k in range(13)] + [85.0]
LIMIT = 250.0
N_INST = 64
MM_TEMPS = (-40.0, 27.0, 85.0)
# typical currents (A) of each kind in the part at tt, 27 C (bench model's operating point)
KINDS = {"unit": 1.0e-6, "stack": 0.85e-6, "share": 2e-9, "trim": 0.25e-6}
PFET_I = 0.95e-6


class Corner:
    """The model bench's run folder of one corner, as a corner for wholecircuit.run."""

    def __init__(self, name, folder):
        self.name = name
        self.dir = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        text = self.header.read_text()
        self.vdd = float(next(l.split("=")[1] for l in text.splitlines() if l.startswith(".param vdd=")))
        self.vout = 0.9


def fit_corner(name):
    folder = BLOCKS / name
    if not folder.is_dir():
        raise SystemExit(f"missing {folder}: run make yield (it runs the model bench's block simulations first)")
    vdd = Corner(name, folder).vdd
    data = mb.read_all(folder, vdd)
    return {code: fitparams.fit_core(data, 8 * mb.junction_area_inner(), code, vdd)[0] for code in range(5)}


# ---- mismatch block simulation ----------------------------------------------------------------------
def mismatch_deck(corner, params):
    header = corner.header.read_text().replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if ".param MC_MM_SWITCH=1" not in header:
        raise SystemExit(f"{corner.header} has no MC_MM_SWITCH parameter to switch on")
    hdr = WORK / f"header_mm_{corner.name}.spice"
    hdr.write_text(header)
    lines = [f"* mismatch block: {N_INST} instances of each core device kind", f".include {hdr}",
             ".option method=gear", ".options reltol=1e-6", "Vdd vdd 0 DC 1.8", "Vd dn 0 DC 0.15"]
    probes = []
    for kind, current in KINDS.items():
        w, fingers, l, diode = mb.GEOMETRIES[kind]
        vgs = params.__dict__[kind].vgs(current, 0.0, 27.0, None if diode else rm.VDS_START)
        lines.append(f"Vg_{kind} g_{kind} 0 DC {vgs:.6f}")
        for k in range(N_INST):
            drain = f"g_{kind}" if diode else "dn"
            lines.append(f"V{kind}{k} {drain} d_{kind}{k} DC 0")
            for f in range(fingers):      # each finger a device of its own, as drawn
                lines.append(f"X{kind}{k}f{f} d_{kind}{k} g_{kind} 0 0 sky130_fd_pr__nfet_01v8 {mb._mos_geometry(w, 1, l)}")
            probes.append(f"i(v{kind}{k})")
    # pfet unit: gate from a diode of two units at the PG current, each copy's drain at 0.5 V below VDD
    # (the PG unit as drawn: two W=40 L=4 pfets in series, benches/model_blocks.py pfet_unit)
    lines += [f"Ipd pgd 0 DC {2 * PFET_I}", *mb.pfet_unit("XPD1", "pgd", "pgd", "vdd", "pair"),
              *mb.pfet_unit("XPD2", "pgd", "pgd", "vdd", "pair"), "Vdp dp 0 DC 1.3"]
    for k in range(N_INST):
        lines.append(f"Vp{k} pd{k} dp DC 0")
        lines += mb.pfet_unit(f"XP{k}", f"pd{k}", "pgd", "vdd", "pair")
        probes.append(f"i(vp{k})")
    lines.append("Vr r 0 DC 0.5")
    for k in range(N_INST):
        lines.append(f"Vr{k} r r{k} DC 0")
        lines.append(f"XR{k} r{k} 0 0 sky130_fd_pr__res_high_po W=0.69 L=78")
        probes.append(f"i(vr{k})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for j, t in enumerate(MM_TEMPS):
        lines += [f"option temp={t}", "op", f"wrdata mm_{corner.name}_{j}.txt {' '.join(probes)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(probes)


def mismatch_sigmas(corner, params):
    """Threshold sigma (V) of each nfet kind at 27 C, the pfet unit's sigma of ln I at each of
    MM_TEMPS, and the resistor unit's relative sigma."""
    WORK.mkdir(parents=True, exist_ok=True)
    run_corner = Corner(corner.name, corner.dir)
    run_corner.dir = WORK
    deck, n = mismatch_deck(corner, params)
    wc.run(deck, f"mismatch_{corner.name}", run_corner)
    out = {}
    per_t = []
    for j, _ in enumerate(MM_TEMPS):
        cols = wc.read_wrdata(WORK / f"mm_{corner.name}_{j}.txt", n)
        per_t.append([c[0] for c in cols[1:]])
    names = [k for k in KINDS for _ in range(N_INST)] + ["pfet"] * N_INST + ["res"] * N_INST

    def ln_spread(j, kind):
        vals = [abs(v) for v, k in zip(per_t[j], names) if k == kind]
        if min(vals) <= 0:
            raise SystemExit(f"mismatch block: a {kind} instance carries no current")
        return statistics.stdev(math.log(v) for v in vals)

    j27 = MM_TEMPS.index(27.0)
    for kind, current in KINDS.items():
        fet = params.__dict__[kind]
        _, _, _, diode = mb.GEOMETRIES[kind]
        vds = None if diode else rm.VDS_START
        vgs = fet.vgs(current, 0.0, 27.0, vds)
        gm_i = (math.log(fet.current(vgs + 1e-4, 0.0, 27.0, vds)) - math.log(fet.current(vgs - 1e-4, 0.0, 27.0, vds))) / 2e-4
        out[kind] = ln_spread(j27, kind) / gm_i
    out["pfet"] = {t: ln_spread(j, "pfet") for j, t in enumerate(MM_TEMPS)}
    out["res"] = ln_spread(j27, "res")
    return out


# ---- the sensor's decision -----------------------------------------------------------------------------
def sensor_margins():
    """Margins VS - THk (V) at 27 C of each corner, from records/sensorsweep/sensorsweep.csv."""
    import csv
    rows = {}
    with open(ROOT / "records" / "sensorsweep" / "sensorsweep.csv") as f:
        for r in csv.DictReader(l for l in f if not l.startswith("#")):
            if r["kind"] == "corner" and float(r["temp"]) == 27.0:
                rows[r["name"]] = [float(r[f"margin{k}_mv"]) * 1e-3 for k in range(1, 5)]
    missing = [c for c in CORNERS if c not in rows]
    if missing:
        raise SystemExit(f"sensorsweep.csv has no 27 C row for {missing}")
    return rows


def interp(x, xs, ys):
    """Piecewise-linear through (xs, ys), extended by the end segments."""
    pts = sorted(zip(xs, ys))
    if x <= pts[0][0]:
        (x0, y0), (x1, y1) = pts[0], pts[1]
    elif x >= pts[-1][0]:
        (x0, y0), (x1, y1) = pts[-2], pts[-1]
    else:
        i = next(k for k in range(1, len(pts)) if pts[k][0] >= x)
        (x0, y0), (x1, y1) = pts[i - 1], pts[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def code_of(dvn, shifts, margins, e_vs=0.0):
    return sum(interp(dvn, [shifts[c] for c in CORNERS], [margins[c][k] for c in CORNERS]) + e_vs > 0 for k in range(4))


# ---- one sample ---------------------------------------------------------------------------------------
def sample_params(base, dvn, dr):
    def shift(tab):
        return tab.shifted(dvth=dvn)
    parts = {k: getattr(base, k) for k in rm.CoreParams.PARTS}
    for k in ("unit", "unit_m2", "stack", "stack_a", "share", "trim", "casc", "casc_x"):
        parts[k] = shift(parts[k])
    res = base.res.as_dict()
    res["r0"] *= 1 + dr
    parts["res"] = rm.Resistor(**res)
    taps = []
    for t in base.taps:
        d = t.as_dict()
        d["rho0"] *= 1 + dr
        taps.append(rm.Tap(**d))
    return rm.CoreParams(taps=taps, area_s=base.area_s, vdd=base.vdd, **parts)


def draw_mismatch(rng, sig):
    """A function T -> Mismatch for one sample (the pfet copies' errors follow their spread in T)."""
    fixed = {"dvth_m1": rng.gauss(0, sig["unit"]), "dvth_m2": rng.gauss(0, sig["unit"] / math.sqrt(8)),
             "dvth_m4": rng.gauss(0, sig["unit"]), "dvth_m3a": rng.gauss(0, sig["stack"]),
             "dvth_m3b": rng.gauss(0, sig["stack"]), "dvth_mx": rng.gauss(0, sig["share"]),
             "dvth_mt": rng.gauss(0, sig["trim"]), "k_r1": rng.gauss(0, sig["res"] / math.sqrt(19)),
             "k_r2": rng.gauss(0, sig["res"] / math.sqrt(2)), "k_r3res": rng.gauss(0, sig["res"] / math.sqrt(12))}
    # copies of a units against b units: sqrt(1/a + 1/b) unit sigmas; the ladder's two W=10 L=8 copies
    # (the unit's area) against the PG diode count as one more copy of one unit against two
    z = {k: rng.gauss(0, math.sqrt(1 / a + 1 / b)) for k, (a, b) in
         {"k_c": (2, 2), "k_r3": (1, 2), "k_pg": (4, 2), "k_px": (2, 1), "k_pt": (1, 1), "k_tap": (2, 2)}.items()}
    ts = sorted(sig["pfet"])

    def at(t):
        s = interp(t, ts, [sig["pfet"][x] for x in ts])
        return rm.Mismatch(**fixed, **{k: math.expm1(v * s) for k, v in z.items()})
    return at


def curve(p, code, mm_at):
    return [rm.operating_point(p, t, code, mm_at(t)).iout for t in TEMPS]


def run_sample(args):
    k, base, sig, shifts, margins, s_n, s_r, s_vs = args
    rng = random.Random(SEED * 100003 + k)
    dvn, dr = rng.gauss(0, s_n), rng.gauss(0, s_r)
    e_vs = rng.gauss(0, s_vs)
    mm_at = draw_mismatch(rng, sig)
    corner_code = code_of(dvn, shifts, margins)
    code = code_of(dvn, shifts, margins, e_vs)
    p = sample_params(base[code], dvn, dr)
    try:
        own = curve(p, code, mm_at)
        typ = own if code == 2 else curve(sample_params(base[2], dvn, dr), 2, mm_at)
    except rm.ModelError as e:
        return (k, dvn, dr, corner_code, code, float("nan"), float("nan"), float("nan"), str(e))
    tc = boxdrift.box_drift_ppm(TEMPS, own)
    tc2 = boxdrift.box_drift_ppm(TEMPS, typ)
    i25 = rm.operating_point(p, 25.0, code, mm_at(25.0)).iout
    return (k, dvn, dr, corner_code, code, tc, tc2, i25, "")


def run_ss(args):
    k, base, sig, margins_ss, s_vs = args
    rng = random.Random(SEED * 7 + k)
    e_vs = rng.gauss(0, s_vs)
    mm_at = draw_mismatch(rng, sig)
    code = sum(m + e_vs > 0 for m in margins_ss)
    own = curve(base[code], code, mm_at)
    return (k, code, boxdrift.box_drift_ppm(TEMPS, own))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", type=int, default=10000)
    ap.add_argument("--ss-samples", type=int, default=2000)
    ap.add_argument("-j", type=int, default=3)
    args = ap.parse_args()
    params = {c: fit_corner(c) for c in CORNERS}
    # corner shifts and the mismatch blocks' gm/I at VSB = 0: the fits around code 0's tap (VSS)
    vth27 = {c: params[c][0].unit.vth_line()[0] for c in CORNERS}
    shifts = {c: vth27[c] - vth27["tt"] for c in CORNERS}
    r_tt = params["tt"][0].res.r0
    s_n = max(abs(shifts["sf"]), abs(shifts["fs"])) / 3
    s_r = (params["ss"][0].res.r0 / r_tt - 1) / 3
    margins = sensor_margins()
    s_vs = 3.54e-3        # sensorsweep: the largest margin sigma over its 40 samples at ss (VS - TH4)
    sig = {c: mismatch_sigmas(Corner(c, BLOCKS / c), params[c][0]) for c in ("tt", "ss")}

    # code table over a continuum of threshold shifts (nominal sensor, no mismatch)
    table = []
    for k in range(-40, 41, 2):
        dvn = k * 1e-3
        table.append((dvn, code_of(dvn, shifts, margins)))

    jobs = [(k, params["tt"], sig["tt"], shifts, margins, s_n, s_r, s_vs) for k in range(args.samples)]
    with multiprocessing.Pool(args.j) as pool:
        res = pool.map(run_sample, jobs, chunksize=50)
        ss_res = pool.map(run_ss, [(k, params["ss"], sig["ss"], margins["ss"], s_vs) for k in range(args.ss_samples)],
                          chunksize=50)
    write(res, ss_res, table, shifts, s_n, s_r, s_vs, sig, params)


def bench_figures():
    """The model bench's printed figures of each corner (its command.log in build/yield/blocks)."""
    out = {}
    for c in CORNERS:
        log = BLOCKS / c / "command.log"
        vals = {}
        for line in log.read_text().splitlines() if log.is_file() else []:
            name, _, value = line.partition(" = ")
            try:
                vals[name.strip()] = float(value)
            except ValueError:
                continue
        need = ("err_pct", "code", "tc_model_ppm", "tc_transistor_ppm", "iout_model_ua", "iout_transistor_ua")
        if not all(k in vals for k in need):
            raise SystemExit(f"{log}: the model bench printed no figures")
        out[c] = vals
    return out


def drift_band(transistor_ppm):
    """Half-width of the band around the transistors' drift: 5 ppm/C or 30 % of it, whichever is larger."""
    return max(5.0, 0.3 * abs(transistor_ppm))


def drift_agrees(model_ppm, transistor_ppm):
    """Whether the model's drift lies within the band around the transistors' (drift_band)."""
    return abs(model_ppm - transistor_ppm) <= drift_band(transistor_ppm)


def pct(vals, q):
    vals = sorted(vals)
    return vals[min(len(vals) - 1, int(q * len(vals)))]


def write(res, ss_res, table, shifts, s_n, s_r, s_vs, sig, params):
    ok_runs = [r for r in res if not r[8]]
    failed = [r for r in res if r[8]]
    good = [r for r in ok_runs if abs(r[4] - r[3]) <= 1 and r[5] <= LIMIT]
    n = len(res)
    tcs = [r[5] for r in ok_runs]
    moved = [r for r in ok_runs if r[4] != 2]
    ratios = [r[5] / r[6] for r in moved if r[6] > 0]
    better = sum(r[5] < r[6] for r in moved)
    by_code = {c: [r[5] for r in ok_runs if r[4] == c] for c in range(5)}
    by_code2 = {c: [r[6] for r in ok_runs if r[4] == c] for c in range(5)}
    i25 = [r[7] * 1e6 for r in ok_runs]
    off = sum(abs(r[4] - r[3]) > 1 for r in ok_runs)
    ss_tc = [r[2] for r in ss_res]
    bench = bench_figures()
    ss_codes = {c: sum(r[1] == c for r in ss_res) for c in range(5)}
    nominal_ss = boxdrift.box_drift_ppm(TEMPS, [rm.operating_point(params["ss"][3], t, 3).iout for t in TEMPS])
    near = [c for c in ("tt", "ss", "ff", "sf", "fs") if drift_agrees(bench[c]["tc_model_ppm"], bench[c]["tc_transistor_ppm"])]
    far = [c for c in ("tt", "ss", "ff", "sf", "fs") if c not in near]
    share = {c: abs(bench[c]["tc_model_ppm"] - bench[c]["tc_transistor_ppm"]) / drift_band(bench[c]["tc_transistor_ppm"])
             for c in ("tt", "ss", "ff", "sf", "fs")}
    with open(OUT / "yield.csv", "w") as f:
        f.write("# records/yield/yield.py (make yield): model samples; dvn V, dr, codes, drift ppm/C, iout_25c A\n")
        f.write("sample,dvn,dr,corner_code,code,tc_ppm,tc_code2_ppm,iout_25c,error\n")
        for r in res[:1000]:
            f.write(",".join(str(x) if isinstance(x, (int, str)) else f"{x:.6g}" for x in r) + "\n")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
        ax[0].hist([min(t, 300) for t in tcs], bins=60, color="C0")
        ax[0].axvline(LIMIT, color="k", ls="--")
        ax[0].set_xlabel("drift at the latched code, ppm/C (model; 300 = 300 or more)")
        ax[0].set_ylabel("samples")
        ax[0].set_title(f"{n} samples of process and mismatch", fontsize=9)
        ax[1].hist(ss_tc, bins=40, color="C1", label="model, ss, mismatch")
        ax[1].set_xlabel("drift at ss, ppm/C (model)")
        ax[1].set_title("ss: model samples (transistors: 8.1 to 62.2)", fontsize=9)
        fig.tight_layout()
        fig.savefig(OUT / "yield.png", dpi=80)
    except ImportError:
        print("matplotlib missing: no yield.png (make record-deps)")
    lines = [
        "# Yield from the Python model",
        "",
        "Made by `make yield` (records/yield/yield.py; its docstring says how). Every figure here comes from",
        "the model (model/refmodel.py) with parameters fitted from the model bench's block simulations at the",
        "five corners (`signoff sim signoff/chebbiref.toml model --corner tt,ss,ff,sf,fs --samples 0 -j 3 --out",
        "build/yield/blocks`, this tree; the core's devices as kit devices, the ladder and output mirror as",
        "their schematics), a mismatch block simulation (64 kit instances of each kind, the kit's mismatch on,",
        "seed 1) and the sensor's margins from records/sensorsweep (schematic). Seed of the samples: "
        f"{SEED}.",
        "",
        "## Inputs",
        "",
        f"- nfet threshold shift of each corner against tt, from the unit's fitted threshold at 27 C (mV): "
        + ", ".join(f"{c} {shifts[c] * 1e3:+.1f}" for c in CORNERS),
        f"- process draws: dVn sigma {s_n * 1e3:.2f} mV (a third of fs's shift), resistor sheet sigma "
        f"{s_r * 100:.2f} % (a third of ss's res-high unit against tt's); on the tt parameter set",
        "- mismatch sigmas from the block simulation (threshold, mV; pfet unit: ln I at -40/27/85 C; resistor unit: %):",
    ]
    for c in ("tt", "ss"):
        s = sig[c]
        lines.append(f"  - {c}: unit (W=40 nf=2 L=4) {s['unit'] * 1e3:.2f}, stack (W=10 nf=2 L=2) {s['stack'] * 1e3:.2f}, "
                     f"MX (W=2 L=4) {s['share'] * 1e3:.2f}, MT (W=10 nf=2 L=4) {s['trim'] * 1e3:.2f}; pfet unit "
                     + "/".join(f"{s['pfet'][t] * 100:.2f} %" for t in sorted(s['pfet'])) + f"; resistor {s['res'] * 100:.3f} %")
    lines += [f"- sensor: VS mismatch sigma {s_vs * 1e3:.2f} mV (sensorsweep, 40 samples at ss); margins at 27 C "
              "interpolated over dVn through the five corners (sensorsweep's ss and ff rows carry res high/low)",
              "",
              "## Results",
              "",
              f"- samples: {n}; the model solved {len(ok_runs)} ({len(failed)} failed to solve: counted as misses)",
              f"- **yield** (code within one step of the corner's code and drift at most {LIMIT:.0f} ppm/C): "
              f"{len(good)} of {n} = {len(good) / n * 100:.2f} %",
              f"- codes more than one step from the corner's code: {off}",
              f"- drift at the latched code, ppm/C: median {pct(tcs, 0.5):.1f}, 90 % {pct(tcs, 0.9):.1f}, "
              f"99 % {pct(tcs, 0.99):.1f}, largest {max(tcs):.1f}",
              f"- drift after calibration against the drift at code 2, over the {len(moved)} samples that latch "
              f"another code: ratio median {pct(ratios, 0.5):.3f}, 10 % {pct(ratios, 0.1):.3f}, 90 % "
              f"{pct(ratios, 0.9):.3f}; calibration better than code 2 in {better} of them",
              "",
              "| latched code | samples | drift at that code: median, 95 %, largest (ppm/C) | drift at code 2: median, 95 %, largest |",
              "|---|---|---|---|",
              *[f"| {c} | {len(by_code[c])} | {pct(by_code[c], 0.5):.1f}, {pct(by_code[c], 0.95):.1f}, {max(by_code[c]):.1f} | "
                f"{pct(by_code2[c], 0.5):.1f}, {pct(by_code2[c], 0.95):.1f}, {max(by_code2[c]):.1f} |"
                for c in range(5) if by_code[c]],
              "",
              f"- untrimmed output current at 25 C (reported, not bound), uA: mean {statistics.mean(i25):.3f}, "
              f"sigma {statistics.stdev(i25):.3f} ({statistics.stdev(i25) / statistics.mean(i25) * 100:.2f} %), "
              f"0.1 % {pct(i25, 0.001):.3f}, 99.9 % {pct(i25, 0.999):.3f}",
              "",
              "## The model against the transistors at the corners",
              "",
              "The model bench's figures in the same run (build/yield/blocks; transistors: the held whole circuit",
              "with the extracted core at the code it latched):",
              "",
              "| corner | code | err_pct | drift, model | drift, transistors | model - transistors (band) | "
              "share of the band | IOUT at 25 C, model | transistors (uA) |",
              "|---|---|---|---|---|---|---|---|---|",
              *[f"| {c} | {bench[c]['code']:.0f} | {bench[c]['err_pct']:.2f} | {bench[c]['tc_model_ppm']:.1f} | "
                f"{bench[c]['tc_transistor_ppm']:.1f} | {bench[c]['tc_model_ppm'] - bench[c]['tc_transistor_ppm']:+.1f} "
                f"(+-{drift_band(bench[c]['tc_transistor_ppm']):.1f}) | {share[c]:.2f} | {bench[c]['iout_model_ua']:.3f} | "
                f"{bench[c]['iout_transistor_ua']:.3f} |"
                for c in ("tt", "ss", "ff", "sf", "fs")],
              "",
              f"Reading: the model holds the transistors' current within {max(bench[c]['err_pct'] for c in CORNERS):.2f} % "
              f"at every corner. Its drift lies within 5 ppm/C or 30 % (the larger) of the transistors' at "
              f"{', '.join(near) or 'no corner'} and outside it at {', '.join(far) or 'no corner'}; the largest "
              f"difference is {max(share.values()):.2f} of the band ({max(share, key=share.get)}). "
              + ("Where it lies outside (docs/design-notes.md, Model, says what the model still leaves out), the "
                 "drift figures above, and the comparison of calibrated drift with the drift at code 2, are the "
                 "model's, not the part's. " if far else
                 "The drift figures above are the model's; they follow the transistors' to within that band. ")
              + "Its mismatch spread at ss is compared with the transistors' 40 samples in the last section.",
              "",
              "## Code table over the nfet threshold shift (nominal sensor, 27 C margins)",
              "",
              "| dVn (mV) | " + " | ".join(f"{d * 1e3:+.0f}" for d, _ in table[::2]) + " |",
              "|---|" + "---|" * len(table[::2]),
              "| code | " + " | ".join(str(c) for _, c in table[::2]) + " |",
              "",
              "Code boundaries (first shift at each new code): " + ", ".join(
                  f"{c} from {d * 1e3:+.0f} mV" for (d, c), (_, cp) in zip(table[1:], table) if c != cp),
              "",
              "## ss: the model's mismatch spread against the transistors",
              "",
              f"Model: {len(ss_res)} samples of mismatch alone on ss's own parameter set (ss's block simulations, "
              f"ss's mismatch sigmas), the sensor at ss's margins with a VS draw. Codes: "
              + ", ".join(f"{c}: {v}" for c, v in ss_codes.items() if v) + ". "
              f"Nominal model drift at code 3: {nominal_ss:.1f} ppm/C (transistors, extracted core, bench drift: 14.4).",
              "",
              "| | min | 5 % | median | 95 % | max | standard deviation |",
              "|---|---|---|---|---|---|---|",
              f"| model, {len(ss_res)} samples | {min(ss_tc):.1f} | {pct(ss_tc, 0.05):.1f} | {pct(ss_tc, 0.5):.1f} | "
              f"{pct(ss_tc, 0.95):.1f} | {max(ss_tc):.1f} | {statistics.stdev(ss_tc):.1f} |",
              f"| model, first 40 samples | {min(ss_tc[:40]):.1f} | | {pct(ss_tc[:40], 0.5):.1f} | | {max(ss_tc[:40]):.1f} | "
              f"{statistics.stdev(ss_tc[:40]):.1f} |",
              "| transistors, 40 seeds (extracted core, bench drift at ss) | 8.1 | | 19.5 | | 62.2 | 12.3 |",
              "",
              "![drift histograms](yield.png)",
              ""]
    (OUT / "yield.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
