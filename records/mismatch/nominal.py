"""Nominal drift of the held whole circuit at codes 0..4 and the five corners, mismatch off.

The before/after check of a resizing in records/mismatch: the held circuit of mismatch.py (the drift
bench's held deck over the netlists in a cells folder) with SEL at each code, .dc temperature sweep
-40..85 C in 5 C steps, box method (model/drift.py), reltol=1e-5 as in records/tapsweep.

    python3 records/mismatch/nominal.py --cells FOLDER --tag NAME [-j 2]

writes NAME.csv beside this file (corner, code, tc_ppm, i25_ua: the output at 25 C) and prints the table. Any failed run,
missing file or unparsed line stops the script (exit 1).
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import mismatch as mm

CORNERS = ["sf", "ff", "tt", "ss", "fs"]


def one(job):
    cells_file, corner, code = job
    d = mm.WORK / "nominal" / cells_file.stem / f"{corner}_{code}"
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(mm.SPICEINIT)
    mm.ngspice(d, "c", mm.held(cells_file, None, code, False,
                               ["set wr_singlescale", "dc temp -40 85 5", "wrdata c.txt i(vload)"],
                               corner=corner, options=[".options reltol=1e-5"]))
    pts = [[float(w) for w in l.split()] for l in (d / "c.txt").read_text().splitlines() if l.strip()]
    if [round(p[0]) for p in pts] != mm.TEMPS:
        raise mm.StudyError(f"{d}: temperatures {[p[0] for p in pts]}")
    i25 = [p[1] for p in pts if abs(p[0] - 25) < 0.1]   # the sweep has no 27 C point: 25 C
    return corner, code, mm.box_drift_ppm([p[0] for p in pts], [p[1] for p in pts]), i25[0] * 1e6


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default=str(mm.BUILD))
    ap.add_argument("--tag", required=True)
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args()
    mm.BUILD = Path(a.cells).resolve()
    text, _ = mm.cells_text(None)
    (mm.WORK / "nominal").mkdir(parents=True, exist_ok=True)
    cells_file = mm.WORK / "nominal" / f"cells_{a.tag}.spice"
    cells_file.write_text(text)
    jobs = [(cells_file, c, k) for c in CORNERS for k in range(5)]
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        rows = list(ex.map(one, jobs))
    with open(mm.HERE / f"{a.tag}.csv", "w") as f:
        f.write(f"# records/mismatch/nominal.py, schematic netlists in {a.cells}, mismatch off\n")
        f.write("corner,code,tc_ppm,i25_ua\n")
        for c, k, tc, i in rows:
            f.write(f"{c},{k},{tc:.2f},{i:.4f}\n")
    print("corner " + " ".join(f"code{k:>7d}" for k in range(5)))
    for c in CORNERS:
        print(f"{c:6s} " + " ".join(f"{tc:11.1f}" for cc, k, tc, i in rows if cc == c))


if __name__ == "__main__":
    try:
        main()
    except mm.StudyError as e:
        print(f"nominal: {e}", file=sys.stderr)
        sys.exit(1)
