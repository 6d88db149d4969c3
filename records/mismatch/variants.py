"""Tried forms of the PG unit, typed out as netlists for records/mismatch (mismatch.py --cells, nominal.py --cells).

Reads the five cells' netlists from SRC (the netlists of the single W=20 L=4 unit, tree ff9ffba's
build/cells) and writes them to DST with every PG-unit pfet of the core and the output mirror (the
instances `sky130_fd_pr__pfet_01v8 L=4 W=20`) replaced by one of:
    l8     one W=40 L=8 device (W and L scaled together, four times the area)
    2p     two W=20 L=4 devices in parallel (twice the area, W/L doubled)
    2s     two W=40 L=4 devices in series (four times the area, W/L kept): source side NAME_0,
           drain side NAME_1, the committed form (cells/core.sch, cells/outmirror.sch)
    2s2p   two series pairs of W=20 L=4 in parallel (four times the area, W/L kept)
--mt W sets the trim copy MT's width (W=10 nf=2 in tree ff9ffba, 9 committed), after --ratio-l8. --ratio-l8 draws the ratio pair M1, M2_0..7,
M4 (W=40 nf=2 L=4) and MT at twice their W and L (four times the area, W/L kept); MODE "none" leaves
the PG unit as it is in SRC.

    python3 records/mismatch/variants.py SRC DST MODE [--mt W] [--ratio-l8]
"""
import argparse
import re
from pathlib import Path

CELLS = ["core", "ladder", "sensor", "comp", "outmirror", "timer", "ptat", "ctat", "watchcomp", "gatehold"]
UNIT = "sky130_fd_pr__pfet_01v8 L=4 W=20 "


def replaced(line, mode):
    name, d, g, s, b, *rest = line.split()
    rest = " ".join(rest)
    if mode == "l8":
        return [f"{name} {d} {g} {s} {b} {rest.replace('L=4 W=20', 'L=8 W=40')}"]
    if mode == "2p":
        return [f"{name}_{k} {d} {g} {s} {b} {rest}" for k in (0, 1)]
    if mode == "2s":
        w40 = rest.replace("W=20", "W=40")
        return [f"{name}_0 {name}_m {g} {s} {b} {w40}", f"{name}_1 {d} {g} {name}_m {b} {w40}"]
    if mode == "2s2p":
        out = []
        for k in (0, 1):
            out += [f"{name}_{2 * k} {name}_m{k} {g} {s} {b} {rest}", f"{name}_{2 * k + 1} {d} {g} {name}_m{k} {b} {rest}"]
        return out
    raise SystemExit(f"variants: unknown mode {mode!r}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("src"); ap.add_argument("dst"); ap.add_argument("mode")
    ap.add_argument("--mt", type=float)
    ap.add_argument("--ratio-l8", action="store_true")
    a = ap.parse_args()
    src, dst = Path(a.src), Path(a.dst)
    dst.mkdir(parents=True, exist_ok=True)
    hits = 0
    for cell in CELLS:
        out = []
        for line in (src / f"{cell}.spice").read_text().replace("\n+", " ").splitlines():
            if cell == "core" and a.ratio_l8 and re.match(r"X(M1|M2_\d|M4|MT) ", line):
                w = float(re.search(r" W=([0-9.]+) ", line)[1])
                line = re.sub(r" L=4 W=[0-9.]+ ", f" L=8 W={2 * w:g} ", line)
            if a.mode != "none" and cell in ("core", "outmirror") and line.startswith("X") and UNIT in line:
                out += replaced(line, a.mode)
                hits += 1
            elif cell == "core" and a.mt is not None and line.startswith("XMT "):
                out.append(re.sub(r" W=[0-9.]+ ", f" W={a.mt:g} ", line, count=1))
            else:
                out.append(line)
        (dst / f"{cell}.spice").write_text("\n".join(out) + "\n")
    if a.mode != "none" and hits != 14:
        raise SystemExit(f"variants: {hits} PG-unit instances in {src}, not 14")


if __name__ == "__main__":
    main()
