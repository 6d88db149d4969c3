"""Yield of the calibration from the calibration law (model/law.py) over process and mismatch (`make yield`).

Inputs, all committed:
  * model/law_TAG.json: the law fitted by `make processpoints TAG=...` from records/processpoints/TAG.csv
    (whole circuit, core extracted): b*(x), the margins M_k(x) = VS - THk, the taps T_k(x) at 27 C, the
    least drift Dmin(x) and the V's slopes s_l, s_r;
  * the mismatch draw, a two-dimensional normal (b* shift, VS error) from one of:
    --mismatch samples (default): records/processpoints/TAG_mismatch.csv, signoff's 20 mismatch samples
      of the whole circuit (extracted core) at tt, ss27 and fs27, each sample's b* from its own fine tap
      sweep and its margins, against each point's nominal in TAG.csv, pooled;
    --mismatch ss-record: records/mismatch/after_groups.csv, variant none (schematic, ss, seeds 1..20):
      each seed's drift at codes 3 and 4 and its margin VS - TH4; each seed's b* is the bias whose V
      (ss's Dmin and taps from TAG.csv, the law's slopes) fits its two drifts best (least squares over b
      on a 0.1 mV grid).

Samples (fixed seed 20261226): the process drawn independently, each sigma a third of the largest corner
delta in the kit's files: nfet vth0 9 mV, pfet vth0 12.3 mV, nfet u0 1.67 %, pfet u0 3.33 %, the
res_high_po sheet 45/325/3; and the mismatch (b* shift, VS error on all four margins). Each sample
latches code(x) = #{k: M_k(x) + e_VS > 0} and drifts D(T_code(x); x) with b* moved by its shift; its
code 2 drifts D(T_2(x); x) likewise; its best code is the one of least drift.

Prints and writes records/yield/law_TAG.md: the median and 90 % of the calibrated drift, of code 2's and of
the best code's; the median and 90 % of calibrated over code-2 drift, over the samples where code 2
drifts more than 15 ppm/C and over all; the codes' shares; and the budgets (median at most 15 ppm/C,
90 % at most 30, median of calibrated over code 2 at most 0.7), each pass or miss (reported, not gated).
"""
import argparse
import csv
import math
import random
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import law as lw  # noqa: E402

OUT = ROOT / "records" / "yield"
MISMATCH = ROOT / "records" / "mismatch" / "after_groups.csv"
SEED = 20261226
SIGMA = {"dvthn_mv": 27 / 3, "dvthp_mv": 37 / 3, "dun": 0.05 / 3, "dup": 0.10 / 3, "drs": 45 / 325 / 3}
BUDGET = {"median": 15.0, "p90": 30.0, "ratio": 0.7}
FLOOR = 15.0


class YieldError(RuntimeError):
    pass


def quantile(values, q):
    v = sorted(values)
    if not v:
        raise YieldError("no values")
    i = q * (len(v) - 1)
    lo = math.floor(i)
    return v[lo] + (v[min(lo + 1, len(v) - 1)] - v[lo]) * (i - lo)


def mismatch_seeds():
    """[(seed, tc3, tc4, margin4)] of the mismatch record's variant none."""
    if not MISMATCH.is_file():
        raise YieldError(f"missing {MISMATCH}")
    out = []
    with open(MISMATCH) as f:
        for r in csv.DictReader(l for l in f if not l.startswith("#")):
            if r.get("variant") == "none":
                try:
                    out.append((int(r["seed"]), float(r["tc3"]), float(r["tc4"]), float(r["m4"])))
                except (KeyError, ValueError) as e:
                    raise YieldError(f"{MISMATCH}: unreadable row {r} ({e})") from None
    if len(out) < 10:
        raise YieldError(f"{MISMATCH}: {len(out)} seeds of variant none, at least 10 needed")
    return out


def seed_bstar(tc3, tc4, t3, t4, dmin, sl, sr):
    """The b* whose V through ss's Dmin fits the seed's drifts at T3 and T4 best (0.1 mV grid, 0..400 mV)."""
    def v(b, t):
        d = t - b
        return dmin + (sr * d if d > 0 else -sl * d)
    return min((k / 10 for k in range(4001)), key=lambda b: (tc3 - v(b, t3)) ** 2 + (tc4 - v(b, t4)) ** 2)


def mismatch_draw(law, ss_row):
    """(sigma of b*, sigma of VS, correlation) from the mismatch seeds, and the seeds' b*."""
    seeds = mismatch_seeds()
    bs = [seed_bstar(tc3, tc4, ss_row["tap3_mv"], ss_row["tap4_mv"], ss_row["fine_min_ppm"], law.s_left, law.s_right)
          for _, tc3, tc4, _ in seeds]
    ms = [m for *_, m in seeds]
    sb, sm = statistics.stdev(bs), statistics.stdev(ms)
    mb, mm = statistics.mean(bs), statistics.mean(ms)
    rho = sum((b - mb) * (m - mm) for b, m in zip(bs, ms)) / ((len(bs) - 1) * sb * sm)
    return sb, sm, rho, bs


def sample_draw(tag, rows):
    """(mean and sigma of the b* shift, mean and sigma of the VS error, correlation, n, points) from
    records/processpoints/TAG_mismatch.csv: each sample's b* and mean margin against the point's
    nominal (TAG.csv), pooled over the points."""
    path = ROOT / "records" / "processpoints" / f"{tag}_mismatch.csv"
    if not path.is_file():
        raise YieldError(f"missing {path}: make processpoints TAG={tag} writes it")
    db, dm, points = [], [], set()
    with open(path) as f:
        for n, r in enumerate(csv.DictReader(l for l in f if not l.startswith("#")), 2):
            try:
                nom = rows[r["point"]]
                b = float(r["bstar_mv"])
                m = sum(float(r[f"margin{k}_mv"]) for k in range(1, 5)) / 4
            except (KeyError, ValueError) as e:
                raise YieldError(f"{path.name}:{n}: unreadable ({e})") from None
            db.append(b - nom["bstar_mv"])
            dm.append(m - sum(nom[f"margin{k}_mv"] for k in range(1, 5)) / 4)
            points.add(r["point"])
    if len(db) < 10:
        raise YieldError(f"{path}: {len(db)} samples, at least 10 needed")
    sb, sm = statistics.stdev(db), statistics.stdev(dm)
    mb, mm = statistics.mean(db), statistics.mean(dm)
    rho = sum((b - mb) * (m - mm) for b, m in zip(db, dm)) / ((len(db) - 1) * sb * sm)
    return mb, sb, mm, sm, rho, len(db), sorted(points), db


def run(tag, n, source):
    law = lw.load(ROOT / "model" / f"law_{tag}.json")
    rows = {r["point"]: r for r in lw.read_points(ROOT / "records" / "processpoints" / f"{tag}.csv")}
    if "ss" not in rows:
        raise YieldError(f"records/processpoints/{tag}.csv has no ss point")
    if source == "samples":
        mb, sb, mm, sm, rho, count, pts, bs = sample_draw(tag, rows)
        origin = (f"b* shift mean {mb:+.1f} mV, sigma {sb:.1f} mV ({min(bs):+.0f} to {max(bs):+.0f} mV), VS error (the "
                  f"four margins' mean) mean {mm:+.2f} mV, sigma {sm:.2f} mV, correlation {rho:+.2f}: {count} samples "
                  f"(records/processpoints/{tag}_mismatch.csv: {', '.join(pts)} at 1.8 V, 27 C, signoff's seeds 1..20, "
                  "the kit's mismatch, whole circuit with the extracted core; each sample's b* from its own fine tap "
                  "sweep) against each point's nominal")
    else:
        sb, sm, rho, bs = mismatch_draw(law, rows["ss"])
        mb = mm = 0.0
        origin = (f"b* shift sigma {sb:.1f} mV (the 20 seeds' b*, {min(bs):.0f} to {max(bs):.0f} mV, each fitted to its "
                  f"drifts at codes 3 and 4 through the law's V), VS error sigma {sm:.2f} mV (VS - TH4), correlation "
                  f"{rho:+.2f}: records/mismatch (schematic, ss, seeds 1..20)")
    rnd = random.Random(SEED)
    samples = []
    for _ in range(n):
        x = {k: rnd.gauss(0.0, s) for k, s in SIGMA.items()}
        z1, z2 = rnd.gauss(0, 1), rnd.gauss(0, 1)
        e_b = mb + sb * z1
        e_vs = mm + sm * (rho * z1 + math.sqrt(max(0.0, 1 - rho * rho)) * z2)
        code = law.code(x, e_vs)
        drifts = [law.code_drift(k, x, e_b) for k in range(5)]
        samples.append((code, drifts[code], drifts[2], min(drifts), e_b, e_vs))
    # the same process draws without mismatch: what the sensor law alone leaves
    rnd = random.Random(SEED)
    alone = []
    for _ in range(n):
        x = {k: rnd.gauss(0.0, s) for k, s in SIGMA.items()}
        rnd.gauss(0, 1), rnd.gauss(0, 1)
        code = law.code(x)
        alone.append((law.code_drift(code, x), law.code_drift(2, x), min(law.code_drift(k, x) for k in range(5))))
    cal = [s[1] for s in samples]
    two = [s[2] for s in samples]
    best = [s[3] for s in samples]
    ratio_all = [s[1] / s[2] for s in samples]
    ratio = [s[1] / s[2] for s in samples if s[2] > FLOOR]
    fig = {"median": statistics.median(cal), "p90": quantile(cal, 0.9),
           "ratio": statistics.median(ratio) if ratio else float("nan")}
    state = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    L = [f"# Yield of the calibration from the calibration law, design {tag}\n",
         f"Made by records/yield/lawyield.py --tag {tag} --samples {n} --mismatch {source} (`make yield TAG={tag}`) on tree {state}: every "
         f"figure here comes from the law (model/law_{tag}.json, fitted by `make processpoints TAG={tag}` from the whole "
         "circuit with the extracted core) and from the mismatch draws below. "
         f"Seed of the samples {SEED}.\n",
         "## Inputs\n",
         "- process sigmas (a third of the largest corner delta): nfet vth0 9.0 mV, pfet vth0 12.3 mV, nfet u0 1.67 %, "
         "pfet u0 3.33 %, sheet 4.6 %; drawn independently",
         f"- mismatch ({source}): {origin}",
         f"- V: slopes {law.s_left:.3f} and {law.s_right:.3f} ppm/C per mV below and above b*\n",
         "## Results\n",
         f"- samples: {n}",
         f"- calibrated drift (ppm/C): median {fig['median']:.1f}, 90 % {fig['p90']:.1f}, 99 % {quantile(cal, 0.99):.1f}",
         f"- code 2's drift: median {statistics.median(two):.1f}, 90 % {quantile(two, 0.9):.1f}",
         f"- the best code's drift: median {statistics.median(best):.1f}, 90 % {quantile(best, 0.9):.1f}",
         f"- calibrated over code 2, over the {len(ratio)} samples where code 2 drifts more than {FLOOR:g} ppm/C: median "
         f"{fig['ratio']:.2f}, 90 % {quantile(ratio, 0.9) if ratio else float('nan'):.2f}",
         f"- calibrated over code 2, over all samples: median {statistics.median(ratio_all):.2f}, 90 % {quantile(ratio_all, 0.9):.2f}",
         f"- process alone (the same draws, no mismatch): calibrated drift median {statistics.median(a[0] for a in alone):.1f}, "
         f"90 % {quantile([a[0] for a in alone], 0.9):.1f}; code 2's median {statistics.median(a[1] for a in alone):.1f}; "
         f"the best code's median {statistics.median(a[2] for a in alone):.1f}, 90 % {quantile([a[2] for a in alone], 0.9):.1f}",
         "- codes latched: " + ", ".join(f"{k}: {sum(s[0] == k for s in samples) / n * 100:.1f} %" for k in range(5)),
         f"- the latched code is the best code in {sum(s[1] == s[3] for s in samples) / n * 100:.1f} % of the samples\n",
         "## Budgets (reported, not gated)\n",
         "| figure | value | budget | verdict |", "|---|---|---|---|"]
    for key, what, unit in (("median", "median calibrated drift", " ppm/C"), ("p90", "90 % calibrated drift", " ppm/C"),
                            ("ratio", "median calibrated over code 2 (code 2 > 15 ppm/C)", "")):
        ok = fig[key] <= BUDGET[key]
        L.append(f"| {what} | {fig[key]:.2f}{unit} | at most {BUDGET[key]:g}{unit} | {'pass' if ok else 'miss'} |")
    text = "\n".join(L) + "\n"
    (OUT / f"law_{tag}.md").write_text(text)
    print(text)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tag", required=True)
    ap.add_argument("--samples", type=int, default=20000)
    ap.add_argument("--mismatch", choices=("samples", "ss-record"), default="samples",
                    help="samples: records/processpoints/TAG_mismatch.csv; ss-record: records/mismatch's seeds at ss")
    args = ap.parse_args()
    if args.samples < 1000:
        raise YieldError("at least 1000 samples")
    run(args.tag, args.samples, args.mismatch)


if __name__ == "__main__":
    try:
        main()
    except (YieldError, lw.LawError) as e:
        print(f"lawyield: {e}", file=sys.stderr)
        sys.exit(1)
