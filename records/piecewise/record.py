"""Writes records/piecewise/piecewise.md from the log of `make piecewise` (the bench's printed line).

    python3 records/piecewise/record.py LOG OUT

The bench line is "piecewise tt: name=value, ..."; a log without it, or a figure missing from it, is
an error.
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import piecewise  # noqa: E402


def figures(text):
    lines = [l for l in text.splitlines() if l.startswith("piecewise tt:")]
    if len(lines) != 1:
        raise SystemExit(f"the log holds {len(lines)} bench lines, expected one")
    out = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        if not value:
            raise SystemExit(f"unparsed item {item!r}")
        out[name] = float(value)
    return out


def main(log, dest):
    f = figures(Path(log).read_text())
    tree = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    rows = []
    for p in piecewise.POINTS:
        for key in (f"codes_{p}", f"rule_{p}_ppm", f"full_{p}_ppm"):
            if key not in f:
                raise SystemExit(f"the log has no {key}")
        codes = f"{int(f[f'codes_{p}']):03d}"
        rows.append(f"| {p} | {codes[0]} / {codes[1]} / {codes[2]} | {f[f'rule_{p}_ppm']:.2f} | {f[f'full_{p}_ppm']:.2f} |")
    text = "\n".join([
        "# Piecewise drift at process points near the thresholds",
        "",
        f"Made by `make piecewise` (benches/piecewise.py, records/piecewise/piecewise.toml) on tree {tree}:",
        "the whole circuit (core extracted from its layout, the other blocks' schematics), each point mixed",
        "from tt's header at its supply; a start-up at each zone's temperature gives that zone's decision;",
        "the piecewise I(T) takes, at each temperature of a held sweep, the code the part holds in the zone",
        "that the watch reads there; the worst over the three starting zones.",
        "",
        "| point | decision at -30 / 22 / 75 C | box drift with the rule (new code only two or more steps away), ppm/C | every new decision taken, ppm/C |",
        "|---|---|---|---|",
        *rows,
        "",
        f"Worst with the rule: {f['worst_rule_ppm']:.2f} ppm/C; with every new decision taken: {f['worst_full_ppm']:.2f} ppm/C.",
        ""])
    Path(dest).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: record.py LOG OUT")
    main(*sys.argv[1:])
