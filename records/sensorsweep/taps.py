"""Taps T1..T3 and the thresholds TH2, TH3 chosen against the measured calibration law and the sensor's reading.

Inputs: points.csv beside this file (the process-point record's 41 points: shifts, supply, temperature, the
measured optimum b* and least drift of each) and sensorsweep.csv (this sensor's reading u = VS / R4 at the
corners and the single-direction points). Each point's drift on a tap at T (mV) follows the measured V:

    drift(T) = least + 0.452 (b* - T)   for T below b*,   least + 0.647 (T - b*)   above

and its code is the count of thresholds under its reading u, with

    u = u_tt + gn dVthn + gp dVthp + gr dRs/Rs + c_corner

(gradient from the points n+, p+, r+, r- at 1.8 V, 27 C; c_corner the corner's measured reading at its own
supply and temperature less that line, applied to the corner and to its passives crossings, zero at 1.8 V, 27 C).
T0 = 0 and T4 stay; TH1 and TH4 stay beyond every point (codes 0 and 4 unused). Over a 1 mV grid of T1 < T2 < T3
and every split of the points ordered by u into codes 1, 2, 3, the script keeps the taps and split whose worst
drift over the points is least (within TIE, the least mean drift), with each corner at its own supply and temperature at least MARGIN_SIGMAS
sigma of the threshold's own margin in the ss mismatch samples (sensorsweep.md) inside its code's window. The passives crossings are left out
unless --with-crossings: the sensor has no sheet term (ss with res low reads as ss), so they would set the taps
alone. With --taps T1 T2 T3 (mV) it evaluates those taps with their best split. Model figures, not a simulation.
"""
import csv
import statistics as st
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BELOW, ABOVE = 0.452, 0.647      # ppm/C per mV of tap below / above b* (the process-point record's V)
MARGIN_SIGMAS = 4.0
TIE = 0.5                        # ppm/C: worst drifts within this count as equal
CORNER_OF = {"ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs", "ss_rlow": "ss", "ff_rhigh": "ff",
             "sf_rhigh": "sf", "fs_rlow": "fs"}


def read(name):
    with open(HERE / name) as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def reading_model(sweep):
    """Linear reading u over the shifts at 1.8 V, 27 C, and each corner's offset at its own supply and temperature."""
    sys.path.insert(0, str(HERE.parent.parent / "benches"))
    import processpoint as pp
    sys.path.insert(0, str(HERE))
    from sensorsweep import POINTS, CORNER_POINTS
    get = {(r["kind"], r["name"], int(r["temp"])): float(r["u"]) for r in sweep}
    s = {n: pp.shifts(pp.Point("g", POINTS[n])) for n in ("n+", "p+", "r+", "r-")}
    u0 = get["corner", "tt", 27]
    gn = (get["point", "n+", 27] - u0) / s["n+"]["dvthn_mv"]
    gp = (get["point", "p+", 27] - u0) / s["p+"]["dvthp_mv"]
    gr = (get["point", "r+", 27] - get["point", "r-", 27]) / (s["r+"]["drs"] - s["r-"]["drs"])
    line = lambda dn, dp, dr: u0 + gn * dn + gp * dp + gr * dr
    own = {"ss": -40, "ff": 85, "sf": 85, "fs": -40}
    corr = {}
    for c, t in own.items():
        sh = pp.shifts(pp.Point(c, CORNER_POINTS[c]))
        corr[c] = get["corner", c, t] - line(sh["dvthn_mv"], sh["dvthp_mv"], sh["drs"])
    return line, corr, (gn, gp, gr)


def main():
    pts = read("points.csv")
    sweep = read("sensorsweep.csv")
    line, corr, grad = reading_model(sweep)
    mc = [r for r in sweep if r["kind"] == "mismatch"]
    if not mc:
        sys.exit("sensorsweep.csv holds no mismatch samples")
    # each threshold's own margin (VS - THk) in the ss samples, as a fraction of R4 (0.3 V)
    sigma_u = {k: st.stdev(float(r[f"margin{k}_mv"]) for r in mc) / 1e3 / 0.3 for k in (2, 3)}
    names, u, b, least = [], [], [], []
    for p in pts:
        if p["group"] in ("nmob", "pmob"):
            continue  # the mobility points equal tt (the kit's corners move no mobility)
        if p["group"] == "crossing" and "--with-crossings" not in sys.argv:
            continue  # no sheet term reads the passives crossings (their codes follow the fets alone)
        off = corr.get(CORNER_OF.get(p["point"]), 0.0) if p["group"] in ("corner", "crossing") else 0.0
        names.append(p["point"])
        u.append(line(float(p["dvthn_mv"]), float(p["dvthp_mv"]), float(p["drs"])) + off)
        b.append(float(p["bstar_mv"])); least.append(float(p["fine_min_ppm"]))
    order = np.argsort(u)
    names = [names[i] for i in order]
    u, b, least = np.array(u)[order], np.array(b)[order], np.array(least)[order]
    n = len(u)
    table = {"tt": 2, "ss": 3, "ff": 1, "sf": 1, "fs": 3}
    idx = {c: names.index(c) for c in table}
    # admissible splits: code 1 for sorted points [0, i), code 2 for [i, j), code 3 for [j, n); the threshold
    # between codes k and k+1 may sit anywhere between the two sorted points around it that keeps every corner
    # MARGIN_SIGMAS sigma on its own side; it goes to the middle of that window
    n2, n3 = MARGIN_SIGMAS * sigma_u[2], MARGIN_SIGMAS * sigma_u[3]
    lo2 = max(u[idx[c]] + n2 for c, k in table.items() if k < 2)
    hi2 = min(u[idx[c]] - n2 for c, k in table.items() if k >= 2)
    lo3 = max(u[idx[c]] + n3 for c, k in table.items() if k < 3)
    hi3 = min(u[idx[c]] - n3 for c, k in table.items() if k >= 3)

    def window(k, lo, hi):
        a, z = max(u[k - 1], lo), min(u[k], hi)
        return (a + z) / 2 if a <= z else None
    place = {}
    for i in range(1, n):
        for j in range(i + 1, n):
            f2, f3 = window(i, lo2, hi2), window(j, lo3, hi3)
            if f2 is not None and f3 is not None:
                place[i, j] = (f2, f3)
    splits = list(place)
    if not splits:
        sys.exit("no split of the points keeps every corner its margin")
    si = np.array([s[0] for s in splits]); sj = np.array([s[1] for s in splits])
    drift = lambda t: least + np.where(b > t, BELOW * (b - t), ABOVE * (t - b))
    cand = []
    fixed = [int(x) for x in sys.argv[sys.argv.index("--taps") + 1:][:3]] if "--taps" in sys.argv else None
    for t1 in (range(55, 106) if fixed is None else [fixed[0]]):
        p1 = np.maximum.accumulate(np.concatenate(([0.0], drift(t1))))
        for t2 in (range(t1 + 15, 146) if fixed is None else [fixed[1]]):
            d2 = drift(t2)
            m2 = np.zeros((n + 1, n + 1))  # m2[i, j] = max of d2 over sorted points [i, j)
            for a in range(n):
                m2[a, a + 1:] = np.maximum.accumulate(d2[a:])
            base = np.maximum(p1[si], m2[si, sj])
            for t3 in (range(t2 + 15, 200) if fixed is None else [fixed[2]]):
                s3 = np.maximum.accumulate(np.concatenate((drift(t3)[::-1], [0.0])))[::-1]
                cost = np.maximum(base, s3[sj])
                k = int(cost.argmin())
                cand.append((float(cost[k]), t1, t2, t3, int(si[k]), int(sj[k])))
    # among the tap sets within TIE of the least worst drift, the one whose mean drift over the points is least
    least_worst = min(c[0] for c in cand)
    def mean_drift(c):
        w, t1, t2, t3, i, j = c
        return float(np.concatenate((drift(t1)[:i], drift(t2)[i:j], drift(t3)[j:])).mean())
    best = min((c for c in cand if c[0] <= least_worst + TIE), key=mean_drift)
    w, t1, t2, t3, i, j = best
    taps = (t1, t2, t3)
    print(f"reading gradient per mV dVthn, per mV dVthp, per unit dRs/Rs: {grad[0]:.5f} {grad[1]:.5f} {grad[2]:.4f}")
    print(f"sigma (u) of TH2, TH3: {sigma_u[2]:.4f}, {sigma_u[3]:.4f}; admissible splits: {len(splits)}")
    print(f"taps T1 T2 T3 (mV at tt, 27 C): {t1} {t2} {t3}; TH2 at u {place[i, j][0]:.4f}, TH3 at u {place[i, j][1]:.4f}; "
          f"worst drift {w:.2f} ppm/C, mean {mean_drift(best):.2f}")
    for k, nm in enumerate(names):
        code = 1 if k < i else (2 if k < j else 3)
        tap = taps[code - 1]
        d = least[k] + (BELOW * (b[k] - tap) if b[k] > tap else ABOVE * (tap - b[k]))
        print(f"  {nm:10s} u {u[k]:.4f} b* {b[k]:6.1f} code {code} drift {d:5.1f}")


if __name__ == "__main__":
    main()
